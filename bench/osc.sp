* mallard-clock oscillator tuning curves, drift and gain (osc bench)
.include cells/chargepump.spice
.include cells/loopfilter.spice
.include cells/gm_int.spice
.include cells/gm_prop.spice
.include cells/ring.spice
.include cells/bias.spice
.include cells/outbuf.spice
.include cells/div23_tspc.spice
.include bench/osc_core.sp

* run temperature, read back by the control block
btemp ntemp 0 v = temper
* vprop offset for the proportional gain: a current through the filter's R
ivprop vcm vprop dc 0
bvprop nvprop 0 v = v(vprop) - v(vcm)

.save v(clkout) v(ntop) v(vdd) v(ntemp) v(nvprop)
.control
op
let vtop_op = v(ntop)
let vdd_op = v(vdd)
let temp_op = v(ntemp)
setplot const
let vtopv = op1.vtop_op
let vddv = op1.vdd_op
let tempv = op1.temp_op
let vhalf = vddv / 2

* tuning curves: both ends of every band, also written to tuning.txt in the run folder for the plots
* The time step and stop time follow the period last measured at a band's low end (about 45 points a
* cycle). Results are kept in the const plot because each transient's plot is destroyed.
let band = 0
let vintv = 0.4
let fpoint = 0
let tstopv = 14e-9
let tstepv = 20e-12
let tlow = 1.33e-9
let flo = vector(16)
let fhi = vector(16)
echo "band vint_v freq_mhz" > tuning.txt
let k = 0
while k < 16
  let j = 0
  while j < 2
    let band = k
    if j = 0
      let vintv = 0.4
      let tstopv = 10.5 * tlow
      let tstepv = tlow / 45
      * band 0's low end has no measured period yet: 24 ns reaches rising edge 7 of the drawn ring at ss_hot (2.05 ns a cycle) with room
      if k = 0
        let tstopv = 24e-9
      end
    else
      let vintv = vtopv
      let tstopv = 8.5 * tlow
      let tstepv = tlow / 65
    end
    let bv3 = floor(band / 8) * vddv
    let bv2 = (floor(band / 4) - 2 * floor(band / 8)) * vddv
    let bv1 = (floor(band / 2) - 2 * floor(band / 4)) * vddv
    let bv0 = (band - 2 * floor(band / 2)) * vddv
    alter vb3 dc = $&bv3
    alter vb2 dc = $&bv2
    alter vb1 dc = $&bv1
    alter vb0 dc = $&bv0
    alter vvint dc = $&vintv
    tran $&tstepv $&tstopv
    let tper = -1
    meas tran tper trig v(clkout) val=$&vhalf rise=3 targ v(clkout) val=$&vhalf rise=7
    if tper <= 0
      echo "error: band $&k vint $&vintv: clkout does not oscillate"
      quit 1
    end
    let const.fpoint = 4 / tper / 1e6
    if j = 0
      let const.tlow = tper / 4
    end
    destroy $curplot
    setplot const
    if j = 0
      let flo[k] = fpoint
    else
      let fhi[k] = fpoint
    end
    echo "$&k $&vintv $&fpoint" >> tuning.txt
    let j = j + 1
  end
  let k = k + 1
end

* band figures
let k = 0
let ovmin = 1e9
let hrmin = 1e9
let stepmax = -1e9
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
    let steplo = 100 * (flo[k] / flo[k + 1] - 1)
    let stephi = 100 * (fhi[k] / fhi[k + 1] - 1)
    if steplo gt stepmax
      let stepmax = steplo
    end
    if stephi gt stepmax
      let stepmax = stephi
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
echo "step_max_pct = $&stepmax"

* loop gains at 800 MHz, in the band whose centre is nearest 800 MHz among those that reach it:
* vint placed by one secant step, then +-50 mV of vint, then +-10.6 uA through R (vprop - vcm about
* +-50 mV, read back from the run)
let kband = -1
let kdist = 1e9
let k = 0
while k < 16
  if flo[k] le 800
    if fhi[k] ge 800
      let cdist = abs(sqrt(flo[k] * fhi[k]) - 800)
      if cdist lt kdist
        let kdist = cdist
        let kband = k
      end
    end
  end
  let k = k + 1
end
if kband lt 0
  echo "error: no band reaches 800 MHz"
  quit 1
end
let band = kband
let bv3 = floor(band / 8) * vddv
let bv2 = (floor(band / 4) - 2 * floor(band / 8)) * vddv
let bv1 = (floor(band / 2) - 2 * floor(band / 4)) * vddv
let bv0 = (band - 2 * floor(band / 2)) * vddv
alter vb3 dc = $&bv3
alter vb2 dc = $&bv2
alter vb1 dc = $&bv1
alter vb0 dc = $&bv0
let fl = flo[kband]
let fh = fhi[kband]
let v800 = 0.4 + (800 - fl) * (vtopv - 0.4) / (fh - fl)
let kf = vector(6)
let kdv = vector(6)
let dvpoint = 0
let kp = 0
while kp < 6
  let ip = 0
  let vintv = v800
  if kp = 2
    let vintv = v800 - 0.05
  end
  if kp = 3
    let vintv = v800 + 0.05
  end
  if kp = 4
    let ip = -10.6e-6
  end
  if kp = 5
    let ip = 10.6e-6
  end
  alter vvint dc = $&vintv
  alter ivprop dc = $&ip
  let tstopv = 13e-9
  let tstepv = 25e-12
  tran $&tstepv $&tstopv
  let tper = -1
  let tr3 = -1
  let tr7 = -1
  meas tran tr3 when v(clkout)=$&vhalf rise=3
  meas tran tr7 when v(clkout)=$&vhalf rise=7
  let tper = tr7 - tr3
  if tr3 <= 0
    echo "error: gain point $&kp: clkout does not oscillate"
    quit 1
  end
  if tper <= 0
    echo "error: gain point $&kp: clkout does not oscillate"
    quit 1
  end
  let dvp = 0
  meas tran dvp avg v(nvprop) from=$&tr3 to=$&tr7
  let const.fpoint = 4 / tper / 1e6
  let const.dvpoint = dvp
  destroy $curplot
  setplot const
  let kf[kp] = fpoint
  let kdv[kp] = dvpoint
  if kp = 0
    let f1 = fpoint
    if f1 gt 800
      let v800 = v800 + (800 - f1) * (v800 - 0.4) / (f1 - fl)
    else
      let v800 = v800 + (800 - f1) * (vtopv - v800) / (fh - f1)
    end
  end
  let kp = kp + 1
end
alter ivprop dc = 0
let kvi = (kf[3] - kf[2]) / 0.1
let kvp = (kf[5] - kf[4]) / (kdv[5] - kdv[4])
let f800 = kf[1]
echo "gain_band = $&kband"
echo "gain_vint_v = $&v800"
echo "gain_f_mhz = $&f800"
echo "kvi_mhz_per_v = $&kvi"
echo "kvp_mhz_per_v = $&kvp"

* drift at fixed bands 0 and 15. Temperature: this run against 27 C at its own supply, vint = vcm.
* Supply: 1.71, 1.8 and 1.89 V at this run's temperature with vint held at 0.9 V, since C1 holds vint to
* vss when the supply moves. Each supply point is a fresh netlist (alterparam and reset), so the source,
* the nodesets and the kick follow that supply as in a run at it.
let dband = vector(2)
let dband[0] = 0
let dband[1] = 15
let fown = vector(2)
let fsup = vector(6)
let dtemp = 0
let dvdd = 0
let dotemp = 0
if abs(tempv - 27) gt 0.5
  let dotemp = 1
end
let pass = 0
while pass < 5
  let runit = 1
  let vintv = 0.9
  let bref = vddv
  if pass = 0
    let runit = dotemp
    let vintv = vhalf
  end
  if pass gt 0
    if pass lt 4
      let bref = 1.71 + 0.09 * (pass - 1)
      alterparam vdd = $&bref
      reset
    end
  end
  if pass = 4
    let runit = dotemp
    let vintv = vhalf
    if dotemp = 1
      alterparam vdd = $&vddv
      reset
      option temp = 27
    end
  end
  let d = 0
  while d < 2
    if runit = 1
      let band = dband[d]
      let bv3 = floor(band / 8) * bref
      let bv2 = (floor(band / 4) - 2 * floor(band / 8)) * bref
      let bv1 = (floor(band / 2) - 2 * floor(band / 4)) * bref
      let bv0 = (band - 2 * floor(band / 2)) * bref
      alter vb3 dc = $&bv3
      alter vb2 dc = $&bv2
      alter vb1 dc = $&bv1
      alter vb0 dc = $&bv0
      alter vvint dc = $&vintv
      let tguess = 2 / (flo[band] + fhi[band]) * 1e-6
      let tstopv = 10.5 * tguess
      let tstepv = tguess / 50
      let vmid = bref / 2
      tran $&tstepv $&tstopv
      let tper = -1
      meas tran tper trig v(clkout) val=$&vmid rise=3 targ v(clkout) val=$&vmid rise=7
      if tper <= 0
        echo "error: drift point, band $&band: clkout does not oscillate"
        quit 1
      end
      let const.fpoint = 4 / tper / 1e6
      destroy $curplot
      setplot const
      if pass = 0
        let fown[d] = fpoint
      end
      if pass gt 0
        if pass lt 4
          let isup = 3 * d + pass - 1
          let fsup[isup] = fpoint
        end
      end
      if pass = 4
        let dt = 100 * (fown[d] / fpoint - 1)
        let fa = fown[d]
        echo "band $&band with vint at vcm: $&fa MHz, $&fpoint MHz at 27 C"
        if abs(dt) gt abs(dtemp)
          let dtemp = dt
        end
      end
    end
    let d = d + 1
  end
  let pass = pass + 1
end

* supply drift, worst of both bands at both ends
let d = 0
while d < 2
  let band = dband[d]
  let fa = fsup[3 * d]
  let fb = fsup[3 * d + 1]
  let fc = fsup[3 * d + 2]
  echo "band $&band at vint 0.9 V: $&fa MHz at 1.71 V, $&fb MHz at 1.8 V, $&fc MHz at 1.89 V"
  let dlo = 100 * (fa / fb - 1)
  let dhi = 100 * (fc / fb - 1)
  if abs(dlo) gt abs(dvdd)
    let dvdd = dlo
  end
  if abs(dhi) gt abs(dvdd)
    let dvdd = dhi
  end
  let d = d + 1
end
echo "drift_temp_pct = $&dtemp"
echo "drift_vdd_pct = $&dvdd"
.endc
.end
