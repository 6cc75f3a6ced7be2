# Bench times

The times below come from the clean-clone `.ci/run` of commit 2724075 on an 8-core machine, read from the run folders that `signoff run` left. Every ngspice run uses one thread. The whole CI run took 7 min 23 s of wall time and 41 min of CPU time.

| Bench | Runs | Seconds a run | CPU seconds in all |
|---|---|---|---|
| divide | 31 (typical and 30 mismatch samples) | 23 to 25 | 751 |
| lock | 3 corners, 8 to 10 ngspice sessions each | 302 to 351 | 989 |
| lockrange | 1, 17 trials | 430 | 430 |
| startup | 6 (codes 0 and 15 at three corners) | 51 to 54 | 317 |
| dac | 3 | 1 | 3 |

The longest single bench is the lock-range search, which runs its trials one after another. On a 2-core machine the whole run should take about 20 minutes.
