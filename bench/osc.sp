* mallard-clock oscillator over its current ranges: tuning curves, band frequencies at vcm and drift (osc bench)
.include cells/loopfilter.spice
.include cells/gm_int.spice
.include cells/gm_prop.spice
.include cells/ring.spice
.include cells/bias.spice
.include cells/outbuf.spice
.include cells/div23_tspc.spice

.include bench/osc_core.sp
.save v(clkout) v(ntop) v(vdd) v(ntemp) v(vcm)

* run temperature, read back by the control block
btemp ntemp 0 v = temper
.options klu

.control
op
let vtop_op = v(ntop)
let vdd_op = v(vdd)
let temp_op = v(ntemp)
let vcm_op = v(vcm)
setplot const
let vtopv = op1.vtop_op
let vddv = op1.vdd_op
let tempv = op1.temp_op
let vcmv = op1.vcm_op
let vhalf = vddv / 2
destroy op1

* Every point is its own transient from its own operating point, with a 25 ps step (a step of 1/48 of
* the period moved single points by up to 2% and the supply drift by 0.5%, tt). Its frequency is
* the first whole period between crossings of either direction after the start (tsettle, or 0.8 periods
* if longer). Where the control current is low the ring leaves its operating point slowly, because its
* starved rails and the plates of its off bits settle over tens of ns: band 0 at vint = 0.4 V in the slow
* range ran 2.2% fast at 19 ns and 0.7% at 27 ns (ss_hot), where every top was within 0.4% at 6 ns.
* The stop time follows the period of the neighbouring point: the same end of the band before, or band 0
* of the range before (slower).
let npass0 = 144
let per = vector(144)
let pdrift = vector(24)
let pinit = 5e-9
let tsettle = vector(3)
let tsettle[0] = 20e-9
let tsettle[1] = 8e-9
let tsettle[2] = 5e-9
let tnext = 0
echo "range band vint_v freq_mhz" > tuning.txt
let dotemp = 0
if abs(tempv - 27) gt 0.5
  let dotemp = 1
end
let pass = 0
while pass lt 5
  let runit = 1
  let bref = vddv
  let npoint = 6
  if pass = 0
    let npoint = npass0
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
    if dotemp = 1
      alterparam vdd = $&vddv
      reset
      option temp = 27
    end
  end
  let ip = 0
  while ip lt npoint
    if runit = 1
      * point: range, band, vint and a period that the stop time can trust
      if pass = 0
        let rng = floor(ip / 48)
        let band = floor((ip - 48 * rng) / 3)
        let j = ip - 48 * rng - 3 * band
        let vintv = 0.4
        if j = 1
          let vintv = vcmv
        end
        if j = 2
          let vintv = vtopv
        end
        if band gt 0
          let pest = 1.15 * per[ip - 3]
        else
          if rng gt 0
            let pest = 1.05 * per[ip - 48]
          else
            let pest = pinit
            if j gt 0
              let pest = per[0]
            end
          end
        end
      else
        let rng = floor(ip / 2)
        let band = 15 * (ip - 2 * rng)
        let j = 1
        let vintv = 0.9
        if pass = 4
          let vintv = vcmv
        end
        let pest = 1.25 * per[48 * rng + 3 * band + 1]
      end
      let rv1 = floor(rng / 2) * bref
      let rv0 = (rng - 2 * floor(rng / 2)) * bref
      let bv3 = floor(band / 8) * bref
      let bv2 = (floor(band / 4) - 2 * floor(band / 8)) * bref
      let bv1 = (floor(band / 2) - 2 * floor(band / 4)) * bref
      let bv0 = (band - 2 * floor(band / 2)) * bref
      alter vr1 dc = $&rv1
      alter vr0 dc = $&rv0
      alter vb3 dc = $&bv3
      alter vb2 dc = $&bv2
      alter vb1 dc = $&bv1
      alter vb0 dc = $&bv0
      alter vvint dc = $&vintv
      let tstart = 0.8 * pest
      if tstart lt tsettle[j]
        let tstart = tsettle[j]
      end
      let tstopv = tstart + 1.6 * pest
      let vmid = bref / 2
      tran 25p $&tstopv 0 25p
      let c1 = -1
      let c3 = -1
      meas tran c1 when v(clkout)=$&vmid cross=1 td=$&tstart
      meas tran c3 when v(clkout)=$&vmid cross=3 td=$&tstart
      let tper = c3 - c1
      if c1 le 0
        let tper = -1
      end
      let const.tnext = tper
      destroy $curplot
      setplot const
      if tnext le 0
        echo "error: pass $&pass, range $&rng, band $&band, vint $&vintv V: no whole period"
        quit 1
      end
      let fpoint = 1e-6 / tnext
      if pass = 0
        let per[ip] = tnext
        echo "$&rng $&band $&vintv $&fpoint" >> tuning.txt
      else
        let pdrift[6 * (pass - 1) + ip] = tnext
      end
    end
    let ip = ip + 1
  end
  let pass = pass + 1
end

* tuning figures, each range and worst over all ranges
let ovmin = 1e9
let hrmin = 1e9
let stepmax = -1e9
let stepmin = 1e9
let fmin = 1e9
let fmax = -1e9
let f0vcm = -1e9
let f15vcm = 1e9
let rng = 0
while rng lt 3
  let rov = 1e9
  let rhr = 1e9
  let rstep = -1e9
  let rstepmin = 1e9
  let k = 0
  while k lt 16
    let i0 = 48 * rng + 3 * k
    let a = 1e-6 / per[i0]
    let m = 1e-6 / per[i0 + 1]
    let b = 1e-6 / per[i0 + 2]
    let hr = 100 * (b - a) / (b + a)
    echo range{$&rng}_band{$&k}_flo_mhz = $&a
    echo range{$&rng}_band{$&k}_vcm_mhz = $&m
    echo range{$&rng}_band{$&k}_fhi_mhz = $&b
    if hr lt rhr
      let rhr = hr
    end
    if a lt fmin
      let fmin = a
    end
    if b gt fmax
      let fmax = b
    end
    if k = 0
      if m gt f0vcm
        let f0vcm = m
      end
    end
    if k = 15
      if m lt f15vcm
        let f15vcm = m
      end
    end
    if k lt 15
      * next band's low end and top, as periods
      let ov = 100 * (per[i0] / per[i0 + 5] - 1)
      let steplo = 100 * (per[i0 + 3] / per[i0] - 1)
      let stephi = 100 * (per[i0 + 5] / per[i0 + 2] - 1)
      if ov lt rov
        let rov = ov
      end
      if steplo gt rstep
        let rstep = steplo
      end
      if stephi gt rstep
        let rstep = stephi
      end
      if steplo lt rstepmin
        let rstepmin = steplo
      end
      if stephi lt rstepmin
        let rstepmin = stephi
      end
    end
    let k = k + 1
  end
  echo range{$&rng}_overlap_pct = $&rov
  echo range{$&rng}_step_max_pct = $&rstep
  echo range{$&rng}_step_min_pct = $&rstepmin
  echo range{$&rng}_halfrange_min_pct = $&rhr
  if rov lt ovmin
    let ovmin = rov
  end
  if rhr lt hrmin
    let hrmin = rhr
  end
  if rstep gt stepmax
    let stepmax = rstep
  end
  if rstepmin lt stepmin
    let stepmin = rstepmin
  end
  let rng = rng + 1
end
echo "fmin_mhz = $&fmin"
echo "fmax_mhz = $&fmax"
echo "overlap_pct = $&ovmin"
echo "halfrange_min_pct = $&hrmin"
echo "step_max_pct = $&stepmax"
* a negative step is a band that runs faster than the band below it
echo "step_min_pct = $&stepmin"
echo "band0_vcm_max_mhz = $&f0vcm"
echo "band15_vcm_min_mhz = $&f15vcm"

* drift of bands 0 and 15 in every range, worst of all
let dtemp = 0
let dvdd = 0
let rng = 0
while rng lt 3
  let d = 0
  while d lt 2
    let band = 15 * d
    let i = 2 * rng + d
    let fa = 1e-6 / pdrift[i]
    let fb = 1e-6 / pdrift[6 + i]
    let fc = 1e-6 / pdrift[12 + i]
    echo "range $&rng band $&band at vint 0.9 V: $&fa MHz at 1.71 V, $&fb MHz at 1.8 V, $&fc MHz at 1.89 V"
    let dlo = 100 * (fa / fb - 1)
    let dhi = 100 * (fc / fb - 1)
    if abs(dlo) gt abs(dvdd)
      let dvdd = dlo
    end
    if abs(dhi) gt abs(dvdd)
      let dvdd = dhi
    end
    if dotemp = 1
      let fown = 1e-6 / per[48 * rng + 3 * band + 1]
      let f27 = 1e-6 / pdrift[18 + i]
      let dt = 100 * (fown / f27 - 1)
      echo "range $&rng band $&band at vcm: $&fown MHz, $&f27 MHz at 27 C"
      if abs(dt) gt abs(dtemp)
        let dtemp = dt
      end
    end
    let d = d + 1
  end
  let rng = rng + 1
end
echo "drift_temp_pct = $&dtemp"
echo "drift_vdd_pct = $&dvdd"

rusage totalcputime
.endc
.end
