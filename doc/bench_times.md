# Bench times

The times below come from the clean-clone `.ci/run` of ef15453, with an empty HOME and CI=true, on an 8-core machine that ran nothing else but a 3 s memory sampler and a few shell commands. It exited 0 after 59 min 25 s, and `time` gave 268 min 44 s of user and 3 min 30 s of system CPU, 272 core-minutes in all. Every configuration in `signoff/` ended in `SIGNOFF PASS`.

Each run's seconds are read from the modification times of the files in the run folders that `signoff run` left. The peak memory is the largest resident set of any ngspice, Icarus or Python process working in that bench's folder, sampled every 3 s from `/proc`, so a peak shorter than that can be missed. Every ngspice run uses one thread, the lock-range and model benches run two at a time, and the flow runs OpenROAD with two threads, so their core-minutes count two threads.

| Bench | Runs | Seconds a run | Core-minutes, wall time times threads | Peak memory a run |
|---|---|---|---|---|
| whole | 3 corners, the search through d_cosim | 1514 (tt), 1821 (ss), 2116 (ff) | 90.9 | 0.23 GB |
| lock | 3 corners | 857 to 970 | 46.4 | 0.19 GB |
| model | 3 corners | 368 to 385 | 37.8 | 0.19 GB |
| divide | 31 (typical and 30 mismatch samples) | 56 to 69 | 31.8 | 0.19 GB |
| fault gm_replica_decimal | model at three corners, after `make layout` | 264 to 300 | 28.7 | 0.19 GB |
| lockrange | 1, both edges searched at once | 577 | 19.2 | 0.19 GB |
| startup | 6 (codes 0 and 15 at three corners) | 145 to 194 | 16.7 | 0.19 GB |
| flow | 1 | 367 | 12.2 | not sampled (OpenROAD works in the flow's own folder) |
| prescaler | 3 | 197 to 247 | 11.0 | 0.17 GB |
| powerdown | 3 | 71 to 79 | 3.8 | 0.19 GB |
| logic_powerdown | 3 | 72 to 77 | 3.7 | 2.49 GB |
| dac, search, search_reset | 3, 1, 1 | under 16 | 0.5 | 0.19 GB |
| faults dac_switch_narrow, search_compare_sign | 3 and 1 | under 35 | 0.9 | 0.19 GB |
| restria_buffer, restria_dac, restria_feed, restria_gm, restria_input, restria_prescaler, restria_ring | DRC, LVS, extraction, own rows at three corners, their faults | 7 to 98 s a configuration (the prescaler's the longest) | about 4 | 0.42 GB (the ladder's DRC) |

That is about 310 core-minutes counted from wall times, or 272 core-minutes of CPU, still over the 200 that we allow, and the 59 minutes of wall time are over the 30 that CI aims at. `ci_core_minutes` stays in `signoff/pending`. The largest process at the project's root (signoff itself or a command bench's Python) peaked at 0.88 GB, and the largest peak in the whole CI was 2.49 GB, in the logic's power-down bench, which holds about 4,000 standard-cell transistors.

The whole bench sets the wall time. Its ff run took 35 minutes, and the product's rows took 46 minutes (2778 s) before the faults (580 s) and the cells' own configurations ran. The CI of ef96c98 took 308 core-minutes and 68 minutes, that of 58e9f85 533 core-minutes and 115 minutes, and that of 9f696cb 371 core-minutes and 75 minutes (history of this file). The CI of the commit that drew the input stage and ladder did not finish within its 120 minutes (`design_notes.md`).

What brought it down:
- The 20 ps largest step and noise hold of `step_study.md`, about 2.5 times less per run on the benches that took it.
- The save list now follows each `reset`, which forgot it, so no bench keeps every node. The whole bench's ngspice fell from 6 to 7 GB to 0.24 GB.
- `set xtrtol=7` in the whole bench, which stops the XSPICE devices from lowering trtol to 1 for the whole circuit (1.5 times fewer time points at tt), and 216 ns in place of 406 ns before the first window.
- The drawn ladder's switches, copier pair and sink and the buffer's headers in long fingers, so that the ladder extracts as 69 devices in place of 196 and a buffer as 29 in place of 43.
- `reltol=1e-3` for every bench but the lock bench (`step_study.md`), about a quarter less time on the whole bench at tt.
- The start-up bench's window of 250 ns in place of 400 ns (`step_study.md`).

What pushed it up again: the drawn buffers, feed, input stage and ladder, whose extracted netlists carry more devices and wiring than their schematics, and the nominal code 9, which makes the ff search longer (ten code changes, locked at 4027 ns simulated).

What was tried and not kept: 15 free-running cycles in the lock bench (moved the tt code), and a 40 ps noise hold in the whole bench (fewer time points, no less time).

The levers left are the whole bench's simulated time (a shorter first window or fewer probes, each of which needs its own study against the search's tolerances) and the lock bench's four start phases at three corners.
