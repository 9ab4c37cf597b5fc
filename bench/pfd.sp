* mallard-clock pfd: detector with both pumps, offset, reset, late flag and dead-zone sweep

.include cells/pfd.spice
.include cells/chargepump.spice

Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
* en low for the first 20 ns, so the operating point starts with the detector reset
Ven en 0 PWL(0 0 20n 0 20.2n {vdd} 1174n {vdd} 1174.2n 0)

* inputs through 200 Ohm, 0.2 ns edges
Vref refs 0 PULSE(0 {vdd} 30n 0.2n 0.2n 12.3n 25n)
Rref refs refin 200

* divin skew per comparison k (ref edge at 30n + 25n k), one source a segment:
*   k 0..2    0
*   k 3..7    +3, +0.5, -3, -0.5, 0 ns
*   k 8..24   +0.8 to +2.4 ns in 0.1 ns steps (late window)
*   k 25..45  -100 to +100 ps in 10 ps steps (dead zone)
*   k 46..47  +3 ns with en = 0
Vzero divs d1 PULSE(0 {vdd} 30n 0.2n 0.2n 12.3n 25n 3)
Vsign d1 d2 PWL(0 0
+ 108n 0 108.2n {vdd} 120.5n {vdd} 120.7n 0
+ 130.5n 0 130.7n {vdd} 143n {vdd} 143.2n 0
+ 152n 0 152.2n {vdd} 164.5n {vdd} 164.7n 0
+ 179.5n 0 179.7n {vdd} 192n {vdd} 192.2n 0
+ 205n 0 205.2n {vdd} 217.5n {vdd} 217.7n 0)
Vladder d2 d3 PULSE(0 {vdd} 230.8n 0.2n 0.2n 12.3n 25.1n 17)
Vsweep d3 d4 PULSE(0 {vdd} 654.9n 0.2n 0.2n 12.3n 25.01n 21)
Vhold d4 0 PULSE(0 {vdd} 1183n 0.2n 0.2n 12.3n 25n 2)
Rdiv divs divin 200

Xpfd refin divin en up upb dn dnb late vddd 0 pfd

* load: integral and proportional pumps at the default codes 3 and 4, outs held at 0.9 V
Iint vdd ibi 5u
Iprop vdd ibp 10u
* The 100 Ohm keeps trap integration from ringing on the source currents.
Voi oi 0 0.9
Vop op 0 0.9
Roi oi outi 100
Rop op outp 100
Xint up upb dn dnb outi ibi 0 vdd vdd vdd 0 chargepump
Xprop up upb dn dnb outp ibp vdd 0 0 vdd 0 chargepump

.control
set num_threads=1
option method=trap
tran 2p 1230n 0 10p

let vh = v(vdd)[0]/2
let vhi = v(vdd)[0] - 0.5
set vhv = "$&vh"
let iint = 20u
let t0 = 30n
let period = 25n

* widths of up, dn and rst at zero skew
let uw = vector(3)
let dw = vector(3)
let rw = vector(3)
let k = 0
while k < 3
  let td = t0 + period*k - 1n
  set tdv = "$&td"
  let ur = -1
  let uf = -1
  let dr = -1
  let df = -1
  let rr = -1
  let rf = -1
  meas tran ur when v(up)=$vhv rise=1 td=$tdv
  meas tran uf when v(up)=$vhv fall=1 td=$tdv
  meas tran dr when v(dn)=$vhv rise=1 td=$tdv
  meas tran df when v(dn)=$vhv fall=1 td=$tdv
  meas tran rr when v(xpfd.rst)=$vhv rise=1 td=$tdv
  meas tran rf when v(xpfd.rst)=$vhv fall=1 td=$tdv
  if (ur = -1) | (uf = -1) | (dr = -1) | (df = -1) | (rr = -1) | (rf = -1)
    echo "ERROR: width measure failed at comparison $&k"
    quit 2
  end
  let uw[k] = uf - ur
  let dw[k] = df - dr
  let rw[k] = rf - rr
  let k = k + 1
end
let offset_ps = 1e12*mean(uw - dw)
let reset_ps = 1e12*mean(uw + dw)/2
let rstnode_ps = 1e12*mean(rw)

* late after +3, +0.5, -3, -0.5 ns, read just before the next comparison
let lv = vector(4)
let k = 3
while k < 7
  let ts = t0 + period*k + 23n
  set tsv = "$&ts"
  let lk = -1
  meas tran lk find v(late) at=$tsv
  if lk = -1
    echo "ERROR: late measure failed at comparison $&k"
    quit 2
  end
  let lv[k-3] = lk
  let k = k + 1
end
let late_pos = lv[0] gt vh
let late_neg = lv[2] gt vh
let late_small = (lv[1] gt vh) | (lv[3] gt vh)

* late window: longest p without late and shortest p with late over the ladder
let w0 = 0
let w1 = 100
let k = 8
while k < 25
  let td = t0 + period*k - 1n
  let ts = t0 + period*k + 23n
  set tdv = "$&td"
  set tsv = "$&ts"
  let pr = -1
  let pf = -1
  let lk = -1
  meas tran pr when v(xpfd.p)=$vhv rise=1 td=$tdv
  meas tran pf when v(xpfd.p)=$vhv fall=1 td=$tdv
  meas tran lk find v(late) at=$tsv
  if (pr = -1) | (pf = -1) | (lk = -1)
    echo "ERROR: late ladder measure failed at comparison $&k"
    quit 2
  end
  let pw = pf - pr
  if lk gt vh
    if pw lt w1
      let w1 = pw
    end
  else
    if pw gt w0
      let w0 = pw
    end
  end
  let k = k + 1
end
if (w0 = 0) | (w1 = 100)
  echo "ERROR: late window outside the ladder"
  quit 2
end
let late_window_ns = 1e9*(w0 + w1)/2

* net charge per comparison into each pump against skew
let npts = 21
let skew = vector(npts)
let qint = vector(npts)
let qprop = vector(npts)
let k = 25
while k < 46
  let j = k - 25
  let ta = t0 + period*k - 3n
  let tb = ta + period
  set tav = "$&ta"
  set tbv = "$&tb"
  let qa = 1
  let qb = 1
  meas tran qa integ i(voi) from=$tav to=$tbv
  meas tran qb integ i(vop) from=$tav to=$tbv
  if (qa = 1) | (qb = 1)
    echo "ERROR: charge measure failed at comparison $&k"
    quit 2
  end
  let skew[j] = -100p + 10p*j
  let qint[j] = qa
  let qprop[j] = qb
  let k = k + 1
end

* monotonic: every 10 ps step adds charge
let deadzone_monotonic = 1
let j = 1
while j < npts
  if qint[j] le qint[j-1]
    let deadzone_monotonic = 0
  end
  let j = j + 1
end

* least-squares slopes over the whole sweep and over the inner +-30 ps
let sm = mean(skew)
let slope_all = mean((skew - sm)*(qint - mean(qint)))/mean((skew - sm)^2)
let slope_prop = mean((skew - sm)*(qprop - mean(qprop)))/mean((skew - sm)^2)
let sin = vector(7)
let qin = vector(7)
let j = 0
while j < 7
  let sin[j] = skew[j+7]
  let qin[j] = qint[j+7]
  let j = j + 1
end
let slope_inner = mean((sin - mean(sin))*(qin - mean(qin)))/mean((sin - mean(sin))^2)
if (slope_all lt 0.25*iint) | (slope_inner le 0)
  echo "ERROR: charge does not rise with skew, or no pump charge reaches out"
  quit 2
end
let err_all = 100*abs(slope_all/iint - 1)
let err_inner = 100*abs(slope_inner/iint - 1)
let slope_err_pct = err_all
if err_inner gt slope_err_pct
  let slope_err_pct = err_inner
end
let slope_int_ua = 1e6*slope_all
let slope_prop_ua = 1e6*slope_prop
let qzero_int_fc = 1e15*qint[10]
let qzero_prop_fc = 1e15*qprop[10]
let static_offset_ps = -1e12*qint[10]/slope_all

* zero-skew charge of the first comparisons (before any long pulse)
let qa = 1
let qb = 1
meas tran qa integ i(voi) from=27n to=102n
meas tran qb integ i(vop) from=27n to=102n
if (qa = 1) | (qb = 1)
  echo "ERROR: zero-skew charge measure failed"
  quit 2
end
let qnet_int_fc = 1e15*qa/3
let qnet_prop_fc = 1e15*qb/3

* en = 0: no pulse while two comparisons of +3 ns pass
let umax = -1
let dmax = -1
meas tran umax max v(up) from=1175n to=1230n
meas tran dmax max v(dn) from=1175n to=1230n
if (umax = -1) | (dmax = -1)
  echo "ERROR: measure of the en = 0 window failed"
  quit 2
end
let en_hold = (umax lt 0.1*vh) & (dmax lt 0.1*vh)

let iav = 1
meas tran iav avg i(vddd) from=30n to=230n
if iav = 1
  echo "ERROR: supply current measure failed"
  quit 2
end
let pfd_uw = -1e6*vh*2*iav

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
echo "deadzone_monotonic = $&deadzone_monotonic"
echo "slope_int_ua = $&slope_int_ua"
echo "slope_prop_ua = $&slope_prop_ua"
echo "slope_err_pct = $&slope_err_pct"
echo "qzero_int_fc = $&qzero_int_fc"
echo "qzero_prop_fc = $&qzero_prop_fc"
echo "static_offset_ps = $&static_offset_ps"

* zero-skew charge with the outs at the window edges (0.45 V and vdd - 0.5 V)
* Each tran opens a new plot, so the figures above are printed first and the
* values carried over are shell variables.
set slopev = "$&slope_all"
set vlov = 0.45
set vhiv = "$&vhi"
foreach vev $vlov $vhiv
  alter voi dc = $vev
  alter vop dc = $vev
  tran 2p 80n 0 10p
  let qa = 1
  meas tran qa integ i(voi) from=52n to=77n
  if qa = 1
    echo "ERROR: zero-skew charge measure failed at out = $vev V"
    quit 2
  end
  let qfc = 1e15*qa
  let ops = -1e12*qa/$slopev
  if $vev = 0.45
    echo "qzero_int_lo_fc = $&qfc"
    echo "static_offset_lo_ps = $&ops"
  else
    echo "qzero_int_hi_fc = $&qfc"
    echo "static_offset_hi_ps = $&ops"
  end
end

.endc
.end
