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
| restria_feed | pfet_01v8_lvt 300/0.5, 68 times one diode finger |
| restria_ring | three nfet_01v8_lvt 80/0.2 pull-downs (10 fingers of 8 um) against res_high_po 5.73 x 10.6 um loads, drawn |
| restria_gm | nfet_01v8 24/0.15 common-source stage at about 1.6 mA with a res_high_po load, and a 0.6 pF cap_mim_m3_1 onto the rail, drawn |
| restria_input | 50 ohm generic-poly termination, 1 pF MIM coupling, gate bias from a 1/30 replica |
| restria_buffer | 0.40 pF MIM coupling, a self-biased 8/16 inverter, then 2.4/4.8 and 6/12 inverters into 50 fF, with pfet headers on the first and last stages for power-down |
| restria_prescaler | three TSPC dividers by two from lo000 on vdd, an idle detector that resets them when the clock stops, and one pfet and one nfet as a dummy input on each of lo120 and lo240 |
| restria_search | SystemVerilog on sky130_fd_sc_hd: window counter of pclk, the search and the code multiplexer |

The ring core and the transconductor are drawn by `layout/draw.py` and every lock, lock-range and phase figure is simulated on their extracted netlists, with the other blocks as schematics. The pictures of the drawn cores are `restria_ring.png` and `restria_gm.png` in this folder.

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
| Load | 50 fF on each output |
| Tuning | static code; nominal code 7 |

The CI corners are tt_1v80_27C, ss_1v62_m40C (slow, cold, low supply, passives high) and ff_1v98_85C (fast, hot, high supply, passives low). Seven crossing corners outside CI are in `crossings.md`.

## Performance

Every row comes from the clean-clone CI run of 9f696cb (`.ci/run` with an empty HOME), which ended in `SIGNOFF PASS` for restria, restria_gm and restria_ring. The view is "extracted core" where the ring and transconductor are simulated from their extracted layouts with the other blocks as schematics, "schematic" where only schematic blocks take part, and "model" for the lock model.

| Row | Limit | Result | Corner | View |
|---|---|---|---|---|
| divide_tt: divide by 3 at 4.725 GHz, code 7 | locked | locked, ratio 3.0000, lock in 28 cycles | tt | extracted core |
| lock_4400: lock at 4.4 GHz with some code | every corner | codes 5, 7 and 0 | tt, ss, ff | extracted core |
| lock_4725: lock at 4.725 GHz with some code | every corner | codes 7, 9 and 3 | tt, ss, ff | extracted core |
| lock_5100: lock at 5.1 GHz with some code | every corner | codes 9, 11 and 6 | tt, ss, ff | extracted core |
| lock_range: input lock range at code 7 | at least 8% | 12.50% (4.393 to 4.983 GHz) | tt | extracted core |
| spacing_sigma: spacing error sigma, 30 mismatch samples | at most 1.5 deg | 0.993 deg | tt | extracted core, schematic buffers |
| free_spread: free-running 3 f0 at code 7, sigma over mean, 30 samples (own row) | at most 1% | 0.75% | tt | extracted core, schematic DAC |
| phase_error: spacing error without mismatch | at most 1 deg | 0.103, 0.134 and 0.080 deg | tt, ss, ff | extracted core |
| lock_time: worst of four start phases | at most 100 cycles | 38, 63 and 16 cycles | tt, ss, ff | extracted core |
| startup: codes 0 and 15, from en rising after the supplies | starts | starts by 123 ns, pgate settled by 168 ns | tt, ss, ff | extracted core |
| power: total, locked at code 7 | at most 14 mW | 11.01 mW | tt | extracted core |
| model_lock_range: model lock range at code 7 | none (printed) | 13.00% | tt | model |
| model_agreement_pct (goal) | at most 20% | 4.0% (13.00% against 12.50%) | tt | model and extracted core |
| phase_noise: locked phase noise at 1 MHz less the input's (stretch) | -10.5 to -8.5 dB | -9.41, -9.47 and -9.32 dB | tt, ss, ff | model estimate |
| coverage_low: lowest input of gap-free coverage (stretch) | at most 4.2 GHz | 3.53, 3.27 and 4.16 GHz | tt, ss, ff | model |
| coverage_high: highest input of gap-free coverage (stretch) | at least 5.3 GHz | 6.66, 6.12 and 7.08 GHz | tt, ss, ff | model |
| coverage_gapless: 4.4 to 5.1 GHz without gaps (stretch) | 1 | 1 at every corner | tt, ss, ff | model |
| model_lock_range_corners: model lock range at code 7 | at least 8% | 13.00, 12.14 and 13.16% | tt, ss, ff | model |
| dac_switch: ladder switch over its segment | at most 0.2 | 0.053, 0.132 and 0.036 | tt, ss, ff | schematic |
| ibias_compliance: lowest ibias pin voltage | at least 0.25 V | 1.09, 0.74 and 1.43 V | tt, ss, ff | schematic |
| ring_oscillates: drawn ring alone, free-running | runs | runs | tt, ss, ff | extracted ring |
| ring_spacing: drawn ring alone, node spacing | at most 1 deg | 0.059 deg at worst | tt, ss, ff | extracted ring |
| gm_injection: drawn transconductor into a held rail | at least 1500 uA | 2276 uA at worst | tt, ss, ff | extracted transconductor |

The free-running tuning runs from 3.74 to 6.10 GHz at tt, 3.42 to 5.66 GHz at ss and 4.39 to 6.50 GHz at ff over the 16 codes in the model's block runs, and the lock bench's largest step is 3.9%, 4.2% and 3.0%. The feed keeps 0.36 V at the ripple's peak at tt with code 15, and 0.16 V at ss, where no target needs code 15. A second mismatch draw with another seed gives 1.102 degrees and a spread of 0.71% (`mismatch_draws.md`). With the n-diffusion ladder a held code's free-running frequency moves at most 3.5% from -40 to 85 C at any process corner and supply end (`design_notes.md`). The seven crossing corners outside CI lock all three targets and start (`crossings.md`).

## Power

The model bench's locked run at code 7 reads the current of each block's vdd pin through a zero-volt source in its own copy of the top level, and the buffers' from vddo.

| Block | tt (mW) | ss (mW) |
|---|---|---|
| restria_dac, with the pin-current copier | 0.39 | 0.35 |
| restria_feed and restria_ring | 4.08 | 3.63 |
| restria_input | 0.10 | 0.08 |
| restria_gm | 4.20 | 3.56 |
| three restria_buffer | 2.14 | 1.51 |
| Total | 10.91 | 9.13 |

These come from the CI run of 4d0e25c. The total at tt agrees with the divide bench's 10.91 mW. At ff code 7 runs free at 5.22 GHz and does not lock 4.725 GHz, so its block figures are left out here.

## Enable and power-down

With en low the feed's gate and pbias are pulled to vdd, a pfet header opens the bias pin's copier so that the bias generator's 20 uA has no path, the transconductor's gate is held at vss, and two headers in each buffer cut its first and last stages while a pull-down holds its output low. refclk is gated by en at the logic's pin. Every switch that en adds sits off the ring's nodes and off the rail.

| Row | Limit | Result | Corner | View |
|---|---|---|---|---|
| powerdown_current_tt (own row) | at most 1 uA | 0.015 uA | tt | extracted core |
| powerdown_current (own row) | at most 5 uA | 0.015, 0.00015 and 4.35 uA | tt, ss, ff | extracted core |
| powerdown_lo000_low, lo120, lo240 (own rows) | at most 0.1 V | under 0.4 uV | tt, ss, ff | extracted core |
| logic_powerdown_current (own row) | at most 100 nA | 4.1, 3.2 and 35.7 nA | tt, ss, ff | standard cells |
| startup: codes 0 and 15, from en rising after the supplies | starts | starts at every corner | tt, ss, ff | extracted core |

The power-down bench holds en low with the supplies up, sinks ibias through a bench-side nfet mirror so that the pin is free to fall, and runs refclk at 16.368 MHz. It reads 4.41 uA at ff with the input on. At ff and 85 C the feed (300 um lvt with its gate at vdd) leaks most of the 4.35 uA into the ring's pull-downs. The logic's own bench holds restria_search, synthesised onto sky130_fd_sc_hd by Yosys (`make logic`), with en low and refclk running. Our split of the 5 uA budget gives the logic 100 nA. The figures come from the clean-clone CI run of 9f696cb.

## Start-up code search

restria_prescaler divides lo000 by eight (about 197 MHz), and restria_search counts that clock over 32 refclk cycles (1.96 us). At 4.725 GHz a window reads 385 counts, so one count is 0.26% and the tolerance of two counts is 0.52%. A bisection over the 16 codes finds a code within tolerance, a walk up and down finds the run of such codes, and the search holds the code one step in from the run's fast end, or the fast end of a run of two. locked then follows the count, and two windows out of tolerance drop it and start the search again from the held code. After each code change the logic waits 5 refclk cycles (305 ns) for pgate and the ring to settle, and after en rises 8 cycles (489 ns) for the ring to start. With auto low, code0 to code3 set the code and locked still follows the count.

| Row | Limit | Result | View |
|---|---|---|---|
| search_failures (own row) | 0 | 0 of 43 cases, and 4 listed misses | logic bench |
| search_time (own row) | at most 50 us | 25.11 us at worst | logic bench |
| search_unknown_outputs (own row) | 0 | 0 over 620 checks | reset test |
| flow_route_drc, flow_antenna_nets (own rows) | 0 | 0 and 0 | routed |
| flow_setup_slow, flow_hold_slow (own rows) | at least 0 | 0.251 and 0.206 ns | routed, ss 1.60 V 100 C, 5% derate |
| flow_setup_fast, flow_hold_fast (own rows) | at least 0 | 2.783 and 0.134 ns | routed, ff 1.95 V -40 C, 5% derate |
| prescaler_ratio_1575, prescaler_ratio_1700 (own rows) | exactly 8 | 8 at every corner | schematic |
| prescaler_cin_lo000, lo120, lo240 (own rows) | at most 5 fF | 3.08 to 3.55 fF | schematic |
| prescaler_cin_match (own row) | at most 0.5 fF | 0.017, 0.062 and 0.072 fF | schematic |

The logic bench runs the RTL in Icarus against a behavioural divider whose free-running frequency and band per code come from the lock model at each CI corner, shifted by 3 sigma of the mismatch spread and by the temperature-hold record's drift. A die drifting out of lock drops locked after 2.26 us and locks again after 19.3 us. Four cases fail and stay listed: at ff the code picked at -40 C does not lock at 85 C at any mismatch shift, and at ff and 85 C with +3 sigma a code 0.06% outside its band reads within tolerance in some windows. The logic routes onto 4,270 um2 of standard cells (556 instances with fill and taps) in a 9,833 um2 die, with pclk timed at 250 MHz and refclk at 20 MHz. The prescaler draws 28.4 uA at tt and its outputs rise in 40 to 51 ps into the flop. Every figure here comes from the clean-clone CI run of 9f696cb.

## Input and outputs

The input stage's `.ac` bench (`benches/input_ac.sp`) drives rfin from a 50 ohm port with the transconductor on the gate and the rail held. It gives a return loss at 4.725 GHz of 29.6 dB at tt (48.3 - j2.7 ohm), 27.6 dB at ss and 23.7 dB at ff (`signoff sim signoff/restria.toml input_ac` on 3445360, schematic input stage with the extracted transconductor). The termination is generic poly, so the real part follows its corner.

Into 50 fF of switch gate the outputs rise from 10% to 90% of vddo in 73.3 ps at worst and have a duty cycle of 50.36% at worst (divide bench at tt, CI run of 37e0e82). The output stages were made smaller to save 0.5 mW, which cost about 20 ps of rise time. The three outputs agree within 0.01%.

## Lock model

The model (`restria/model.py`) takes its figures from block runs that its bench makes at the same corner, with the extracted core. One ngspice session runs the 16 codes free-running and gives each code's f0, the load resistance (from the ring's DC current and drop), the node's fundamental and the third-to-first harmonic ratio of its slope. Thirty-two more runs kick n1, n2 and n3 together, with +5 and -5 fC at twelve instants over a third of a period and with +2.5 and -2.5 fC at every third of those instants, and the phase that each kick leaves gives the third harmonic of the nodes' impulse sensitivity (G3). The two signs are differenced, the two charges read at the same four instants must agree within 3%, and each shift is read over six edges after two settling edges at the unkicked run's level. Twelve instants fold harmonics 33 and 39 onto the third, which biases G3 by under 3%. A locked run at code 7 gives the rail's swing at the input frequency and the block powers, and a `.noise` run gives one stage's noise current at the ring's balance point.

Adler's equation at code 7 then reads d(theta)/dt = dw - (G3 I / 2) sin(theta), where G3 is the measured third harmonic and I the current that the rail's swing drives through one load with its node held. The other codes follow Adler's equation in Razavi's form, with each code's own slope ratio and stage current and the Q that code 7 implies. The plan's linear-ring Q of 0.65 reads 26.5% at tt in this run, so it is printed beside the model's figure and not used (`design_notes.md`). No factor is fitted to a transistor result.

| Figure (CI run of 4d0e25c) | tt | ss | ff |
|---|---|---|---|
| Third harmonic of the impulse sensitivity (mrad/fC) | 3.88 | 4.04 | 3.63 |
| G3 at 2.5 fC over G3 at 5 fC, read at four instants | 0.998 | 0.995 | 0.997 |
| Rail swing at 4.725 GHz, locked run (mV) | 223 | 221 | 212 |
| Injection through the three loads, nodes held (mA) | 0.99 | 0.89 | 1.07 |
| Stage current at f0 (mA) | 1.21 | 1.22 | 1.22 |
| Slope ratio, third over first | 0.21 | 0.27 | 0.16 |
| Q implied at code 7 | 1.33 | 1.60 | 1.18 |
| Lock range at code 7 | 12.97% | 12.15% | 13.10% |
| Lock range with the linear-ring Q | 26.5% | 30.0% | 23.7% |
| Transistor lock range at code 7 | 12.50% | 12.70% | code 7 does not lock |

The transistor figure at ss comes from `signoff sim signoff/restria.toml lockrange --corner ss_1v62_m40C` on 961eaaa, outside CI, before the n-diffusion ladder. At ff the model and the transistors were compared at code 4, which locked 4.725 GHz there on 961eaaa: 13.89% against 12.70%. `model_temperature.md` has these points and tt at -40 and 85 C, all within 20% on 961eaaa; they were not run again on 3c94f6d, whose ladder moves the codes' frequencies at ss, ff and the temperature ends. The lock range against input amplitude (`lock_range_amplitude.md`) was measured on the circuits before the nine-finger diode and the wide loads and was not run again.

The phase noise is a model estimate, because ngspice has no periodic noise analysis. One stage's white noise current (19.2 pA/rtHz at tt) is weighted by the impulse sensitivity, shaped by the node's slope and scaled to the measured third harmonic, which gives -94.3 dBc/Hz at 1 MHz for the free-running ring at tt. Inside the lock bandwidth (102 MHz at tt) the output follows the input less 20 log10 3, so with the assumed input the locked output reads -119.4 dBc/Hz at 1 MHz, 9.4 dB below the input. A quieter input would bring the ring's own noise forward (with -120 dBc/Hz at the input the excess is about -8.5 dB).

The mismatch estimate reads each device's share of the spacing from the slopes of the locked run at code 7 and the kit's matching constants. At tt it gives 1.35 degrees (1.25 from the ring, 0.51 from the buffers), against the 1.055 degrees of the 30-sample run in the same CI run. The estimate did not move with the wider loads, while the 30-sample runs did (`design_notes.md`), so it reads high on this ring.

## Curves

![Free-running 3 f0 against code at each CI corner, with the 4.4 to 5.1 GHz band](tuning.png)

*3 f0 against code at each CI corner, with the 4.4 to 5.1 GHz band. Extracted core, lock bench, clean-clone CI run of 4d0e25c.*

![The three outputs locked at tt](divide_tt.png)

*The three outputs locked at 4.725 GHz, tt, code 7. Extracted core, divide bench, clean-clone CI run of 4d0e25c.*

![Signed spacing error of the 30 mismatch samples](spacing_histogram.png)

*Signed spacing error of the 30 mismatch samples of the CI draw. Extracted core, schematic buffers, divide bench, clean-clone CI run of 4d0e25c.*

![Input, free-running ring and locked output phase noise](phase_noise.png)

*Phase noise of the assumed input, the free-running ring and the locked output at tt. Model estimate, model bench, clean-clone CI run of 4d0e25c.*

![Lock range at code 7 against input amplitude](lock_range_amplitude.png)

*Lock range at code 7 against input amplitude, model and transistors, at tt. Model and extracted core, on the circuits before the nine-finger diode and the wide loads (runs in `lock_range_amplitude.md`). This sweep was not run again on 961eaaa.*

![The drawn ring core](restria_ring.png)

*The drawn ring core (restria_ring), 34.6 x 32.0 um, from `layout/draw.py`.*

![The drawn transconductor](restria_gm.png)

*The drawn transconductor (restria_gm), 19.1 x 26.3 um, from `layout/draw.py`.*

`make datasheet RUN="..."` remakes the first four plots from the last `signoff run` of `signoff/restria.toml`, and the amplitude plot from the tables of `make sweeps`.
