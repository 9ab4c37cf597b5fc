* mallard-clock oscillator assembly for the loop bench's band points (tools/loopbench adds the runs)
.include cells/chargepump.spice
.include cells/loopfilter.spice
.include cells/gm_int.spice
.include cells/gm_prop.spice
.include cells/ring.spice
.include cells/bias.spice
.include cells/outbuf.spice
.include cells/div23_tspc.spice
.include bench/osc_core.sp

.save v(clkout)
.end
