Resistor-loaded nfet_01v8 ring oscillator, three equal stages

* Models and .temp come from corner.spice, which sizing/tables.py writes
* from $PDK_ROOT because .include cannot expand environment variables.
.include corner.spice

.param wnmos=8 lload=16 vrail=1.2

* one stage
.subckt ring_stage in out rail width=8 length=16
xr rail out 0 sky130_fd_pr__res_high_po w=2.85 l={length}
xn out in 0 0 sky130_fd_pr__nfet_01v8 w={width} l=0.3
+ ad={width*0.29} as={width*0.29} pd={2*width+0.58} ps={2*width+0.58}
.ends

* ring
vrail rail 0 {vrail}
x1 s3 s1 rail ring_stage width={wnmos} length={lload}
x2 s1 s2 rail ring_stage width={wnmos} length={lload}
x3 s2 s3 rail ring_stage width={wnmos} length={lload}

* load resistance reference
vres rsense 0 1
xres rsense 0 0 sky130_fd_pr__res_high_po w=2.85 l={lload}

* The balanced ring is a valid DC solution, so the transient starts from an
* inconsistent state (s1 and s3 high, s2 low) to make it oscillate at once.
.ic v(s1)={vrail} v(s2)=0 v(s3)={vrail}

.control
* rail from "ngspice -D rail=1.3", else 1.2 V
if $?rail
  alterparam vrail = $rail
else
  set rail = 1.2
end

* Frequency, current and swing are taken over three periods after 12 ns.
foreach width 4 6 8 12 16
  foreach length 8 12 16 24 32
    alterparam wnmos = $width
    alterparam lload = $length
    reset
    tran 2p 25n 0 2p uic
    meas tran vhigh max v(s1) from=12n to=25n
    meas tran vlow min v(s1) from=12n to=25n
    if vhigh - vlow < 0.05
      echo "$width $length $rail none" >> ring.txt
    else
      let vmid = (vhigh + vlow) / 2
      meas tran tstart when v(s1)=$&vmid rise=1 td=12n
      meas tran tstop when v(s1)=$&vmid rise=4 td=12n
      meas tran irail avg i(vrail) from=$&tstart to=$&tstop
      meas tran ires avg i(vres) from=$&tstart to=$&tstop
      let f0 = 3 / (tstop - tstart)
      let rload = -1 / ires
      echo "$width $length $rail $&f0 $&irail $&vlow $&vhigh $&rload" >> ring.txt
    end
  end
end
quit
.endc
.end
