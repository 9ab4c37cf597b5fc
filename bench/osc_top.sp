* mallard-clock oscillator: top of the highest band in the fast range (ring sign-off)
.include cells/loopfilter.spice
.include cells/gm_int.spice
.include cells/gm_prop.spice
.include cells/ring.spice
.include cells/bias.spice
.include cells/outbuf.spice
.include cells/div23_tspc.spice
.include bench/osc_core.sp

.options klu
.save v(clkout) v(ntop) v(vdd)
.control
op
let vtop_op = v(ntop)
let vdd_op = v(vdd)
setplot const
let vtopv = op1.vtop_op
let vddv = op1.vdd_op
let vhalf = vddv / 2
destroy op1

* Band 0 and band 1 at the pump's top in the fast range (range1 = 1, range0 = 0), measured as in
* bench/osc.sp: the first whole period after 5 ns, from each point's own operating point. A period of
* up to 2 ns fits the stop time. Band 1 only confirms that band 0 is the highest band.
alter vr1 dc = $&vddv
alter vr0 dc = 0
alter vvint dc = $&vtopv
let ftop = vector(2)
let tnext = 0
let band = 0
while band lt 2
  let bv0 = band * vddv
  alter vb0 dc = $&bv0
  tran 25p 8.2n 0 25p
  let c1 = -1
  let c3 = -1
  meas tran c1 when v(clkout)=$&vhalf cross=1 td=5n
  meas tran c3 when v(clkout)=$&vhalf cross=3 td=5n
  let tper = c3 - c1
  if c1 le 0
    let tper = -1
  end
  let const.tnext = tper
  destroy $curplot
  setplot const
  if tnext le 0
    echo "error: band $&band at vint $&vtopv V: no whole period"
    quit 1
  end
  let ftop[band] = 1e-6 / tnext
  let band = band + 1
end

let fa = ftop[0]
let fb = ftop[1]
echo "band 0 top: $&fa MHz, band 1 top: $&fb MHz (fast range)"
if fb ge fa
  echo "error: band 1 tops band 0, so band 0 is not the highest band"
  quit 1
end
echo "fmax_mhz = $&fa"
.endc
.end
