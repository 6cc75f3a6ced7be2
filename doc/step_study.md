# Time step study

Every transient bench used to take its largest step from its print step (`tran 2p`), which holds the divider to 500 steps a nanosecond, and the ring noise's samples every 10 ps added breakpoints of their own. The benches now give the largest step apart from the print step (`tran 2p STOP 0 $&tmax`) and hold the ring noise for `tnoise`, with both set in `benches/defaults.spice` (the prescaler deck sets its own `tmax`). The noise density stays 4kT/R of one ring load whatever the hold, because the fixture sizes each sample from `tnoise`.

## Tolerances

These were written down before any run of the study. A bench whose figures move more than this between the reference (2 ps largest step, 10 ps noise hold) and the proposed setting (20 ps and 20 ps) keeps the shorter step.

| Bench | Figure | Tolerance |
|---|---|---|
| divide | locked, ratio | equal |
| divide | phase_error_deg, spacing_error_deg, ring spacing | 0.02 deg |
| divide | free-running 3 f0 | 0.1% |
| divide | power_mw | 1% |
| divide | lock_cycles | 2 cycles |
| lock | the code used at 4.4, 4.725 and 5.1 GHz | equal |
| lock | phase_error_deg | 0.02 deg |
| lock | lock_cycles | 2 cycles |
| lock | free-running 3 f0, largest step | 0.1% and 0.1 points |
| lockrange | low and high edge | one bisection step (0.25% of 4.725 GHz) |
| model | G3 (impulse sensitivity) | 3% |
| model | lock_range_pct | 3% of its value |
| model | free-running 3 f0 at the nominal code | 0.1% |
| startup | started | equal |
| startup | start_ns, pgate_settle_ns | 2 ns |
| whole | code held, locked, divided | equal |
| whole | phase_error_deg | 0.02 deg |
| prescaler | ratios | equal |
| prescaler | input loads | 0.05 fF |
| prescaler | output rise and fall | 2 ps |
| prescaler | current | 1% |
| powerdown | current_ua | 1% or 1 nA, whichever is larger |
| powerdown | outputs' highest level | 1 mV |

## Runs

Every run is `signoff sim signoff/restria.toml BENCH --corner tt_1v80_27C --samples 0` on 7cac342 (blocks as in the CI of 58e9f85, ring and transconductor extracted, the rest schematic), with `--at tmax=2p --at tnoise=10p` for the reference and `--at tmax=20p --at tnoise=20p` for the proposal (`--at tmax` alone for the prescaler and power-down decks, which set their own noise). Up to eight runs shared the machine's eight cores, so the times below are for comparing the two settings of one bench, not for budgeting.

| Bench | Figure | 2 ps | 20 ps | Moved | Tolerance | Within |
|---|---|---|---|---|---|---|
| divide | locked, ratio, lock_cycles | 1, 3, 28 | 1, 3, 28 | none | equal, 2 cycles | yes |
| divide | phase_error_deg | 0.0926 | 0.0884 | 0.004 | 0.02 | yes |
| divide | phase_error_deg, both with the 20 ps noise hold | 0.1018 | 0.0884 | 0.013 | 0.02 | yes |
| divide | ring nodes' signed spacing error, both with the 20 ps noise hold | -0.0543 | -0.0516 | 0.003 | 0.02 | yes |
| divide | free-running 3 f0 (GHz) | 4.7035 | 4.7034 | 0.002% | 0.1% | yes |
| divide | power_mw | 11.012 | 11.013 | 0.01% | 1% | yes |
| lock | codes at 4.4, 4.725 and 5.1 GHz | 5, 7, 9 | 5, 7, 9 | none | equal | yes |
| lock | phase_error_deg | 0.1025 | 0.1132 | 0.011 | 0.02 | yes |
| lock | lock_cycles | 38 | 40 | 2 | 2 | yes |
| lock | free-running 3 f0, worst of 16 codes | | | 0.025% (code 12) | 0.1% | yes |
| lock | largest_step_pct | 3.8917 | 3.8951 | 0.003 points | 0.1 points | yes |
| lockrange | low and high edge (GHz) | 4.3928, 4.9834 | 4.3928, 4.9834 | none | 0.25% | yes |
| model | G3 at 5 fC (mrad/fC) | 3.8902 | 3.9426 | 1.35% | 3% | yes |
| model | 2.5 fC linearity check (ratio) | 0.9992 | 0.9768 | 2.2% of its 3% bound | 3% | no, see below |
| model | lock_range_pct | 12.998 | 13.126 | 1.0% | 3% | yes |
| model | free-running 3 f0 at code 7 (GHz) | 4.7289 | 4.7283 | 0.013% | 0.1% | yes |
| model | G3 at 5 fC, kicks at 10 ps | 3.8902 | 3.8908 | 0.02% | 3% | yes |
| model | 2.5 fC linearity check, kicks at 10 ps | 0.9992 | 0.9986 | 0.06% | 3% | yes |
| model | lock_range_pct, kicks at 10 ps | 12.998 | 12.954 | 0.34% | 3% | yes |
| startup | started, codes 0 and 15 | 1, 1 | 1, 1 | none | equal | yes |
| startup | start_ns, codes 0 and 15 | 72.49, 115.92 | 73.09, 116.21 | 0.6 ns | 2 ns | yes |
| startup | pgate_settle_ns, codes 0 and 15 | 107.17, 160.92 | 107.21, 160.87 | 0.05 ns | 2 ns | yes |
| prescaler | ratios, 1.575 and 1.7 GHz | 8, 8 | 8, 8 | none | equal | yes |
| prescaler | input loads (fF) | 3.317 to 3.333 | 3.332 to 3.342 | 0.015 fF | 0.05 fF | yes |
| prescaler | pclk rise (ps) | 40.25 to 40.28 | 40.77 to 41.51 | 1.2 ps | 2 ps | yes |
| prescaler | pclk fall (ps) | 26.27 to 26.31 | 26.56 to 28.77 | 2.5 ps | 2 ps | no |
| prescaler | current (uA) | 28.44 to 30.58 | 28.41 to 30.53 | 0.2% | 1% | yes |
| powerdown | current_ua, input off and on (10 ps against 20 ps) | 0.01536, 0.02507 | 0.01536, 0.02510 | 0.1% | 1% or 1 nA | yes |
| powerdown | outputs' highest level (uV, 10 ps against 20 ps) | 0.462 | 0.465 | 0.003 uV | 1 mV | yes |

| Bench | Wall time at 2 ps | Wall time at 20 ps | Peak memory at 2 ps | Peak memory at 20 ps |
|---|---|---|---|---|
| divide | 1 min 52 s | 43 s | | |
| lock | 24 min 2 s | 9 min 38 s | 2.44 GB | 0.86 GB |
| lockrange | 19 min 57 s | 7 min 59 s | 0.63 GB | 0.25 GB |
| model | 9 min 11 s | 3 min 47 s (3 min 11 s with kicks at 10 ps) | 1.12 GB | 0.40 GB |
| startup (5 ps before) | 11 min 27 s | 3 min 50 s | 0.38 GB | |
| prescaler | 2 min 21 s | 1 min 42 s | 0.49 GB | 0.37 GB |

The divide bench's two runs with different noise holds show what the noise alone does: the ring nodes' own signed spacing error read +0.052 deg with the 10 ps hold and -0.054 deg with the 20 ps hold at the same 2 ps step, so that printed figure is set by the noise draw, and the step moves it by 0.003 deg.

## Choices

- divide, lock, lockrange and startup take the 20 ps largest step and the 20 ps noise hold. The lock range did not move at all, so the bench that R27 feared would need 2 ps does not.
- The model takes 20 ps for its free-running, injection and noise runs, and its kicked runs keep a 5 ps largest step (`KICK_STEP` in `restria/model.py`). At 20 ps the 5 fC G3 moved only 1.35%, but the 2.5 fC linearity check fell from 0.9992 to 0.9768, two thirds of the way to the 3% bound at which the bench stops, and a corner that reads nearer the bound would fail CI on a step error. At 10 ps the check read 0.9986 at tt. The model's own CI runs at ss and ff, on the drawn buffers and feed at the nominal code 9 (addab26 with the save fixes), then read 0.983 and 0.980 with 10 ps kicks and 0.996 and 0.998 with 5 ps kicks, while G3 moved 0.4% and 0.6% and the lock range 0.4% and 0.6%. So the kicks take 5 ps, which at tt cost about 10% more time than 10 ps.
- The prescaler keeps 2 ps. pclk's fall time moved 2.5 ps, past the 2 ps allowed, and the 20 ps step saved only a quarter of its time.
- The power-down bench has always run at 20 ps (its print step), and keeps it. Its 2 ps reference did not run: ngspice stopped at 649 ns with a vanishing time step on ibias, where the pin floats with the divider off. A run at 10 ps gave the same figures, so 10 ps stands as its reference. Both ran on the drawn buffers and feed (daeae63 with the buffer and feed cells added).
- The model's reference was run on 7945d19 (the deck form before the step parameter), because the same deck given `tmax=2p` beside the 2 ps print step stopped on its own repeat check: a kicked run's edges before the kick were 21.6 fs off the reference run's (limit 1 fs). We have not found why an explicit largest step equal to the print step changes the time points before a breakpoint, and the 20 ps and 10 ps runs repeat to 0 fs.

## Fewer free-running cycles in the lock bench

The lock bench reads each code's free-running 3 f0 over 30 cycles after 5 ns, which is about 40% of its simulated time. With 15 cycles (lock bench at tt on addab26, both runs side by side) every code read 0.4 to 0.5% faster, because the rail is still settling in the first 20 ns, and the code picked for 4.725 GHz moved from 9 to 8. That is outside the tolerance (the codes must be equal), so the bench keeps 30 cycles.


## The whole-circuit bench

Both runs at tt on ef96c98 (`signoff sim signoff/restria.toml whole --corner tt_1v80_27C`, the 20 ps run being the CI's own), against the one at `--at tmax=2p` with the same 20 ps noise hold:

| Figure | 2 ps | 20 ps | Moved | Tolerance | Within |
|---|---|---|---|---|---|
| code held, locked, divided | 9, 1, 1 | 9, 1, 1 | none | equal | yes |
| code held from, locked rising (ns) | 1551.3, 2198.9 | 1551.3, 2198.9 | none | | yes |
| phase_error_deg | 0.026 | 0.086 | 0.060 | 0.02 | no |

With the 10 ps noise hold at 2 ps the run took the same codes, held from 1564 ns and read 0.267 deg. The phase error is read over the last 20 cycles, which end where locked rises, so it is read at the end of the lock transient. The whole bench is outside its tolerance on that figure and, by the rule above, should keep a 2 ps step (about 40 min a corner on this machine against 28). That change and the CI it needs did not fit in this work, so the bench still runs at 20 ps, and `whole_step` in `signoff/pending` holds it open. The row's limit is 1 deg, and both steps read under 0.3 deg.

## Relative tolerance

Every bench has run with `reltol=1e-4` (`[spice] options` in `signoff/restria.toml`) since the first blocks, ten times tighter than ngspice's default, and no study chose it. A first pair of divide runs at tt on 0094ff6 took 121 s at 1e-4 and 97 s at 1e-3. So we compare the two on every transient bench at tt, against the tolerances of the table above, which stand as written before these runs. A bench whose figures move more than that keeps 1e-4. The runs are `signoff sim` of each bench at tt_1v80_27C with `--samples 0`, once with the product configuration and once with a copy that differs only in `reltol=1e-3`, side by side on one machine.

The runs were on 7976f94 at tt, except the whole bench, which ran on 4974644 (three runs side by side, the ff one for the CI's time). The transistor benches ran up to eight at once on eight cores.

| Bench | Figure | 1e-4 | 1e-3 | Moved | Tolerance | Within |
|---|---|---|---|---|---|---|
| divide | locked, ratio, lock_cycles | 1, 3, 35 | 1, 3, 35 | none | equal, 2 cycles | yes |
| divide | phase_error_deg | 0.0943 | 0.0810 | 0.013 | 0.02 | yes |
| divide | free-running 3 f0 (GHz) | 4.79377 | 4.79456 | 0.016% | 0.1% | yes |
| lock | codes at 4.4, 4.725 and 5.1 GHz | 7, 9, 11 | 7, 9, 11 | none | equal | yes |
| lock | phase_error_deg | 0.0974 | 0.1219 | 0.025 | 0.02 | no |
| lock | largest_step_pct | 3.9228 | 3.9278 | 0.005 points | 0.1 points | yes |
| lockrange | low and high edge (GHz) | 4.49429, 5.03877 | 4.49429, 5.03877 | none | 0.25% | yes |
| model | lock_range_pct | 12.1868 | 12.1822 | 0.04% | 3% | yes |
| startup | start_ns, the code that moved most | 122.35 | 123.49 | 1.1 ns | 2 ns | yes |
| powerdown | current_ua | | | 0.13% | 1% or 1 nA | yes |
| prescaler | every figure | | | under 0.05% | as above | yes |
| whole | code held, locked, divided | 8, 1, 1 | 8, 1, 1 | none | equal | yes |
| whole | phase_error_deg | 0.0958 | 0.0833 | 0.013 | 0.02 | yes |

| Bench | Wall time at 1e-4 | Wall time at 1e-3 |
|---|---|---|
| divide | 62 s | 48 s |
| lock | 937 s | 737 s |
| lockrange | 724 s | 557 s |
| model | 322 s | 294 s |
| startup, codes 0 and 15 | 368 s, 347 s | 310 s, 262 s |
| powerdown | 110 s | 63 s |
| logic_powerdown | 95 s | 89 s |
| prescaler | 177 s | 189 s |
| dac | 6 s | 5 s |
| whole | 29 min 13 s (peak 0.84 GB) | 22 min 30 s (peak 0.71 GB) |

The whole bench at ff_1v98_85C, the CI's longest run, took 29 min 44 s at 1e-3 (peak 0.96 GB), held code 5 from 3380 ns and read 0.045 deg.

So every bench takes 1e-3 from `[spice] options` in `signoff/restria.toml`, except the lock bench, whose phase error moved 0.025 deg and which keeps 1e-4 (`RELTOL` in `restria/lock.py`). The crossings follow the product's `[spice]` settings and take 1e-3 too, though the records in `crossings.md` were made at 1e-4. The sweeps and the temperature-hold record keep 1e-4 in their own configurations, because they are run by hand, their records were made at 1e-4, and the study ran at tt only.

## Start-up window

The start-up bench ran 402 ns after en rises, and its measurement looked for the first steady run of 20 cycles within 400 ns. The ring starts within 132 ns of en at every crossing, and pgate settles within 202 ns (`crossings.md`). The window is now 250 ns and the run stops 252 ns after en. Both windows ran at ss_1v62_m40C on 7976f94 (`signoff sim signoff/restria.toml startup --corner ss_1v62_m40C`, the shorter one on a copy with the change), side by side, against the study's tolerances.

| Figure | 400 ns | 250 ns | Moved | Tolerance | Within |
|---|---|---|---|---|---|
| started, codes 0 and 15 | 1, 1 | 1, 1 | none | equal | yes |
| start_ns, codes 0 and 15 | 84.57, 131.28 | 84.57, 131.28 | none | 2 ns | yes |
| pgate_settle_ns, codes 0 and 15 | 112.40, 178.21 | 112.40, 177.08 | 1.1 ns | 2 ns | yes |

The pair took 4 min 53 s and 3 min 14 s, with peaks of 0.20 GB each.
