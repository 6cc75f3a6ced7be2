* restria_buffer: AC-coupled output driver for 50 fF of switch gate
.subckt restria_buffer vddo vss in out en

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
xp1 first bias head1 vddo sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* power-down
* The headers take the supply of the first and last stages, and the pull-down holds first
* low, so the feedback resistor carries no current and xn3 holds out low. Without the second
* header xp3 alone would leak about 0.5 uA at ff and 85 C. L=0.25 leaks about 3 pA/um there
* against 52 nA/um at L=0.15, for 1.5 times the on-resistance.
* The first stage's header sets most of the delay they add, because it carries the stage's
* trip-point current. At 192 and 360 um the two add 3.8 ps to the 117 ps from the ring node to
* the output at tt (96 and 180 um added 7.1 ps, and 384 um for the first saves 1.2 ps more).
xhead1 head1 enb vddo vddo sky130_fd_pr__pfet_01v8 w=192 l=0.25 ad=55.68 as=55.68 pd=384.58 ps=384.58
xhead3 head3 enb vddo vddo sky130_fd_pr__pfet_01v8 w=360 l=0.25 ad=104.4 as=104.4 pd=720.58 ps=720.58
xoff first enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1 um pull-down, so that enb falls within a few ns across both headers' gates (about 1.3 pF)
xeni enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenp enb en vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* second and third stages, about 2.5 apart into the load
* 2.4/4.8 and 6/12 rather than 4/8 and 10/20 save 0.5 mW of switching for 20 ps of rise time.
xn2 second first vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
xp2 second first vddo vddo sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.18 ps=10.18
xn3 out second vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp3 out second head3 vddo sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends restria_buffer
