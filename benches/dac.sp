restria dac bench
.include $ROOT/spice/restria.spice
.include $ROOT/benches/defaults.spice
.include $ROOT/benches/fixture.spice
.param amplitude=0

* Every code is solved at its operating point. A segment's resistance is read with its bit
* high, and its switch's on-resistance from the parallel value with the bit low.
.control
let segment = vector(4)
let ratio_worst = 0
let worst_bit = -1
let worst_code = -1
let pin_lowest = 10
let code = 15
while code >= 0
  alterparam code = $&code
  reset
  op
  let drop = vector(4)
  let drop[3] = v(xdut.pbias) - v(xdut.xdac.tap3)
  let drop[2] = v(xdut.xdac.tap3) - v(xdut.xdac.tap2)
  let drop[1] = v(xdut.xdac.tap2) - v(xdut.xdac.tap1)
  let drop[0] = v(xdut.xdac.tap1) - v(xdut.pgate)
  if v(ibias) < pin_lowest
    let pin_lowest = v(ibias)
  end
  let bit = 0
  while bit < 4
    let high = floor(code/(2^bit)) - 2*floor(code/(2^(bit + 1)))
    if code = 15
      let segment[bit] = drop[bit]/20u
    end
    if high = 0
      let parallel = drop[bit]/20u
      let ratio = 1/(segment[bit]/parallel - 1)
      if ratio > ratio_worst
        let ratio_worst = ratio
        let worst_bit = bit
        let worst_code = code
      end
    end
    let bit = bit + 1
  end
  let code = code - 1
end
let switch_ratio = ratio_worst
let ibias_pin_v = pin_lowest
let segment_lsb_kohm = segment[0]/1k
print switch_ratio worst_bit worst_code ibias_pin_v segment_lsb_kohm
.endc
.end
