* restria_feed: rail current source
.subckt restria_feed vdd pgate rail

* ten times the DAC diode, L=0.5 keeps its drain under 0.15 pF on the rail
xsource rail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends restria_feed
