# Crossings

Restria's CI corners pair each transistor corner with its own passives, temperature and supply: tt_1v80_27C, ss_1v62_m40C and ff_1v98_85C. The specification's ranges allow other combinations, and some of them are harder. The body of the res_high_po loads rises by 514 ppm/K while their heads do not, so the ring is slowest at ss and 85 C and fastest at ff and -40 C, not at the CI extremes. The resistor spread widens from about 1.26 to 1.41 there, and the tuning's figure of merit M falls by about a tenth. The passives can also sit at the other end from the transistors, which moves the ring's gain and its rail.

These points run once, by hand and outside CI, from `crossings/restria_crossings.toml`. It uses the same cells, `[spice]` settings and lock and start-up benches as `signoff/restria.toml`, with corners of its own, and it does not include the locked limits. Its verdict is never the product's sign-off. The crossings were run on 3c94f6d and not again after the enable switches and the prescaler came in (9f696cb), so they do not cover those changes.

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

The crossings were last run on the circuits of 3c94f6d, with the n-diffusion ladder in the DAC, the nine-finger DAC diode, the 5.73 x 10.6 um ring loads and the smaller buffer output stages, the ring and transconductor drawn and extracted. That run was `signoff sim crossings/restria_crossings.toml lock startup -j 2`, the lock and start-up benches of `make crossings` without its model bench, which has only stretch rows and was left out to save about 100 core minutes. Every row was met at all seven points: each point locks all three targets, and both ends of the code range start within 240 ns, with pgate settled by 311 ns.

| Corner | 3 f0 at codes 0 and 15 (GHz) | lock_4400 (code) | lock_4725 (code) | lock_5100 (code) | phase_error (deg) | lock_time (cycles) | feed V_SD at the ripple's peak, code 15 (V) | largest step (%) |
|---|---|---|---|---|---|---|---|---|
| ff_1v62_85C | 4.34 to 6.12 | 1 (1) | 1 (5) | 1 (8) | 0.033 | 21 | 0.39 | 3.0 |
| ss_1v62_85C | 3.40 to 5.26 | 1 (7) | 1 (10) | 1 (13) | 0.043 | 56 | 0.20 | 3.8 |
| ff_1v98_m40C | 4.19 to 6.68 | 1 (2) | 1 (4) | 1 (7) | 0.036 | 20 | 0.62 | 3.7 |
| ss_rclow_1v62_m40C | 4.43 to 5.95 | 1 (1) | 1 (6) | 1 (10) | 0.123 | 18 | 0.35 | 2.9 |
| ss_rclow_1v62_85C | 4.34 to 5.75 | 1 (3) | 1 (7) | 1 (10) | 0.027 | 24 | 0.37 | 2.6 |
| ff_rchigh_1v98_m40C | 3.52 to 6.67 | 1 (5) | 1 (6) | 1 (8) | 0.044 | 45 | 0.31 | 5.0 |
| ff_rchigh_1v98_85C | 3.70 to 6.31 | 1 (4) | 1 (6) | 1 (8) | 0.049 | 40 | 0.35 | 4.1 |

The slowest point, ss_1v62_85C, reaches 5.26 GHz at code 15 (5.25 GHz on 961eaaa), and 5.1 GHz locks at code 13. The diffusion ladder's drop is larger when hot, so the hot points' top codes run a little faster and the cold points' a little slower than with the poly ladder: ss_rclow_1v62_m40C reaches 5.95 GHz at code 15 against 6.04 before. At both ss points with low passives code 0 still sits just below the bottom of the tuning curve, so code 1 runs slower than code 0 (`falling_codes` = 1 there, 0 elsewhere), as on 961eaaa. 4.4 GHz locks at codes 1 and 3 there, so no row is touched, but a search that assumes monotonic tuning must not start from code 0 at those points. The step near 5% at ff_rchigh_1v98_m40C is as before. pgate settles latest at ss_1v62_85C and code 15, 310 ns against at most 300 ns before; we take that to be the diffusion's junction capacitance along the ladder, which was not checked on its own.

The runs before this one, on 961eaaa and 937e0ee, met every row as well, with the figures of the table in the history of this file.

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
