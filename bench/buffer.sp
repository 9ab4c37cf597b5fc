* mallard-clock output duty cycle at 800 MHz (buffer bench)
.include cells/chargepump.spice

.include cells/loopfilter.spice
.include cells/gm_int.spice
.include cells/gm_prop.spice
.include cells/ring.spice
.include cells/bias.spice
.include cells/outbuf.spice
.include cells/div23_tspc.spice
.include bench/osc_core.sp

* The oscillator assembly of the osc bench, band 1 with vint at 0.89 V (about 800 MHz at tt on the
* schematic, osc bench gain point), output buffer into the ADC load. Prints duty_pct of clkout (high time at vdd/2
* of the cycle that starts at the tenth rising edge, over the mean period of the next 8) and its frequency.

.save v(clkout) v(vdd)
.control
op
let vdd_op = v(vdd)
setplot const
let vddv = op1.vdd_op
let vhalf = vddv / 2
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = $&vddv
alter vvint dc = 0.89
tran 10p 30n
let tr1 = -1
let tr2 = -1
let tf1 = -1
meas tran tr1 when v(clkout)=$&vhalf rise=10
meas tran tr2 when v(clkout)=$&vhalf rise=18
if tr1 le 0
  echo "error: clkout does not oscillate"
  quit 1
end
if tr2 le tr1
  echo "error: clkout does not oscillate"
  quit 1
end
meas tran tf1 when v(clkout)=$&vhalf fall=1 td=$&tr1
if tf1 le tr1
  echo "error: no falling edge after the tenth rising edge"
  quit 1
end
* period: mean of 8 cycles; high time: the cycle that starts at the tenth rising edge
let per = (tr2 - tr1) / 8
let duty = 100 * (tf1 - tr1) / per
let fmhz = 1e-6 / per
echo "duty_pct = $&duty"
echo "buffer_mhz = $&fmhz"
.endc
.end
