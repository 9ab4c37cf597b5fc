* mallard-clock tuning curves: ring + gm_int + gm_prop + bias + outbuf with the ADC load (osc bench).
* Every band at both ends of the pump's compliance (vint = 0.4 V and VDD - 0.45 V), vprop = vcm.
* Prints fmin_mhz (lowest band, vint low), fmax_mhz (highest band, vint high), overlap_pct (smallest
* overlap of two adjacent bands: 100 (f[k+1](vtop) / f[k](0.4) - 1)), each band's ends and its tuning
* half-range 100 (fhi - flo) / (fhi + flo), and the smallest half-range (DR-11).
.include cells/chargepump.spice
.include cells/loopfilter.spice
.include cells/gm_int.spice
.include cells/gm_prop.spice
.include cells/ring.spice
.include cells/bias.spice
.include cells/outbuf.spice
.include cells/div23_tspc.spice
.include bench/osc_core.sp

.save v(clkout) v(ntop) v(vdd)
.control
op
let vtop_op = v(ntop)
let vdd_op = v(vdd)
setplot const
let vtopv = op1.vtop_op
let vddv = op1.vdd_op
let vhalf = vddv / 2
let flo = vector(16)
let fhi = vector(16)
let k = 0
while k < 16
  let bv3 = floor(k / 8) * vddv
  let bv2 = (floor(k / 4) - 2 * floor(k / 8)) * vddv
  let bv1 = (floor(k / 2) - 2 * floor(k / 4)) * vddv
  let bv0 = (k - 2 * floor(k / 2)) * vddv
  alter vb3 dc = $&bv3
  alter vb2 dc = $&bv2
  alter vb1 dc = $&bv1
  alter vb0 dc = $&bv0
  let j = 0
  while j < 2
    if j = 0
      alter vvint dc = 0.4
    else
      alter vvint dc = $&vtopv
    end
    tran 20p 40n
    let tper = -1
    meas tran tper trig v(clkout) val=$&vhalf rise=4 targ v(clkout) val=$&vhalf rise=8
    if tper <= 0
      echo "error: band $&k vint step $&j: clkout does not oscillate"
      quit 1
    end
    let fmhz = 4 / tper / 1e6
    if j = 0
      let const.flo[k] = fmhz
    else
      let const.fhi[k] = fmhz
    end
    destroy $curplot
    setplot const
    let j = j + 1
  end
  let k = k + 1
end
let k = 0
let ovmin = 1e9
let hrmin = 1e9
while k < 16
  let a = flo[k]
  let b = fhi[k]
  let hr = 100 * (b - a) / (b + a)
  echo band{$&k}_flo_mhz = $&a
  echo band{$&k}_fhi_mhz = $&b
  echo band{$&k}_halfrange_pct = $&hr
  if hr < hrmin
    let hrmin = hr
  end
  if k < 15
    let ov = 100 * (fhi[k + 1] / flo[k] - 1)
    if ov < ovmin
      let ovmin = ov
    end
  end
  let k = k + 1
end
let fmin = vecmin(flo)
let fmax = vecmax(fhi)
echo "fmin_mhz = $&fmin"
echo "fmax_mhz = $&fmax"
echo "overlap_pct = $&ovmin"
echo "halfrange_min_pct = $&hrmin"
.endc
.end
