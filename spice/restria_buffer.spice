* restria_buffer: AC-coupled output driver for 50 fF of switch gate
.subckt restria_buffer vddo vss in out

* coupling, top plate on the ring node so the bottom-plate parasitic stays off it
xcouple in bias sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* self-biased first stage, 60 kohm feedback
* With an inverter gain near 5 the feedback looks like about 10 kohm at the input, which
* puts the 200 fF coupling corner near 80 MHz, twenty times below 1.575 GHz.
xbias bias first vss sky130_fd_pr__res_high_po w=0.35 l=64
xn1 first bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 first bias vddo vddo sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* taper, about 2.5 a stage into the load
xn2 second first vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 second first vddo vddo sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn3 out second vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp3 out second vddo vddo sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* wire estimate, 50 um of output route to the mixer
cwire out vss 5f
.ends restria_buffer
