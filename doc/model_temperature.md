# The lock model against the transistors

The table below was made on 961eaaa, with the res_high_po ladder. The n-diffusion ladder of 3c94f6d moves each code's frequency at ss, ff and the temperature ends, and the 2.5 fC linearity check now runs at four of the twelve instants; the five points were not run again on those circuits. At tt and 27 C the CI run of 4d0e25c gives 12.97% from the model against 12.50% from the transistors.

The lock model's lock range is compared here with the transistor lock-range bench at five points: tt at -40, 27 and 85 C, and the slow and fast CI corners, each at a code that locks 4.725 GHz there. Every run is on the circuits of 961eaaa, outside CI. Both benches hold the same code (`--at code=N` where it is not the nominal 7), and the transistor side uses the extracted ring and transconductor.

The model measures G3, the third harmonic of the three nodes' impulse sensitivity, from kicks at twelve instants over a third of a period, with charges of +5 and -5 fC differenced and the same again at 2.5 fC as a linearity check. The slope-based figure beside it is the G3 that Adler's equation with the linear ring's Q would need for the slope's third-to-first ratio. It is printed so that a reader can see when the two part, and it is not used.

| Point | Code | Model lock range | Transistor lock range (edges) | Model against transistors | G3 at 5 fC (mrad/fC) | G3 at 2.5 fC over 5 fC | Kicked G3 over slope-based G3 |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 7 | 12.99% | 12.50% (4.393 to 4.983 GHz) | +3.9% | 3.89 | 0.997 | 0.50 |
| tt, 1.8 V, -40 C | 7 | 16.08% | 14.84% (4.457 to 5.159 GHz) | +8.3% | 4.30 | 0.996 | 0.51 |
| tt, 1.8 V, 85 C | 7 | 10.91% | 10.55% (4.393 to 4.891 GHz) | +3.5% | 3.53 | 0.998 | 0.45 |
| ss, 1.62 V, -40 C | 7 | 11.88% | 12.70% (4.273 to 4.873 GHz) | -6.5% | 3.89 | 0.997 | 0.36 |
| ff, 1.98 V, 85 C | 4 | 13.89% | 12.70% (4.448 to 5.048 GHz) | +9.4% | 3.80 | 0.996 | 0.90 |

Every point is within 20%, and the largest gap is 9.4% at ff. The lock-range bench bisects each edge to 0.25% of 4.725 GHz, so its figure carries about 0.5% of its own.

The slope-based figure is 1.1 to 2.8 times the kicked one, which is why the model uses the kicks. The linear ring's Q assumes sinusoidal stages, and this ring's nodes switch with corners. The ratio is close to one only at ff, where the ring's swing is smallest and its nodes are nearest to sinusoids.

At the tt points with the old six-kick extraction the model read 13.59% at 27 C and 2.52% at 85 C (model bench on ec5cf7b). The 85 C figure came from edge thresholds taken from each kicked run's own extremes, which include the kick's spike on n1. Edges are now found at the unkicked run's level.

## Runs

| Point | Model | Transistors |
|---|---|---|
| tt, 27 C | `signoff sim signoff/restria.toml model --corner tt_1v80_27C` | `signoff sim signoff/restria.toml lockrange --corner tt_1v80_27C` |
| tt, -40 C | the same with `--at temp=-40` | the same with `--at temp=-40` |
| tt, 85 C | the same with `--at temp=85` | the same with `--at temp=85` |
| ss | `make temperature-hold`, point ss_1v62 at -40 C (the CI corner's settings at the nominal code) | `signoff sim signoff/restria.toml lockrange --corner ss_1v62_m40C` |
| ff | `signoff sim signoff/restria.toml model --corner ff_1v98_85C --at code=4` | `signoff sim signoff/restria.toml lockrange --corner ff_1v98_85C --at code=4` |

At ss the lock bench takes code 8 for 4.725 GHz, because its free-running 3 f0 lies nearest, but code 7 locks it too (its band above runs from 4.273 to 4.873 GHz), so the nominal code is used there.
