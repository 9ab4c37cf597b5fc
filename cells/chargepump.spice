* chargepump: cascoded current-steering charge pump (mallard-clock PLL)
* out current = (code+1) x I(ibias), code = c2 c1 c0 (static); up=1 sources, dn=1 sinks.
* The code is applied on the reference side: a switched N mirror (1 + 1/2/4 unit legs, series
* NMOS switches gated by the code bits) feeds one wide-swing P diode; the output is a single leg a
* side (source, steering switch + dummy switch, out and dummy cascodes). Every bias diode is a
* replica of source + switch + cascode, so the sources see the same Vds as the out leg.
* Parallel copies are one instance with m = N and mult = N (the kit scales mismatch by mult only).
* dn switches 6.5 um against 6 um up switches: balances the switch charge of the two sides
* (net charge per comparison at zero skew, pfd bench) at tt and ss_hot.
.subckt chargepump up upb dn dnb out ibias c2 c1 c0 vdd vss
* ---- reference: ibias diode and the code mirror into vbp
XMNI ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit diode; L = 2 for matching and low CLM
XMNL0 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ leg 0: 1 unit, always on
XMNL1 l1 ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ leg c0: 1 unit
XMNL2 l2 ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ leg c1: 2 units
XMNL3 l3 ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 m=4 mult=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ leg c2: 4 units
XMNS1 vbp c0 l1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ code switch, static: Ron << leg impedance
XMNS2 vbp c1 l2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ code switch
XMNS3 vbp c2 l3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ code switch, 4 units
* ---- wide-swing P diode (source, switch replica, cascode) at vbp: (code+1) units
XMPD pd1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 m=8 mult=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 8 x the unit P source of 40/2: same as the out source (1:1)
XMPDS pd2 vss pd1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ replica of the up switch
XMPDC vbp vcp pd2 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ replica of the out cascode
* ---- P copy (1:1) into the wide-swing N diode at vgn
XMPC pc1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 m=8 mult=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ P copy, same as the out source
XMPCS pc2 vss pc1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ replica of the up switch
XMPCC vgn vcp pc2 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ replica of the out cascode
XMNDC vgn vcn nd2 vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ replica of the out cascode
XMNDS nd2 vdd nd1 vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ replica of the dn switch
XMND nd1 vgn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 m=8 mult=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 8 x the unit N source of 20/2: same as the out source
* ---- cascode gates: narrow diodes, Vgs = Vgs(cascode) + Vds(source) + Vds(switch)
XMNB vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1 unit from ibias: vcp is set before vbp (no zero-current state)
XMPV vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vcp diode: ~0.25 V across the P source at tt
XMPB vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=2 m=3 mult=3 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ ~1 unit at code 2, tracks the code
XMNV vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vcn diode: ~0.17 V across the N source at tt
* ---- P out leg: upb low = up switch on (to out), up low = dummy switch on (drain at vss)
XMPO sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 m=8 mult=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ out source, 8 x 40/2 (matching)
XMPSW ap upb sp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ up switch
XMPSD bp up sp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dummy switch, same size
XMPCO out vcp ap vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ out cascode; L = 0.15: little charge on its source node
XMPCD vss vcp bp vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ dummy cascode, same as out
* ---- N out leg: dn switch to the out cascode, dnb switch to the dummy cascode (drain at vdd)
XMNO sn vgn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 m=8 mult=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ out source, 8 x 20/2 (matching)
XMNSW an dn sn vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ dn switch, 6.5 um: see the header
XMNSD bn dnb sn vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ dummy switch, same size
XMNCO out vcn an vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ out cascode; L = 0.15
XMNCD vdd vcn bn vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ dummy cascode, same as out
.ends chargepump
