* restria testbench fixture, shared by every transient bench (defaults in defaults.spice)

* supplies and bias, ramped from zero over tramp when it is set
.param rampstart={tramp > 0 ? 0 : 1}
vsupply vdd 0 pwl(0 {vdd*rampstart} {max(tramp, 1p)} {vdd})
vsupplyo vddo 0 pwl(0 {vddo*rampstart} {max(tramp, 1p)} {vddo})
ibias ibias 0 pwl(0 {20u*rampstart*(1 - generator)} {max(tramp, 1p)} {20u*(1 - generator)})

* bias generator's mirror, for benches where the pin must be free to fall to vss
igenerator 0 reference pwl(0 {20u*rampstart*generator} {max(tramp, 1p)} {20u*generator})
xreference reference reference 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgenerator ibias reference 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* enable, with the supplies or rising at ten, from a logic gate's 1 kohm
venable enable 0 pwl(0 {vdd*rampstart*(ten > 0 ? 0 : 1)} {max(tramp, 1p)} {vdd*(ten > 0 ? 0 : 1)}
+ {max(ten, tramp + 2p)} {vdd*(ten > 0 ? 0 : 1)} {max(ten, tramp + 2p) + 100p} {vdd})
renable enable en 1k

vcode0 code0 0 {vdd*(code - 2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode3 code3 0 {vdd*floor(code/8)}

* open-circuit source behind 50 ohm, amplitude ramped over one input cycle
bsource source 0 v = amplitude*sin(2*pi*fin*(time - ton) + phase)*min(max((time - ton)*fin, 0), 1)
rsource source rfin 50

xdut vdd vddo 0 ibias en code0 code1 code2 code3 rfin lo000 lo120 lo240 pclk restria

* the search logic's first flop, as its clock pin (1.79 fF for sky130_fd_sc_hd__dfrtp_1 at tt)
cpclk pclk 0 1.79f

* mixer switch gates, 15/0.5 takes 90 fC from 0 to 1.8 V (50 fF)
xswitch000 0 lo000 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xswitch120 0 lo120 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xswitch240 0 lo240 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* route to the mixer, 50 um of wire each outside the IP, moved here from restria_buffer
croute000 lo000 0 5f
croute120 lo120 0 5f
croute240 lo240 0 5f

* load resistor noise on the ring nodes
* The density is 4kT/R of one ring load (rload) at 300 K, held for tnoise, which gives a
* one-sided density of 2 sigma^2 tnoise. Without it the ring can sit at its balance point.
.param inoise={sqrt(4*1.380649e-23*300/rload/(2*tnoise))}
inoise1 0 xdut.n1 dc 0 trrandom(2 {tnoise} 0 {inoise} 0)
inoise2 0 xdut.n2 dc 0 trrandom(2 {tnoise} 0 {inoise} 0)
inoise3 0 xdut.n3 dc 0 trrandom(2 {tnoise} 0 {inoise} 0)
.csparam tmax={tmax}
