# Mismatch draws

Each draw is 30 mismatch samples of the divide bench at tt_1v80_27C with the nominal code of its day (9 from addab26 on, 7 before), with the drawn cells extracted and the other blocks as schematics. Up to 9f696cb only the ring and transconductor were drawn, and from ef96c98 on the buffers and feed are too, so the spacing sigma reads on drawn buffers there for the first time. The CI draw uses signoff's fixed seed. The second draw was run once, outside CI, with `--seed 7`. Every draw below locks every sample.

| Circuits | Draw | Command | Locked | Spacing error sigma | Ring nodes' sigma | Free-running 3 f0, sigma over mean | Free-running 3 f0, range |
|---|---|---|---|---|---|---|---|
| ef15453 (every leaf cell drawn but the prescaler, code 9, reltol 1e-3) | CI seed | the clean-clone CI run of ef15453 (`make test`) | 30 of 30 | 1.101 deg | 0.231 deg | 0.83% | 4.716 to 4.897 GHz |
| 1c45f09 (the same circuits and settings as ef15453) | seed 7 | `signoff sim signoff/restria.toml divide --corner tt_1v80_27C --samples 30 --seed 7 -j 4` on 1c45f09 | 30 of 30 | 0.995 deg | 0.275 deg | 0.95% | 4.711 to 4.897 GHz |
| ef96c98 (drawn buffers and feed, code 9) | CI seed | the clean-clone CI run of ef96c98 (`make test`) | 30 of 30 | 0.838 deg | 0.251 deg | 0.82% | 4.694 to 4.875 GHz |
| ef96c98 (drawn buffers and feed, code 9) | seed 7 | `signoff sim signoff/restria.toml divide --corner tt_1v80_27C --samples 30 --seed 7` on ef96c98 | 30 of 30 | 0.896 deg | 0.280 deg | 0.86% | 4.706 to 4.859 GHz |
| 9f696cb (enable switches and prescaler) | CI seed | the clean-clone CI run of 9f696cb (`make test`) | 30 of 30 | 0.993 deg | 0.252 deg | 0.75% | 4.617 to 4.763 GHz |
| 3c94f6d (n-diffusion ladder) | CI seed | the clean-clone CI run of 4d0e25c (`make test`) | 30 of 30 | 1.202 deg | 0.249 deg | 0.88% | 4.597 to 4.765 GHz |
| 3c94f6d (n-diffusion ladder) | seed 7 | `signoff sim signoff/restria.toml divide --corner tt_1v80_27C --samples 30 --seed 7` on 3c94f6d | 30 of 30 | 1.102 deg | 0.281 deg | 0.71% | 4.646 to 4.769 GHz |
| 961eaaa (poly ladder) | CI seed | the clean-clone CI run of 37e0e82 (`make test`) | 30 of 30 | 1.055 deg | 0.259 deg | 0.85% | 4.638 to 4.788 GHz |
| 961eaaa (poly ladder) | seed 7 | the same command on 961eaaa | 30 of 30 | 0.993 deg | 0.257 deg | 0.71% | 4.644 to 4.767 GHz |

On the circuits of ef15453 every leaf cell but the prescaler is simulated from its layout, so these are the first recorded draws with the input stage and the ladder drawn. The two draws read 1.101 and 0.995 degrees, both under the 1.5 degree limit, and the CI draw is over the aim of 1.0 degree by 10%. The spread rose to 0.83 and 0.95%, so the second draw leaves only 5% of margin to the 1% row. We have not split that rise between the drawn ladder's extracted wiring and the move to `reltol=1e-3`, which changed the free-running 3 f0 by only 0.016% at tt without mismatch (`step_study.md`). The drawn ladder's segments carry no mismatch, as before, so its share of the spread comes from the copier pair and the diode's fingers.

The specification's limit on the spacing sigma is 1.5 degrees, and the project's own limit on the spread is 1%. All nine draws meet them. With the drawn buffers both draws read under the aim of 1.0 degree (0.838 and 0.896), the first pair to do so. We have not split that gain between the buffers' extracted wiring, which slows each buffer's edge alike, and the higher code, whose larger swing drives the first stages harder. The spread rose to 0.82 and 0.86%, still inside 1%, because the feed carries more current at code 9. The aim of 1.0 degree on both draws is missed on 3c94f6d, by 20% and 10%, and `design_notes.md` records the four attempts at it. The CI draw on 9f696cb reads 0.993 degrees, under the aim, though no change there was aimed at the spacing (the headers in the buffers and the prescaler's load on the outputs came in); the second draw was not run on 9f696cb, so the aim on both draws stays unconfirmed.

The ladder change touches no device on the spacing's path, yet both draws moved by about 0.1 degree. The kit's n-diffusion resistor carries no mismatch, so each sample draws 15 fewer mismatch values than before, and we take it that every later device in the netlist then gets other values, which would make the new draws new samples of the same spread. We have not checked that reading device by device. Four draws of 30 give 0.99 to 1.20 degrees, a scatter of the size that 30 samples allow (about 13%).

For comparison, the CI draw on the circuits of ec5cf7b (the nine-finger diode and the wide loads not yet in) gave 1.183 degrees and a spread of 2.17%, from 4.456 to 4.946 GHz, in a run of the same command with the divide bench's free-running figure added.

The ring nodes' figure is the signed spacing error of n1, n3 and n2 read at their own mid-level, so it shows the ring's share apart from the buffers'.
