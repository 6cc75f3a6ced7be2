# Bench times

The times below come from the clean-clone `.ci/run` of 9f696cb on an 8-core machine with nothing else running, read from the modification times of the files in the run folders that `signoff run` left. Every ngspice run uses one thread, the lock-range and model benches run two at a time, and the flow runs OpenROAD with two threads, so their core-minutes count two threads. The whole CI took 74 min 59 s of wall time with an empty HOME, and `time` gave 365 min 35 s of user and 5 min 14 s of system CPU for it, 371 core-minutes of CPU in all.

| Bench | Runs | Seconds a run | Core-minutes, wall time times threads |
|---|---|---|---|
| divide | 31 (typical and 30 mismatch samples) | 110 to 134 | 62.0 |
| lock | 3 corners | 1457 to 1492 | 74.0 |
| lockrange | 1, both edges searched at once | 1150 | 38.3 |
| model | 3 corners, 37 ngspice runs each | 591 to 604 | 59.7 |
| startup | 6 (codes 0 and 15 at three corners, from en rising) | 301 to 486 | 36.3 |
| whole | 3 corners, the search through d_cosim | 1516 to 1774 | 83.8 |
| prescaler | 3 | 169 to 176 | 8.6 |
| logic_powerdown | 3 | 120 to 122 | 6.1 |
| powerdown | 3 | 72 to 111 | 4.7 |
| flow | 1 | 311 | 10.4 |
| dac | 3 | 5 to 8 | 0.3 |
| search and search_reset | 1 each | 9 and under 1 | 0.2 |
| fault gm_replica_decimal | model at three corners | 817 | 27.2 |
| fault dac_switch_narrow | dac at three corners | 8 | 0.1 |
| fault search_compare_sign | logic bench | 16 | 0.3 |

That is about 412 core-minutes counted from wall times, or 371 core-minutes of CPU, both well over the 200 that we allow, and the wall time of 75 minutes is far over the 30 minutes that CI aims at. On a machine of two cores the same CPU would take about three hours, past CI's 120 minutes. The whole-circuit bench is the largest item, at about 0.65 s a nanosecond for runs of 2.4 to 2.8 us. The prescaler and the enable switches add transistors to every run of the whole divider, and ngspice's cost here grows with the transistor count, so the divide, lock, start-up and model runs each take longer than in the idle CI of a88c94c (258 core-minutes, 35 min 32 s, in the history of this file).

The drawn cores' own configurations (restria_ring and restria_gm, each with DRC, LVS, extraction, one bench at three corners and the ring's layout fault) took under two minutes each.
