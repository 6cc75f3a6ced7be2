* restria_buffer: AC-coupled output driver for 50 fF of switch gate
.subckt restria_buffer vddo vss in out

* coupling, top plate on the ring node so the bottom-plate parasitic stays off it
* 0.40 pF, ten times the first stage's input, so the ring's swing reaches the gate
xcouple in bias sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* self-biased first stage
* The feedback is 90 kohm (325 ohm/sq times 274 squares plus the heads). The stage's gain
* near 11 divides it to 7.5 kohm at the input, which with the 0.40 pF coupling and about
* 40 fF of gate puts the high-pass corner near 48 MHz, 33 times below 1.575 GHz.
xbias bias first vss sky130_fd_pr__res_high_po w=0.35 l=96
* 8/16: the self-bias cancels only part of this stage's offset against the slow ring edge,
* so its area sets most of the buffer's share of the spacing sigma
xn1 first bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1 first bias vddo vddo sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* second and third stages, about 2.5 apart into the load
xn2 second first vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 second first vddo vddo sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn3 out second vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp3 out second vddo vddo sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* wire estimate, 50 um of output route to the mixer
cwire out vss 5f
.ends restria_buffer
