* restria_ring: three resistor-loaded NMOS inverters on a shared rail
.subckt restria_ring rail vss n1 n2 n3

* loads, 2.85 um wide because the contact head mismatch only shrinks with width
xload1 rail n1 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xload2 rail n2 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
xload3 rail n3 vss sky130_fd_pr__res_high_po w=2.85 l=7.5

* pull-downs, lvt 40/0.3: strong against the loads so the tuning floor at ff sits low
xpull1 n1 n3 vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpull2 n2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpull3 n3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends restria_ring
