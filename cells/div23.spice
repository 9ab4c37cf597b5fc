* div23: extended-range 2/3 cell (cells 2..4 of the mallard-clock divider).
.subckt div23 clk modin ext p rst modout fo vdd vss
* Same Vaucher cell as div23_tspc (four clocked-CMOS latches, logic merged), dynamic instead of the
* architecture's static CMOS to cut simulation cost (34 MOSFET instances against 116): latch nodes hold
* for at most one half period of this cell's clock, <= ~20 ns at 400 MHz VCO, far below leakage decay.
* me = modin | ext (ext makes the cell last of a shortened chain). rst = 1 forces L1 low: fo, modout,
* e2 go low within one clk period and stay (the clock keeps running); after release L1 opens in the
* next clk low phase and the clk rising edge after it raises fo (a cycle start).
* Devices sit near minimum width: these cells see at most 400 MHz (1.25 ns half period), while a
* minimum fan-out-4 inverter takes 97 ps at ss_hot, 1.71 V (inverter delay table), and the 4-stack at twice
* the width has about twice its resistance.
* ckb for the clocked-CMOS latches
XMPIck ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock complement, drives 4 latch clock gates
XMNIck ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clock complement, drives 4 latch clock gates
* L1 (open while clk=0): n1 = !(fo | e2 | rst) = next fo
XMPL1a L1_p1 fo vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4-stack pull-up, 2x (slow cell, near min)
XMPL1b L1_p2 e2 L1_p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4-stack pull-up
XMPL1d L1_p3 rst L1_p2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4-stack pull-up, rst=1 cuts it
XMPL1c n1 clk L1_p3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ clock, open while clk=0
XMNL1a L1_n fo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down fo (slow cell, near min)
XMNL1b L1_n e2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down e2 (swallow)
XMNL1d L1_n rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rst=1 holds fo low (reset state)
XMNL1c n1 ckb L1_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clock foot, open while clk=0
* L2 (open while clk=1): n2 = !n1 (fo complement, dynamic while clk=0)
XMPL2a L2_p n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked inverter (slow cell, near min), 2-stack
XMPL2b n2 ckb L2_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked inverter (slow cell, near min), 2-stack
XMNL2b n2 clk L2_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked inverter (slow cell, near min), 2-stack
XMNL2a L2_n n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked inverter (slow cell, near min), 2-stack
XMPIfo fo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ fo: static drive for the next cell clock + own L1/L3
XMNIfo fo n2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ fo: static drive for the next cell clock + own L1/L3
* L3 (open while clk=0): n3 = !(me & fo), me = modin | ext: modout latch
XMPL3a L3_p1 modin vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pull-up modin & ext in series, 2x
XMPL3d L3_p ext L3_p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pull-up modin & ext in series, 2x
XMPL3b L3_p fo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up fo
XMPL3c n3 clk L3_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ clock, open while clk=0
XMNL3a L3_n1 modin vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ me = modin | ext, 3-stack 1.5x
XMNL3d L3_n1 ext vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ ext forces me (chain shortening)
XMNL3b L3_n2 fo L3_n1 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ 3-stack pull-down
XMNL3c n3 ckb L3_n2 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ clock foot
XMPImo modout n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ modout: static drive to the previous cell
XMNImo modout n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ modout: static drive to the previous cell
XMPIp pb p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static code, min
XMNIp pb p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, min
* L4 (open while clk=1): e2 = !(n3 | pb) = modout & p: swallow
XMPL4a L4_p1 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-stack pull-up, 1.5x
XMPL4b L4_p2 pb L4_p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-stack pull-up
XMPL4c e2 ckb L4_p2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ clock, open while clk=1
XMNL4a L4_n n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down n3
XMNL4b L4_n pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down pb
XMNL4c e2 clk L4_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clock foot, open while clk=1
Cw_fo fo vss 2f $ wire
Cw_modout modout vss 2f $ wire
.ends div23
