# Lock range against input amplitude

The lock-range bench holds the nominal code (12) at tt_1v80_27C and bisects each lock edge to 0.25% of 4.725 GHz, with every trial run for 150 output cycles. The sign-off command sets the source amplitude with `--at amplitude=...`, and since the bench defaults are read ahead of the sign-off header, the value really reaches the trials. The source is 600 mV open-circuit behind 50 ohm at full amplitude, which is 300 mV peak at rfin.

| Source amplitude (open circuit) | At rfin | Lock range | Low edge | High edge | Trials | Run |
|---|---|---|---|---|---|---|
| 0.6 V | 300 mV peak | 15.23% | 4.384 GHz | 5.103 GHz | 17 | `signoff sim signoff/restria.toml lockrange --corner tt_1v80_27C`, commit 4007f8a |
| 0.3 V | 150 mV peak | 8.40% | 4.540 GHz | 4.937 GHz | 17 | the same with `--at amplitude=0.3`, commit 1060b1b |

Both runs simulate the extracted ring and transconductor with the other blocks as schematics. The two commits differ only in documents. Halving the input takes the range from 15.2% to 8.4%, a ratio of 0.55, so the locked limit of 8% still holds at half amplitude, with little to spare.
