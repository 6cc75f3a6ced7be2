* restria_ring: three resistor-loaded NMOS inverters on a shared rail
.subckt restria_ring rail vss n1 n2 n3

* loads, 5.73 um wide because the contact head mismatch only shrinks with width
* About 690 ohm, as the 2.85 x 4.8 loads were, with half their mismatch.
xload1 rail n1 vss sky130_fd_pr__res_high_po w=5.73 l=10.6
xload2 rail n2 vss sky130_fd_pr__res_high_po w=5.73 l=10.6
xload3 rail n3 vss sky130_fd_pr__res_high_po w=5.73 l=10.6

* pull-downs, lvt 80/0.2: strong against the loads, so the tuning floor stays low at every
* corner while ss hot still reaches 5.1 GHz. At L=0.15 the ff floor rises above 5 GHz.
xpull1 n1 n3 vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpull2 n2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xpull3 n3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.2 ad=23.2 as=23.2 pd=160.58 ps=160.58
.ends restria_ring
