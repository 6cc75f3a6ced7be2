* restria_gm: input transconductor coupled onto the rail
.subckt restria_gm vdd vss gate rail

* common-source stage, about 0.5 mA, sized for the lock range and not for the most current
xamp drain gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 410 ohm load, about twice the rail's impedance at 4.725 GHz, so most of the signal goes to the rail
xload vdd drain vss sky130_fd_pr__res_high_po w=5.73 l=6

* injection capacitor, 0.6 pF, top plate on the rail
xinject rail drain sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
.ends restria_gm
