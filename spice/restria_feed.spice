* restria_feed: rail current source
.subckt restria_feed vdd pgate rail

* 45 times the DAC diode, wide for a low V_Dsat at the ss top code, L=0.5 keeps its drain near 0.15 pF on the rail
xsource rail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58
.ends restria_feed
