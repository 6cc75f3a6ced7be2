* restria: top level, instances only
.subckt restria vdd vddo vss ibias code0 code1 code2 code3 rfin lo000 lo120 lo240
xdac vdd vss ibias code0 code1 code2 code3 pgate pbias restria_dac
xfeed vdd pgate rail restria_feed
xinput vdd vss rfin pbias gate restria_input
xgm vdd vss gate rail restria_gm
xring rail vss n1 n2 n3 restria_ring

* n3 leads n2 by 120 degrees in an inverting ring of three
xbuf000 vddo vss n1 lo000 restria_buffer
xbuf120 vddo vss n3 lo120 restria_buffer
xbuf240 vddo vss n2 lo240 restria_buffer
.ends restria
