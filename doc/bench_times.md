# Bench times

The times below come from the clean-clone `.ci/run` of a88c94c on an 8-core machine with nothing else running, read from the modification times of the files in the run folders that `signoff run` left. Every ngspice run uses one thread, and the lock-range and model benches run two at a time, so their core-minutes count two threads. The whole CI took 35 min 32 s of wall time with an empty HOME, and `time` gave 255 min 17 s of user and 2 min 34 s of system CPU for it, 258 core-minutes of CPU in all. Its figures are those of the CI run of 4d0e25c, which has the same circuits and benches.

| Bench | Runs | Seconds a run | Core-minutes, wall time times threads |
|---|---|---|---|
| divide | 31 (typical and 30 mismatch samples) | 87 to 144 | 64.4 |
| lock | 3 corners | 1563 to 1613 | 79.3 |
| lockrange | 1, both edges searched at once | 1206 | 40.2 |
| model | 3 corners, 37 ngspice runs each (the 16 free-running codes in one session, 33 kicked runs, the locked run and the noise runs) | 487 to 518 | 50.2 |
| startup | 6 (codes 0 and 15 at three corners) | 235 to 366 | 28.3 |
| dac | 3 | 5 to 6 | 0.3 |
| fault gm_replica_decimal | model at three corners | 307 | 30.7 |
| fault dac_switch_narrow | dac at three corners | 3 | 0.2 |

That is 294 core-minutes counted from wall times, or 258 core-minutes of CPU, both over the 200 that we allow. The wall-time count is high because the benches of a configuration share the 8 cores, and each run goes slower beside seven others.

The model bench's linearity check at 2.5 fC now runs at four of the twelve instants, so a corner takes 37 ngspice runs in place of 53. Its runs took 487 to 518 s and its fault's 307 s, against 560 to 572 and 509 to 517 s in the idle CI run of 37e0e82, some 27 core-minutes less over the six model runs of a CI. The lock bench took longer, 1563 to 1613 s a corner against 1301 to 1335 s, and we have not found why; its ss corner now locks its three targets at codes 7, 9 and 11 in place of 6, 8 and 10. The lock bench is the largest item and the longest single run, so it is where the next saving lies.

The CI run of 4d0e25c, made with the temperature-hold record's runs beside it at nice 15, took 44 min 22 s and 311 core-minutes of CPU; its times are in the history of this file.

The drawn cores' own configurations (restria_ring and restria_gm, each with DRC, LVS, extraction, one bench at three corners and the ring's layout fault) took under two minutes each.
