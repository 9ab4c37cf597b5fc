* mallard-clock closed loop on transistors, N = 20 (body of the loop bench)
.include cells/divider.spice
.include cells/pll_core.spice

* tools/loopbench adds the band and range bits (bv3..bv0, rv1 and rv0), the pump codes (code_int,
* code_prop, the model's defaults), vint0, the sources ven and vref, tstep, tstop and tmax, and its own
* .control block.

vdd vdd 0 {vdd}
* Static controls: N = 20 (10100), bias on, preset off.
* en_pump comes as the logic would give it (CLOSE): low at the operating point, so the detector starts
* reset with both pumps off and vprop at vcm, then high once the driver's ven rises, through a kit buffer.
xenbuf ensrc 0 0 vdd vdd en_pump sky130_fd_sc_hd__buf_2
vb3 b3 0 {bv3}
vb2 b2 0 {bv2}
vb1 b1 0 {bv1}
vb0 b0 0 {bv0}
* current range from the bench's band search (rv1, rv0), through kit buffers as the logic drives it
vr1 r1s 0 {rv1}
vr0 r0s 0 {rv0}
xr1 r1s 0 0 vdd vdd range1 sky130_fd_sc_hd__buf_2
xr0 r0s 0 0 vdd vdd range0 sky130_fd_sc_hd__buf_2
xcore refin clkout divclk divtap late vlo vhi vdd 0 vdd 0 0 b3 b2 b1 b0 ci2 ci1 ci0 cp2 cp1 cp0 vdd en_pump 0
+ range1 range0 vdd 0 pll_core

* Pump codes, through kit buffers. The operating point is solved at codes 2 and 2, because at ff_cold the
* default pair left Newton on a dead bias; the default codes follow 1 ns later, long before the detector
* is enabled.
vci2 ci2s 0 pwl(0 0 1n 0 1.1n {vdd * floor(code_int / 4)})
vci1 ci1s 0 pwl(0 {vdd} 1n {vdd} 1.1n {vdd * (floor(code_int / 2) - 2 * floor(code_int / 4))})
vci0 ci0s 0 pwl(0 0 1n 0 1.1n {vdd * (code_int - 2 * floor(code_int / 2))})
vcp2 cp2s 0 pwl(0 0 1n 0 1.1n {vdd * floor(code_prop / 4)})
vcp1 cp1s 0 pwl(0 {vdd} 1n {vdd} 1.1n {vdd * (floor(code_prop / 2) - 2 * floor(code_prop / 4))})
vcp0 cp0s 0 pwl(0 0 1n 0 1.1n {vdd * (code_prop - 2 * floor(code_prop / 2))})
xci2 ci2s 0 0 vdd vdd ci2 sky130_fd_sc_hd__buf_2
xci1 ci1s 0 0 vdd vdd ci1 sky130_fd_sc_hd__buf_2
xci0 ci0s 0 0 vdd vdd ci0 sky130_fd_sc_hd__buf_2
xcp2 cp2s 0 0 vdd vdd cp2 sky130_fd_sc_hd__buf_2
xcp1 cp1s 0 0 vdd vdd cp1 sky130_fd_sc_hd__buf_2
xcp0 cp0s 0 0 vdd vdd cp0 sky130_fd_sc_hd__buf_2

* Reference: vref is 40 MHz with 0.2 ns edges (and the step decks' phase or frequency step), through 200 Ohm.
rref refsrc refin 200

* ADC load: the sampling switch's gate (W = 40 um, L = 0.15 um, nf = 8), its channel to 1 pF held at
* 0.9 V through 50 Ohm, and 50 fF of estimated wire.
vadc adcin 0 0.9
radc adcin sd 50
xsw sd clkout cs 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.525 pd=49.16 ps=55.305
csamp cs 0 1p
cwire clkout 0 50f
* The logic's inputs: a kit buffer's input as the load of each.
xlogicld divclk 0 0 vdd vdd ldout sky130_fd_sc_hd__buf_2
xtapld divtap 0 0 vdd vdd tapout sky130_fd_sc_hd__buf_2
xlold vlo 0 0 vdd vdd loout sky130_fd_sc_hd__buf_2
xhild vhi 0 0 vdd vdd hiout sky130_fd_sc_hd__buf_2

.ic v(xcore.vint)={vint0}
* a kick so that the ring leaves its symmetric operating point at once (held for the operating point only)
.ic v(xcore.p1)=0 v(xcore.n1)={vdd}
* Operating point: the dynamic divider latches float at DC and the beta multiplier has a zero-current
* state, so plain Newton and gmin stepping can land on a dead bias. rshunt (1 TOhm from every node to
* ground) gives the latches a DC level without loading the loop's nodes, and a nodeset near the running
* bias makes it converge on the running state.
.nodeset v(xcore.xbias.pg)={vdd - 1.09} v(xcore.xbias.nd)=0.63 v(xcore.vcm)={vdd / 2} v(xcore.vprop)={vdd / 2}
.options method=trap rshunt=1e12 klu
.tran {tstep} {tstop} 0 {tmax}
