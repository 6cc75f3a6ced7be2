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
* 2.4/4.8 and 6/12 rather than 4/8 and 10/20 save 0.5 mW of switching for 20 ps of rise time.
xn2 second first vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
xp2 second first vddo vddo sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.18 ps=10.18
xn3 out second vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp3 out second vddo vddo sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* wire estimate, 50 um of output route to the mixer
cwire out vss 5f
.ends restria_buffer
