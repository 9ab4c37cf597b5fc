* chargepump: cascoded, current-steering charge pump (mallard-clock PLL)
* out current = (code+1) x I(ibias); code = c2 c1 c0 (static). up=1 sources, dn=1 sinks.
* Steering switches sit between each source and its two matched cascodes: the out-side cascode
* drives out, the dummy-side cascode dumps into the opposite rail. Both cascodes hold the switch
* node at nearly the same voltage in either state, so no follower is needed; what is left is the
* out cascode source node, kept small by L = 0.15 cascodes (pfd bench: |net| <= 1 fC per
* comparison at zero skew over the corners).
* Wide-swing bias: every bias branch replicates source + switch + cascode, so the sources see
* the same Vds as the ibias diode (no CLM error). Unit sources 40 um2 (N) / 80 um2 (P) for matching.
.subckt chargepump up upb dn dnb out ibias c2 c1 c0 vdd vss
* ---- N input: ibias is the gate of the unit source (wide-swing diode through a replica stack)
XMNI ni1 ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit source; 40 um2 for matching
XMNIS ni2 vdd ni1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of the dn switch at unit current
XMNIC ibias vcn ni2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit cascode
* ---- N copies (2 units) pull the P diode branch; wide-swing P diode at vbp
XMNA0 na1 ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit source, 2 in parallel (matching)
XMNA1 na1 ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit source, 2 in parallel (matching)
XMNAS na2 vdd na1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch replica, 2 units
XMNAC0 vbp vcn na2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit cascode
XMNAC1 vbp vcn na2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit cascode
XMPA0 pa1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ P unit source, 2 in parallel
XMPA1 pa1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ P unit source, 2 in parallel
XMPAS pa2 vss pa1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of the up switch, 2 units
XMPAC0 vbp vcp pa2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ P unit cascode
XMPAC1 vbp vcp pa2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ P unit cascode
* ---- vcp: N copy (1 unit) into a narrow PMOS diode: Vsg = Vsg(cascode) + Vsd(source) + Vsd(switch)
XMNB nb1 ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit source
XMNBS nb2 vdd nb1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch replica
XMNBC vcp vcn nb2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit cascode
XMPV vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vcp diode, 1/27 of a unit cascode: ~0.25 V across the P sources at tt
* ---- vcn: P copy (1 unit) into a narrow NMOS diode
XMPB pb1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ P unit source
XMPBS pb2 vss pb1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch replica
XMPBC vcn vcp pb2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ P unit cascode
XMNV vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vcn diode, 1/24 of a unit cascode: ~0.17 V across the N sources at tt
XMPST1 st1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ start-up leak (2 in series, ~0.5 uA): breaks the
XMPST2 vcn vss st1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ zero-current state of the bias loop
* ---- code inverters
XMP_c0b c0b c0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static code inverter
XMN_c0b c0b c0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static code inverter
XMP_c1b c1b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static code inverter
XMN_c1b c1b c1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static code inverter
XMP_c2b c2b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static code inverter
XMN_c2b c2b c2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static code inverter
* ---- N output sources: leg 0 always on (1 unit), c0: 1 unit, c1: 2, c2: 4; a leg that is off
* has its gate pulled to vss, the gate of a leg that is on goes to ibias through a transmission gate
XMNO0_0 sn ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit source
XMNO1_0 sn gn1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit source
XMNT1 ibias c0 gn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code gate, TG n side
XMPT1 ibias c0b gn1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code gate, TG p side
XMNK1 gn1 c0b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ leg off: gate to vss
XMNO2_0 sn gn2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit source
XMNO2_1 sn gn2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit source
XMNT2 ibias c1 gn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code gate, TG n side
XMPT2 ibias c1b gn2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code gate, TG p side
XMNK2 gn2 c1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ leg off: gate to vss
XMNO3_0 sn gn3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit source
XMNO3_1 sn gn3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit source
XMNO3_2 sn gn3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit source
XMNO3_3 sn gn3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit source
XMNT3 ibias c2 gn3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code gate, TG n side
XMPT3 ibias c2b gn3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code gate, TG p side
XMNK3 gn3 c2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ leg off: gate to vss
* ---- N steering: dn switch to the out cascode, dnb switch to the dummy cascode (drain at vdd)
XMNSW an dn sn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dn switch: same gate load as the up switch (pfd symmetry)
XMNSD bn dnb sn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dummy switch, same size
XMNCO0 out vcn an vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ out cascode, 3 units (density of the default code); L = 0.15: little charge on its source node
XMNCD0 vdd vcn bn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ dummy cascode, same as out
XMNCO1 out vcn an vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ out cascode, 3 units (density of the default code); L = 0.15: little charge on its source node
XMNCD1 vdd vcn bn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ dummy cascode, same as out
XMNCO2 out vcn an vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ out cascode, 3 units (density of the default code); L = 0.15: little charge on its source node
XMNCD2 vdd vcn bn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ dummy cascode, same as out
* ---- P output sources, same legs
XMPO0_0 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ P unit source
XMPO1_0 sp gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ P unit source
XMNU1 vbp c0 gp1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code gate, TG n side
XMPU1 vbp c0b gp1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code gate, TG p side
XMPK1 gp1 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ leg off: gate to vdd
XMPO2_0 sp gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ P unit source
XMPO2_1 sp gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ P unit source
XMNU2 vbp c1 gp2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code gate, TG n side
XMPU2 vbp c1b gp2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code gate, TG p side
XMPK2 gp2 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ leg off: gate to vdd
XMPO3_0 sp gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ P unit source
XMPO3_1 sp gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ P unit source
XMPO3_2 sp gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ P unit source
XMPO3_3 sp gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ P unit source
XMNU3 vbp c2 gp3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code gate, TG n side
XMPU3 vbp c2b gp3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code gate, TG p side
XMPK3 gp3 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ leg off: gate to vdd
* ---- P steering: upb low = up switch on (to out), up low = dummy switch on (drain at vss)
XMPSW ap upb sp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ up switch: ~500 Ohm at Vsg 1.5 V
XMPSD bp up sp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dummy switch, same size
XMPCO0 out vcp ap vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ out cascode, 3 units
XMPCD0 vss vcp bp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ dummy cascode, same as out
XMPCO1 out vcp ap vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ out cascode, 3 units
XMPCD1 vss vcp bp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ dummy cascode, same as out
XMPCO2 out vcp ap vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ out cascode, 3 units
XMPCD2 vss vcp bp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ dummy cascode, same as out
.ends chargepump
