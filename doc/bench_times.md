# Bench times

The times below come from the clean-clone `.ci/run` of 37e0e82 on an 8-core machine with nothing else running, read from the modification times of the files in the run folders that `signoff run` left. Every ngspice run uses one thread, and the lock-range and model benches run two at a time, so their core-minutes count two threads. The benches of a configuration share the 8 cores, so a run's wall time includes the slowdown of eight simulations side by side. The whole CI took 36 min 0 s of wall time with an empty HOME, of which the spec group of restria took 1576 s and its two faults 520 s.

| Bench | Runs | Seconds a run | Core-minutes |
|---|---|---|---|
| divide | 31 (typical and 30 mismatch samples) | 87 to 113 | 52.7 |
| lock | 3 corners | 1301 to 1335 | 65.8 |
| lockrange | 1, both edges searched at once | 984 | 32.8 |
| model | 3 corners, 66 ngspice runs each (16 free-running codes in one session, 49 kicked runs, the locked run and the noise runs) | 560 to 572 | 56.5 |
| startup | 6 (codes 0 and 15 at three corners) | 187 to 298 | 22.5 |
| dac | 3 | 4 to 6 | 0.2 |
| fault gm_replica_decimal | model at three corners | 509 to 517 | 51.3 |
| fault dac_switch_narrow | dac at three corners | | under 1 |

That is about 282 core-minutes counted this way, over the 200 that we allow. The count is high because eight simulations side by side each run about half as fast as one alone: a lock search took about 650 s a corner on a quiet machine in earlier runs and 1300 s here. On a 2-core machine each run would be nearer its solo speed, and a rough estimate from the solo times is 150 to 180 core-minutes, or 75 to 90 minutes of wall time, inside CI's 120. That estimate has not been checked on a 2-core machine.

The largest single growth is the model bench, whose G3 now takes 49 kicked runs in place of 7 (about 14 core-minutes a corner in place of 6). It runs six times in CI, three for its row and three under its fault. Reading four edges a kick instead of six, or checking the linearity at fewer instants, would cut it, and neither has been tried yet.

The drawn cores' own configurations (restria_ring and restria_gm, each with DRC, LVS, extraction, one bench at three corners and the ring's layout fault) took under a minute each.
