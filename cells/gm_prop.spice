* gm_prop: degenerated differential pair on vprop - vcm, sinks from ictl
.subckt gm_prop vprop vcm ictl ibias vdd vss
* I(ictl) = I1 - I2: pair drains I1 (vprop side) into ictl, I2 (vcm side) mirrored by
* PMOS into ictl, so nothing at balance (no PTAT offset in ictl). Tails 2 x 25 uA, Rs between the sources:
* I1 - I2 = (vprop - vcm)/(Rs/2 + 1/gm) ~150 uA/V; 45% steering at +-150 mV keeps it linear.
* The vcm-side drain goes through a PMOS mirror (not to vdd) so both halves count: half the
* steering for the same gain, and a common-mode step cancels in I1 - I2.
* Device figures: ID/W from the operating point at tt, 27 C, 1.8 V with vint = vprop = vcm = 0.9 V,
* and gm/ID, Vgs and gm ro read at that ID/W from the sizing tables.
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ diode for ibias 10 uA, unit finger 4/2, 1.25 uA/um: gm/ID about 13.4, Vgs about 0.69 V (nfet_01v8 L = 2.0 table)
XMT1 s1 ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ tail 24 uA (5 fingers : 2), 1.2 uA/um: gm/ID about 13.5, Vov about 0.14 V (nfet_01v8 L = 2.0 table); Vds 0.36 V against Vdsat 0.14 V from the operating point (>0.2 V at vprop-vcm = -150 mV)
XMT2 s2 ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ tail 25 uA
XM1 ictl vprop s1 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ lvt W/L 80, 0.31 uA/um at 25 uA: gm/ID about 21 (nfet_01v8_lvt L = 1.0 table); L 1: gm ro at this density is about 84 at L 1 and 83 at L 0.5 (tables at Vds 0.9 V), so the length buys little output resistance and adds gate capacitance on vprop; low Vgs leaves tail headroom at vcm 0.855 V (ss)
XM2 pd vcm s2 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ matched to XM1
XRS s1 s2 vss sky130_fd_pr__res_high_po w=1 l=23 $ Rs ~7.8k, dominates 2/gm, about 3.8k at gm/ID 21 and 25 uA
XMPD pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ PMOS diode for I2, W/L 20, 0.6 uA/um: gm/ID about 10, Vsg about 1.2 V, gm ro about 500 (pfet_01v8 L = 2.0 table); L 2: mirror pole ~4x above L 4 (phase at f_c): fT 91 against 23 MHz at this W/L (L = 2.0 and 4.0 tables)
XMPM ictl pd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ mirror I2 into ictl, Vdsat 0.17 V from the operating point, so Vsd >= 0.4 V suffices
Cw_ictl ictl vss 2f $ wire
.ends gm_prop
