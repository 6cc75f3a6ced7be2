# Mismatch draws

Each draw is 30 mismatch samples of the divide bench at tt_1v80_27C with the nominal code 7, on the circuits of 961eaaa (extracted ring and transconductor, the other blocks as schematics). The CI draw uses signoff's fixed seed. The second draw was run once, outside CI, with `--seed 7`. Both lock every sample.

| Draw | Command | Locked | Spacing error sigma | Ring nodes' sigma | Free-running 3 f0, sigma over mean | Free-running 3 f0, range |
|---|---|---|---|---|---|---|
| CI seed | the clean-clone CI run of 37e0e82 (`make test`) | 30 of 30 | 1.055 deg | 0.259 deg | 0.85% | 4.638 to 4.788 GHz |
| seed 7 | `signoff sim signoff/restria.toml divide --corner tt_1v80_27C --samples 30 --seed 7` on 961eaaa | 30 of 30 | 0.993 deg | 0.257 deg | 0.71% | 4.644 to 4.767 GHz |

The specification's limit on the spacing sigma is 1.5 degrees, and the project's own limit on the spread is 1%. Both draws meet them. The aim of 1.0 degree on both draws is met on the second and missed by 5% on the CI draw, which `design_notes.md` explains.

For comparison, the CI draw on the circuits of ec5cf7b (the nine-finger diode and the wide loads not yet in) gave 1.183 degrees and a spread of 2.17%, from 4.456 to 4.946 GHz, in a run of the same command with the divide bench's free-running figure added.

The ring nodes' figure is the signed spacing error of n1, n3 and n2 read at their own mid-level, so it shows the ring's share apart from the buffers'.
