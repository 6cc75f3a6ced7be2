# Lock range against input amplitude

The lock-range bench holds the nominal code (7) at tt_1v80_27C and bisects each lock edge to 0.25% of 4.725 GHz, with every trial run for 150 output cycles. The model bench gives its lock range at the same code from its block runs, with the injection run at each amplitude. Both are set with the sign-off command's `at` list on the source amplitude, which reaches the benches because their defaults are read ahead of the sign-off header. The source is open-circuit behind 50 ohm, so rfin sees half of it.

| At rfin | Transistors | Low edge | High edge | Model | Model over transistors |
|---|---|---|---|---|---|
| 75 mV peak | 3.32% | 4.642 GHz | 4.799 GHz | 4.00% | +20% |
| 150 mV peak | 6.84% | 4.559 GHz | 4.882 GHz | 7.47% | +9% |
| 300 mV peak | 12.70% | 4.430 GHz | 5.030 GHz | 13.59% | +7% |
| 450 mV peak | 16.60% | 4.347 GHz | 5.131 GHz | 18.22% | +10% |
| 600 mV peak | 19.73% | 4.282 GHz | 5.214 GHz | 21.89% | +11% |

The transistor column comes from `signoff run sweeps/restria_sweeps.toml` on the circuits of 03eb85f (the lock-range rows only; its verdict was FAIL because the rows were binding at the time and the two small amplitudes miss 8%). The model column comes from `signoff sim sweeps/restria_sweeps.toml model` on 9a3f92a, whose circuits are the same. Both simulate the extracted ring and transconductor with the other blocks as schematics. `make sweeps` now runs both in one pass with the rows as stretch rows, and `python3 -m restria.sweeps` writes them to `lock_range_amplitude.csv`, from which `make datasheet` draws `lock_range_amplitude.png`.

The range grows a little less than in proportion to the input, from 3.3% at 75 mV to 19.7% at 600 mV, because the transconductor compresses. The model's injection current (the held-node current of the rail's swing through the three loads) grows only from 0.30 to 1.62 mA over the eightfold input. The model follows it within 20% at every point, because it takes the rail's swing from a locked run at the same amplitude, so the compression is inside its injection current. Its locking strength and Q come from the kicked runs at the nominal code, which do not depend on the input. Read linearly between the 150 and 300 mV points, an 8% lock range needs about 180 mV at rfin.
