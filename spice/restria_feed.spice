* restria_feed: rail current source
.subckt restria_feed vdd pgate rail

* 68 times one DAC diode finger, wide for a low V_Dsat at the ss hot top code (about 2.9 mA),
* L=0.5 keeps its drain near 0.2 pF on the rail
xsource rail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=0.5 ad=87 as=87 pd=600.58 ps=600.58
.ends restria_feed
