* mallard-clock oscillator: top of the highest band (ring sign-off)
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

* Band 0 at both ends and band 1 at the top, with the osc bench's transients: the low end of band 0 sets
* the period that the top's time step and stop time follow. Band 1 only confirms that band 0 is the
* highest band.
let ftop = vector(2)
let tlow = 0
let tfour = 0
let k = 0
while k < 3
  let band = 0
  let vintv = vtopv
  let tstopv = 8.5 * tlow
  let tstepv = tlow / 65
  if k = 0
    let vintv = 0.4
    let tstopv = 24e-9
    let tstepv = 1.33e-9 / 45
  end
  if k = 2
    let band = 1
  end
  let bv0 = band * vddv
  alter vb0 dc = $&bv0
  alter vvint dc = $&vintv
  tran $&tstepv $&tstopv
  let tper = -1
  meas tran tper trig v(clkout) val=$&vhalf rise=3 targ v(clkout) val=$&vhalf rise=7
  if tper <= 0
    echo "error: band $&band vint $&vintv: clkout does not oscillate"
    quit 1
  end
  let const.tfour = tper
  destroy $curplot
  setplot const
  if k = 0
    let tlow = tfour / 4
  else
    let ftop[k - 1] = 4 / tfour / 1e6
  end
  let k = k + 1
end

let fa = ftop[0]
let fb = ftop[1]
echo "band 0 top: $&fa MHz, band 1 top: $&fb MHz"
if fb ge fa
  echo "error: band 1 tops band 0, so band 0 is not the highest band"
  quit 1
end
echo "fmax_mhz = $&fa"
.endc
.end
