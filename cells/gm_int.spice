* gm_int: degenerated V-to-I from vint, sunk from ictl through two mirrors
.subckt gm_int vint ictl ibias vdd vss
* I(ictl) = (vint - Vgs(M1)) / Rdeg, about 0 / 38 / 94 uA at vint = 0.4 / 0.9 / 1.35 V (tt). No offset:
* the fixed part of ictl is the bias cell's threshold-referenced imin. M1 runs near its zero-temperature
* bias at mid-range, so the middle of the curve moves little with temperature.
* Device figures: ID/W from the operating point at tt, 27 C, 1.8 V with vint = vprop = vcm = 0.9 V,
* and gm/ID, Vgs and gm ro read at that ID/W from the sizing tables.

* ibias only terminates the bias cell's output
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ diode for 10 uA, 5 fingers 4/4, 0.5 uA/um: gm/ID about 14, Vgs about 0.66 V (nfet_01v8 L = 4.0 table)

* input stage
XM1 da vint s1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 9.2 uA/um at 37 uA: gm/ID about 10, Vov about 0.17 V (nfet_01v8_lvt L = 0.5 table)
XRD s1 vss vss sky130_fd_pr__res_high_po w=1 l=14 $ Rdeg ~4.8k: span ~94 uA over the pump's compliance (tt)

* mirrors to ictl
* M1's drain goes to an lvt diode near 1 V rather than to ictl, which falls to 0.6 V at ss and -40 C
* and would leave M1 in triode at the top of the range.
XPA da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 mult=2 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt diode, 0.92 uA/um: Vsg about 0.73 V (pfet_01v8_lvt L = 2.0 table) against about 1.25 V for pfet_01v8 (L = 2.0 table); 0.89 V at ss -40 C from the operating point
XPB db da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 mult=2 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1:1; L 2 because its Vsd follows vdd, gm ro about 155 (pfet_01v8_lvt L = 2.0 table)
XNA db db vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 mult=2 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ W/L 8 a finger, 1.2 uA/um: gm/ID about 14, Vgs about 0.69 V (nfet_01v8 L = 2.0 table)
XNB ictl db vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 mult=2 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 into ictl; L 2 because ictl follows vdd, gm ro about 200 (nfet_01v8 L = 2.0 table)
Cw_ictl ictl vss 2f $ wire
.ends gm_int
