* divout: ratio register, chain-length select and divclk for the mallard-clock divider.
* N = 8 + 4p2 + 2p1 + p0 with 3 cells (N = 10..15), 16 + 8p3 + 4p2 + 2p1 + p0 with 4 (16..20):
* p0..p3 = r0..r3 and e4 = r4, no decoding.
* divclk = !mo3: mo3 is cell 3's modout window (one cell-3 input period, L3 = 4 + 2p1 + p0 clk cycles);
* divclk rises when the window closes (end of count, E), falls when it opens (S), so the high phase is
* N - L3 cycles: 60..80 % over N = 10..20, no widening needed. No VCO-rate retiming: the edge follows
* the clk edge that ends the count through clk -> fo1 -> fo2 -> mo3 -> divclk (~0.55 ns tt, a fixed
* offset inside the loop), and there is no clk-rate flip-flop that can slip.
* Ratio register: clocked-CMOS master-slave flip-flops, outputs dynamic for at most one divclk phase.
* rst4 = !e4 holds cell 4 in reset and makes cell 3 last (ext) while the chain is short; the E edge that
* loads e4 releases it (DR-3). mo4 (cell 3's modin) is a port for the chain only, not used here.
.subckt divout clk r4 r3 r2 r1 r0 mo3 mo4 p0 p1 p2 p3 e4 rst4 divclk vdd vss
XMPId1 divclk mo3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ divclk = !mo3: pfd input, logic buffer, 10 register clock gates + wire
XMNId1 divclk mo3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ divclk = !mo3: pfd input, logic buffer, 10 register clock gates + wire
* p0, p1, e4 load on divclk rising (end of count E): cells 1, 2 use p0, p1 late in the next count, and
* cell 4 is released at E (DR-3). p2, p3 load on divclk falling (mo3 rising, S, N - L3 >= 6 clk cycles
* after E, r long settled): cell 3 (cell 4) samples its swallow at E (just before) and swallows right
* after it, inside the next divided period, so p2 and p3 must be new before E (failure 3 in notes).
* mo3 = !divclk serves as the register clock complement (one inverter of skew, r static at the edges).
XMPR0ma R0m_p r0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master, open while divclk=0, min, 2-stack
XMPR0mb rm0 divclk R0m_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master, open while divclk=0, min, 2-stack
XMNR0mb rm0 mo3 R0m_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master, open while divclk=0, min, 2-stack
XMNR0ma R0m_n r0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master, open while divclk=0, min, 2-stack
XMPR0sa R0s_p rm0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave, open while divclk=1, min, 2-stack
XMPR0sb p0 mo3 R0s_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave, open while divclk=1, min, 2-stack
XMNR0sb p0 divclk R0s_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave, open while divclk=1, min, 2-stack
XMNR0sa R0s_n rm0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave, open while divclk=1, min, 2-stack
XMPR1ma R1m_p r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master, open while divclk=0, min, 2-stack
XMPR1mb rm1 divclk R1m_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master, open while divclk=0, min, 2-stack
XMNR1mb rm1 mo3 R1m_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master, open while divclk=0, min, 2-stack
XMNR1ma R1m_n r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master, open while divclk=0, min, 2-stack
XMPR1sa R1s_p rm1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave, open while divclk=1, min, 2-stack
XMPR1sb p1 mo3 R1s_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave, open while divclk=1, min, 2-stack
XMNR1sb p1 divclk R1s_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave, open while divclk=1, min, 2-stack
XMNR1sa R1s_n rm1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave, open while divclk=1, min, 2-stack
XMPR2ma R2m_p r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master, open while divclk=1, min, 2-stack
XMPR2mb rm2 mo3 R2m_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master, open while divclk=1, min, 2-stack
XMNR2mb rm2 divclk R2m_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master, open while divclk=1, min, 2-stack
XMNR2ma R2m_n r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master, open while divclk=1, min, 2-stack
XMPR2sa R2s_p rm2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave, open while divclk=0, min, 2-stack
XMPR2sb p2 divclk R2s_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave, open while divclk=0, min, 2-stack
XMNR2sb p2 mo3 R2s_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave, open while divclk=0, min, 2-stack
XMNR2sa R2s_n rm2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave, open while divclk=0, min, 2-stack
XMPR3ma R3m_p r3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master, open while divclk=1, min, 2-stack
XMPR3mb rm3 mo3 R3m_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master, open while divclk=1, min, 2-stack
XMNR3mb rm3 divclk R3m_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master, open while divclk=1, min, 2-stack
XMNR3ma R3m_n r3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master, open while divclk=1, min, 2-stack
XMPR3sa R3s_p rm3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave, open while divclk=0, min, 2-stack
XMPR3sb p3 divclk R3s_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave, open while divclk=0, min, 2-stack
XMNR3sb p3 mo3 R3s_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave, open while divclk=0, min, 2-stack
XMNR3sa R3s_n rm3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave, open while divclk=0, min, 2-stack
XMPR4ma R4m_p r4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master, open while divclk=0, min, 2-stack
XMPR4mb rm4 divclk R4m_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master, open while divclk=0, min, 2-stack
XMNR4mb rm4 mo3 R4m_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master, open while divclk=0, min, 2-stack
XMNR4ma R4m_n r4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master, open while divclk=0, min, 2-stack
XMPR4sa R4s_p rm4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave, open while divclk=1, min, 2-stack
XMPR4sb e4 mo3 R4s_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave, open while divclk=1, min, 2-stack
XMNR4sb e4 divclk R4s_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave, open while divclk=1, min, 2-stack
XMNR4sa R4s_n rm4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave, open while divclk=1, min, 2-stack
XMPIe4 rst4 e4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rst4 = !e4, 3 gates, min
XMNIe4 rst4 e4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rst4 = !e4, 3 gates, min
Cw_divclk divclk vss 5f $ wire
Cw_p0 p0 vss 2f $ wire
Cw_p1 p1 vss 2f $ wire
Cw_p2 p2 vss 2f $ wire
Cw_p3 p3 vss 2f $ wire
Cw_e4 e4 vss 2f $ wire
Cw_rst4 rst4 vss 2f $ wire
.ends divout
