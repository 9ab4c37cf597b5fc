* mallard-clock band ends for the loop bench's preset (the tuning-curve part of the osc bench)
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

* both ends of every band, as the osc bench measures them
* The step and stop time follow the period last measured at a band's low end (about 45 points a cycle).
* Results stay in the const plot because each transient's plot is destroyed.
let vintv = 0.4
let fpoint = 0
let tstopv = 14e-9
let tstepv = 20e-12
let tlow = 1.33e-9
let flo = vector(16)
let fhi = vector(16)
let k = 0
while k < 16
  let j = 0
  while j < 2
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
    let bv3 = floor(k / 8) * vddv
    let bv2 = (floor(k / 4) - 2 * floor(k / 8)) * vddv
    let bv1 = (floor(k / 2) - 2 * floor(k / 4)) * vddv
    let bv0 = (k - 2 * floor(k / 2)) * vddv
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
    let j = j + 1
  end
  let k = k + 1
end

let k = 0
while k < 16
  let a = flo[k]
  let b = fhi[k]
  echo band{$&k}_flo_mhz = $&a
  echo band{$&k}_fhi_mhz = $&b
  let k = k + 1
end
.endc
.end
