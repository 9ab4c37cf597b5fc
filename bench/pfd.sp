* mallard-clock pfd: offset at zero skew (DR-10), reset width, late for both error signs (DR-6)
* Both inputs: 0.2 ns edges through 200 Ohm. Load: both charge pumps (their switch gates), outs at 0.9 V.
* Comparisons every 25 ns; divin skew per comparison (+ = divin late, up is the long pulse):
* 0 0 0 0 3 0.5 -3 -0.5 0
* then a ladder 0.8..2.4 ns (step 0.1) that finds the late window as a width of p = up OR dn,
* then en = 0 over two comparisons of +3 ns: up and dn must stay low (en_hold = 1).
* qnet_*_fc: net charge into each pump out per comparison at zero skew (mean of comparisons 3, 4).
.include cells/pfd.spice
.include cells/chargepump.spice

Vdd vdd 0 {vdd}
Ven en 0 PWL(0 {vdd} 649n {vdd} 649.2n 0)
Vref refs 0 PULSE(0 {vdd} 5n 0.2n 0.2n 12.3n 25n)
Rref refs refin 200
Vdiv divs 0 PWL(0n 0 5n 0 5.2n {vdd} 17.5n {vdd} 17.7n 0 30n 0 30.2n {vdd} 42.5n {vdd} 42.7n 0 55n 0 55.2n {vdd} 67.5n {vdd} 67.7n 0 80n 0 80.2n {vdd} 92.5n {vdd} 92.7n 0 108n 0 108.2n {vdd} 120.5n {vdd} 120.7n 0 130.5n 0 130.7n {vdd} 143n {vdd} 143.2n 0 152n 0 152.2n {vdd} 164.5n {vdd} 164.7n 0 179.5n 0 179.7n {vdd} 192n {vdd} 192.2n 0 205n 0 205.2n {vdd} 217.5n {vdd} 217.7n 0 230.8n 0 231n {vdd} 243.3n {vdd} 243.5n 0 255.9n 0 256.1n {vdd} 268.4n {vdd} 268.6n 0 281n 0 281.2n {vdd} 293.5n {vdd} 293.7n 0 306.1n 0 306.3n {vdd} 318.6n {vdd} 318.8n 0 331.2n 0 331.4n {vdd} 343.7n {vdd} 343.9n 0 356.3n 0 356.5n {vdd} 368.8n {vdd} 369n 0 381.4n 0 381.6n {vdd} 393.9n {vdd} 394.1n 0 406.5n 0 406.7n {vdd} 419n {vdd} 419.2n 0 431.6n 0 431.8n {vdd} 444.1n {vdd} 444.3n 0 456.7n 0 456.9n {vdd} 469.2n {vdd} 469.4n 0 481.8n 0 482n {vdd} 494.3n {vdd} 494.5n 0 506.9n 0 507.1n {vdd} 519.4n {vdd} 519.6n 0 532n 0 532.2n {vdd} 544.5n {vdd} 544.7n 0 557.1n 0 557.3n {vdd} 569.6n {vdd} 569.8n 0 582.2n 0 582.4n {vdd} 594.7n {vdd} 594.9n 0 607.3n 0 607.5n {vdd} 619.8n {vdd} 620n 0 632.4n 0 632.6n {vdd} 644.9n {vdd} 645.1n 0 658n 0 658.2n {vdd} 670.5n {vdd} 670.7n 0 683n 0 683.2n {vdd} 695.5n {vdd} 695.7n 0)
Rdiv divs divin 200
Vddd vddd 0 {vdd}
Xpfd refin divin en up upb dn dnb late vddd 0 pfd
* load: the integral and proportional pumps, default code 2, outs held at 0.9 V
Iint vdd ibi 5u
Iprop vdd ibp 10u
Voi oi 0 0.9
Vop op 0 0.9
Xint up upb dn dnb oi ibi 0 vdd 0 vdd 0 chargepump
Xprop up upb dn dnb op ibp 0 vdd 0 vdd 0 chargepump

.control
set num_threads=1
option method=trap
destroy all
tran 2p 705n 0 10p
let vh = v(vdd)[0]/2
set vhv = "$&vh"
let uw1_r = -1
let uw1_f = -1
meas tran uw1_r when v(up)=$vhv rise=1 td=29n
meas tran uw1_f when v(up)=$vhv fall=1 td=29n
if (uw1_r = -1) | (uw1_f = -1)
  echo "ERROR: measure uw1 failed"
  quit 2
end
let uw1 = uw1_f - uw1_r
let dw1_r = -1
let dw1_f = -1
meas tran dw1_r when v(dn)=$vhv rise=1 td=29n
meas tran dw1_f when v(dn)=$vhv fall=1 td=29n
if (dw1_r = -1) | (dw1_f = -1)
  echo "ERROR: measure dw1 failed"
  quit 2
end
let dw1 = dw1_f - dw1_r
let rw1_r = -1
let rw1_f = -1
meas tran rw1_r when v(xpfd.rst)=$vhv rise=1 td=29n
meas tran rw1_f when v(xpfd.rst)=$vhv fall=1 td=29n
if (rw1_r = -1) | (rw1_f = -1)
  echo "ERROR: measure rw1 failed"
  quit 2
end
let rw1 = rw1_f - rw1_r
let uw2_r = -1
let uw2_f = -1
meas tran uw2_r when v(up)=$vhv rise=1 td=54n
meas tran uw2_f when v(up)=$vhv fall=1 td=54n
if (uw2_r = -1) | (uw2_f = -1)
  echo "ERROR: measure uw2 failed"
  quit 2
end
let uw2 = uw2_f - uw2_r
let dw2_r = -1
let dw2_f = -1
meas tran dw2_r when v(dn)=$vhv rise=1 td=54n
meas tran dw2_f when v(dn)=$vhv fall=1 td=54n
if (dw2_r = -1) | (dw2_f = -1)
  echo "ERROR: measure dw2 failed"
  quit 2
end
let dw2 = dw2_f - dw2_r
let rw2_r = -1
let rw2_f = -1
meas tran rw2_r when v(xpfd.rst)=$vhv rise=1 td=54n
meas tran rw2_f when v(xpfd.rst)=$vhv fall=1 td=54n
if (rw2_r = -1) | (rw2_f = -1)
  echo "ERROR: measure rw2 failed"
  quit 2
end
let rw2 = rw2_f - rw2_r
let uw3_r = -1
let uw3_f = -1
meas tran uw3_r when v(up)=$vhv rise=1 td=79n
meas tran uw3_f when v(up)=$vhv fall=1 td=79n
if (uw3_r = -1) | (uw3_f = -1)
  echo "ERROR: measure uw3 failed"
  quit 2
end
let uw3 = uw3_f - uw3_r
let dw3_r = -1
let dw3_f = -1
meas tran dw3_r when v(dn)=$vhv rise=1 td=79n
meas tran dw3_f when v(dn)=$vhv fall=1 td=79n
if (dw3_r = -1) | (dw3_f = -1)
  echo "ERROR: measure dw3 failed"
  quit 2
end
let dw3 = dw3_f - dw3_r
let rw3_r = -1
let rw3_f = -1
meas tran rw3_r when v(xpfd.rst)=$vhv rise=1 td=79n
meas tran rw3_f when v(xpfd.rst)=$vhv fall=1 td=79n
if (rw3_r = -1) | (rw3_f = -1)
  echo "ERROR: measure rw3 failed"
  quit 2
end
let rw3 = rw3_f - rw3_r
let offset_ps = 1e12*((uw1+uw2+uw3) - (dw1+dw2+dw3))/3
let reset_ps = 1e12*(uw1+uw2+uw3+dw1+dw2+dw3)/6
let rstnode_ps = 1e12*(rw1+rw2+rw3)/3
let lp = -1
meas tran lp find v(late) at=128n
if lp = -1
  echo "ERROR: measure lp failed"
  quit 2
end
let lsp = -1
meas tran lsp find v(late) at=153n
if lsp = -1
  echo "ERROR: measure lsp failed"
  quit 2
end
let ln = -1
meas tran ln find v(late) at=178n
if ln = -1
  echo "ERROR: measure ln failed"
  quit 2
end
let lsn = -1
meas tran lsn find v(late) at=203n
if lsn = -1
  echo "ERROR: measure lsn failed"
  quit 2
end
let late_pos = lp gt vh
let late_neg = ln gt vh
let late_small = (lsp gt vh) | (lsn gt vh)
let w0 = 0
let w1 = 100
let pw0_r = -1
let pw0_f = -1
meas tran pw0_r when v(xpfd.p)=$vhv rise=1 td=229n
meas tran pw0_f when v(xpfd.p)=$vhv fall=1 td=229n
if (pw0_r = -1) | (pw0_f = -1)
  echo "ERROR: measure pw0 failed"
  quit 2
end
let pw0 = pw0_f - pw0_r
let lt0 = -1
meas tran lt0 find v(late) at=253n
if lt0 = -1
  echo "ERROR: measure lt0 failed"
  quit 2
end
if lt0 gt vh
  if pw0 lt w1
    let w1 = pw0
  end
else
  if pw0 gt w0
    let w0 = pw0
  end
end
let pw1_r = -1
let pw1_f = -1
meas tran pw1_r when v(xpfd.p)=$vhv rise=1 td=254n
meas tran pw1_f when v(xpfd.p)=$vhv fall=1 td=254n
if (pw1_r = -1) | (pw1_f = -1)
  echo "ERROR: measure pw1 failed"
  quit 2
end
let pw1 = pw1_f - pw1_r
let lt1 = -1
meas tran lt1 find v(late) at=278n
if lt1 = -1
  echo "ERROR: measure lt1 failed"
  quit 2
end
if lt1 gt vh
  if pw1 lt w1
    let w1 = pw1
  end
else
  if pw1 gt w0
    let w0 = pw1
  end
end
let pw2_r = -1
let pw2_f = -1
meas tran pw2_r when v(xpfd.p)=$vhv rise=1 td=279n
meas tran pw2_f when v(xpfd.p)=$vhv fall=1 td=279n
if (pw2_r = -1) | (pw2_f = -1)
  echo "ERROR: measure pw2 failed"
  quit 2
end
let pw2 = pw2_f - pw2_r
let lt2 = -1
meas tran lt2 find v(late) at=303n
if lt2 = -1
  echo "ERROR: measure lt2 failed"
  quit 2
end
if lt2 gt vh
  if pw2 lt w1
    let w1 = pw2
  end
else
  if pw2 gt w0
    let w0 = pw2
  end
end
let pw3_r = -1
let pw3_f = -1
meas tran pw3_r when v(xpfd.p)=$vhv rise=1 td=304n
meas tran pw3_f when v(xpfd.p)=$vhv fall=1 td=304n
if (pw3_r = -1) | (pw3_f = -1)
  echo "ERROR: measure pw3 failed"
  quit 2
end
let pw3 = pw3_f - pw3_r
let lt3 = -1
meas tran lt3 find v(late) at=328n
if lt3 = -1
  echo "ERROR: measure lt3 failed"
  quit 2
end
if lt3 gt vh
  if pw3 lt w1
    let w1 = pw3
  end
else
  if pw3 gt w0
    let w0 = pw3
  end
end
let pw4_r = -1
let pw4_f = -1
meas tran pw4_r when v(xpfd.p)=$vhv rise=1 td=329n
meas tran pw4_f when v(xpfd.p)=$vhv fall=1 td=329n
if (pw4_r = -1) | (pw4_f = -1)
  echo "ERROR: measure pw4 failed"
  quit 2
end
let pw4 = pw4_f - pw4_r
let lt4 = -1
meas tran lt4 find v(late) at=353n
if lt4 = -1
  echo "ERROR: measure lt4 failed"
  quit 2
end
if lt4 gt vh
  if pw4 lt w1
    let w1 = pw4
  end
else
  if pw4 gt w0
    let w0 = pw4
  end
end
let pw5_r = -1
let pw5_f = -1
meas tran pw5_r when v(xpfd.p)=$vhv rise=1 td=354n
meas tran pw5_f when v(xpfd.p)=$vhv fall=1 td=354n
if (pw5_r = -1) | (pw5_f = -1)
  echo "ERROR: measure pw5 failed"
  quit 2
end
let pw5 = pw5_f - pw5_r
let lt5 = -1
meas tran lt5 find v(late) at=378n
if lt5 = -1
  echo "ERROR: measure lt5 failed"
  quit 2
end
if lt5 gt vh
  if pw5 lt w1
    let w1 = pw5
  end
else
  if pw5 gt w0
    let w0 = pw5
  end
end
let pw6_r = -1
let pw6_f = -1
meas tran pw6_r when v(xpfd.p)=$vhv rise=1 td=379n
meas tran pw6_f when v(xpfd.p)=$vhv fall=1 td=379n
if (pw6_r = -1) | (pw6_f = -1)
  echo "ERROR: measure pw6 failed"
  quit 2
end
let pw6 = pw6_f - pw6_r
let lt6 = -1
meas tran lt6 find v(late) at=403n
if lt6 = -1
  echo "ERROR: measure lt6 failed"
  quit 2
end
if lt6 gt vh
  if pw6 lt w1
    let w1 = pw6
  end
else
  if pw6 gt w0
    let w0 = pw6
  end
end
let pw7_r = -1
let pw7_f = -1
meas tran pw7_r when v(xpfd.p)=$vhv rise=1 td=404n
meas tran pw7_f when v(xpfd.p)=$vhv fall=1 td=404n
if (pw7_r = -1) | (pw7_f = -1)
  echo "ERROR: measure pw7 failed"
  quit 2
end
let pw7 = pw7_f - pw7_r
let lt7 = -1
meas tran lt7 find v(late) at=428n
if lt7 = -1
  echo "ERROR: measure lt7 failed"
  quit 2
end
if lt7 gt vh
  if pw7 lt w1
    let w1 = pw7
  end
else
  if pw7 gt w0
    let w0 = pw7
  end
end
let pw8_r = -1
let pw8_f = -1
meas tran pw8_r when v(xpfd.p)=$vhv rise=1 td=429n
meas tran pw8_f when v(xpfd.p)=$vhv fall=1 td=429n
if (pw8_r = -1) | (pw8_f = -1)
  echo "ERROR: measure pw8 failed"
  quit 2
end
let pw8 = pw8_f - pw8_r
let lt8 = -1
meas tran lt8 find v(late) at=453n
if lt8 = -1
  echo "ERROR: measure lt8 failed"
  quit 2
end
if lt8 gt vh
  if pw8 lt w1
    let w1 = pw8
  end
else
  if pw8 gt w0
    let w0 = pw8
  end
end
let pw9_r = -1
let pw9_f = -1
meas tran pw9_r when v(xpfd.p)=$vhv rise=1 td=454n
meas tran pw9_f when v(xpfd.p)=$vhv fall=1 td=454n
if (pw9_r = -1) | (pw9_f = -1)
  echo "ERROR: measure pw9 failed"
  quit 2
end
let pw9 = pw9_f - pw9_r
let lt9 = -1
meas tran lt9 find v(late) at=478n
if lt9 = -1
  echo "ERROR: measure lt9 failed"
  quit 2
end
if lt9 gt vh
  if pw9 lt w1
    let w1 = pw9
  end
else
  if pw9 gt w0
    let w0 = pw9
  end
end
let pw10_r = -1
let pw10_f = -1
meas tran pw10_r when v(xpfd.p)=$vhv rise=1 td=479n
meas tran pw10_f when v(xpfd.p)=$vhv fall=1 td=479n
if (pw10_r = -1) | (pw10_f = -1)
  echo "ERROR: measure pw10 failed"
  quit 2
end
let pw10 = pw10_f - pw10_r
let lt10 = -1
meas tran lt10 find v(late) at=503n
if lt10 = -1
  echo "ERROR: measure lt10 failed"
  quit 2
end
if lt10 gt vh
  if pw10 lt w1
    let w1 = pw10
  end
else
  if pw10 gt w0
    let w0 = pw10
  end
end
let pw11_r = -1
let pw11_f = -1
meas tran pw11_r when v(xpfd.p)=$vhv rise=1 td=504n
meas tran pw11_f when v(xpfd.p)=$vhv fall=1 td=504n
if (pw11_r = -1) | (pw11_f = -1)
  echo "ERROR: measure pw11 failed"
  quit 2
end
let pw11 = pw11_f - pw11_r
let lt11 = -1
meas tran lt11 find v(late) at=528n
if lt11 = -1
  echo "ERROR: measure lt11 failed"
  quit 2
end
if lt11 gt vh
  if pw11 lt w1
    let w1 = pw11
  end
else
  if pw11 gt w0
    let w0 = pw11
  end
end
let pw12_r = -1
let pw12_f = -1
meas tran pw12_r when v(xpfd.p)=$vhv rise=1 td=529n
meas tran pw12_f when v(xpfd.p)=$vhv fall=1 td=529n
if (pw12_r = -1) | (pw12_f = -1)
  echo "ERROR: measure pw12 failed"
  quit 2
end
let pw12 = pw12_f - pw12_r
let lt12 = -1
meas tran lt12 find v(late) at=553n
if lt12 = -1
  echo "ERROR: measure lt12 failed"
  quit 2
end
if lt12 gt vh
  if pw12 lt w1
    let w1 = pw12
  end
else
  if pw12 gt w0
    let w0 = pw12
  end
end
let pw13_r = -1
let pw13_f = -1
meas tran pw13_r when v(xpfd.p)=$vhv rise=1 td=554n
meas tran pw13_f when v(xpfd.p)=$vhv fall=1 td=554n
if (pw13_r = -1) | (pw13_f = -1)
  echo "ERROR: measure pw13 failed"
  quit 2
end
let pw13 = pw13_f - pw13_r
let lt13 = -1
meas tran lt13 find v(late) at=578n
if lt13 = -1
  echo "ERROR: measure lt13 failed"
  quit 2
end
if lt13 gt vh
  if pw13 lt w1
    let w1 = pw13
  end
else
  if pw13 gt w0
    let w0 = pw13
  end
end
let pw14_r = -1
let pw14_f = -1
meas tran pw14_r when v(xpfd.p)=$vhv rise=1 td=579n
meas tran pw14_f when v(xpfd.p)=$vhv fall=1 td=579n
if (pw14_r = -1) | (pw14_f = -1)
  echo "ERROR: measure pw14 failed"
  quit 2
end
let pw14 = pw14_f - pw14_r
let lt14 = -1
meas tran lt14 find v(late) at=603n
if lt14 = -1
  echo "ERROR: measure lt14 failed"
  quit 2
end
if lt14 gt vh
  if pw14 lt w1
    let w1 = pw14
  end
else
  if pw14 gt w0
    let w0 = pw14
  end
end
let pw15_r = -1
let pw15_f = -1
meas tran pw15_r when v(xpfd.p)=$vhv rise=1 td=604n
meas tran pw15_f when v(xpfd.p)=$vhv fall=1 td=604n
if (pw15_r = -1) | (pw15_f = -1)
  echo "ERROR: measure pw15 failed"
  quit 2
end
let pw15 = pw15_f - pw15_r
let lt15 = -1
meas tran lt15 find v(late) at=628n
if lt15 = -1
  echo "ERROR: measure lt15 failed"
  quit 2
end
if lt15 gt vh
  if pw15 lt w1
    let w1 = pw15
  end
else
  if pw15 gt w0
    let w0 = pw15
  end
end
let pw16_r = -1
let pw16_f = -1
meas tran pw16_r when v(xpfd.p)=$vhv rise=1 td=629n
meas tran pw16_f when v(xpfd.p)=$vhv fall=1 td=629n
if (pw16_r = -1) | (pw16_f = -1)
  echo "ERROR: measure pw16 failed"
  quit 2
end
let pw16 = pw16_f - pw16_r
let lt16 = -1
meas tran lt16 find v(late) at=653n
if lt16 = -1
  echo "ERROR: measure lt16 failed"
  quit 2
end
if lt16 gt vh
  if pw16 lt w1
    let w1 = pw16
  end
else
  if pw16 gt w0
    let w0 = pw16
  end
end
if (w0 = 0) | (w1 = 100)
  echo "ERROR: late window outside the ladder"
  quit 2
end
let late_window_ns = 1e9*(w0 + w1)/2
let umax = -1
let dmax = -1
meas tran umax max v(up) from=651n to=705n
meas tran dmax max v(dn) from=651n to=705n
if (umax = -1) | (dmax = -1)
  echo "ERROR: measure of the en = 0 window failed"
  quit 2
end
let en_hold = (umax lt 0.1*vh) & (dmax lt 0.1*vh)
let iav = 1
meas tran iav avg i(vddd) from=5n to=230n
if iav = 1
  echo "ERROR: measure iav failed"
  quit 2
end
let pfd_uw = -1e6*vh*2*iav
let qi = 0
let qp = 0
meas tran qi integ i(voi) from=52n to=102n
meas tran qp integ i(vop) from=52n to=102n
if (qi = 0) | (qp = 0)
  echo "ERROR: measure of the net charge failed"
  quit 2
end
let qnet_int_fc = 1e15*qi/2
let qnet_prop_fc = 1e15*qp/2
echo "offset_ps = $&offset_ps"
echo "reset_ps = $&reset_ps"
echo "rstnode_ps = $&rstnode_ps"
echo "late_pos = $&late_pos"
echo "late_neg = $&late_neg"
echo "late_small = $&late_small"
echo "late_window_ns = $&late_window_ns"
echo "pfd_power_uw = $&pfd_uw"
echo "en_hold = $&en_hold"
echo "qnet_int_fc = $&qnet_int_fc"
echo "qnet_prop_fc = $&qnet_prop_fc"
.endc
.end
