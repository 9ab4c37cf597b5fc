* mallard-clock divider: ratio 15 -> 16 -> 15 through the logic's hand-off, 800 MHz input
.include cells/divider.spice

Vdd vdd 0 {vdd}

* 800 MHz: both ring phases into the output buffer through 200 Ohm, 0.15 ns edges
Vp psrc 0 pulse(0 {vdd} 0.3n 0.15n 0.15n 0.475n 1.25n)
Vn nsrc 0 pulse({vdd} 0 0.3n 0.15n 0.15n 0.475n 1.25n)
Rp psrc p3 200
Rn nsrc n3 200
Xbuf p3 n3 clkout divck vdd 0 outbuf

* ADC load on clkout, as in the loop deck
Vadc adcin 0 0.9
Radc adcin sd 50
Xsw sd clkout cs 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.525 pd=49.16 ps=55.305
Csamp cs 0 1p
Cwire clkout 0 50f

Xdiv divck r4 r3 r2 r1 r0 divclk divtap vdd 0 divider

* divclk loads: the detector (disabled, no reference) and the logic; divtap goes to the logic
Xpfd 0 divclk 0 up upb dn dnb late vdd 0 pfd
Xdivld divclk 0 0 vdd vdd divclk_logic sky130_fd_sc_hd__buf_2
Xtapld divtap 0 0 vdd vdd divtap_logic sky130_fd_sc_hd__buf_2

* Hand-off logic in Icarus. refsrc only paces the bench's requests, so it runs at 100 MHz rather than
* the chip's 40 MHz reference: the requests come about twice as often and the run is 0.6 us shorter.
* The hand-off sees only the toggles of req, which it takes into the divclk domain as before.
Vrst rstsrc 0 pwl(0 0 5n 0 5.1n {vdd})
Vref refsrc 0 pulse(0 {vdd} 7n 0.2n 0.2n 4.8n 10n)
Aadc [rstsrc refsrc divclk_logic] [d_rst d_ref d_divclk] bridge_in
.model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
Alogic [d_rst d_ref d_divclk] [d_done d_window d_r4 d_r3 d_r2 d_r1 d_r0] handoff
.model handoff d_cosim simulation="ivlng" sim_args=["$ROOT/build/divider_cosim.vvp"] delay=10p
Adac [d_done d_window d_r4 d_r3 d_r2 d_r1 d_r0] [done window r4s r3s r2s r1s r0s] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* the ratio bits reach the divider through kit buffers, as from the logic's flip-flops
Xb4 r4s 0 0 vdd vdd r4 sky130_fd_sc_hd__buf_2
Xb3 r3s 0 0 vdd vdd r3 sky130_fd_sc_hd__buf_2
Xb2 r2s 0 0 vdd vdd r2 sky130_fd_sc_hd__buf_2
Xb1 r1s 0 0 vdd vdd r1 sky130_fd_sc_hd__buf_2
Xb0 r0s 0 0 vdd vdd r0 sky130_fd_sc_hd__buf_2

* With the clocks at rest only leakage holds the divider's dynamic nodes, and without rshunt the
* operating point needed gmin stepping. So we start those nodes in a state the divider can be in
* (divck and fo3 low, fo2 high).
.ic v(xdiv.fo1)=0 v(xdiv.xcell1.e2)=0 v(xdiv.xcell1.xe)={vdd}
.ic v(xdiv.xcell2.n2)=0 v(xdiv.xcell2.e2)=0 v(xdiv.xcell3.n1)=0 v(xdiv.xcell3.n3)=0
.ic v(xdiv.xcell4.n2)=0 v(xdiv.xcell4.e2)=0

.control
set num_threads=1
save v(divck) v(divclk) v(window) v(done) v(vdd) v(r4) v(r0)
tran 10p 1.0u 0 20p
let tdone = -1
meas tran tdone when v(done)=0.9 rise=1
if (tdone < 0) | (tdone gt 0.96u)
  echo "ERROR: the ratio sequence did not finish 40 ns before the end"
  quit 2
end
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata divider.txt v(divck) v(divclk) v(window) v(vdd)
.endc
.end
