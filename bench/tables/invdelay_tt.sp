* Inverter delay at tt, 27 C, 1.71 to 1.89 V (make tables)
.include kit_tt.lib
.temp 27
.param vdd=1.71
.include invchain.inc

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vdd) v(in1) v(out1) v(in2) v(out2) v(in4) v(out4) v(in8) v(out8)
foreach v 1.71 1.8 1.89
  alterparam vdd=$v
  reset
  tran 1p 3n 0 1p
  wrdata invdelay_tt_{$v}.dat v(vdd) v(in1) v(out1) v(in2) v(out2) v(in4) v(out4) v(in8) v(out8)
end
.endc
.end
