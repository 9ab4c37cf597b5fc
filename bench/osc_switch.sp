* mallard-clock ring frequency after a band switch (osc_switch bench)
.include cells/gm_int.spice
.include cells/gm_prop.spice
.include cells/ring.spice
.include cells/bias.spice
.include cells/outbuf.spice

* The smallest assembly that the bank sees: bias, both transconductors with vint held at vcm and vprop
* on vcm, ring, output buffer and the ADC load, in the nominal range. It is bench/osc_core.sp without the
* loop filter and the divider's first cell, because the run is over 4 us long.
vdd vdd 0 {vdd}
vvint vint 0 {vdd / 2}
vr1 r1s 0 0
vr0 r0s 0 {vdd}
xr1 r1s 0 0 vdd vdd range1 sky130_fd_sc_hd__buf_2
xr0 r0s 0 0 vdd vdd range0 sky130_fd_sc_hd__buf_2

* band 7 -> 8 at 5 ns and 8 -> 7 at 2.205 us, so every bit toggles both ways
vsw3 s3 0 pwl(0 0 5n 0 5.05n {vdd} 2.205u {vdd} 2.20505u 0)
vsw2 s2 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 2.205u 0 2.20505u {vdd})
xb3buf s3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xb2buf s2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xb1buf s2 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xb0buf s2 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2

xbias vdd range1 range0 ib_cpi ib_cpp ib_gmi ib_gmp ictl vcm vdd 0 bias
xgmi vint ictl ib_gmi vdd 0 gm_int
xgmp vcm vcm ictl ib_gmp vdd 0 gm_prop
xring ictl b3 b2 b1 b0 p1 n1 p2 n2 p3 n3 vdd 0 ring
xbuf p3 n3 clkout divck vdd 0 outbuf

* ADC load as in bench/osc_core.sp
vadc adcin 0 0.9
radc adcin sd 50
xsw sd clkout cs 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.525 pd=49.16 ps=55.305
csamp cs 0 1p
cwire clkout 0 50f

* kick as in bench/osc_core.sp
ikick 0 p1 pulse(0 200u 0 10p 10p 50p)
.nodeset v(xbias.pg)={vdd - 1.09} v(xbias.nd)=0.63 v(vcm)={vdd / 2}
.options method=trap rshunt=1e12 klu
.save v(clkout) v(vdd) v(vcm)

.control
op
let vdd_op = v(vdd)
let vcm_op = v(vcm)
setplot const
let vhalf = op1.vdd_op / 2
let vcmv = op1.vcm_op
destroy op1
alter vvint dc = $&vcmv

* Frequency over 64 periods from 0.25 us and from 2 us after each switch. The 50 ps step leaves each
* window within 0.02% of the 25 ps one, and the two windows of one run share its error.
tran 50p 4.45u 0 50p
let tsw = vector(2)
let tsw[0] = 5e-9
let tsw[1] = 2.205e-6
let fsw = vector(4)
let n = 0
while n lt 4
  let tw = tsw[floor(n / 2)] + 0.25e-6
  if n - 2 * floor(n / 2) = 1
    let tw = tsw[floor(n / 2)] + 2e-6
  end
  let e1 = -1
  let e65 = -1
  meas tran e1 when v(clkout)=$&vhalf rise=1 td=$&tw
  meas tran e65 when v(clkout)=$&vhalf rise=65 td=$&tw
  let fsw[n] = -1
  if e1 gt 0
    if e65 gt e1
      let fsw[n] = 64 / (e65 - e1) / 1e6
    end
  end
  let n = n + 1
end
if vecmin(fsw) le 0
  echo "error: clkout has no 64 periods in a window"
  quit 1
end
let f8a = fsw[0]
let f8 = fsw[1]
let f7a = fsw[2]
let f7 = fsw[3]
echo "band 7 -> 8: $&f8a MHz from 0.25 us, $&f8 MHz from 2 us"
echo "band 8 -> 7: $&f7a MHz from 0.25 us, $&f7 MHz from 2 us"

* a switch that did not happen would leave band 7 and band 8 at one frequency, where a step is about 9%
if f7 lt 1.02 * f8
  echo "error: band 7 runs at $&f7 MHz against band 8 at $&f8 MHz"
  quit 1
end
let up = 100 * (f8a / f8 - 1)
let down = 100 * (f7a / f7 - 1)
let worst = up
if abs(down) gt abs(up)
  let worst = down
end
echo "band_switch_up_pct = $&up"
echo "band_switch_down_pct = $&down"
echo "band_switch_pct = $&worst"
rusage totalcputime
.endc
.end
