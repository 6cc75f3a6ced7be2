# The lock model against the transistors

The lock model's lock range is compared here with the transistor lock-range bench at five points: tt at -40, 27 and 85 C, and the slow and fast CI corners, each at a code that locks 4.725 GHz there. Both benches hold the same code (`--at code=N` where it is not the nominal 9), and the transistor side uses the drawn ring, transconductor, feed and buffers as extracted. The four points away from tt and 27 C were run outside CI on addab26, the first commit with the drawn buffers and feed, the 20 ps step and the nominal code 9. All but the tt -40 C model run also had 8564c4b and 047ec45, which change only the vectors that ngspice keeps (the tt 85 C model run failed in its `.noise` step between the two and was run again after 047ec45). The tt and 27 C point comes from the clean-clone CI run named in the datasheet.

The model measures G3, the third harmonic of the three nodes' impulse sensitivity, from kicks at twelve instants over a third of a period, with charges of +5 and -5 fC differenced and the same again at 2.5 fC as a linearity check. The slope-based figure beside it is the G3 that Adler's equation with the linear ring's Q would need for the slope's third-to-first ratio. It is printed so that a reader can see when the two part, and it is not used.

| Point | Code | Model lock range | Transistor lock range (edges) | Model against transistors | G3 at 5 fC (mrad/fC) | G3 at 2.5 fC over 5 fC | Kicked G3 over slope-based G3 |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, -40 C | 9 | 15.00% | 14.06% (4.485 to 5.150 GHz) | +6.6% | 3.87 | 0.995 | 0.42 |
| tt, 1.8 V, 85 C | 9 | 10.46% | 9.77% (4.531 to 4.993 GHz) | +7.2% | 3.16 | 1.007 | 0.35 |
| ss, 1.62 V, -40 C | 10 | 11.30% | 11.91% (4.310 to 4.873 GHz) | -5.2% | 3.59 | 1.024 | 0.31 |
| ff, 1.98 V, 85 C | 5 | 12.81% | 11.91% (4.384 to 4.947 GHz) | +7.6% | 3.50 | 0.996 | 0.79 |

Every point is within 20%, and the largest gap is 7.6% at ff. The lock-range bench bisects each edge to 0.25% of 4.725 GHz, so its figure carries about 0.5% of its own. The table made on 961eaaa, with the poly ladder, schematic buffers and feed and the nominal code 7, had its largest gap at ff too (+9.4%).

The ss and ff codes are the ones that the lock bench picks for 4.725 GHz there on the drawn cells (lock bench on addab26's layout, outside CI). These runs kicked the nodes with a 10 ps largest step. At ss the 2.5 fC check read 1.024, within its 3% bound but nearer it than at the other points, and the step study then found that 10 ps moves that check by up to 1.8% at ss and ff, so the kicks now take 5 ps (`step_study.md`). G3 moved by under 0.6% between the two steps, so the table's lock ranges stand.

The slope-based figure is 1.3 to 3.2 times the kicked one, which is why the model uses the kicks. The linear ring's Q assumes sinusoidal stages, and this ring's nodes switch with corners. The ratio is nearest one at ff, where the ring's swing is smallest and its nodes are nearest to sinusoids.

## Runs

| Point | Model | Transistors |
|---|---|---|
| tt, 27 C | `signoff run signoff/restria.toml` (CI) | the same |
| tt, -40 C | `signoff sim signoff/restria.toml model --corner tt_1v80_27C --at temp=-40` | `signoff sim signoff/restria.toml lockrange --corner tt_1v80_27C --at temp=-40` |
| tt, 85 C | the same with `--at temp=85` | the same with `--at temp=85` |
| ss | `signoff sim signoff/restria.toml model --corner ss_1v62_m40C --at code=10` | `signoff sim signoff/restria.toml lockrange --corner ss_1v62_m40C --at code=10` |
| ff | `signoff sim signoff/restria.toml model --corner ff_1v98_85C --at code=5` | `signoff sim signoff/restria.toml lockrange --corner ff_1v98_85C --at code=5` |
