# Bench times

The times below come from the clean-clone `.ci/run` of ef96c98, with an empty HOME and CI=true, on an 8-core machine. It exited 0 after 68 min 14 s, and `time` gave 304 min 17 s of user and 3 min 22 s of system CPU, 308 core-minutes in all. The machine was not idle: one more ngspice run (the whole bench at 2 ps for the step study) ran beside it from its 26th minute to its end, and another (a whole-circuit run of the memory work) for its first ten minutes, so the wall times below read somewhat long. The CPU figure counts the CI's own processes only.

Each run's seconds are read from the modification times of the files in the run folders that `signoff run` left. The peak memory is the largest resident set of any ngspice, Icarus or Python process working in that bench's folders, sampled every 3 s (`/proc`), so a peak shorter than that can be missed. Every ngspice run uses one thread, the lock-range and model benches run two at a time, and the flow runs OpenROAD with two threads, so their core-minutes count two threads.

| Bench | Runs | Seconds a run | Core-minutes, wall time times threads | Peak memory a run |
|---|---|---|---|---|
| whole | 3 corners, the search through d_cosim | 1695 to 2337 | 97.7 | 0.24 GB ngspice, 0.82 GB Python reading the record |
| lock | 3 corners | 1026 to 1091 | 53.4 | 0.21 GB |
| model | 3 corners, 37 ngspice runs each | 496 to 530 | 51.6 | 0.21 GB |
| divide | 31 (typical and 30 mismatch samples) | 73 to 121 | 50.5 | 0.21 GB |
| startup | 6 (codes 0 and 15 at three corners) | 314 to 586 | 38.9 | 0.23 GB |
| lockrange | 1, both edges searched at once | 913 | 30.4 | 0.21 GB |
| fault gm_replica_decimal | model at three corners | 282 to 303 | 29.3 | not sampled |
| prescaler | 3 | 254 to 315 | 13.8 | 0.71 GB |
| flow | 1 | 322 | 10.7 | not sampled (OpenROAD works in the flow's own folder) |
| powerdown | 3 | 114 to 128 | 6.0 | 0.22 GB |
| logic_powerdown | 3 | 69 to 82 | 3.8 | 2.33 GB |
| dac, search, search_reset | 3, 1, 1 | under 11 | 0.6 | 0.21 GB |
| faults dac_switch_narrow, search_compare_sign | 3 and 1 | under 14 | 0.5 | not sampled |
| restria_buffer, restria_feed, restria_gm, restria_ring | DRC, LVS, extraction, one bench at three corners, the buffer's and ring's faults | under 30 s a configuration | about 2 | 0.06 GB |

That is about 389 core-minutes counted from wall times on the loaded machine, or 308 core-minutes of CPU, still over the 200 that we allow, and the 68 minutes of wall time are over the 30 that CI aims at. `ci_core_minutes` stays in `signoff/pending`. The CI of 58e9f85 took 533 core-minutes and 115 minutes, and that of 9f696cb 371 core-minutes and 75 minutes (history of this file).

What brought it down:
- The 20 ps largest step and noise hold of `step_study.md`, about 2.5 times less per run on the benches that took it.
- The save list now follows each `reset`, which forgot it, so no bench keeps every node. The whole bench's ngspice fell from 6 to 7 GB to 0.24 GB.
- `set xtrtol=7` in the whole bench, which stops the XSPICE devices from lowering trtol to 1 for the whole circuit (1.5 times fewer time points at tt), and 216 ns in place of 406 ns before the first window.

What pushed it up again:
- The drawn buffers and feed. A buffer extracts as 43 transistors where its schematic has 12, and a divide run at tt went from 48 s to 66 s beside the same netlist with its parallel fingers merged (design notes). Drawing the headers and the feed in wider fingers took it from 84 s.
- The nominal code 9 and the drawn buffers make the ff search longer (eight probes, 3.29 us simulated).

What was tried and not kept: 15 free-running cycles in the lock bench (moved the tt code), and a 40 ps noise hold in the whole bench (fewer time points, no less time).

The whole bench is the largest item at about 0.5 s a simulated nanosecond, and the lock, model and divide benches follow. The levers left are fewer transistors in the drawn buffer (its stages still have two and four fingers each) and changes to the benches' structure, such as fewer start phases in the lock bench, each of which needs its own study.

The drawn cells' own configurations took under half a minute each. The largest peak in the whole CI was 2.33 GB, in the logic's power-down bench, which holds about 4,000 standard-cell transistors.
