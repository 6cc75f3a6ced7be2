* restria_prescaler: lo000 divided by 8 for the start-up code search
.subckt restria_prescaler vdd vss in dummy120 dummy240 out

* The clock swings on vddo while the dividers run on vdd. With vddo above vdd the clocked
* pfets turn off harder and the nfets get more drive, so the first divider only gets faster.
* The clocked gates then see up to vddo against vss, which the 1.8 V devices take up to 1.98 V.

* first divider, in to half
* The clocked gates (xp2, xp3, xn3, xn4 and xn16) are the load on lo000, so they are 3 um in all.
* 0.84 pfets in the stage-1 stack, so latch1 rises within the 0.3 ns low half-cycle at ss cold
xp1 stack1 half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 latch1 in stack1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* minimum, latch1 falls while in is high and has the whole half-cycle
xn1 latch1 half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.64 precharge and evaluation, precharge1 carries only xp4 and xn5
xp3 precharge1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xn2 precharge1 latch1 foot1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xn3 foot1 in vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
* 1.26 pull-up, half drives its own stage 1, the second divider's clock and a reset
xp4 half precharge1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* 0.5 clocked pull-down, trimmed from 0.64 to keep the load on lo000 down
xn4 half in tail1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn5 tail1 precharge1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86

* second divider, half to quarter
* minimum devices at 0.79 GHz, with a 0.84 pull-up against the reset and the next clock
xp6 stack2 quarter vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp7 latch2 half stack2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn6 latch2 quarter vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp8 precharge2 half vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn7 precharge2 latch2 foot2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn8 foot2 half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp9 quarter precharge2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn9 quarter half tail2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn10 tail2 precharge2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* third divider, quarter to eighth
* minimum devices at 0.39 GHz, with a 0.84 pull-up for the output inverter
xp10 stack3 eighth vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp11 latch3 quarter stack3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn11 latch3 eighth vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp12 precharge3 quarter vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn12 precharge3 latch3 foot3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn13 foot3 quarter vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp13 eighth precharge3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn14 eighth quarter tail3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn15 tail3 precharge3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* idle detector and resets
* Each divider's output floats while its clock is low, so a stopped clock would leave it
* drifting, and the next stage would then draw crowbar current. Every rising edge of in
* empties idle, and the long pfet charges it within about 60 ns once in stays low. The
* resets then hold half, quarter and eighth low, and every node is driven.
* 0.42/20, about 0.3 to 0.9 uA, so idle rises by under 50 mV in one input cycle
xp14 idle vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum, it empties about 12 fF of reset gates within each high half-cycle of in
xn16 idle in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.42/1 sinks about 25 uA, far below the pull-ups, so the clock overrides them at restart
xn17 half idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn18 quarter idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn19 eighth idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverter
* 1.26/0.64 gives edges near 50 ps at ss into one flop's clock pin, which leaves room for
* the route to the search, and keeps out driven while eighth floats
xp15 out eighth vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn20 out eighth vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86

* dummy inputs on lo120 and lo240
* One pfet and one nfet stand in for the clocked gates of in, with their channels on the rails.
* The stacked gates of in see inner nodes that follow the clock, so at the full 1.48 and 1.56 um
* a dummy took 5 to 8% more charge than in, and both widths are 7% smaller.
* 1.38 for xp2 and xp3, 1.46 for xn3, xn4 and xn16
xp16 vdd dummy120 vdd vdd sky130_fd_pr__pfet_01v8 w=1.38 l=0.15 ad=0.40 as=0.40 pd=3.34 ps=3.34
xn21 vss dummy120 vss vss sky130_fd_pr__nfet_01v8 w=1.46 l=0.15 ad=0.42 as=0.42 pd=3.50 ps=3.50
xp17 vdd dummy240 vdd vdd sky130_fd_pr__pfet_01v8 w=1.38 l=0.15 ad=0.40 as=0.40 pd=3.34 ps=3.34
xn22 vss dummy240 vss vss sky130_fd_pr__nfet_01v8 w=1.46 l=0.15 ad=0.42 as=0.42 pd=3.50 ps=3.50
.ends restria_prescaler
