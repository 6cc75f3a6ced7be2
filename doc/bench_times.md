# Bench times

The times below come from the clean-clone `.ci/run` of commit 1860da1 on an 8-core machine, read from the modification times of the files in the run folders that `signoff run` left. Every ngspice run uses one thread. The whole CI run took 22 min 22 s of wall time with an empty HOME folder. The ngspice runs add up to about 171 minutes (the sum of the run times below, with the lock-range search counted twice for its two sessions at a time).

| Bench | Runs | Seconds a run | Seconds in all |
|---|---|---|---|
| divide | 31 (typical and 30 mismatch samples) | 83 to 127 | 3367 |
| lock | 3 corners, 8 ngspice sessions each | 1229 to 1241 | 3700 |
| lockrange | 1, 17 trials with both edges searched at once | 1013 | 1013 (two ngspice runs at a time) |
| startup | 6 (codes 0 and 15 at three corners) | 184 to 205 | 1157 |
| dac | 3 | 2 to 3 | 7 |

The drawn cores' own configurations (restria_ring and restria_gm, each with DRC, LVS, extraction, one bench at three corners and the ring's layout fault) took under a minute each. The ring and transconductor are simulated from their extracted netlists, whose fingers and dummies bring the ring from 6 devices to 50, and that is the main reason why a lock search takes about 21 minutes a corner against 5 to 6 for the first cut's schematic. The longest path is one corner's lock search. On a 2-core machine the 171 minutes would take at least 86 minutes, inside CI's 120 but with little margin, so the benches should not grow further without cutting their runs.

The crossing run (`make crossings`, outside CI) on the circuits of 937e0ee took 2378 s for its spec group on the same machine, while other runs shared the cores.
