* restria_gm: input transconductor coupled onto the rail
.subckt restria_gm vdd vss gate rail

* common-source stage, sized for the lock range and not for the most current
xamp drain gate vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
* load, about twice the rail's impedance at 4.725 GHz, so most of the signal goes to the rail
xload vdd drain vss sky130_fd_pr__res_high_po w=5.73 l=3.4

* injection capacitor, 0.6 pF, top plate on the rail
xinject rail drain sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
.ends restria_gm
