# Crossings

Restria's CI corners pair each transistor corner with its own passives, temperature and supply: tt_1v80_27C, ss_1v62_m40C and ff_1v98_85C. The specification's ranges allow other combinations, and some of them are harder. The body of the res_high_po loads rises by 514 ppm/K while their heads do not, so the ring is slowest at ss and 85 C and fastest at ff and -40 C, not at the CI extremes. The resistor spread widens from about 1.26 to 1.41 there, and the tuning's figure of merit M falls by about a tenth. The passives can also sit at the other end from the transistors, which moves the ring's gain and its rail.

These points run once, by hand and outside CI, from `crossings/restria_crossings.toml`. It uses the same cells, `[spice]` settings and lock and start-up benches as `signoff/restria.toml`, with corners of its own, and it does not include the locked limits. Its verdict is never the product's sign-off.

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

`make crossings` was last run on the circuits of commit 937e0ee, with the 80/0.2 ring against 4.8 um loads, the 300 um feed and 560 ohm ladder segments, the ring and transconductor drawn and extracted. It finished with `SIGNOFF PASS restria_crossings` (all six rows at all seven points, 2378 s for the spec group on 8 cores, shared with other runs). Every point locks all three targets, the tuning is monotonic everywhere (`falling_codes` = 0), and both ends start at every point.

| Corner | 3 f0 at codes 0 and 15 (GHz) | lock_4400 (code) | lock_4725 (code) | lock_5100 (code) | phase_error (deg) | lock_time (cycles) | feed V_SD at the ripple's peak, code 15 (V) | largest step (%) |
|---|---|---|---|---|---|---|---|---|
| ff_1v62_85C | 4.32 to 5.91 | 1 (1) | 1 (5) | 1 (8) | 0.053 | 22 | 0.42 | 2.6 |
| ss_1v62_85C | 3.46 to 5.31 | 1 (7) | 1 (9) | 1 (12) | 0.050 | 53 | 0.20 | 3.7 |
| ff_1v98_m40C | 4.16 to 6.67 | 1 (2) | 1 (5) | 1 (7) | 0.054 | 20 | 0.61 | 3.7 |
| ss_rclow_1v62_m40C | 4.37 to 6.17 | 1 (2) | 1 (6) | 1 (9) | 0.045 | 22 | 0.32 | 3.1 |
| ss_rclow_1v62_85C | 4.32 to 5.64 | 1 (3) | 1 (7) | 1 (10) | 0.050 | 23 | 0.39 | 2.4 |
| ff_rchigh_1v98_m40C | 3.55 to 6.93 | 1 (4) | 1 (6) | 1 (7) | 0.051 | 47 | 0.26 | 5.4 |
| ff_rchigh_1v98_85C | 3.72 to 6.21 | 1 (4) | 1 (6) | 1 (8) | 0.055 | 44 | 0.36 | 3.9 |

The two ends of the band are now held with some margin. At ss_1v62_85C, the slowest point, 5.1 GHz locks at code 12 and code 15 still runs free at 5.31 GHz. At ss_rclow_1v62_m40C, where the floor of the tuning curve sits highest, code 0 runs at 4.37 GHz and 4.4 GHz locks at code 2. The one figure over our 5% step guide is at ff_rchigh_1v98_m40C, where strong transistors against high loads spread the codes to 3.55 to 6.93 GHz and one step is 5.4%. That point's lock range still covers the step, since every target locked with the nearest code.

### Model coverage at the crossings

The model bench ran at every crossing with `signoff sim crossings/restria_crossings.toml model` on 9a3f92a (six points) and, after a kicked run at ff_rchigh_1v98_85C had failed in ngspice with a vanishing time step at its stop time, again at that point on 2df403d, whose kicked runs stop off the ring noise's time grid. The failed run is recorded here and not used. `python3 -m restria.sweeps` wrote the figures to `coverage_crossings.csv`. Each code's lock band is Adler's equation with that point's own kicked runs, free-running codes and locked run, so the model's coverage is a model figure (stretch rows coverage_low, coverage_high and coverage_gapless).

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
