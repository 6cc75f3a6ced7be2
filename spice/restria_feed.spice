* restria_feed: rail current source
.subckt restria_feed vdd pgate rail

* 43 times the DAC diode, L=0.5 keeps its drain near 0.15 pF on the rail
xsource rail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58
.ends restria_feed
