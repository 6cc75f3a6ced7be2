# Restria datasheet

Restria divides a 4.725 GHz oscillator by three and gives the harmonic-rejection mixer of a GNSS L1 receiver three 1.575 GHz phases, 120 degrees apart. It is a ring of three resistor-loaded NMOS inverters on one shared rail. The input is converted to a current and coupled onto that rail through a MIM capacitor, so no device hangs on a ring node and the three stages stay identical. The rail's tone reaches all three nodes in phase and locks the ring's third harmonic. A PMOS feed sets the rail current and so the free-running frequency, and a four-bit resistor ladder sets the feed's gate from the 20 uA bias current.

```
               code0..3
                  |
  ibias --> [restria_dac] --pgate--> [restria_feed] --+-- rail --+
                  | pbias                            |          |
                  v                                  |   [restria_ring] -- n1 --> [restria_buffer] --> lo000
  rfin --> [restria_input] --gate--> [restria_gm] ---+          |     \-- n3 --> [restria_buffer] --> lo120
                                     (MIM onto rail)            |      \- n2 --> [restria_buffer] --> lo240
```

| Block | Contents |
|---|---|
| restria_dac | a long-channel copy of the ibias current that feeds a pfet_01v8_lvt diode of nine 4.4/0.5 fingers with about 174 uA and the ladder with 20 uA, then n-diffusion (res_generic_nd) segments of 1, 2, 4 and 8 units (560 ohm each unit at 27 C, rising about 20% from -40 to 85 C so that a held code drifts little), each shorted by a complementary switch when its bit is 0 |
| restria_feed | pfet_01v8_lvt 300/0.5, 68 times one diode finger, drawn in 10 fingers of 30 um with the drains shared inward |
| restria_ring | three nfet_01v8_lvt 80/0.2 pull-downs (10 fingers of 8 um) against res_high_po 5.73 x 10.6 um loads, drawn |
| restria_gm | nfet_01v8 24/0.15 common-source stage at about 1.6 mA with a res_high_po load, and a 0.6 pF cap_mim_m3_1 onto the rail, drawn |
| restria_input | 50 ohm generic-poly termination, 1 pF MIM coupling, gate bias from a 1/30 replica |
| restria_buffer | 0.40 pF MIM coupling, a self-biased 8/16 inverter, then 2.4/4.8 and 6/12 inverters into 50 fF, with pfet headers on the first and last stages for power-down, drawn |
| restria_prescaler | three TSPC dividers by two from lo000 on vdd, an idle detector that resets them when the clock stops, and one pfet and one nfet as a dummy input on each of lo120 and lo240 |
| restria_search | SystemVerilog on sky130_fd_sc_hd: window counter of pclk, the search and the code multiplexer |

The ring core, the transconductor, the output buffer, the feed, the input stage and the ladder are drawn by `layout/draw.py` (one module a cell under `layout/`), and every figure of the divider is simulated on their extracted netlists, with the prescaler as its schematic. The pictures of the drawn cells are `restria_ring.png`, `restria_gm.png`, `restria_buffer.png`, `restria_feed.png`, `restria_input.png` and `restria_dac.png` in this folder.

## Pins

| Pin | Kind | Level |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, for the DAC, feed, input and transconductor |
| vddo | supply | 1.62 to 1.98 V, for the three buffers only |
| vss | ground | 0 V, tapped to the substrate |
| ibias | input | 20 uA drawn out of the pin, which stays at 0.25 V or more |
| en | input | static CMOS on vdd, low powers the divider down and resets the logic |
| auto | input | static CMOS on vdd, high lets the search set the code |
| code0 to code3 | input | static CMOS on vdd, code0 is the LSB, code 0 is the lowest frequency, used while auto is low |
| refclk | input | CMOS clock on vdd, 16.368 MHz |
| rfin | input | 300 mV peak at 4.725 GHz from 50 ohm, AC-coupled inside |
| lo000, lo120, lo240 | output | rail to rail on vddo, each into 50 fF of mixer switch gate, low while en is low |
| locked | output | CMOS on vdd, high while the last two windows counted within tolerance |

## Operating conditions

| Condition | Range |
|---|---|
| Supplies vdd and vddo | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Input | 300 mV peak at 4.4 to 5.1 GHz, from a 50 ohm source |
| Input phase noise, for the model's phase-noise figure | -110 dBc/Hz at 1 MHz, falling 20 dB a decade (an assumed source, not a measurement) |
| Bias | 20 uA into ibias |
| Load | 50 fF of switch gate and 5 fF of route on each output |
| Tuning | static code; nominal code 9 on the extracted cells |

The CI corners are tt_1v80_27C, ss_1v62_m40C (slow, cold, low supply, passives high) and ff_1v98_85C (fast, hot, high supply, passives low). Seven crossing corners outside CI are in `crossings.md`.

## Performance

Every row comes from the clean-clone CI run of ef15453 (`.ci/run` with an empty HOME), which ended in `SIGNOFF PASS` for restria and for the own configuration of every drawn cell (restria_buffer, restria_dac, restria_feed, restria_gm, restria_input, restria_prescaler and restria_ring). The view is "extracted cells" where every cell but the prescaler is simulated from its extracted layout and the prescaler from its schematic, an extracted cell's name where that cell runs alone, and "model" for the lock model.

| Row | Limit | Result | Corner | View |
|---|---|---|---|---|
| divide_tt: divide by 3 at 4.725 GHz, code 9 | locked | locked, ratio 3.0001, lock in 35 cycles | tt | extracted cells |
| lock_4400: lock at 4.4 GHz with some code | every corner | codes 7, 9 and 3 | tt, ss, ff | extracted cells |
| lock_4725: lock at 4.725 GHz with some code | every corner | codes 9, 10 and 6 | tt, ss, ff | extracted cells |
| lock_5100: lock at 5.1 GHz with some code | every corner | codes 11, 13 and 8 | tt, ss, ff | extracted cells |
| lock_range: input lock range at code 9 | at least 8% | 11.52% (4.494 to 5.039 GHz) | tt | extracted cells |
| spacing_sigma: spacing error sigma, 30 mismatch samples | at most 1.5 deg | 1.101 deg (0.995 deg on a second draw with seed 7 on 1c45f09, outside CI) | tt | extracted cells |
| free_spread: free-running 3 f0 at code 9, sigma over mean, 30 samples (own row) | at most 1% | 0.83% (0.95% on the seed 7 draw) | tt | extracted cells |
| phase_error: spacing error without mismatch | at most 1 deg | 0.097, 0.142 and 0.080 deg | tt, ss, ff | extracted cells |
| lock_time: output cycles from the input's start until lo000's phase against the input stays within 3 degrees of its final value, worst of four start phases | at most 100 cycles | 47, 51 and 25 cycles | tt, ss, ff | extracted cells |
| startup: codes 0 and 15, from en rising after the supplies | starts | starts by 132 ns, pgate settled by 178 ns | tt, ss, ff | extracted cells |
| power: total, locked at code 9 | at most 14 mW | 11.65 mW | tt | extracted cells |
| model_lock_range: model lock range at code 9 | none (printed) | 12.18% | tt | model |
| model_agreement_pct (goal) | at most 20% | 5.7% (12.18% against 11.52%) | tt | model and extracted cells |
| phase_noise: locked phase noise at 1 MHz less the input's (stretch) | -10.5 to -8.5 dB | -9.44, -9.48 and -9.36 dB | tt, ss, ff | model estimate |
| coverage_low: lowest input of gap-free coverage (stretch) | at most 4.2 GHz | 3.38, 3.13 and 3.97 GHz | tt, ss, ff | model |
| coverage_high: highest input of gap-free coverage (stretch) | at least 5.3 GHz | 6.22, 5.72 and 6.60 GHz | tt, ss, ff | model |
| coverage_gapless: 4.4 to 5.1 GHz without gaps (stretch) | 1 | 1 at every corner | tt, ss, ff | model |
| model_lock_range_corners: model lock range at code 9 | at least 8% | 12.18, 11.13 and 11.88% | tt, ss, ff | model |
| dac_switch: ladder switch over its segment | at most 0.2 | 0.053, 0.133 and 0.036 | tt, ss, ff | extracted ladder |
| ibias_compliance: lowest ibias pin voltage | at least 0.25 V | 1.09, 0.74 and 1.43 V | tt, ss, ff | extracted ladder |
| ring_oscillates: drawn ring alone, free-running | runs | runs | tt, ss, ff | extracted ring |
| ring_spacing: drawn ring alone, node spacing | at most 1 deg | 0.059 deg at worst | tt, ss, ff | extracted ring |
| gm_injection: drawn transconductor into a held rail | at least 1500 uA | 2276 uA at worst | tt, ss, ff | extracted transconductor |
| buffer_delay, buffer_rise, buffer_fall: drawn buffer alone into the switch and 5 fF of route (own rows) | at most 275, 114.5 and 59.5 ps | 157.8, 83.3 and 51.6 ps at tt, 271.6, 112.3 and 58.1 ps at ss, 120.4, 74.2 and 49.5 ps at ff | tt, ss, ff | extracted buffer |
| feed_current: drawn feed over the schematic's device, code 7's pgate (own row) | 0.975 to 1.025 | 1.003, 0.999 and 1.006 | tt, ss, ff | extracted feed |
| feed_rail_capacitance: drawn feed on a held rail at 4.725 GHz (own row) | at most 160 fF | 120.7, 132.6 and 111.3 fF | tt, ss, ff | extracted feed |
| input_return_loss: drawn input stage, `.ac` bench at 4.725 GHz (own row) | at least 10 dB | 26.8, 25.5 and 22.9 dB | tt, ss, ff | extracted input stage |
| dac_settle: drawn ladder's pgate within half a code step (own row) | at most 240 ns | 74.8, 55.5 and 90.3 ns | tt, ss, ff | extracted ladder |
| prescaler_ratio_1575, prescaler_ratio_1700: drawn prescaler alone (own rows) | exactly 8 | 8 at every corner | tt, ss, ff | extracted prescaler |
| prescaler_cin_in, dummy120, dummy240 and their match: drawn prescaler alone (own rows) | at most 5 fF, match 0.5 fF | 4.29 to 4.90 fF, match 0.124, 0.219 and 0.058 fF | tt, ss, ff | extracted prescaler |

The free-running tuning runs from 3.52 to 5.76 GHz at tt, 3.23 to 5.34 GHz at ss and 4.14 to 6.15 GHz at ff over the 16 codes (lock bench), and the lock bench's largest step is 3.9%, 4.2% and 3.1%. The feed keeps 0.35 V at the ripple's peak at tt with code 15, and 0.16 V at ss, where no target needs code 15. At ff code 9 runs free above the band, so the model's locked run at ff is at a code that does not lock 4.725 GHz, and its spacing estimate is left out there. The crossings outside CI lock every target at six of seven points, and ss_1v62_85C misses 5.1 GHz (`crossings.md`).

## Power

The model bench's locked run at code 9 reads the current of each block's vdd pin through a zero-volt source in its own copy of the top level, and the buffers' from vddo.

| Block | tt (mW) | ss (mW) |
|---|---|---|
| restria_dac, with the pin-current copier | 0.39 | 0.35 |
| restria_feed and restria_ring | 4.55 | 3.93 |
| restria_input | 0.10 | 0.08 |
| restria_gm | 4.19 | 3.55 |
| three restria_buffer | 2.37 | 1.72 |
| Total | 11.61 | 9.63 |

These come from the CI run of ef15453. The total at tt agrees with the divide bench's 11.65 mW. At ff code 9 runs free at 5.22 GHz (lock bench) and does not lock 4.725 GHz, so its block figures are left out here. Code 9 draws more feed current than code 7 did, and the drawn buffers' wiring adds about 0.2 mW.

## Enable and power-down

With en low the feed's gate and pbias are pulled to vdd, a pfet header opens the bias pin's copier so that the bias generator's 20 uA has no path, the transconductor's gate is held at vss, and two headers in each buffer cut its first and last stages while a pull-down holds its output low. refclk is gated by en at the logic's pin. Every switch that en adds sits off the ring's nodes and off the rail.

| Row | Limit | Result | Corner | View |
|---|---|---|---|---|
| powerdown_current_tt (own row) | at most 1 uA | 0.015 uA | tt | extracted cells |
| powerdown_current (own row) | at most 5 uA | 0.015, 0.00023 and 4.34 uA | tt, ss, ff | extracted cells |
| powerdown_lo000_low, lo120, lo240 (own rows) | at most 0.1 V | under 0.5 uV | tt, ss, ff | extracted cells |
| logic_powerdown_current (own row) | at most 100 nA | 4.4, 3.2 and 37.9 nA | tt, ss, ff | standard cells |
| startup: codes 0 and 15, from en rising after the supplies | starts | starts at every corner | tt, ss, ff | extracted cells |

The power-down bench holds en low with the supplies up, sinks ibias through a bench-side nfet mirror so that the pin is free to fall, and runs refclk at 16.368 MHz. It reads 4.40 uA at ff with the input on. At ff and 85 C the feed (300 um lvt with its gate at vdd) leaks most of the 4.34 uA into the ring's pull-downs. The logic's own bench holds restria_search, synthesised onto sky130_fd_sc_hd by Yosys (`make logic`), with en low and refclk running. Our split of the 5 uA budget gives the logic 100 nA. The figures come from the clean-clone CI run of ef15453.

## Start-up code search

restria_prescaler divides lo000 by eight (about 197 MHz), and restria_search counts that clock over 32 refclk cycles (1.96 us). At 4.725 GHz a window reads 385 counts, so one count is 0.26% and the tolerance of two counts is 0.52%. A bisection over the 16 codes finds a code within tolerance, a walk up and then down finds both ends of the run of such codes, and the search holds the run's middle code, rounded towards the slow end. A held code slows as the die warms at ss and speeds up at ff, so the middle keeps room on both sides. locked then follows the count, and two windows out of tolerance drop it and start the search again from the held code. After each code change the logic waits 5 refclk cycles (305 ns) for pgate and the ring to settle, and after en rises 8 cycles (489 ns) for the ring to start. With auto low, code0 to code3 set the code and locked still follows the count.

| Row | Limit | Result | View |
|---|---|---|---|
| search_failures (own row) | 0 | 0 of 70 cases, and 3 listed misses | logic bench |
| search_time (own row) | at most 50 us | 45.15 us at worst (a run of all 16 codes) | logic bench |
| search_unknown_outputs (own row) | 0 | 0 over 620 checks | reset test |
| flow_route_drc, flow_antenna_nets (own rows) | 0 | 0 and 0 | routed |
| flow_setup_slow, flow_hold_slow (own rows) | at least 0 | 0.489 and 0.199 ns | routed, ss 1.60 V 100 C, 5% derate |
| flow_setup_fast, flow_hold_fast (own rows) | at least 0 | 2.873 and 0.133 ns | routed, ff 1.95 V -40 C, 5% derate |
| prescaler_ratio_1575, prescaler_ratio_1700 (own rows) | exactly 8 | 8 at every corner | schematic |
| prescaler_cin_lo000, lo120, lo240 (own rows) | at most 5 fF | 3.07 to 3.55 fF | schematic |
| prescaler_cin_match (own row) | at most 0.5 fF | 0.034, 0.055 and 0.076 fF | schematic |
| prescaler_current (own row) | at most 50 uA | 30.5, 26.2 and 34.9 uA on the schematic; 52.2 uA at ff on the drawn cell, not met (local run on f4af75f) | schematic |

The logic bench runs the RTL in Icarus against a behavioural divider whose free-running frequency and band per code come from the temperature-hold record on 15fa2b1, with both ends of each run found on transistors, shifted by 3 sigma of the mismatch spread. A die drifting out of lock drops locked after 2.26 us and locks again after 24.3 us. Three cases fail and stay listed, the three ss_1v62 cases searched at -40 C, whose code does not lock at 85 C (the temperature-hold miss). The logic routes onto 4,493 um2 of standard cells (603 instances with fill and taps) in a 10,475 um2 die, with pclk timed at 250 MHz and refclk at 20 MHz. The prescaler draws 28.3 uA at tt and its outputs rise in 35 to 51 ps into the flop. Every figure here comes from the clean-clone CI run of ef15453. The drawn prescaler divides by eight in its own configuration, but it draws 52.2 uA at ff and 1.7 GHz against the 50 uA row, because 3.4 fF of wiring on half and on quarter adds 17.7 uA (`design_notes.md`), so the product's benches still run its schematic.

## Input and outputs

The input stage's `.ac` bench (`benches/input_ac.sp`) drives rfin from a 50 ohm port with the transconductor on the gate and the rail held. It gives a return loss at 4.725 GHz of 29.6 dB at tt (48.3 - j2.7 ohm), 27.6 dB at ss and 23.7 dB at ff (`signoff sim signoff/restria.toml input_ac` on 3445360, schematic input stage with the extracted transconductor). The termination is generic poly, so the real part follows its corner.

Into 50 fF of switch gate and 5 fF of route the drawn buffers' outputs rise from 10% to 90% of vddo in 86.5 ps at worst and have a duty cycle of 51.2% at worst (divide bench at tt, CI run of ef15453). The output stages were made smaller to save 0.5 mW, which cost about 20 ps of rise time, and the drawn wiring added about 6 ps more.

## Lock model

The model (`restria/model.py`) takes its figures from block runs that its bench makes at the same corner, with the extracted core. One ngspice session runs the 16 codes free-running and gives each code's f0, the load resistance (from the ring's DC current and drop), the node's fundamental and the third-to-first harmonic ratio of its slope. Thirty-two more runs kick n1, n2 and n3 together, with +5 and -5 fC at twelve instants over a third of a period and with +2.5 and -2.5 fC at every third of those instants, and the phase that each kick leaves gives the third harmonic of the nodes' impulse sensitivity (G3). The two signs are differenced, the two charges read at the same four instants must agree within 3%, and each shift is read over six edges after two settling edges at the unkicked run's level. Twelve instants fold harmonics 33 and 39 onto the third, which biases G3 by under 3%. A locked run at code 9 gives the rail's swing at the input frequency and the block powers, and a `.noise` run gives one stage's noise current at the ring's balance point.

Adler's equation at code 9 then reads d(theta)/dt = dw - (G3 I / 2) sin(theta), where G3 is the measured third harmonic and I the current that the rail's swing drives through one load with its node held. The other codes follow Adler's equation in Razavi's form, with each code's own slope ratio and stage current and the Q that code 9 implies. The plan's linear-ring Q of 0.65 reads 31.5% at tt in this run, so it is printed beside the model's figure and not used (`design_notes.md`). No factor is fitted to a transistor result.

| Figure (CI run of ef15453) | tt | ss | ff |
|---|---|---|---|
| Third harmonic of the impulse sensitivity (mrad/fC) | 3.48 | 3.65 | 3.28 |
| G3 at 2.5 fC over G3 at 5 fC, read at four instants | 0.995 | 0.997 | 0.997 |
| Rail swing at 4.725 GHz, locked run (mV) | 233 | 225 | 213 |
| Injection through the three loads, nodes held (mA) | 1.04 | 0.91 | 1.08 |
| Stage current at f0 (mA) | 1.26 | 1.26 | 1.28 |
| Slope ratio, third over first | 0.24 | 0.30 | 0.18 |
| Q implied at code 9 | 1.68 | 1.93 | 1.45 |
| Lock range at code 9 | 12.18% | 11.13% | 11.88% |
| Lock range with the linear-ring Q | 31.5% | 33.1% | 26.5% |
| Transistor lock range | 11.52% at code 9 | 11.91% at code 10 | 11.91% at code 5 |

The transistor figures at ss and ff come from `model_temperature.md`, outside CI on addab26, at the codes that lock 4.725 GHz there, where the model gives 11.30% and 12.81%. At ff code 9 runs above the band, so that corner's model row is at a code that the divider would not use there. The lock range against input amplitude (`lock_range_amplitude.md`) was measured on the circuits before the nine-finger diode and the wide loads and was not run again.

The phase noise is a model estimate, because ngspice has no periodic noise analysis. One stage's white noise current (19.9 pA/rtHz at tt) is weighted by the impulse sensitivity, shaped by the node's slope and scaled to the measured third harmonic, which gives -96.2 dBc/Hz at 1 MHz for the free-running ring at tt. Inside the lock bandwidth (96 MHz at tt) the output follows the input less 20 log10 3, so with the assumed input the locked output reads -119.4 dBc/Hz at 1 MHz, 9.4 dB below the input. A quieter input would bring the ring's own noise forward (with -120 dBc/Hz at the input the excess is about -8.5 dB).

The mismatch estimate reads each device's share of the spacing from the slopes of the locked run at code 9 and the kit's matching constants. At tt it gives 0.86 degrees (0.65 from the ring, 0.56 from the buffers), against the 1.101 degrees of the 30-sample run in the same CI run and 0.995 degrees on the seed 7 draw.

## Curves

![Free-running 3 f0 against code at each CI corner, with the 4.4 to 5.1 GHz band](tuning.png)

*3 f0 against code at each CI corner, with the 4.4 to 5.1 GHz band. Extracted cells, lock bench, clean-clone CI run of ef15453.*

![The three outputs locked at tt](divide_tt.png)

*The three outputs locked at 4.725 GHz, tt, code 9. Extracted cells, divide bench, clean-clone CI run of ef15453.*

![Signed spacing error of the 30 mismatch samples](spacing_histogram.png)

*Signed spacing error of the 30 mismatch samples of the CI draw. Extracted cells with the prescaler schematic, divide bench, clean-clone CI run of ef15453.*

![Input, free-running ring and locked output phase noise](phase_noise.png)

*Phase noise of the assumed input, the free-running ring and the locked output at tt. Model estimate, model bench, clean-clone CI run of ef15453.*

![Lock range at code 7 against input amplitude](lock_range_amplitude.png)

*Lock range at code 7 against input amplitude, model and transistors, at tt. Model and extracted core, on the circuits before the nine-finger diode and the wide loads (runs in `lock_range_amplitude.md`). This sweep was not run again on 961eaaa.*

![The drawn ring core](restria_ring.png)

*The drawn ring core (restria_ring), 34.6 x 32.0 um, from `layout/ring.py`.*

![The drawn transconductor](restria_gm.png)

*The drawn transconductor (restria_gm), 19.1 x 26.3 um, from `layout/gm.py`.*

![The drawn output buffer](restria_buffer.png)

*The drawn output buffer (restria_buffer), 74.9 x 27.0 um, from `layout/buffer.py`.*

![The drawn feed](restria_feed.png)

*The drawn rail feed (restria_feed), 11.4 x 32.9 um, from `layout/feed.py`.*

`make datasheet RUN="..."` remakes the first four plots from the last `signoff run` of `signoff/restria.toml`, and the amplitude plot from the tables of `make sweeps`.
