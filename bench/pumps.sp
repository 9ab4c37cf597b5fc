* mallard-clock pumps: up/dn match and droop of both charge pumps at the default code 3
.include cells/chargepump.spice

Vdd vdd 0 {vdd}
* bias currents in place of the bias cell
Iint vdd ibi 5u
Iprop vdd ibp 10u

* static switch drives, common to both pumps
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vhi hi 0 {vdd}
Vo vo 0 0.9
Voi vo oi 0
Vop vo op 0
Xint up upb dn dnb oi ibi 0 hi hi vdd 0 chargepump
Xprop up upb dn dnb op ibp 0 hi hi vdd 0 chargepump

.control
set num_threads=1
destroy all
op
let vd = v(vdd)
let vh = v(vdd) - 0.45
set vdv = "$&vd"
set vhv = "$&vh"
* fig name, expression, at: measured from a dc sweep of the out voltage, each checked for failure
* --- up alone on
alter vup dc = $vdv
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vdv
destroy all
dc vo 0.3 1.6 0.01
let iui = -i(voi)
let iup = -i(vop)
let ui0 = -1
let ui1 = -1
let ui2 = -1
let up0 = -1
let up1 = -1
let up2 = -1
meas dc ui0 find iui at=0.9
meas dc ui1 find iui at=0.4
meas dc ui2 find iui at=$vhv
meas dc up0 find iup at=0.9
meas dc up1 find iup at=0.4
meas dc up2 find iup at=$vhv
if (ui0 = -1) | (ui1 = -1) | (ui2 = -1) | (up0 = -1) | (up1 = -1) | (up2 = -1)
  echo "ERROR: a measure of the up currents failed"
  quit 2
end
set ui0 = "$&ui0"
set ui1 = "$&ui1"
set ui2 = "$&ui2"
set up0 = "$&up0"
set up1 = "$&up1"
set up2 = "$&up2"
* --- dn alone on
alter vup dc = 0
alter vupb dc = $vdv
alter vdn dc = $vdv
alter vdnb dc = 0
destroy all
dc vo 0.3 1.6 0.01
let idi = i(voi)
let idp = i(vop)
let di0 = -1
let di1 = -1
let di2 = -1
let dp0 = -1
let dp1 = -1
let dp2 = -1
meas dc di0 find idi at=0.9
meas dc di1 find idi at=0.4
meas dc di2 find idi at=$vhv
meas dc dp0 find idp at=0.9
meas dc dp1 find idp at=0.4
meas dc dp2 find idp at=$vhv
if (di0 = -1) | (di1 = -1) | (di2 = -1) | (dp0 = -1) | (dp1 = -1) | (dp2 = -1)
  echo "ERROR: a measure of the dn currents failed"
  quit 2
end
set di0 = "$&di0"
set di1 = "$&di1"
set di2 = "$&di2"
set dp0 = "$&dp0"
set dp1 = "$&dp1"
set dp2 = "$&dp2"
* --- both idle (switches to the dummies): supply current of the two pumps, ibias excluded
alter vup dc = 0
alter vupb dc = $vdv
alter vdn dc = 0
alter vdnb dc = $vdv
op
let isup_ua = -i(vdd)*1e6
let ui0 = $ui0
let ui1 = $ui1
let ui2 = $ui2
let up0 = $up0
let up1 = $up1
let up2 = $up2
let di0 = $di0
let di1 = $di1
let di2 = $di2
let dp0 = $dp0
let dp1 = $dp1
let dp2 = $dp2
* sanity: each current within 0.5x..2x of its nominal, else the run is void
if (ui0 lt 10e-6) | (ui0 gt 40e-6) | (di0 lt 10e-6) | (di0 gt 40e-6)
  echo "ERROR: integral pump current out of range"
  quit 2
end
if (up0 lt 20e-6) | (up0 gt 80e-6) | (dp0 lt 20e-6) | (dp0 gt 80e-6)
  echo "ERROR: proportional pump current out of range"
  quit 2
end
let mi = 100*abs(ui0-di0)/(0.5*(ui0+di0))
let mp = 100*abs(up0-dp0)/(0.5*(up0+dp0))
let mm = mi
if mp gt mm
  let mm = mp
end
* droop: loss of the current whose headroom shrinks (dn at 0.4 V, up at vdd-0.45 V)
let dil = 100*(1 - di1/di0)
let dih = 100*(1 - ui2/ui0)
let dpl = 100*(1 - dp1/dp0)
let dph = 100*(1 - up2/up0)
let dw = dil
if dih gt dw
  let dw = dih
end
if dpl gt dw
  let dw = dpl
end
if dph gt dw
  let dw = dph
end
* the other current at each end (its headroom grows), change in %, for information
let oil = 100*(ui1/ui0 - 1)
let oih = 100*(di2/di0 - 1)
let opl = 100*(up1/up0 - 1)
let oph = 100*(dp2/dp0 - 1)
let iui_ua = ui0*1e6
let idi_ua = di0*1e6
let iup_ua = up0*1e6
let idp_ua = dp0*1e6
echo "mismatch_pct = $&mm"
echo "mismatch_int_pct = $&mi"
echo "mismatch_prop_pct = $&mp"
echo "iup_int_ua = $&iui_ua"
echo "idn_int_ua = $&idi_ua"
echo "iup_prop_ua = $&iup_ua"
echo "idn_prop_ua = $&idp_ua"
echo "droop_pct = $&dw"
echo "droop_int_lo_pct = $&dil"
echo "droop_int_hi_pct = $&dih"
echo "droop_prop_lo_pct = $&dpl"
echo "droop_prop_hi_pct = $&dph"
echo "change_int_up_lo_pct = $&oil"
echo "change_int_dn_hi_pct = $&oih"
echo "change_prop_up_lo_pct = $&opl"
echo "change_prop_dn_hi_pct = $&oph"
echo "isupply_ua = $&isup_ua"
.endc
.end
