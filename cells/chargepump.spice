* chargepump: cascoded current-steering pump, (code+1) x I(ibias), up sources and dn sinks
.subckt chargepump up upb dn dnb out ibias c2 c1 c0 vdd vss
* Device figures are for the integral / proportional pump at the default codes 3 / 4 (20 / 50 uA out):
* ID/W from the operating point at tt, 27 C, 1.8 V with out = 0.9 V, and gm/ID, Vgs and gm ro read at
* that ID/W from the sizing tables.
* ---- reference: ibias diode and the code mirror into vbp
XMNI ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit diode, 0.25 / 0.5 uA/um: gm/ID about 20 / 17.6, gm ro about 185 / 200 (nfet_01v8 L = 2.0 table); L = 2 for matching and low CLM
XMNL0 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ leg 0: 1 unit, always on
XMNL1 l1 ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ leg c0: 1 unit
XMNL2 l2 ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ leg c1: 2 units
XMNL3 l3 ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 m=4 mult=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ leg c2: 4 units
XMNS1 vbp c0 l1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ code switch, static: Ron << leg impedance (7 mV at 5 uA in the integral pump, from the operating point)
XMNS2 vbp c1 l2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ code switch
XMNS3 vbp c2 l3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ code switch, 4 units
* ---- wide-swing P diode (source, cascode replica) at vbp: (code+1) units
XMPD pd1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 m=8 mult=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 8 x the unit P source of 40/2: same as the out source (1:1), 0.06 / 0.16 uA/um: gm/ID about 17 / 15, Vsg about 1.03 / 1.09 V (pfet_01v8 L = 2.0 table)
XMPDC vbp vcp pd1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ replica of the out cascode: pd1 = sp, same source Vds as the out leg
* ---- P copy (1:1) into the wide-swing N diode at vgn
XMPC pc1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 m=8 mult=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ P copy, same as the out source
XMPCC vgn vcp pc1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ replica of the out cascode
XMNDC vgn vcn nd1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ replica of the out cascode
XMND nd1 vgn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 m=8 mult=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 8 x the unit N source of 20/2: same as the out source
* ---- cascode gates: narrow diodes, Vgs = Vgs(cascode) + Vds(source)
XMNB vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1 unit from ibias: vcp is set before vbp (no zero-current state)
XMPV vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vcp diode: L = 0.2 for the 10 um cascode, 12 / 24 uA/um: gm/ID about 7 / 5 (pfet_01v8 L = 0.2 table); 0.20 / 0.22 V across the P source at tt from the operating point
XMPB vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=2 m=3 mult=3 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ ~1 unit at code 2, tracks the code
XMNV vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vcn diode: L = 0.7 for the 3 um cascode, 17 / 41 uA/um: gm/ID about 6 / 3.6, Vgs about 0.91 / 1.11 V (nfet_01v8 L = 0.7 table); 0.15 / 0.25 V across the N source at tt from the operating point
* ---- P out leg: source, cascode, then the steering pair (upb low: to out; up low: to vx)
XMPO sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 m=8 mult=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ out source, 8 x 40/2 (matching), 0.06 / 0.16 uA/um: gm ro about 730 / 700 (pfet_01v8 L = 2.0 table); its large drain node stays still
XMPCO pc vcp sp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ out cascode: 10 um (was 30) for 15..80 uA, 2 / 5 uA/um: gm/ID about 13 / 10, gm ro about 9 (pfet_01v8 L = 0.15 table); little drain cap on pc; saturated up to out = vdd - 0.45 V
XMPSW out upb pc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up switch: 2 um keeps Ron x 80 uA (code 7) small at out = vdd - 0.45 V; wider adds zero-skew charge
XMPSD vx up pc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy switch, same as the up switch
* ---- N out leg: source, cascode, then the steering pair (dn high: to out; dnb high: to vx)
XMNO sn vgn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 m=8 mult=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ out source, 8 x 20/2 (matching), 0.13 / 0.32 uA/um: gm/ID about 22 / 19, gm ro about 170 / 190 (nfet_01v8 L = 2.0 table)
XMNCO nc vcn sn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ out cascode: 3 um (was 15), 7 / 17 uA/um: gm/ID about 16 / 12, gm ro about 22 (nfet_01v8 L = 0.15 table); little drain cap on nc; saturated down to out = 0.4 V
XMNSW out dn nc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dn switch, 1 um: sized for the current, little charge on nc
XMNSD vx dnb nc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy switch, same as the dn switch
* ---- dummy node vx held at out
* The idle current is steered to vx, which two unity-gain buffers hold at out. pc and nc then sit at the
* same level whichever way the current goes, so no charge is shared with out at the switch edges. The N-input
* buffer works from about 0.6 V up and the P-input one up to about VDD - 0.6 V; in parallel they cover the
* compliance range.
XMNT tn ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ N tail, 1 unit, 0.24 / 0.48 uA/um: gm/ID about 20 / 18 (nfet_01v8 L = 2.0 table)
XMN1 an out tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ N-input pair, 0.6 / 1.2 uA/um: gm/ID about 19 / 16 (nfet_01v8_lvt L = 1.0 table)
XMN2 vx vx tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 an an vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt mirror, 0.63 / 1.25 uA/um: Vsg about 0.59 / 0.66 V (pfet_01v8_lvt L = 1.0 table)
XMP4 vx an vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt load: keeps the input device saturated near the top of the range, where pfet_01v8 would need Vsg about 1.12 / 1.18 V (pfet_01v8 L = 1.0 table)
XMNB2 bp ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1 unit into the P tail diode
XMPB2 bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ P tail diode, 0.5 / 1.0 uA/um: gm/ID about 10.5 / 8, Vsg about 1.18 / 1.26 V (pfet_01v8 L = 2.0 table)
XMPT tp bp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ P tail, 1 unit
XMP1 ap out tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ P-input pair, 0.31 / 0.6 uA/um: gm/ID about 13 / 11 (pfet_01v8_lvt L = 1.0 table)
XMP2 vx vx tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN3 ap ap vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror, 1.25 / 2.4 uA/um: gm/ID about 16 / 13, Vgs about 0.67 / 0.71 V (nfet_01v8 L = 1.0 table)
XMN4 vx ap vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCX vx vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ ~1 pF: carries vx through a lone up or dn pulse
.ends chargepump
