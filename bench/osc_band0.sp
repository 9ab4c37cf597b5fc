* mallard-clock oscillator: band 0 of the fast range at vint = vprop = vcm (the search's end band)
.include cells/loopfilter.spice
.include cells/gm_int.spice
.include cells/gm_prop.spice
.include cells/ring.spice
.include cells/bias.spice
.include cells/outbuf.spice
.include cells/div23_tspc.spice
.include bench/osc_core.sp

.options klu
.save v(clkout) v(vdd) v(vcm)
.control
op
let vdd_op = v(vdd)
let vcm_op = v(vcm)
setplot const
let vddv = op1.vdd_op
let vcmv = op1.vcm_op
let vhalf = vddv / 2
destroy op1

* fast range, band 0, vint at vcm; timed as bench/osc.sp times the same point
alter vr1 dc = $&vddv
alter vr0 dc = 0
alter vvint dc = $&vcmv
tran 25p 11n 0 25p
let c1 = -1
let c3 = -1
meas tran c1 when v(clkout)=$&vhalf cross=1 td=8n
meas tran c3 when v(clkout)=$&vhalf cross=3 td=8n
if c1 le 0
  echo "error: band 0 at vcm: no whole period"
  quit 1
end
let fvcm = 1e-6 / (c3 - c1)
echo "band0_vcm_mhz = $&fvcm"
.endc
.end
