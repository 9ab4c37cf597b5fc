* div23_tspc: first extended-range 2/3 cell of the mallard-clock divider (VCO rate).
* Vaucher 2/3 cell with four clocked-CMOS latches (logic merged into the latches), chosen over TSPC
* for simulation cost: 30 MOSFET instances against 67 (the name stays for the port list).
* L1/L2 = prescaler flip-flop (fo), L3 = modout latch, L4 = swallow latch.
* fo+ = !fo & !e2 (divide by 2, or by 3 when e2 holds fo low one more period);
* modout = modin & fo latched while clk=0; e2 = modout & p latched while clk=1.
* Latch nodes n1, n2, n3, e2 are dynamic while their latch is closed (half a clk period).
.subckt div23_tspc clk modin p modout fo vdd vss
* ckb for the clocked-CMOS latches
XMPIck ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ clock complement, drives 4 latch clock gates
XMNIck ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clock complement, drives 4 latch clock gates
* L1 (open while clk=0): n1 = !(fo | e2) = next fo
XMPL1a L1_p1 fo vdd vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36 $ 3-stack pull-up, 1.5x (VCO rate)
XMPL1b L1_p2 e2 L1_p1 vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36 $ 3-stack pull-up
XMPL1c n1 clk L1_p2 vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36 $ clock, open while clk=0
XMNL1a L1_n fo vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-down fo (VCO rate)
XMNL1b L1_n e2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-down e2 (swallow)
XMNL1c n1 ckb L1_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock foot, open while clk=0
* L2 (open while clk=1): n2 = !n1 (fo complement, dynamic while clk=0)
XMPL2a L2_p n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ clocked inverter (VCO rate), 2-stack
XMPL2b n2 ckb L2_p vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ clocked inverter (VCO rate), 2-stack
XMNL2b n2 clk L2_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked inverter (VCO rate), 2-stack
XMNL2a L2_n n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked inverter (VCO rate), 2-stack
XMPIfo fo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fo: static drive for the next cell clock + own L1/L3
XMNIfo fo n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fo: static drive for the next cell clock + own L1/L3
* L3 (open while clk=0): n3 = !(me & fo), me = modin: modout latch
XMPL3a L3_p modin vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ pull-up modin
XMPL3b L3_p fo vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ pull-up fo
XMPL3c n3 clk L3_p vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ clock, open while clk=0
XMNL3a L3_n1 modin vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-stack pull-down, 1.5x
XMNL3b L3_n2 fo L3_n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-stack pull-down
XMNL3c n3 ckb L3_n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ clock foot
XMPImo modout n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ modout: static drive to the previous cell
XMNImo modout n3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ modout: static drive to the previous cell
XMPIp pb p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static code, min
XMNIp pb p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, min
* L4 (open while clk=1): e2 = !(n3 | pb) = modout & p: swallow
XMPL4a L4_p1 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36 $ 3-stack pull-up, 1.5x
XMPL4b L4_p2 pb L4_p1 vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36 $ 3-stack pull-up
XMPL4c e2 ckb L4_p2 vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36 $ clock, open while clk=1
XMNL4a L4_n n3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-down n3
XMNL4b L4_n pb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-down pb
XMNL4c e2 clk L4_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock foot, open while clk=1
Cw_fo fo vss 2f $ wire
Cw_modout modout vss 2f $ wire
.ends div23_tspc
