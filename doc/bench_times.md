# Bench times

The times below come from the clean-clone `.ci/run` of commit 64a9021 on an 8-core machine, read from the run folders that `signoff run` left. Every ngspice run uses one thread. The whole CI run took 7 min 10 s of wall time and 39 min of CPU time.

| Bench | Runs | Seconds a run | CPU seconds in all |
|---|---|---|---|
| divide | 31 (typical and 30 mismatch samples) | 23 to 26 | 729 |
| lock | 3 corners, 8 to 10 ngspice sessions each | 277 to 318 | 900 |
| lockrange | 1, 17 trials | 417 | 417 |
| startup | 6 (codes 0 and 15 at three corners) | 50 to 53 | 310 |
| dac | 3 | 1 | 3 |

The longest single bench is the lock-range search, which runs its trials one after another. On a 2-core machine the whole run should take about 20 minutes.
