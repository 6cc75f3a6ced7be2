# Lock range against input amplitude

The lock-range bench holds the nominal code (7) at tt_1v80_27C and bisects each lock edge to 0.25% of 4.725 GHz, with every trial run for 150 output cycles. The sign-off command sets the source amplitude with `--at amplitude=...`, and since the bench defaults are read ahead of the sign-off header, the value really reaches the trials. The source is 600 mV open-circuit behind 50 ohm at full amplitude, which is 300 mV peak at rfin.

| Source amplitude (open circuit) | At rfin | Lock range | Low edge | High edge | Trials | Run |
|---|---|---|---|---|---|---|
| 0.6 V | 300 mV peak | 12.70% | 4.430 GHz | 5.030 GHz | 17 | clean-clone CI run of 1860da1 |
| 0.3 V | 150 mV peak | 6.84% | 4.559 GHz | 4.882 GHz | 17 | `signoff sim signoff/restria.toml lockrange --corner tt_1v80_27C --at amplitude=0.3`, commit 937e0ee |

Both runs simulate the extracted ring and transconductor with the other blocks as schematics. The circuits of the two commits are the same, and 1860da1 adds only sizing tables and documents. Halving the input takes the range from 12.7% to 6.8%, a ratio of 0.54, so at half amplitude the range falls below the 8% that the specification asks for at full amplitude. The 40/0.3 ring of commit 4007f8a gave 15.23% and 8.40%, because its 7.5 um loads put a higher impedance on the rail.
