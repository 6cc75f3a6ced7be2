# Bench times

The times below come from the clean-clone `.ci/run` of 4d0e25c on an 8-core machine, read from the modification times of the files in the run folders that `signoff run` left. The machine was not idle: the held-code lock runs of the temperature-hold record (four at a time, two threads each) ran beside it at nice 15 for the whole run. Every ngspice run uses one thread, and the lock-range and model benches run two at a time, so their core-minutes count two threads. The whole CI took 44 min 22 s of wall time with an empty HOME, and `time` gave 307 min 24 s of user and 3 min 36 s of system CPU for it, 311 core-minutes of CPU in all.

| Bench | Runs | Seconds a run | Core-minutes, wall time times threads |
|---|---|---|---|
| divide | 31 (typical and 30 mismatch samples) | 137 to 181 | 80.1 |
| lock | 3 corners | 1877 to 1918 | 95.0 |
| lockrange | 1, both edges searched at once | 1505 | 50.2 |
| model | 3 corners, 37 ngspice runs each (the 16 free-running codes in one session, 33 kicked runs, the locked run and the noise runs) | 518 to 535 | 52.6 |
| startup | 6 (codes 0 and 15 at three corners) | 264 to 383 | 31.3 |
| dac | 3 | 4 to 5 | 0.2 |
| fault gm_replica_decimal | model at three corners | 478 to 516 | 50.3 |
| fault dac_switch_narrow | dac at three corners | 4 to 5 | 0.2 |

That is 360 core-minutes counted from wall times, or 311 core-minutes of CPU, both over the 200 that we allow. Neither figure is clean: the lock bench took 1877 to 1918 s a corner here against 1301 to 1335 s in the CI run of 37e0e82, which had the machine to itself, so most of the rise over that run's 282 core-minutes is the load beside it. This run does not tell what an idle machine would need.

The model bench is the one part whose work fell. Its linearity check at 2.5 fC now runs at four of the twelve instants, so a corner takes 37 ngspice runs in place of 53, and its runs took 518 to 535 s and its fault's 478 to 516 s on this loaded machine, against 560 to 572 and 509 to 517 s on the idle one. The saving is about a quarter of the model's work, some 25 core-minutes over the six model runs of a CI, by the idle run's times.

The drawn cores' own configurations (restria_ring and restria_gm, each with DRC, LVS, extraction, one bench at three corners and the ring's layout fault) took under two minutes each.
