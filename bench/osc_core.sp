* Oscillator assembly for the tuning benches (body, .included)
vdd vdd 0 {vdd}

* Bias, loop filter, gm_int, gm_prop, ring, output buffer with the ADC load, and the divider's first
* cell on divck. The rest of the chain runs at half the rate and is left out to keep runs short. vint is
* held by vvint, vprop rests at vcm through R, and band bits come from vb3..vb0. The idle pumps are left
* out too: with vint held they moved band 0 at vcm by under 0.01% (tt), and they cost a third of every
* time step and a gmin-stepped operating point.
vvint vint 0 0.9
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
* vtop = the pump's upper compliance (VDD - 0.45 V), read by the control block.
vtop ntop 0 {vdd - 0.45}
* range[1:0] held at nominal (1) through kit buffers, as the logic drives it
vr1 r1s 0 0
vr0 r0s 0 {vdd}
xr1 r1s 0 0 vdd vdd range1 sky130_fd_sc_hd__buf_2
xr0 r0s 0 0 vdd vdd range0 sky130_fd_sc_hd__buf_2

xbias vdd range1 range0 ib_cpi ib_cpp ib_gmi ib_gmp ictl vcm vdd 0 bias
xlf vint vprop vcm 0 vdd 0 loopfilter
xgmi vint ictl ib_gmi vdd 0 gm_int
xgmp vprop vcm ictl ib_gmp vdd 0 gm_prop
xring ictl b3 b2 b1 b0 p1 n1 p2 n2 p3 n3 vdd 0 ring
xbuf p3 n3 clkout divck vdd 0 outbuf
* the divider's first cell, dividing by 2, loads divck as in the loop
xdiv1 divck 0 0 mo1 fo1 vdd 0 div23_tspc

* ADC load: sampling switch gate (W = 40 um, L = 0.15 um, nf = 8), channel to 1 pF held at 0.9 V
* through 50 Ohm, and 50 fF of estimated wire.
vadc adcin 0 0.9
radc adcin sd 50
xsw sd clkout cs 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.525 pd=49.16 ps=55.305
csamp cs 0 1p
cwire clkout 0 50f
* A kick so that the ring leaves its symmetric operating point at once. We use a short charge rather
* than an .ic, because the latched state that an .ic holds in the operating point settled a few ns later
* and still ran 0.1% fast 30 ns on (band 8 at tt), likely through the bank's floating plates.
ikick 0 p1 pulse(0 200u 0 10p 10p 50p)
* Operating point: the beta multiplier has a zero-current state, so a nodeset near the running bias
* makes it converge on the running state. rshunt (1 TOhm from every node to ground) gives the divider's
* dynamic latch a DC level, though the operating point converges without it too at all three corners.
* At 1 GOhm it drooped the ring's gain over microseconds.
.nodeset v(xbias.pg)={vdd - 1.09} v(xbias.nd)=0.63 v(vcm)={vdd / 2} v(vprop)={vdd / 2}
.options method=trap rshunt=1e12
