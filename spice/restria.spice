* restria: top level, instances and the routes between them
.subckt restria vdd vddo vss ibias en code0 code1 code2 code3 rfin lo000 lo120 lo240 pclk
xdac vdd vss ibias code0 code1 code2 code3 pgate pbias en restria_dac
xfeed vdd pgate rail restria_feed
xinput vdd vss rfin pbias gate en restria_input
xgm vdd vss gate rail restria_gm
xring rail vss n1 n2 n3 restria_ring

* n3 leads n2 by 120 degrees in an inverting ring of three
xbuf000 vddo vss n1 lo000 en restria_buffer
xbuf120 vddo vss n3 lo120 en restria_buffer
xbuf240 vddo vss n2 lo240 en restria_buffer

* lo000 over eight for the code search, with matched dummy inputs on lo120 and lo240
xprescaler vdd vss lo000 lo120 lo240 pclk restria_prescaler
* routes between the drawn cells, about 50 um each, until the macro draws them
croutegate gate vss 5f
croutepgate pgate vss 5f
.ends restria
