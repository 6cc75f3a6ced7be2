# Bench times

The times below come from the clean-clone `.ci/run` of commit 606b710 on an 8-core machine, read from the modification times of the files in the run folders that `signoff run` left. Every ngspice run uses one thread. The whole CI run took 25 min 44 s of wall time and 179 min of CPU time, with an empty HOME folder.

| Bench | Runs | Seconds a run | Seconds in all |
|---|---|---|---|
| divide | 31 (typical and 30 mismatch samples) | 116 to 136 | 3882 |
| lock | 3 corners, 7 to 8 ngspice sessions each | 1376 to 1450 | 4217 |
| lockrange | 1, 17 trials with both edges searched at once | 1207 | 1207 (two ngspice runs at a time) |
| startup | 6 (codes 0 and 15 at three corners) | 234 to 269 | 1525 |
| dac | 3 | 3 to 4 | 11 |

The drawn cores' own configurations (restria_ring and restria_gm, each with DRC, LVS, extraction, one bench at three corners and the ring's layout fault) took under a minute each. The ring and transconductor are simulated from their extracted netlists, whose fingers and dummies bring the ring from 6 devices to 40, and that is the main reason why a lock search now takes about 23 minutes a corner against 5 to 6 for the first cut's schematic. The longest path is one corner's lock search. On a 2-core machine the 179 CPU minutes would take at least 90 minutes, inside CI's 120 but with little margin, so the benches should not grow further without cutting their runs.
