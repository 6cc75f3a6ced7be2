* restria_input: 50 ohm termination and transconductor gate bias
.subckt restria_input vdd vss rfin pbias gate en

* termination, 50 ohm of generic poly at 48 ohm/sq
xterm rfin vss sky130_fd_pr__res_generic_po w=5 l=5

* coupling, 1 pF against about 0.1 pF of gate
xcouple rfin gate sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* bias, 2.7 times one DAC diode finger into a replica 1/30 of the amplifier, about 1.6 mA
xmirror vbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xreplica vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
* 19 kohm gate feed, which puts the coupling corner near 8 MHz
xfeedgate vbias gate vss sky130_fd_pr__res_high_po w=0.35 l=20

* power-down, vbias and so the gate held at vss while pbias is pulled up
xvbiasoff vbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeni enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends restria_input
