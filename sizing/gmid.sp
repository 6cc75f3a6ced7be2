gm/ID characterization of nfet_01v8, pfet_01v8 and pfet_01v8_lvt

* Models and .temp come from corner.spice, which sizing/tables.py writes
* from $PDK_ROOT because .include cannot expand environment variables.
.include corner.spice

* Every device is W = 10 um with diffusion area and perimeter for a single
* finger (ad = as = W*0.29, pd = ps = 2*W + 0.58).

* bias
vdd vdd 0 1.8
vgs g 0 0.6
vds dn 0 0.5

* PMOS gate and drain mirror the NMOS biases below the 1.8 V rail
egp gp vdd g 0 -1
edp dp vdd dn 0 -1

* nfet_01v8
xn015 dn g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn030 dn g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn050 dn g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pfet_01v8
xp035 dp gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp050 dp gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pfet_01v8_lvt
xl035 dp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl050 dp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* operating-point vectors
save @m.xn015.msky130_fd_pr__nfet_01v8[id] @m.xn015.msky130_fd_pr__nfet_01v8[gm] @m.xn015.msky130_fd_pr__nfet_01v8[gds] @m.xn015.msky130_fd_pr__nfet_01v8[cgg] @m.xn015.msky130_fd_pr__nfet_01v8[vth]
save @m.xn030.msky130_fd_pr__nfet_01v8[id] @m.xn030.msky130_fd_pr__nfet_01v8[gm] @m.xn030.msky130_fd_pr__nfet_01v8[gds] @m.xn030.msky130_fd_pr__nfet_01v8[cgg] @m.xn030.msky130_fd_pr__nfet_01v8[vth]
save @m.xn050.msky130_fd_pr__nfet_01v8[id] @m.xn050.msky130_fd_pr__nfet_01v8[gm] @m.xn050.msky130_fd_pr__nfet_01v8[gds] @m.xn050.msky130_fd_pr__nfet_01v8[cgg] @m.xn050.msky130_fd_pr__nfet_01v8[vth]
save @m.xp035.msky130_fd_pr__pfet_01v8[id] @m.xp035.msky130_fd_pr__pfet_01v8[gm] @m.xp035.msky130_fd_pr__pfet_01v8[gds] @m.xp035.msky130_fd_pr__pfet_01v8[cgg] @m.xp035.msky130_fd_pr__pfet_01v8[vth]
save @m.xp050.msky130_fd_pr__pfet_01v8[id] @m.xp050.msky130_fd_pr__pfet_01v8[gm] @m.xp050.msky130_fd_pr__pfet_01v8[gds] @m.xp050.msky130_fd_pr__pfet_01v8[cgg] @m.xp050.msky130_fd_pr__pfet_01v8[vth]
save @m.xl035.msky130_fd_pr__pfet_01v8_lvt[id] @m.xl035.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xl035.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xl035.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xl035.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xl050.msky130_fd_pr__pfet_01v8_lvt[id] @m.xl050.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xl050.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xl050.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xl050.msky130_fd_pr__pfet_01v8_lvt[vth]

* gate sweep at each |V_DS|, one file per value
foreach vd 0.05 0.2 0.5 0.9
  alter vds dc = $vd
  dc vgs 0 1.8 0.01
  wrdata gmid_vds{$vd}.txt all
end
quit
.endc
.end
