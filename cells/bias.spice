* bias: beta multiplier (res_high_po), start-up, reference currents out, vcm divider
.subckt bias en range1 range0 ib_cpi ib_cpp ib_gmi ib_gmp imin vcm vdd vss
* Core runs I0 = 5 uA per branch; outputs are cascoded mirrors of it:
*   ib_cpi 5 uA, ib_cpp/ib_gmi/ib_gmp 10 uA sourced (PMOS); imin ~86 uA sunk (NMOS),
*   threshold-referenced (Vgs/R), falling with temperature, in the nominal range.
* range[1:0] sets the ring's current range through switched legs on imin: 0 slow, 1 nominal, 2 fast.
*   Range 3 is never driven by the logic; the cell then runs as in range 2.
* I0 = dV/R with dV = Vgs(MN1) - Vgs(MN2), so currents scale as V/R of res_high_po.
* en = 0: PMOS gates to vdd, NMOS gates to vss, divider open, vcm pulled to vss.
* Device figures: ID/W from the operating point at tt, 27 C, 1.8 V with vint = vprop = vcm, and
* gm/ID, Vgs and gm ro read at that ID/W from the sizing tables.

* enable inverter (minimum devices, no static current)
XMiP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x N for midrail trip
XMiN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* ---- beta-multiplier core, I0 = 5 uA per branch ----
XMP1 ncas pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit W/L 20, 0.13 uA/um: gm/ID about 15, Vsg about 1.07 V, gm ro about 710 (pfet_01v8 L = 2.0 table); Vsg 0.96 V at ss_hot and 1.17 V at ff_cold from the operating point
XMP2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ diode, matches MP1 and all PMOS outputs (unit)
XRC pg pc vss sky130_fd_pr__res_high_po w=0.35 l=64 $ ~60k: pc = pg - 0.3 V, PMOS cascode gate at no extra current
XMN2 pc nd nr vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ K = 8 fingers of MN1, 0.063 uA/um: gm/ID about 23 (nfet_01v8 L = 2.0 table), weak inversion; dVgs 79 mV from the operating point
XR nr vss vss sky130_fd_pr__res_high_po w=1 l=47 $ ~15.6k sets I0 = dVgs/R = 5.0 uA (tt)
XRN ncas nd vss sky130_fd_pr__res_high_po w=0.35 l=64 $ ~60k: ncas = nd + 0.3 V, NMOS cascode gate
XMN1 nd nd vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L 5, 0.5 uA/um: gm/ID about 18, Vgs about 0.63 V (nfet_01v8 L = 2.0 table); L 2 for matching

* ---- start-up: en = 0 resets s low; at en rise MPI injects into nd until the core's
*      own current (MSS) charges s high; then MPI is off and the branch draws no current ----
XMSS s pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1/4 unit: ~1.2 uA charges s once the core runs
XMSR s enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ en = 0 resets s to vss
XCS s vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ ~0.2 pF holds s low during a supply ramp; ~0.2 us to turn MPI off
XMPI ni s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ injector, tens of uA while s is low
XMPE nd enb ni vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series enable: no injection while en = 0

* ---- enable clamps ----
XMEP pg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ en = 0: PMOS gates to vdd
XMEN nd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ en = 0: NMOS gates to vss

* ---- PMOS outputs: unit (W 40 / L 2) mirrors of MP2, cascode gate pc; cascode bulk at its own source (own n-well) ----
XMO1 a1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1 unit: 5 uA; Vsd 0.39 V against Vdsat 0.09 V from the operating point
XMC1 ib_cpi pc a1 a1 sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode, W/L 40, 0.13 uA/um: gm/ID about 16.5, Vsg about 1.01 V (pfet_01v8 L = 1.0 table); low Vsg leaves Vsd for the mirror; out to ~1.3 V at 1.71 V
XMO2 a2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=2 ad=23.2 as=23.2 pd=161.16 ps=161.16 $ 2 units: 10 uA
XMC2 ib_cpp pc a2 a2 sky130_fd_pr__pfet_01v8 w=80 l=1 nf=2 ad=23.2 as=23.2 pd=161.16 ps=161.16 $ cascode
XMO3 a3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=2 ad=23.2 as=23.2 pd=161.16 ps=161.16 $ 2 units: 10 uA
XMC3 ib_gmi pc a3 a3 sky130_fd_pr__pfet_01v8 w=80 l=1 nf=2 ad=23.2 as=23.2 pd=161.16 ps=161.16 $ cascode
XMO4 a4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=2 ad=23.2 as=23.2 pd=161.16 ps=161.16 $ 2 units: 10 uA
XMC4 ib_gmp pc a4 a4 sky130_fd_pr__pfet_01v8 w=80 l=1 nf=2 ad=23.2 as=23.2 pd=161.16 ps=161.16 $ cascode

* ---- imin ~86 uA sunk from ictl, threshold-referenced: Vgs(MQ1)/RQ falls with temperature as the
*      ring speeds up at constant current, so the ring holds its frequency (f ~ 1/(R C)) ----
* The Vgs/R loop runs in its own branch and reaches ictl through two mirrors: at ss and -40 C ictl
* sits at 0.6 V, too low for a follower sitting on Vgs(MQ1).
XMQB y pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1 unit: 5 uA biases MQ1
XMQ1 y x vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=6 m=6 $ 0.042 uA/um, weak inversion: gm/ID about 23.5, Vgs about 0.50 V (nfet_01v8 L = 1.0 table); -0.77 mV/K from -40 to 125 C at tt from the operating point
XMQ2 na y x vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower, 1.0 uA/um: gm/ID about 19 (nfet_01v8 L = 0.5 table)
XRQ x vss vss sky130_fd_pr__res_high_po w=1 l=73 $ ~23k: Vgs(MQ1)/RQ ~21 uA at tt 27 C
XCQ y vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ ~0.5 pF dominant pole on y: loop MQ1-MQ2 stable
XMQZ y enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ en = 0: MQ2 off
XMKA na na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 mult=4 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt diode, W/L 20, 0.26 uA/um: Vsg about 0.67 V (pfet_01v8_lvt L = 4.0 table) against about 1.19 V for pfet_01v8 (L = 4.0 table), so MQ2 keeps 0.3 V of Vds at ss -40 C (Vsg 0.86 V there from the operating point)
XMKB nm na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 mult=4 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1:1 copy; L 4 because its Vsd follows vdd, gm ro about 340 (pfet_01v8_lvt L = 4.0 table) (ff -40 C, 1.8 to 1.71 V: band 15 -2.93% at L 2, -2.76% at L 4)
XMK1 nm nm vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 mult=2 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ W/L 8 at 21 uA, 0.66 uA/um: gm/ID about 13, Vgs about 0.68 V (nfet_01v8 L = 4.0 table)
XMK2 imin nm vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 mult=5 m=5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ always on; with MK3, 4 x MK1: imin = 4 x Vgs/RQ (84 uA at tt) needs only ~0.15 V at ictl (Vdsat 0.14 V from the operating point); L 4 because ictl follows vdd, gm ro about 310 (nfet_01v8 L = 4.0 table) (ff -40 C, 1.8 to 1.71 V: band 15 -2.81% at L 2, -2.63% at L 4)
XMK3 la nm vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 mult=3 m=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 3 units of MK2 (32 uA at tt), off in the slow range
XSA1 imin range1 la vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch in the drain, so its drop takes only Vds from MK3
XSA0 imin range0 la vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ parallel to SA1: MK3 is on unless both bits are low

* ---- range legs ----
* A leg of imin alone shifts the mix of imin and gm_int's current, which has no threshold term, so the
* drift rows fail at the ends (tt: -5.1% at -40 C with imin halved, -4.1% at 125 C with imin x1.5).
* We give each leg a share of I0 (PTAT over R, rising with temperature) so that it drifts like the
* ring's whole current at vcm: added in the fast range, and sourced back into imin in the slow range.
* imin from the operating point at vint = vcm, slow / nominal / fast: 41 / 84 / 115 uA (tt),
* 27 / 62 / 86 uA (ss_hot), 56 / 109 / 148 uA (ff_cold).
XMK4 lb gk vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 mult=3 m=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fast: 3 units of MK2 (32 uA at tt)
* MK4's gate joins nm only in the fast range: on nm its 1.5 pF slowed the start-up by 26 ns in every range.
XPK gk range1 nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass, no DC current; nm is under 0.7 V, so an NMOS alone passes it
XZK gk r1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ MK4 off outside the fast range
XRIP r1b range1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inverter for XZK, minimum devices
XRIN r1b range1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMN3 lb nd vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ fast: 2 copies of MN1, 2 x I0 (10 uA at tt)
XSB imin range1 lb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drain switch as SA1
XSS1 sa range1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ source switches at full Vsg: 8 to 11 mV off MO5's Vsg from the operating point
XSS0 sb range0 sa vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ in series with SS1: on only in range 0
XMO5 imin pg sb vdd sky130_fd_pr__pfet_01v8 w=20 l=1 mult=2 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ slow: W/L 20 as MP2 at a quarter of its gate area, sources about 12 uA into imin at tt; at L 2 its gate on pg slowed the start-up by 50 ns

* The ring alone runs slower at low supply for a fixed control current, more so at the fast range's
* current, so the fast range takes a few uA back out of imin through MF, whose gate sits on vss: its
* current rises with vdd and the ring's total current falls with it.
XSF sf r1b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on only in the fast range
XRF sf sr vss sky130_fd_pr__res_high_po w=0.35 l=36 $ ~34k degeneration: the slope is about 1/R, so it holds across corners better than MF's gm alone
XMF imin vss sr vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 11 uA at tt, 9.2 / 10.7 / 12.2 uA at 1.71 / 1.8 / 1.89 V from the operating point

* ---- vcm = vdd/2, Thevenin ~4.5k, switched off with en ----
XMDP dtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ switch, Ron 95 Ohm << 9k from the operating point, near the NMOS switch
XRT dtop vcm vss sky130_fd_pr__res_high_po w=1 l=26.5 $ ~9.0k: Thevenin 4.5k (tt), <5k at 125 C
XRB vcm dbot vss sky130_fd_pr__res_high_po w=1 l=26.5 $ same as top
XMDN dbot en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch, Ron 79 Ohm from the operating point, near MDP
XMVZ vcm enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ en = 0: vcm to vss, no current (top open)
Cw_vcm vcm vss 10f $ wire
.ends bias
