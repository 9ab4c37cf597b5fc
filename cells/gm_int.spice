* gm_int: degenerated single-ended V-to-I, sinks current from ictl, rising with vint
* ports: vint ictl ibias vdd vss  (vdd unused: all current comes from ibias and ictl)
* I(ictl) = Ioff + Ideg(vint): Ioff ~8 uA mirrored from ibias (10 uA in),
* Ideg ~ (vint - Vgs)/(n*Rdeg) from a wide lvt device over res_high_po,
* ~9 uA at vint = 0.4 V to ~52 uA at 1.35 V (tt): ~10% above 40 uA/V so a band still
* tunes +-15% at ss 125 C (DR-11). Drain straight at ictl: body effect
* raises Vth with the source, so the device stays saturated for ictl >= 0.8 V.
.subckt gm_int vint ictl ibias vdd vss
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ diode for ibias 10 uA, 5 fingers 4/4; L 4: low lambda, moderate inversion
XMOF ictl ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ offset sink 4:5 (~8 uA), lambda small over ictl 0.8..1.3
XM1 ictl vint s1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ lvt W/L 40: gm/ID ~20 at 21 uA, weak inversion at the low end keeps slope near vint 0.4 V; body effect lifts Vt as the source rises, so Vds stays > Vdsat at ictl 0.8 V
XRD s1 vss vss sky130_fd_pr__res_high_po w=1 l=48 $ Rdeg ~16k: slope ~1/(n*Rdeg) ~44 uA/V (DR-11 margin at ss 125 C), tracks res_high_po
Cw_ictl ictl vss 2f $ wire
.ends gm_int
