* mallard-clock behavioural loop with ideal blocks (development aid, not a sign-off bench)

.param vdd=1.8 N=20 fref=40e6
.param f0=800e6 kvi=0.25e9 kvp=1.0e9        $ VCO: f = f0 + kvi(vint-0.9) + kvp(vprop-vcm)
.param ii=15u ip=30u                        $ integral, proportional pump currents
.param terr=1n                              $ divided clock starts 1 ns late
.param t0=5n                                $ first reference edge
.param tps=10u dps=0.5n                     $ reference phase step: time, size (ref edges earlier)
.param tfs=20u dfs=0.005                    $ reference frequency step: time, +0.5%
.param ks=200 kv=8                          $ edge sharpness: ref/div ~45 ps, vco ~55 ps (10-90), smooth on a 20 ps step
.param tset=120p                            $ clock-edge pulse into the PFD latches
.param trst=200p                            $ PFD reset delay

.func hi(x) {0.5*(1+tanh(20*(x-vdd/2)))}     $ smooth logic level, 0..1
.func or2(a,b) {a+b-a*b}
.func sq(th) {vdd/2*(1+tanh(ks*sin(2*pi*th)))}   $ square from a phase: high while frac(th) < 0.5

* Phases are in cycles. The VCO phase node holds only the deviation from N x the
* reference ramp, so it stays small (the solver's tolerance is relative).
* reference phase: ths = smooth part (frequency step), thr adds the phase step
Bths ths 0 V = fref*(time-t0) + fref*dfs*(time-tfs)*u(time-tfs)
Bthr thr 0 V = v(ths) + fref*dps*u(time-tps)
* divided-clock phase, taken from the VCO phase
Bthd thd 0 V = v(ths) + v(ph)/N

* clocks 0..vdd; refd/divd are the same clocks delayed by tset (edge pulses)
Bref  ref  0 V = sq(v(thr))
Brefd refd 0 V = sq(v(thr)-fref*tset)
Bdiv  div  0 V = sq(v(thd))
Bdivd divd 0 V = sq(v(thd)-fref*(1+dfs*u(time-tfs))*tset)

* tri-state PFD: two set/reset latches (tau 30 ps), reset wins, AND -> 200 ps delay -> reset
Bupt upt 0 V = vdd*(1-hi(v(rst)))*or2(v(ref)*(vdd-v(refd))/vdd/vdd, hi(v(up)))
Rup upt up 1k
Cup up 0 30f
Bdnt dnt 0 V = vdd*(1-hi(v(rst)))*or2(v(div)*(vdd-v(divd))/vdd/vdd, hi(v(dn)))
Rdn dnt dn 1k
Cdn dn 0 30f
Band andt 0 V = 2*vdd*hi(v(up))*hi(v(dn))   $ x2: the matched line halves it
Rand andt andi 50
Tdel andi 0 rst 0 Z0=50 TD={trst}            $ ideal 200 ps reset delay
Rrst rst 0 50

* pumps: up sources, dn sinks (ideal, matched)
Bpi 0 vint  I = ii*(v(up)-v(dn))/vdd
Bpp 0 vprop I = ip*(v(up)-v(dn))/vdd

* loop filter
C1 vint 0 20p ic=0.9
R1 vprop vcm 4.7k
C2 vprop vcm 3.2p ic=0
Vcm vcm 0 0.9

* VCO: ph integrates f - N*fref(t) (1 V = 1 cycle); vco and div squares from the same phase
Bph 0 ph I = 1e-9*(f0 + kvi*(v(vint)-0.9) + kvp*(v(vprop)-v(vcm)) - N*fref*(1+dfs*u(time-tfs)))
Cph ph 0 1n ic={-N*terr*fref}
Bvco vco 0 V = vdd/2*(1+tanh(kv*sin(2*pi*(N*v(ths)+v(ph)))))

.options method=trap
.tran 20p 30u 0 20p uic

.control
set num_threads=1
set numdgt=15
* keep these equal to the .params above
let tps = 10u
let tfs = 20u
let tstop = 30u
let nk = 1195
foreach fz 800e6 795e6
  alterparam f0=$fz
  reset
  tran 20p 30u 0 20p uic
  echo "=== case f0 = $fz Hz"
  rusage trantime tranpoints
  * phase error t(div)-t(ref) at reference edge k: crossings of the phases thr, thd (near-linear, exact to <1 ps);
  * the difference comes from trig/targ since meas keeps 7 digits
  let tr = vector(nk)
  let er = vector(nk)
  let i = 0
  while i < nk
    let tra = -1
    let dta = -1
    meas tran tra when v(thr)=$&i
    meas tran dta trig v(thr) val=$&i rise=1 targ v(thd) val=$&i rise=1
    if tra < 0 or dta = -1
      echo "ERROR: edge $&i not found"
      quit 1
    end
    let tr[i] = tra
    let er[i] = dta
    let i = i + 1
  end
  * per segment (start, phase step, frequency step): peak error, and the time from the
  * segment start until |err| stays below 100 ps and 10 ps (edge after the last one outside)
  let sb = vector(4)
  let sb[1] = tps
  let sb[2] = tfs
  let sb[3] = tstop
  let j = 0
  while j < 3
    let pmax = -1
    let pmin = 1
    let l100 = sb[j]
    let l10 = sb[j]
    let i = 0
    while i < nk
      if tr[i] >= sb[j] and tr[i] < sb[j+1]
        if er[i] > pmax
          let pmax = er[i]
        end
        if er[i] < pmin
          let pmin = er[i]
        end
        if abs(er[i]) >= 100p
          let l100 = tr[i] + 25n
        end
        if abs(er[i]) >= 10p
          let l10 = tr[i] + 25n
        end
      end
      let i = i + 1
    end
    let s0 = sb[j]/1u
    let ts100 = (l100 - sb[j])/1u
    let ts10 = (l10 - sb[j])/1u
    let pmaxps = pmax/1p
    let pminps = pmin/1p
    echo "segment $&j from $&s0 us: peak err +$&pmaxps / $&pminps ps, |err|<100ps from $&ts100 us, <10ps from $&ts10 us"
    let j = j + 1
  end
  settype time tr
  setscale tr
  wrdata err_f0_$fz er
end
.endc
.end
