* restria_dac: tuning ladder from the bias current to the feed gate
.subckt restria_dac vdd vss ibias code0 code1 code2 code3 pgate pbias en

* pin current copier
* The pin's 20 uA is copied into the ladder and, 7.71 times over, onto the diode, so that the
* diode can have nine fingers at the old current density. Long channels keep the copies'
* own mismatch small against the diode's. lvt keeps the pin above 0.25 V at ss cold.
xpin ibias ibias mirror vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xcopy nref ibias mirror vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xref nref nref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 7.71 rather than 8 takes up the copies' channel-length modulation at tt
xsink pbias nref vss vss sky130_fd_pr__nfet_01v8 w=123.4 l=4 ad=35.79 as=35.79 pd=247.38 ps=247.38
xtail tail nref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* power-down
* The header opens the pin's path from vdd, so the bias generator's 20 uA cannot flow
* once pbias and pgate are pulled up, and the pin falls towards vss. Both copies share its
* drain, so the copy ratio is kept. 16/0.25 drops about 20 mV at 40 uA and ss cold.
* None of these pfets is 0.15 um long, because L=0.15 leaks 20,000 times more than L=0.25 at
* ff and 85 C, which in the pull-ups would also add 40 nA to the ladder while enabled. The
* pull-ups are 0.5 um long because at 0.25 um the start-up bench at tt and code 0 stopped
* on a time step too small at enb.
xhead mirror enb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnrefoff nref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpbiasup pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpgateup pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* diode, nine fingers of the old 4.4/0.5 at its current density, so the feed's corners and
* code currents stay as they were while the diode's threshold mismatch falls by three
xdiode1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.5 ad=1.28 as=1.28 pd=9.38 ps=9.38
xdiode2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.5 ad=1.28 as=1.28 pd=9.38 ps=9.38
xdiode3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.5 ad=1.28 as=1.28 pd=9.38 ps=9.38
xdiode4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.5 ad=1.28 as=1.28 pd=9.38 ps=9.38
xdiode5 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.5 ad=1.28 as=1.28 pd=9.38 ps=9.38
xdiode6 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.5 ad=1.28 as=1.28 pd=9.38 ps=9.38
xdiode7 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.5 ad=1.28 as=1.28 pd=9.38 ps=9.38
xdiode8 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.5 ad=1.28 as=1.28 pd=9.38 ps=9.38
xdiode9 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.5 ad=1.28 as=1.28 pd=9.38 ps=9.38

* ladder, unit segments of about 560 ohm at 27 C (11 mV a step), MSB at the top
* n-diffusion (+1.42e-3/K, against +0.51e-3/K for the res_high_po body): a code step is the
* feed's gain times the step's drop, and that gain falls about 28% from -40 to 85 C as the
* PMOS mobility falls. The steeper drop takes back most of it, so a held code drifts about
* 3% over the temperature range in place of 6%. The kit models no mismatch for
* n-diffusion; 2.85 x 13.75 has 3.6 times the area of the old res_high_po segment.
xr3a pbias t3a vss sky130_fd_pr__res_generic_nd w=2.85 l=13.75
xr3b t3a t3b vss sky130_fd_pr__res_generic_nd w=2.85 l=13.75
xr3c t3b t3c vss sky130_fd_pr__res_generic_nd w=2.85 l=13.75
xr3d t3c t3d vss sky130_fd_pr__res_generic_nd w=2.85 l=13.75
xr3e t3d t3e vss sky130_fd_pr__res_generic_nd w=2.85 l=13.75
xr3f t3e t3f vss sky130_fd_pr__res_generic_nd w=2.85 l=13.75
xr3g t3f t3g vss sky130_fd_pr__res_generic_nd w=2.85 l=13.75
xr3h t3g tap3 vss sky130_fd_pr__res_generic_nd w=2.85 l=13.75
xr2a tap3 t2a vss sky130_fd_pr__res_generic_nd w=2.85 l=13.75
xr2b t2a t2b vss sky130_fd_pr__res_generic_nd w=2.85 l=13.75
xr2c t2b t2c vss sky130_fd_pr__res_generic_nd w=2.85 l=13.75
xr2d t2c tap2 vss sky130_fd_pr__res_generic_nd w=2.85 l=13.75
xr1a tap2 t1a vss sky130_fd_pr__res_generic_nd w=2.85 l=13.75
xr1b t1a tap1 vss sky130_fd_pr__res_generic_nd w=2.85 l=13.75
xr0a tap1 pgate vss sky130_fd_pr__res_generic_nd w=2.85 l=13.75

* bypass switches, closed while their bit is low
* The ladder sits 0.4 to 1.0 V below vdd over the corners, so each switch is a
* complementary pair: the NMOS half carries at ss cold and the PMOS half at ff hot.
* Each pair is sized to stay under a fifth of its own segment at ss cold, where both
* halves are weakest. The lower pairs sit nearest pgate, with the least gate drive.
xsn3 pbias bitn3 tap3 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xsp3 pbias code3 tap3 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
xsn2 tap3 bitn2 tap2 vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 ad=26.1 as=26.1 pd=180.58 ps=180.58
xsp2 tap3 code2 tap2 vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 ad=26.1 as=26.1 pd=180.58 ps=180.58
xsn1 tap2 bitn1 tap1 vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58
xsp1 tap2 code1 tap1 vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=0.35 ad=43.5 as=43.5 pd=300.58 ps=300.58
xsn0 tap1 bitn0 pgate vss sky130_fd_pr__nfet_01v8 w=280 l=0.15 ad=81.2 as=81.2 pd=560.58 ps=560.58
xsp0 tap1 code0 pgate vdd sky130_fd_pr__pfet_01v8_lvt w=280 l=0.35 ad=81.2 as=81.2 pd=560.58 ps=560.58

* code inverters, minimum size
xin3 bitn3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip3 bitn3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin2 bitn2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip2 bitn2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin1 bitn1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip1 bitn1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin0 bitn0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip0 bitn0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* enable inverter, minimum size
xeni enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* series resistor to the ladder's sink, keeps the sink's capacitance off pgate
xriso pgate tail vss sky130_fd_pr__res_high_po w=2.85 l=2.35

.ends restria_dac
