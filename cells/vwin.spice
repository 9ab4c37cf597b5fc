* vwin: vint window detector for the logic's loss of lock
.subckt vwin vint en vlo vhi vdd vss

* en = 0 cuts the references and every tail (leakage only) and forces vlo = vhi = 0
XMPIen enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNIen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* References: vlo is asserted below 0.27 VDD and vhi above 0.715 VDD (0.49 V and VDD - 0.51 V at
* 1.8 V), inside the pump's compliance of 0.4 V to VDD - 0.45 V. Three res_high_po of one width,
* ratios set by length.
XMPSd dtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, about 1 kOhm against 470 kOhm
XRdt dtop refhi vss sky130_fd_pr__res_high_po w=0.35 l=142.5 $ about 0.94 kOhm/um at w = 0.35 um, as in the bias cell
XRdm refhi reflo vss sky130_fd_pr__res_high_po w=0.35 l=222.5
XRdb reflo vss vss sky130_fd_pr__res_high_po w=0.35 l=135

* bias: about 5 uA from (VDD - Vgs) / R into nb, copied 1:5 to every tail and load
XMPSb rtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRb rtop nb vss sky130_fd_pr__res_high_po w=0.35 l=230 $ about 216 kOhm
XMNB nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=5 m=5 $ diode, 1 uA/um: gm/ID about 16 (nfet_01v8 L = 1.0 table)
XMNBoff nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNBp pb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet diode, 0.25 uA/um: Vsg about 1.0 V (pfet_01v8 L = 1.0 table), wide for the tail's headroom
XMPBoff pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* upper comparator: nfet pair, vint against refhi; h2 rises when vint is above refhi
XMNH1 h1 vint htail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair, 0.25 uA/um: gm/ID about 22 (nfet_01v8 L = 0.5 table)
XMNH2 h2 refhi htail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPH1 h1 h1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, L = 0.15 um: Vsg about 0.6 V (pfet_01v8 L = 0.15 table) keeps the pair out of triode at ss, -40 C, 1.71 V
XMPH2 h2 h1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNHt htail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPH3 ho h2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ second stage, twice the load: 1 uA at balance, as its sink
XMNH3 ho nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPHoff ho en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPHo vhi ho vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNHo vhi ho vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* lower comparator: pfet pair, vint against reflo; l1 rises when vint is below reflo
* The pair is L = 0.3 um because longer pfets need about 1 V of Vsg: at ss, -40 C and 1.71 V the
* source must stay below VDD - 0.15 V with vint at 0.47 V.
XMPL1 l1 vint ltail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair, 0.12 uA/um: Vsg about 0.85 V (pfet_01v8 L = 0.3 table)
XMPL2 l2 reflo ltail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNL1 l1 l2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL2 l2 l2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XMPLt ltail pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNL3 lo l1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ second stage, twice the load: 1 uA at balance, as its source
XMPL3 lo pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNLoff l1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPLoff lo en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPLo vlo lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNLo vlo lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Cw_vlo vlo vss 5f $ wire
Cw_vhi vhi vss 5f $ wire
.ends vwin
