Ring tuning curve, rail fed from a current source

* Models and .temp come from corner.spice, and the ring and buffer subcircuits
* from cells.spice, which sizing/tables.py writes.
.include corner.spice
.include cells.spice

.param irail=1m supply=1.8

* rail, with the feed drain and MIM bottom plate lumped as 0.2 pF
irail 0 rail {irail}
crail rail 0 0.2p
vsupply vddo 0 {supply}

* ring, buffers and switch loads as on the chip
xring rail 0 n1 n2 n3 restria_ring
xbuf000 vddo 0 n1 lo000 vddo restria_buffer
xbuf120 vddo 0 n3 lo120 vddo restria_buffer
xbuf240 vddo 0 n2 lo240 vddo restria_buffer
xswitch000 0 lo000 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xswitch120 0 lo120 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xswitch240 0 lo240 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* route to the mixer, 50 um of wire each outside the IP, moved here from restria_buffer
croute000 lo000 0 5f
croute120 lo120 0 5f
croute240 lo240 0 5f

* kick, because the balanced ring is a valid DC solution
ikick 0 n1 pwl(0 0 0.1n 50u 0.2n 0)

.control
if $?vdd
  alterparam supply = $vdd
end

* Frequency and rail are averaged over 20 to 40 ns, after the rail has settled.
foreach current 0.5m 0.6m 0.7m 0.8m 0.9m 1.0m 1.1m 1.2m 1.3m 1.4m 1.6m 1.8m 2.0m 2.2m 2.4m 2.6m 2.8m 3.0m
  alterparam irail = $current
  reset
  tran 2p 40n 0 2p
  meas tran vhigh max v(n1) from=20n to=40n
  meas tran vlow min v(n1) from=20n to=40n
  meas tran swing pp v(lo000) from=20n to=40n
  meas tran vrail avg v(rail) from=20n to=40n
  if vhigh - vlow < 0.05
    echo "$current none $&vrail" >> tuning.txt
  else
    let vmid = (vhigh + vlow) / 2
    meas tran tstart when v(n1)=$&vmid rise=1 td=20n
    meas tran tstop when v(n1)=$&vmid rise=11 td=20n
    let three_f0 = 30 / (tstop - tstart)
    echo "$current $&three_f0 $&vrail $&vlow $&vhigh $&swing" >> tuning.txt
  end
end
quit
.endc
.end
