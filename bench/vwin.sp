* mallard-clock vwin: trip points of the vint window detector and its supply current
.include cells/vwin.spice

Vdd vdd 0 {vdd}
Vwin vddw 0 {vdd}
Ven ens 0 {vdd}
Xenbuf ens 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Vint vints 0 {vdd / 2}
Rint vints vint 10k
Xwin vint en vlo vhi vddw 0 vwin

* logic inputs as the load
Xldlo vlo 0 0 vdd vdd lo_out sky130_fd_sc_hd__buf_2
Xldhi vhi 0 0 vdd vdd hi_out sky130_fd_sc_hd__buf_2

.control
set num_threads=1
* values are kept in variables: vectors vanish with the plot of the next analysis
op
let vhalf = v(vdd) / 2
let vstop = v(vdd) - 0.2
let ion = -i(Vwin) * 1e6
set vsupv = "$&v(vdd)"
set vhv = "$&vhalf"
set vstopv = "$&vstop"
set ionv = "$&ion"
set vlo_mid = "$&v(vlo)"
set vhi_mid = "$&v(vhi)"

* slow sweep of vint across both edges
dc Vint 0.2 $vstopv 0.5m
let vlo_trip = -1
let vhi_trip = -1
meas dc vlo_trip when v(vlo)=$vhv fall=1
meas dc vhi_trip when v(vhi)=$vhv rise=1
if (vlo_trip < 0) | (vhi_trip < 0)
  echo "ERROR: a comparator did not trip in the sweep"
  quit 2
end
let vhi_margin = $vsupv - vhi_trip
set vlo_tripv = "$&vlo_trip"
set vhi_tripv = "$&vhi_trip"
set vhi_marginv = "$&vhi_margin"
let vend = $vstopv - 0.01
set vendv = "$&vend"
let vlo_end = -10
let vhi_start = -10
meas dc vlo_end find v(vlo) at=$vendv
meas dc vhi_start find v(vhi) at=0.21
if (vlo_end < -5) | (vhi_start < -5)
  echo "ERROR: sweep ends not measured"
  quit 2
end
set vlo_endv = "$&vlo_end"
set vhi_startv = "$&vhi_start"

* off: en low, vint at each end of the sweep
alter Ven dc = 0
alter Vint dc = 0.2
op
let ioff = -i(Vwin) * 1e9
set ioff_lov = "$&ioff"
set off_lo_vlo = "$&v(vlo)"
set off_lo_vhi = "$&v(vhi)"
alter Vint dc = $vstopv
op
let ioff = -i(Vwin) * 1e9
set ioff_hiv = "$&ioff"
set off_hi_vlo = "$&v(vlo)"
set off_hi_vhi = "$&v(vhi)"

* outputs at the rails away from the trip points, and low while off
let bad = 0
if ($vlo_mid gt 0.1) | ($vhi_mid gt 0.1) | ($vlo_endv gt 0.1) | ($vhi_startv gt 0.1)
  let bad = bad + 1
end
if ($off_lo_vlo gt 0.1) | ($off_lo_vhi gt 0.1) | ($off_hi_vlo gt 0.1) | ($off_hi_vhi gt 0.1)
  let bad = bad + 1
end

echo "vlo_trip_v = $vlo_tripv"
echo "vhi_trip_v = $vhi_tripv"
echo "vhi_margin_v = $vhi_marginv"
echo "idd_ua = $ionv"
echo "ioff_na = $ioff_hiv"
echo "ioff_low_na = $ioff_lov"
echo "bad_levels = $&bad"
.endc
.end
