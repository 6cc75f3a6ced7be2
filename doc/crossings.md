# Crossings

Restria's CI corners pair each transistor corner with its own passives, temperature and supply: tt_1v80_27C, ss_1v62_m40C and ff_1v98_85C. The specification's ranges allow other combinations, and some of them are harder. The body of the res_high_po loads rises by 514 ppm/K while their heads do not, so the ring is slowest at ss and 85 C and fastest at ff and -40 C, not at the CI extremes. The resistor spread widens from about 1.26 to 1.41 there, and the tuning's figure of merit M falls by about a tenth. The passives can also sit at the other end from the transistors, which moves the ring's gain and its rail.

These points run once, by hand and outside CI, from `crossings/restria_crossings.toml`. It uses the same cells, `[spice]` settings and lock and start-up benches as `signoff/restria.toml`, with corners of its own, and it does not include the locked limits. Its verdict is never the product's sign-off. The crossings were last run on fb65fdd, with the enable switches, the prescaler and the drawn buffers and feed.

## Corners

vddo is set equal to vdd at every point, as in the CI corners.

| Corner | Transistors | Resistors and capacitors | Temperature | vdd and vddo | Why |
|---|---|---|---|---|---|
| ff_1v62_85C | ff | low | 85 C | 1.62 V | fast and hot at the low supply |
| ss_1v62_85C | ss | high | 85 C | 1.62 V | slowest point for frequency |
| ff_1v98_m40C | ff | low | -40 C | 1.98 V | fastest point for frequency |
| ss_rclow_1v62_m40C | ss | low | -40 C | 1.62 V | weak transistors against low loads, cold |
| ss_rclow_1v62_85C | ss | low | 85 C | 1.62 V | weak transistors against low loads, hot |
| ff_rchigh_1v98_m40C | ff | high | -40 C | 1.98 V | strong transistors against high loads, cold |
| ff_rchigh_1v98_85C | ff | high | 85 C | 1.98 V | strong transistors against high loads, hot |

The ss points with low passives run at 1.62 V because the feed has the least headroom there at code 15 and the ring starts with the least gain, so lock_5100 and start-up are hardest. The ff points with high passives run at 1.98 V because the feed's output conductance gives code 0 its most current there, so the lowest frequency that lock_4400 needs sits highest.

## Rows

The rows have the figures and limits of `signoff/restria.limits.toml`, and each holds at every corner above.

| Row | Figure | Limit |
|---|---|---|
| lock_4400 | lock.locked_4400 | 1 (locked with some code) |
| lock_4725 | lock.locked_4725 | 1 |
| lock_5100 | lock.locked_5100 | 1 |
| phase_error | lock.phase_error_deg | at most 1 deg |
| lock_time | lock.lock_cycles | at most 100 cycles |
| startup | startup.started, at codes 0 and 15 | 1 |

## Running them

```
taskset -c 4,5 make crossings
```

This is `signoff run crossings/restria_crossings.toml`. From the CI bench times it should take about 50 core minutes (one lock search and two start-up runs at each of seven corners), so start it in the background. The table and figures land in `build/signoff/restria_crossings/` (`spec/table.md` and `report.json`). The lock check prints a note that the configuration includes no locked limits, which is expected. One bench at one point can be run while designing, for example:

```
signoff sim crossings/restria_crossings.toml startup --corner ss_rclow_1v62_m40C
```

A crossing that fails is mended, then kept as a row of `signoff/restria.toml` (a row with `at` on one corner reaches a supply or temperature crossing) or listed in `signoff/pending` with its reason.

## Results

The crossings were last run on fb65fdd, with the buffers and the feed drawn and extracted beside the ring and the transconductor, the 20 ps step of `step_study.md` and the nominal code 9. That run was `signoff sim crossings/restria_crossings.toml lock startup -j 4`, the lock and start-up benches of `make crossings` without its model bench, which has only stretch rows. Six of the seven points lock all three targets. The slowest point, ss_1v62_85C, no longer locks 5.1 GHz, and that miss is listed in `signoff/pending`. Both ends of the code range start at every point, within 132 ns of en rising, with pgate settled by 202 ns.

| Corner | 3 f0 at codes 0 and 15 (GHz) | lock_4400 (code) | lock_4725 (code) | lock_5100 (code) | phase_error (deg) | lock_time (cycles) | feed V_SD at the ripple's peak, code 15 (V) | largest step (%) |
|---|---|---|---|---|---|---|---|---|
| ff_1v62_85C | 4.13 to 5.82 | 1 (4) | 1 (7) | 1 (10) | 0.101 | 31 | 0.38 | 3.0 |
| ss_1v62_85C | 3.24 to 5.00 | 1 (9) | 1 (12) | 0 | 0.127 | 60 | 0.20 | 3.8 |
| ff_1v98_m40C | 3.94 to 6.31 | 1 (4) | 1 (6) | 1 (8) | 0.080 | 26 | 0.61 | 3.8 |
| ss_rclow_1v62_m40C | 4.26 to 5.66 | 1 (5) | 1 (9) | 1 (11) | 0.149 | 24 | 0.35 | 2.9 |
| ss_rclow_1v62_85C | 4.21 to 5.49 | 1 (5) | 1 (8) | 1 (12) | 0.149 | 23 | 0.37 | 2.6 |
| ff_rchigh_1v98_m40C | 3.31 to 6.29 | 1 (6) | 1 (7) | 1 (9) | 0.095 | 54 | 0.30 | 5.0 |
| ff_rchigh_1v98_85C | 3.49 to 5.98 | 1 (6) | 1 (8) | 1 (10) | 0.073 | 49 | 0.33 | 4.2 |

Every point runs about 5% slower than on 3c94f6d, because each drawn buffer puts 52 fF on its ring node where the schematic put 36 fF (`design_notes.md`). At ss_1v62_85C code 15 now runs free at 5.00 GHz, where it ran at 5.26 GHz, and 5.1 GHz needs the lock's top edge 2% above that. The feed keeps only 0.20 V at the ripple's peak there, so it leaves saturation on the input's swing and shunts the injection at the code that needs it most, and codes 13 to 15 all failed to lock 5.1 GHz. The fix is to give the ring back the speed that the buffers took (shorter loads) or the feed more headroom, and either moves the ring again, so it is left to the work that redraws the ladder. At both ss points with low passives code 0 still sits just below the bottom of the tuning curve (`falling_codes` 1 and 2), as before, and 4.4 GHz locks at code 5 there.

| Corner | start at code 0 and 15 (ns after en) | pgate settled at code 0 and 15 (ns after en) |
|---|---|---|
| ff_1v62_85C | 82.6, 116.9 | 119.7, 169.1 |
| ss_1v62_85C | 85.1, 132.0 | 128.9, 201.9 |
| ff_1v98_m40C | 62.2, 96.9 | 85.2, 127.2 |
| ss_rclow_1v62_m40C | 85.8, 119.4 | 105.6, 153.0 |
| ss_rclow_1v62_85C | 96.5, 126.8 | 128.9, 181.2 |
| ff_rchigh_1v98_m40C | 73.8, 103.3 | 85.2, 142.8 |
| ff_rchigh_1v98_85C | 79.4, 111.4 | 101.4, 171.3 |

The runs before this one, on 3c94f6d, 961eaaa and 937e0ee, met every row, with the figures of the table in the history of this file.

### Model coverage at the crossings

These model figures come from the older circuits in the runs named below, and were not run again on 961eaaa. The model bench ran at every crossing with `signoff sim crossings/restria_crossings.toml model` on 9a3f92a (six points) and, after a kicked run at ff_rchigh_1v98_85C had failed in ngspice with a vanishing time step at its stop time, again at that point on 2df403d, whose kicked runs stop off the ring noise's time grid. The failed run is recorded here and not used. `python3 -m restria.sweeps` wrote the figures to `coverage_crossings.csv`. Each code's lock band is Adler's equation with that point's own kicked runs, free-running codes and locked run, so the model's coverage is a model figure (stretch rows coverage_low, coverage_high and coverage_gapless).

| Corner | Coverage low (GHz) | Coverage high (GHz) | 4.4 to 5.1 GHz without gaps | Model lock range at code 7 |
|---|---|---|---|---|
| ff_1v62_85C | 4.09 | 6.35 | yes | 9.1% |
| ss_1v62_85C | 3.39 | 5.67 | yes | 9.8% |
| ff_1v98_m40C | 3.58 | 7.80 | yes | 23.4% |
| ss_rclow_1v62_m40C | 3.57 | 7.02 | yes | 15.9% |
| ss_rclow_1v62_85C | 3.66 | 6.40 | yes | 13.6% |
| ff_rchigh_1v98_m40C | 3.39 | 7.67 | yes | 19.7% |
| ff_rchigh_1v98_85C | 3.51 | 6.88 | yes | 19.6% |

Every point covers 4.2 to 5.3 GHz in the model. The narrowest margins are at ff_1v62_85C at the low end (4.09 against 4.2 GHz), where the code-7 lock range is only 9.1% because the slope's third harmonic is weakest there (0.12), and at ss_1v62_85C at the high end (5.67 against 5.3 GHz). The model's lock range at the nominal code spans 9.1 to 23.4% over these points, so none would miss the 8% bar of the lock-range row, which the transistors hold at typical only.

### The earlier run

The first run, on the circuits of bca33be (40/0.3 pull-downs against 7.5 um loads), missed two rows. At ss_1v62_85C code 15 ran at only 4.58 GHz, so 5.1 GHz did not lock, and at ss_rclow_1v62_m40C code 0 ran at 4.87 GHz, so 4.4 GHz did not lock. `doc/design_notes.md` gives the attempts that led to the present ring.
