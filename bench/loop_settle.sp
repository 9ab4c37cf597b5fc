* mallard-clock closed loop with a behavioural oscillator and divider, N = 20 (settling run of the loop bench)
.include cells/pfd.spice
.include cells/chargepump.spice
.include cells/loopfilter.spice
.include cells/gm_int.spice
.include cells/gm_prop.spice
.include cells/bias.spice
.include cells/vwin.spice

* tools/loopbench adds the subcircuit osc_behav (the fitted ring and divider), the range bits, the pump
* codes, vint0, the sources ven and vref, tstep, tstop and tmax, and its own .control block.

* The detector, both pumps, the loop filter, the bias and the window detector are the cells, under the
* instance names of pll_core, so that their node voltages carry over to the transistor loop deck.
.subckt pll_settle refin divclk late vlo vhi ci2 ci1 ci0 cp2 cp1 cp0 en_bias en_pump preset range1 range0 vdd vss
xbias en_bias range1 range0 ib_cpi ib_cpp ib_gmi ib_gmp ictl vcm vdd vss bias
xpfd  refin divclk en_pump up upb dn dnb late vdd vss pfd
xcpi  up upb dn dnb vint ib_cpi ci2 ci1 ci0 vdd vss chargepump
xcpp  up upb dn dnb vprop ib_cpp cp2 cp1 cp0 vdd vss chargepump
xlf   vint vprop vcm preset vdd vss loopfilter
* Both transconductors stay as the bias's loads and load vint, vprop and vcm with their own inputs; their
* output goes into a held ictl, and the frequency comes from osc_behav.
xgmi  vint ictl ib_gmi vdd vss gm_int
xgmp  vprop vcm ictl ib_gmp vdd vss gm_prop
vict  ictl vss {vdd - 0.8}
xwin  vint en_bias vlo vhi vdd vss vwin
xosc  vint vprop vcm divclk vdd vss osc_behav
.ends pll_settle

vdd vdd 0 {vdd}
* en_pump as in the transistor loop deck: low at the operating point, then high through a kit buffer
xenbuf ensrc 0 0 vdd vdd en_pump sky130_fd_sc_hd__buf_2
* current range as in the transistor loop deck
vr1 r1s 0 {rv1}
vr0 r0s 0 {rv0}
xr1 r1s 0 0 vdd vdd range1 sky130_fd_sc_hd__buf_2
xr0 r0s 0 0 vdd vdd range0 sky130_fd_sc_hd__buf_2
xcore refin divclk late vlo vhi ci2 ci1 ci0 cp2 cp1 cp0 vdd en_pump 0 range1 range0 vdd 0 pll_settle

* Pump codes, through kit buffers, as in the transistor loop deck.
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

* Reference through 200 Ohm, and the logic's inputs as in the transistor loop deck.
rref refsrc refin 200
xlogicld divclk 0 0 vdd vdd ldout sky130_fd_sc_hd__buf_2
xlold vlo 0 0 vdd vdd loout sky130_fd_sc_hd__buf_2
xhild vhi 0 0 vdd vdd hiout sky130_fd_sc_hd__buf_2

.ic v(xcore.vint)={vint0}
.nodeset v(xcore.xbias.pg)={vdd - 1.09} v(xcore.xbias.nd)=0.63 v(xcore.vcm)={vdd / 2} v(xcore.vprop)={vdd / 2}
.options method=trap rshunt=1e12 klu
.tran {tstep} {tstop} 0 {tmax}
