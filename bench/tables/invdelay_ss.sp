* Inverter delay at ss, 125 C, 1.71 V (make tables)
.include kit_ss.lib
.temp 125
.param vdd=1.71
.include invchain.inc

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vdd) v(in1) v(out1) v(in2) v(out2) v(in4) v(out4) v(in8) v(out8)
foreach v 1.71
  alterparam vdd=$v
  reset
  tran 1p 3n 0 1p
  wrdata invdelay_ss_{$v}.dat v(vdd) v(in1) v(out1) v(in2) v(out2) v(in4) v(out4) v(in8) v(out8)
end
.endc
.end
