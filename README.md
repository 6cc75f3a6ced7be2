# Restria

Restria is a divide-by-three injection-locked ring divider for SKY130. It takes the 4.725 GHz oscillator of a GNSS L1 receiver and gives the harmonic-rejection mixer three 1.575 GHz phases, 120 degrees apart. The ring is three NMOS inverters with res_high_po loads on one shared rail. The input current is injected only into that rail, so no device hangs on a ring node and the three stages stay identical. The ring's third harmonic is in phase at all three nodes, and that is what the rail injection locks.

```
               code0..3
                  |
  ibias --> [restria_dac] --pgate--> [restria_feed] --+-- rail --+
                  | pbias                            |          |
                  v                                  |   [restria_ring] -- n1 --> [restria_buffer] --> lo000
  rfin --> [restria_input] --gate--> [restria_gm] ---+          |     \-- n3 --> [restria_buffer] --> lo120
                                     (MIM onto rail)            |      \- n2 --> [restria_buffer] --> lo240
```

A PMOS feed sets the rail current and so the free-running frequency. Its gate comes from a four-bit resistor ladder fed by the 20 uA bias current, so the code and not the supply sets the feed. The ladder is n-diffusion, whose drop grows with temperature as the feed's gain falls, so a held code's free-running frequency moves at most 3.5% from -40 to 85 C, against 7.4% with the poly ladder before (model runs of the temperature-hold records on 3c94f6d and 961eaaa, `doc/design_notes.md`). A long-channel copy of that current runs the ladder's diode, nine fingers at about 174 uA, so that the diode's mismatch moves the free-running frequency by under 1%. The input is terminated in 50 ohm, AC-coupled into a common-source transconductor, and coupled onto the rail through a 0.6 pF MIM capacitor. Each output buffer is AC-coupled, self-biased and tapered to drive 50 fF of mixer switch gate.

The ring's pull-downs are nfet_01v8_lvt 80/0.2 against 5.73 x 10.6 um loads, wide so that the contact heads' mismatch stays small. A resistor-loaded ring's frequency is U-shaped in its rail current, so the ladder puts code 0 near the bottom of that curve and code 15 at the highest rail that the feed's headroom allows at ss and 85 C, the slowest point. The codes reach 4.4, 4.725 and 5.1 GHz at every CI corner and at six of the seven crossing corners. The drawn buffers load each ring node with 16 fF more than their schematic did and slow the ring by 5.5%, so the slowest crossing (ss, 1.62 V, 85 C) no longer locks 5.1 GHz, which stays open in `signoff/pending` (`doc/crossings.md`). The ring core (restria_ring), the transconductor (restria_gm), the output buffer (restria_buffer), the feed (restria_feed), the input stage (restria_input), the ladder (restria_dac) and the prescaler (restria_prescaler) are drawn by `layout/draw.py`, one module a cell. Every figure of the divider is simulated on their extracted netlists except the prescaler's, which still runs as its schematic because the drawn cell draws 52.2 uA at ff against the 50 uA row (`signoff/pending`).

## Results

The figures below come from the clean-clone CI run of ef15453 (`.ci/run` with an empty HOME), which ended in `SIGNOFF PASS` for restria and for each drawn cell's own configuration (restria_buffer, restria_dac, restria_feed, restria_gm, restria_input, restria_prescaler and restria_ring). Every cell but the prescaler is simulated from its extracted layout and the prescaler from its schematic, which signoff reports as "met on the schematic" because not every block is drawn. Only a `SIGNOFF PASS` line from `signoff run` means signed off. `doc/datasheet.md` gives every row with its view and run, the power of each block and the outputs' edges.

| Figure | Limit | Result | Corner | View |
|---|---|---|---|---|
| Divide-by-3 lock at 4.725 GHz, nominal code 9 | locked | locked, ratio 3.0001, 35 cycles | tt | extracted cells |
| Lock at 4.4 GHz with some code | every corner | tt code 7, ss code 9, ff code 3 | all three | extracted cells |
| Lock at 4.725 GHz with some code | every corner | tt code 9, ss code 10, ff code 6 | all three | extracted cells |
| Lock at 5.1 GHz with some code | every corner | tt code 11, ss code 13, ff code 8 | all three | extracted cells |
| Input lock range at code 9 | at least 8% | 11.52% (4.494 to 5.039 GHz) | tt | extracted cells |
| Phase spacing error sigma, 30 samples | at most 1.5 deg | 1.101 deg on the CI draw, 0.995 deg on a second draw with seed 7 on 1c45f09 (`doc/mismatch_draws.md`) | tt | extracted cells |
| Free-running 3 f0 spread at code 9, 30 samples (own row) | at most 1% | 0.83% (0.95% on the seed 7 draw) | tt | extracted cells |
| Phase spacing error, no mismatch | at most 1 deg | 0.142 deg at worst (ss) | all three | extracted cells |
| Lock time, output cycles from the input's start until lo000's phase against the input stays within 3 degrees of its final value, worst of four start phases | at most 100 cycles | 47 (tt), 51 (ss), 25 (ff) | all three | extracted cells |
| Start-up at codes 0 and 15, from en rising after the supplies | starts | starts within 132 ns, pgate settled by 178 ns | all three | extracted cells |
| Total power, locked, code 9 | at most 14 mW | 11.65 mW | tt | extracted cells |
| Model lock range at code 9, and its agreement | within 20% | 12.18% against 11.52%, 5.7% apart | tt | model |
| Model lock range at code 9 (own row) | at least 8% | 12.18%, 11.13%, 11.88% | tt, ss, ff | model |
| Ladder switch over its segment | at most 0.2 | 0.133 (worst at ss) | all three | extracted ladder |
| ibias pin voltage | at least 0.25 V | 0.74 V (worst at ss) | all three | extracted ladder |
| Ring node spacing, drawn ring alone | at most 1 deg | 0.059 deg at worst | all three | extracted ring |
| Input return loss at 4.725 GHz, drawn input stage (own row) | at least 10 dB | 22.87 dB at worst (ff) | all three | extracted input stage |
| Ladder's pgate settling within half a code step (own row) | at most 240 ns | 90.3 ns at worst (ff) | all three | extracted ladder |
| Transconductor into a held rail, drawn | at least 1500 uA | 2276 uA at worst | all three | extracted transconductor |
| Buffer alone, delay, rise and fall into the switch (own rows) | 275, 114.5 and 59.5 ps | 271.6, 112.3 and 58.1 ps at worst (ss) | all three | extracted buffer |
| Feed alone, current against the schematic and rail capacitance (own rows) | 0.975 to 1.025, 160 fF | 0.999 to 1.006, 132.6 fF at worst (ss) | all three | extracted feed |
| Power-down current, en low, refclk running (own rows) | 1 uA at tt, 5 uA | 0.015 uA at tt, 4.34 uA at ff | all three | extracted cells |
| Search logic with en low (own row) | at most 100 nA | 37.9 nA at worst (ff) | all three | standard cells |
| Logic bench failures, 70 cases | 0 | 0, with 3 listed misses | one run | Icarus |
| Search time in the product (own row) | at most 50 us | 45.15 us at worst (a run of all 16 codes) | one run | Icarus |
| Reset test, unknown outputs | 0 | 0 of 620 checks | one run | Icarus |
| Logic routed, setup and hold slack with 5% derate | at least 0 | 0.489 / 0.199 ns slow, 2.873 / 0.133 ns fast, no DRC or antenna errors | one run | OpenROAD flow |
| Prescaler divides lo000 by 8 at 1.575 and 1.7 GHz (own rows) | exactly 8 | 8 | all three | schematic, and the drawn cell in its own configuration |
| Prescaler supply current while dividing (own row) | at most 50 uA | 34.9 uA at worst (ff) on the schematic, 52.2 uA on the drawn cell (local run on f4af75f, not met) | all three | schematic |
| Whole divider with the search logic through d_cosim | locks, divides by 3, at most 1 deg | locked at codes 8, 11 and 5, divided by 3, spacing error 0.083, 0.143 and 0.045 deg | all three | extracted cells, logic in Icarus |

The CI took 59 min 25 s and 272 core-minutes of CPU, over the 200 core-minutes and about 30 minutes that it aims at, which stays open in `signoff/pending` (`doc/bench_times.md`). The drawn buffers slowed the ring by 5.5%, so the nominal code moved from 7 to 9 (`doc/design_notes.md`).

![The three outputs locked at 4.725 GHz at tt](doc/divide_tt.png)

*The three outputs locked at 4.725 GHz, tt, code 9. Extracted cells with the prescaler schematic, divide bench, clean-clone CI run of ef15453.*

![Signed spacing error of the 30 mismatch samples](doc/spacing_histogram.png)

*Signed spacing error of the 30 mismatch samples of the CI draw at tt. Extracted cells with the prescaler schematic, divide bench, clean-clone CI run of ef15453.*

The corners are tt_1v80_27C, ss_1v62_m40C and ff_1v98_85C. On fb65fdd, with the drawn buffers and feed, six of the seven crossing corners outside CI met every lock and start-up row, and ss_1v62_85C missed 5.1 GHz (`doc/crossings.md`). On addab26 the model was within 7.6% of the transistors' lock range at tt at -40 and 85 C and at the slow and fast corners (`doc/model_temperature.md`). The temperature-hold record for the start-up search, with both ends of each run found on transistors and the run's middle held, holds the chosen code at 23 of 24 checks on 15fa2b1 and misses at ss_1v62 searched at -40 C and held at 85 C (`doc/temperature_hold.md`), which stays open in `signoff/pending` after a fourth recorded attempt.

## Pins

| Pin | Kind | Level |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, for the DAC, feed, input and transconductor |
| vddo | supply | 1.62 to 1.98 V, for the three buffers only |
| vss | ground | 0 V, tapped to the substrate |
| ibias | input | 20 uA drawn out of the pin, which stays at 0.25 V or more |
| en | input | static CMOS on vdd, low powers the divider down and resets the logic |
| auto | input | static CMOS on vdd, high lets the search set the code, low passes code0 to code3 through |
| code0 to code3 | input | static CMOS on vdd, code0 is the LSB, code 0 is the lowest frequency, used while auto is low |
| refclk | input | CMOS clock on vdd, the receiver's 16.368 MHz reference |
| rfin | input | 300 mV peak at 4.725 GHz from 50 ohm, AC-coupled inside |
| lo000, lo120, lo240 | output | rail to rail on vddo, each into 50 fF, held low while en is low |
| locked | output | CMOS on vdd, high while the last two windows counted within tolerance |

The nominal code is 9. It holds for the extracted cells. The drawn cells' schematics carry no wiring capacitance and run faster, so code 9 does not lock 4.725 GHz on them at tt, and a simulation of the schematics needs a lower code. The nominal code is set once, in `signoff/restria.toml` (`set nominal_code`), and every bench reads it there.

## Enable and the code search

With en low every block is off: the feed's gate and pbias are pulled to vdd, a header opens the bias pin's copier so that the bias generator's current has no path, the transconductor's gate is held at vss, the buffers' headers cut their supply and their outputs stay low, and refclk is gated at the logic's pin. When en rises, the ring starts, and with auto high the start-up search (`rtl/restria_search.sv`, on sky130_fd_sc_hd at vdd) sets the code. restria_prescaler divides lo000 by eight, and the logic counts that clock over 32 refclk cycles (1.96 us), where 4.725 GHz reads 385 counts and one count is 0.26%. A bisection over the 16 codes finds a code within two counts, a walk up and then down finds both ends of the run of codes within tolerance, and the search holds the run's middle code, rounded towards the slow end. Then locked follows the count, and two windows out of tolerance drop it and start the search again from the held code. With auto low the code pins set the code, as before, and locked still follows the count.

| Mode | en | auto | Code | locked |
|---|---|---|---|---|
| powered down | low | any | 0 | low |
| search | high | high | set by the search | high while the count is within tolerance |
| manual | high | low | code0 to code3 | high while the count is within tolerance |

The logic is signed off by its Icarus bench (`rtl/tb/`, 43 cases from the lock model's bands at the three CI corners, shifted by 3 sigma of mismatch and by the temperature-hold record's drift), a reset test that drives unknown inputs, and the stock OpenROAD flow (`flow/run.sh`). The whole divider runs with the logic in ngspice through d_cosim at every corner, with windows of 203 ns (`rtl/restria_search_cosim.sv`).

## Tools

The project needs the `signoff` command, which runs the benches at every corner and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. Besides it we use ngspice 45 with the sky130A PDK under `$PDK_ROOT`, Magic (its sky130 device generators and extraction), KLayout and Netgen, which signoff runs for the drawn cells, Icarus Verilog 13 (with ngspice's d_cosim shim for it), Yosys with read_slang, OpenROAD and the OpenROAD flow scripts in `$FLOW_HOME` (`/opt/orfs/flow` unless set), GNU make and Python 3.11 or later. The Makefile makes its own Python environment in `build/venv` (numpy, matplotlib, pytest and gdstk) on first use and puts it first on `PATH`, so the post scripts and command benches that signoff starts as `python3` run in it too. `.ci/run` installs make and python3-venv when they are missing, then calls `make test`.

## Commands

```
make sim     # divide bench at typical, prints lock, spacings and power, writes doc/divide_tt.png
make test    # unit tests, the drawn cores, then signoff run on each configuration in signoff/
```

Both make the Python environment they need, so a fresh clone needs only the tools above (`doc/fresh_clone.md` records `make sim` in one). `make unit` runs the unit tests alone, `make layout` draws the ring, transconductor, buffer, feed, input stage, ladder and prescaler into `build/gds/` with their pictures in `doc/`, `make logic` writes restria_search as standard cells in SPICE to `build/logic/` for the logic's power-down bench, and `make sizing` rebuilds the gm/ID, ring delay, node noise and ring tuning tables in `sizing/tables/` from their decks. Four targets run by hand, outside CI, and their results are recorded in `doc/`. `make crossings` runs the crossing corners (`doc/crossings.md`). `make sweeps` runs the lock range against input amplitude on transistors and in the model, and the model's coverage at every crossing (`doc/lock_range_amplitude.md`). `make temperature-hold` takes the run of locking codes from the model at -40, 27 and 85 C at each process and supply end, walks both ends of each run on transistors at that temperature, and holds the start-up search's code on transistors at the other temperature end (`doc/temperature_hold.md`; `HOLD_JOBS=N` runs N model points and N held-code runs at once). `make datasheet RUN="..."` remakes the datasheet's plots from the last `signoff run signoff/restria.toml` in `build/signoff/restria/`, naming that run in every caption.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit per block, and the top level `restria.spice` (instances only) |
| `layout/` | one module a drawn cell (ring, gm, buffer, feed), their shared helpers, the script that draws them all and the one that pictures them |
| `benches/` | ngspice decks, the testbench defaults and the shared fixture |
| `restria/` | measurement code, the lock and lock-range searches, the lock model, the mismatch estimate and the plots |
| `sizing/` | gm/ID, delay, noise and ring tuning decks with their generated tables |
| `rtl/` | restria_search in SystemVerilog, its d_cosim wrapper, and its Icarus bench and reset test in `rtl/tb/` |
| `flow/` | the stock OpenROAD flow's configuration, constraints and timing script for restria_search, run by `flow/run.sh` |
| `signoff/` | the product's configuration, the drawn cores' own configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, run outside CI |
| `sweeps/` | the configurations of the amplitude sweep and the temperature-hold record, run outside CI |
| `doc/` | datasheet, design review, design notes, crossings, sweeps, mismatch draws, the model against the transistors, the temperature-hold record, bench times and plots |
| `tests/` | unit tests, hand-written inputs in `tests/cases/` and planted faults in `tests/faults/` |
