# Bench times

The times below come from the clean-clone `.ci/run` of commit 5835721 on an 8-core machine, read from the modification times of the files in the run folders that `signoff run` left. Every ngspice run uses one thread, and the benches of a configuration share the cores, so a run's wall time includes waiting for them. The whole CI run took 33 min 12 s of wall time with an empty HOME folder, against 22 min 22 s for 1860da1, before the model bench and its fault.

| Bench | Runs | Seconds a run | Seconds in all |
|---|---|---|---|
| divide | 31 (typical and 30 mismatch samples) | 109 to 131 | 3719 |
| lock | 3 corners, 8 ngspice sessions each | 1450 to 1472 | 4372 |
| lockrange | 1, 17 trials with both edges searched at once | 1128 | 1128 (two ngspice runs at a time) |
| model | 3 corners, 11 ngspice runs each (16 free-running codes in one session, 7 kicked runs, the locked run, two operating-point and noise runs) | 352 to 369 | 1087 (two ngspice runs at a time) |
| startup | 6 (codes 0 and 15 at three corners) | 217 to 334 | 1569 |
| dac | 3 | 4 | 12 |
| faults | the narrow DAC switch (dac at three corners) and the transconductor's replica (model at three corners) | | 348 for both |

The drawn cores' own configurations (restria_ring and restria_gm, each with DRC, LVS, extraction, one bench at three corners and the ring's layout fault) took under a minute each. The ring and transconductor are simulated from their extracted netlists, whose fingers and dummies bring the ring from 6 devices to 50, and that is the main reason why a lock search takes over 20 minutes a corner. The longest path is one corner's lock search.

Counting the two-session benches twice, the ngspice runs of the spec group add up to about 235 core minutes here and the model fault's about 35 more, but these wall times are stretched by the benches running side by side on 8 cores. The run of 1860da1, with less sharing, needed 171 core minutes for the same benches without the model. From that, a 2-core machine would need roughly 110 to 120 minutes, at CI's limit of 120, so CI on 2 cores is at risk and any bench added from now on has to cut its runs or replace one. The model bench was kept short for this reason (10 free-running cycles a code, 21 ns kicked runs).

The crossing run (`make crossings`, outside CI) on the circuits of 937e0ee took 2378 s for its spec group on the same machine, while other runs shared the cores.
