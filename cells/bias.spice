* bias: beta multiplier (res_high_po), start-up, reference currents out, vcm divider
.subckt bias en ib_cpi ib_cpp ib_gmi ib_gmp imin vcm vdd vss
* Core runs I0 = 5 uA per branch; outputs are cascoded mirrors of it:
*   ib_cpi 5 uA, ib_cpp/ib_gmi/ib_gmp 10 uA sourced (PMOS); imin ~86 uA sunk (NMOS),
*   threshold-referenced (Vgs/R), falling with temperature.
* I0 = dV/R with dV = Vgs(MN1) - Vgs(MN2), so currents scale as V/R of res_high_po.
* en = 0: PMOS gates to vdd, NMOS gates to vss, divider open, vcm pulled to vss.

* enable inverter (minimum devices, no static current)
XMiP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x N for midrail trip
XMiN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* ---- beta-multiplier core, I0 = 5 uA per branch ----
XMP1 ncas pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ unit W/L 20: gm/ID ~15 at 5 uA (moderate inv.), Vsg 1.09 V tt / 0.96 ss / 1.18 ff; L 2 for low lambda
XMP2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ diode, matches MP1 and all PMOS outputs (unit)
XRC pg pc vss sky130_fd_pr__res_high_po w=0.35 l=64 $ ~60k: pc = pg - 0.3 V, PMOS cascode gate at no extra current
XMN2 pc nd nr vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ K = 8 fingers of MN1: gm/ID ~23 (weak inversion), dVgs ~80 mV
XR nr vss vss sky130_fd_pr__res_high_po w=1 l=47 $ ~15.6k sets I0 = dVgs/R = 5.0 uA (tt)
XRN ncas nd vss sky130_fd_pr__res_high_po w=0.35 l=64 $ ~60k: ncas = nd + 0.3 V, NMOS cascode gate
XMN1 nd nd vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L 5: gm/ID ~18 at 5 uA, Vgs 0.63 V; L 2 for matching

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
XMO1 a1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1 unit: 5 uA; Vsd ~0.39 V vs Vdsat 0.09 V
XMC1 ib_cpi pc a1 a1 sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode, W/L 40 (gm/ID ~17): low Vsg leaves Vsd for the mirror; out to ~1.3 V at 1.71 V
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
XMQ1 y x vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=6 m=6 $ 0.04 uA/um, deep weak inversion (below gm/ID 25, gmid_nfet_01v8_L1p0): Vgs 0.50 V at tt, about -0.6 mV/K
XMQ2 na y x vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ follower, 1.1 uA/um: gm/ID ~19 (gmid_nfet_01v8_L0p5)
XRQ x vss vss sky130_fd_pr__res_high_po w=1 l=73 $ ~23k: Vgs(MQ1)/RQ ~21 uA at tt 27 C
XCQ y vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ ~0.5 pF dominant pole on y: loop MQ1-MQ2 stable
XMQZ y enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ en = 0: MQ2 off
XMKA na na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 mult=4 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt diode, W/L 20: MQ2 keeps 0.3 V of Vds at ss -40 C (no pfet_01v8_lvt table; Vsg ~0.85 V there from the operating point)
XMKB nm na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 mult=4 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1:1 copy; L 4 because its Vsd follows vdd (ff -40 C, 1.8 to 1.71 V: band 15 -2.93% at L 2, -2.76% at L 4)
XMK1 nm nm vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 mult=2 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ W/L 8 at 21 uA as at L 2: gm/ID ~12 (gmid_nfet_01v8_L1p0 at the same W/L)
XMK2 imin nm vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 mult=8 m=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 x MK1: imin = 4 x Vgs/RQ, needs only ~0.15 V at ictl; L 4 because ictl follows vdd (ff -40 C, 1.8 to 1.71 V: band 15 -2.81% at L 2, -2.63% at L 4)

* ---- vcm = vdd/2, Thevenin ~4.5k, switched off with en ----
XMDP dtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ switch, Ron ~70 Ohm << 9k, ~NMOS switch Ron
XRT dtop vcm vss sky130_fd_pr__res_high_po w=1 l=26.5 $ ~9.0k: Thevenin 4.5k (tt), <5k at 125 C
XRB vcm dbot vss sky130_fd_pr__res_high_po w=1 l=26.5 $ same as top
XMDN dbot en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch, Ron ~100 Ohm, matches MDP
XMVZ vcm enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ en = 0: vcm to vss, no current (top open)
Cw_vcm vcm vss 10f $ wire
.ends bias
