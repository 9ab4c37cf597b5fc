* divout: ratio latch, chain-length select, VCO-rate retiming and divclk shaping for the mallard-clock divider.
* Chain: N = 8 + 4p2 + 2p1 + p0 with 3 cells (N = 10..15), N = 16 + 8p3 + 4p2 + 2p1 + p0 with 4 (16..20),
* so p0..p3 = r0..r3 and e4 = r4 (no decoding). mo3 falls at every end of count in both chain lengths
* (cell 3 is last, or cell 4 drives its modin), with one latency, so the end of count is always taken from
* mo3 and a chain-length change cannot slip the retiming by a VCO cycle.
*   qa = mo3 retimed on clk rising, qb, qc = qa delayed 1 and 2 clk cycles (static flip-flops). These
*   three run on clk delayed by six inverters (~0.25 ns tt): clk -> mo3 takes ~0.55..0.63 ns at tt, so the
*   sampling instant sits near the middle of the mo3 period and tracks the chain over corners.
*   divclk = !(qa & qc): rises one clk edge after the end of count (qa falls), falls two clk cycles after qa
*   rises, so the high phase is (N - L3 + 2) cycles, L3 = 4 + 2p1 + p0 the length of the mo3 pulse
*   (N = 10: 6/10 ... N = 20: 18/20).
* Ratio latch: five flip-flops clocked by divclk rising (the end-of-count edge); r changes right after a divclk
* edge, so it has a whole divided period of set-up. e4 = latched r4 and rst4 = its complement leave the same
* flip-flop: cell 4 is held in reset (and cell 3 made last through its ext) while the chain is short, and is
* released by the same end-of-count edge that loads e4. Cell 4 then sits in its start state until the next
* fo3 rising edge, 8 clk cycles later, so it never starts mid-cycle (DR-3). mo4 is not needed here.
.subckt divout clk r4 r3 r2 r1 r0 mo3 mo4 p0 p1 p2 p3 e4 rst4 divclk vdd vss
* retime clock: clk delayed by six inverters (~ half the clk-to-mo3 latency of the chain, same kind of
* gates so it tracks over corners): the sampling instant sits mid-way between mo3 transitions
XMPIdl1 ckd1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay stage, min
XMNIdl1 ckd1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay stage, min
XMPIdl2 ckd2 ckd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay stage, min
XMNIdl2 ckd2 ckd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay stage, min
XMPIdl3 ckd3 ckd2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay stage, min
XMNIdl3 ckd3 ckd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay stage, min
XMPIdl4 ckd4 ckd3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay stage, min
XMNIdl4 ckd4 ckd3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay stage, min
XMPIck1 ckb ckd4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ clock buffer, 6 latch gates x3 flip-flops
XMNIck1 ckb ckd4 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clock buffer, 6 latch gates x3 flip-flops
XMPIck2 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ clock buffer
XMNIck2 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clock buffer
* retiming flip-flop and two delay stages at the VCO rate
XMPFAI1a FAI1_p mo3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, master in (open ck=0), 2-stack
XMPFAI1b FAm ck FAI1_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, master in (open ck=0), 2-stack
XMNFAI1b FAm ckb FAI1_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, master in (open ck=0), 2-stack
XMNFAI1a FAI1_n mo3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, master in (open ck=0), 2-stack
XMPFAI2 FAmq FAm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch
XMNFAI2 FAmq FAm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch
XMPFAI3a FAI3_p FAmq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master keeper (ck=1), min, 2-stack
XMPFAI3b FAm ckb FAI3_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master keeper (ck=1), min, 2-stack
XMNFAI3b FAm ck FAI3_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (ck=1), min, 2-stack
XMNFAI3a FAI3_n FAmq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (ck=1), min, 2-stack
XMPFAI4a FAI4_p FAmq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, slave in (open ck=1), 2-stack
XMPFAI4b qan ckb FAI4_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, slave in (open ck=1), 2-stack
XMNFAI4b qan ck FAI4_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, slave in (open ck=1), 2-stack
XMNFAI4a FAI4_n FAmq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, slave in (open ck=1), 2-stack
XMPFAI5 qa qan vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch
XMNFAI5 qa qan vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch
XMPFAI6a FAI6_p qa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave keeper (ck=0), min, 2-stack
XMPFAI6b qan ck FAI6_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave keeper (ck=0), min, 2-stack
XMNFAI6b qan ckb FAI6_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (ck=0), min, 2-stack
XMNFAI6a FAI6_n qa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (ck=0), min, 2-stack
XMPFBI1a FBI1_p qa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, master in (open ck=0), 2-stack
XMPFBI1b FBm ck FBI1_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, master in (open ck=0), 2-stack
XMNFBI1b FBm ckb FBI1_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, master in (open ck=0), 2-stack
XMNFBI1a FBI1_n qa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, master in (open ck=0), 2-stack
XMPFBI2 FBmq FBm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch
XMNFBI2 FBmq FBm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch
XMPFBI3a FBI3_p FBmq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master keeper (ck=1), min, 2-stack
XMPFBI3b FBm ckb FBI3_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master keeper (ck=1), min, 2-stack
XMNFBI3b FBm ck FBI3_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (ck=1), min, 2-stack
XMNFBI3a FBI3_n FBmq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (ck=1), min, 2-stack
XMPFBI4a FBI4_p FBmq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, slave in (open ck=1), 2-stack
XMPFBI4b qbn ckb FBI4_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, slave in (open ck=1), 2-stack
XMNFBI4b qbn ck FBI4_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, slave in (open ck=1), 2-stack
XMNFBI4a FBI4_n FBmq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, slave in (open ck=1), 2-stack
XMPFBI5 qb qbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch
XMNFBI5 qb qbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch
XMPFBI6a FBI6_p qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave keeper (ck=0), min, 2-stack
XMPFBI6b qbn ck FBI6_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave keeper (ck=0), min, 2-stack
XMNFBI6b qbn ckb FBI6_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (ck=0), min, 2-stack
XMNFBI6a FBI6_n qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (ck=0), min, 2-stack
XMPFCI1a FCI1_p qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, master in (open ck=0), 2-stack
XMPFCI1b FCm ck FCI1_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, master in (open ck=0), 2-stack
XMNFCI1b FCm ckb FCI1_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, master in (open ck=0), 2-stack
XMNFCI1a FCI1_n qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, master in (open ck=0), 2-stack
XMPFCI2 FCmq FCm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch
XMNFCI2 FCmq FCm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch
XMPFCI3a FCI3_p FCmq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master keeper (ck=1), min, 2-stack
XMPFCI3b FCm ckb FCI3_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master keeper (ck=1), min, 2-stack
XMNFCI3b FCm ck FCI3_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (ck=1), min, 2-stack
XMNFCI3a FCI3_n FCmq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (ck=1), min, 2-stack
XMPFCI4a FCI4_p FCmq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, slave in (open ck=1), 2-stack
XMPFCI4b qcn ckb FCI4_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, slave in (open ck=1), 2-stack
XMNFCI4b qcn ck FCI4_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, slave in (open ck=1), 2-stack
XMNFCI4a FCI4_n FCmq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, slave in (open ck=1), 2-stack
XMPFCI5 qc qcn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch
XMNFCI5 qc qcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch
XMPFCI6a FCI6_p qc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave keeper (ck=0), min, 2-stack
XMPFCI6b qcn ck FCI6_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave keeper (ck=0), min, 2-stack
XMNFCI6b qcn ckb FCI6_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (ck=0), min, 2-stack
XMNFCI6a FCI6_n qc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (ck=0), min, 2-stack
XMPGdca dcn qa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dcn = !(qa&qc), divclk before buffering
XMPGdcb dcn qc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dcn = !(qa&qc), divclk before buffering
XMNGdca dcn qa Gdc_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dcn = !(qa&qc), divclk before buffering, 2-stack
XMNGdcb Gdc_n qc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dcn = !(qa&qc), divclk before buffering, 2-stack
XMPId1 dcp dcn vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ drives output stage + ratio clock
XMNId1 dcp dcn vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives output stage + ratio clock
XMPId2 divclk dcp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ divclk to pfd buffer, logic and wire
XMNId2 divclk dcp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ divclk to pfd buffer, logic and wire
XMPIrck rck dcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ratio latch clock, min
XMNIrck rck dcp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ratio latch clock, min
* ratio latch, loaded on divclk rising (end of count)
XMPFR0I1a FR0I1_p r0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, master in (open ck=0), 2-stack
XMPFR0I1b FR0m rck FR0I1_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, master in (open ck=0), 2-stack
XMNFR0I1b FR0m dcp FR0I1_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, master in (open ck=0), 2-stack
XMNFR0I1a FR0I1_n r0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, master in (open ck=0), 2-stack
XMPFR0I2 FR0mq FR0m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch
XMNFR0I2 FR0mq FR0m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch
XMPFR0I3a FR0I3_p FR0mq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master keeper (ck=1), min, 2-stack
XMPFR0I3b FR0m dcp FR0I3_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master keeper (ck=1), min, 2-stack
XMNFR0I3b FR0m rck FR0I3_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (ck=1), min, 2-stack
XMNFR0I3a FR0I3_n FR0mq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (ck=1), min, 2-stack
XMPFR0I4a FR0I4_p FR0mq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, slave in (open ck=1), 2-stack
XMPFR0I4b p0n dcp FR0I4_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, slave in (open ck=1), 2-stack
XMNFR0I4b p0n rck FR0I4_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, slave in (open ck=1), 2-stack
XMNFR0I4a FR0I4_n FR0mq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, slave in (open ck=1), 2-stack
XMPFR0I5 p0 p0n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch
XMNFR0I5 p0 p0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch
XMPFR0I6a FR0I6_p p0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave keeper (ck=0), min, 2-stack
XMPFR0I6b p0n rck FR0I6_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave keeper (ck=0), min, 2-stack
XMNFR0I6b p0n dcp FR0I6_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (ck=0), min, 2-stack
XMNFR0I6a FR0I6_n p0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (ck=0), min, 2-stack
XMPFR1I1a FR1I1_p r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, master in (open ck=0), 2-stack
XMPFR1I1b FR1m rck FR1I1_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, master in (open ck=0), 2-stack
XMNFR1I1b FR1m dcp FR1I1_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, master in (open ck=0), 2-stack
XMNFR1I1a FR1I1_n r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, master in (open ck=0), 2-stack
XMPFR1I2 FR1mq FR1m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch
XMNFR1I2 FR1mq FR1m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch
XMPFR1I3a FR1I3_p FR1mq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master keeper (ck=1), min, 2-stack
XMPFR1I3b FR1m dcp FR1I3_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master keeper (ck=1), min, 2-stack
XMNFR1I3b FR1m rck FR1I3_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (ck=1), min, 2-stack
XMNFR1I3a FR1I3_n FR1mq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (ck=1), min, 2-stack
XMPFR1I4a FR1I4_p FR1mq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, slave in (open ck=1), 2-stack
XMPFR1I4b p1n dcp FR1I4_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, slave in (open ck=1), 2-stack
XMNFR1I4b p1n rck FR1I4_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, slave in (open ck=1), 2-stack
XMNFR1I4a FR1I4_n FR1mq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, slave in (open ck=1), 2-stack
XMPFR1I5 p1 p1n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch
XMNFR1I5 p1 p1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch
XMPFR1I6a FR1I6_p p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave keeper (ck=0), min, 2-stack
XMPFR1I6b p1n rck FR1I6_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave keeper (ck=0), min, 2-stack
XMNFR1I6b p1n dcp FR1I6_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (ck=0), min, 2-stack
XMNFR1I6a FR1I6_n p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (ck=0), min, 2-stack
XMPFR2I1a FR2I1_p r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, master in (open ck=0), 2-stack
XMPFR2I1b FR2m rck FR2I1_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, master in (open ck=0), 2-stack
XMNFR2I1b FR2m dcp FR2I1_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, master in (open ck=0), 2-stack
XMNFR2I1a FR2I1_n r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, master in (open ck=0), 2-stack
XMPFR2I2 FR2mq FR2m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch
XMNFR2I2 FR2mq FR2m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch
XMPFR2I3a FR2I3_p FR2mq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master keeper (ck=1), min, 2-stack
XMPFR2I3b FR2m dcp FR2I3_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master keeper (ck=1), min, 2-stack
XMNFR2I3b FR2m rck FR2I3_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (ck=1), min, 2-stack
XMNFR2I3a FR2I3_n FR2mq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (ck=1), min, 2-stack
XMPFR2I4a FR2I4_p FR2mq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, slave in (open ck=1), 2-stack
XMPFR2I4b p2n dcp FR2I4_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, slave in (open ck=1), 2-stack
XMNFR2I4b p2n rck FR2I4_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, slave in (open ck=1), 2-stack
XMNFR2I4a FR2I4_n FR2mq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, slave in (open ck=1), 2-stack
XMPFR2I5 p2 p2n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch
XMNFR2I5 p2 p2n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch
XMPFR2I6a FR2I6_p p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave keeper (ck=0), min, 2-stack
XMPFR2I6b p2n rck FR2I6_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave keeper (ck=0), min, 2-stack
XMNFR2I6b p2n dcp FR2I6_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (ck=0), min, 2-stack
XMNFR2I6a FR2I6_n p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (ck=0), min, 2-stack
XMPFR3I1a FR3I1_p r3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, master in (open ck=0), 2-stack
XMPFR3I1b FR3m rck FR3I1_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, master in (open ck=0), 2-stack
XMNFR3I1b FR3m dcp FR3I1_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, master in (open ck=0), 2-stack
XMNFR3I1a FR3I1_n r3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, master in (open ck=0), 2-stack
XMPFR3I2 FR3mq FR3m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch
XMNFR3I2 FR3mq FR3m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch
XMPFR3I3a FR3I3_p FR3mq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master keeper (ck=1), min, 2-stack
XMPFR3I3b FR3m dcp FR3I3_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master keeper (ck=1), min, 2-stack
XMNFR3I3b FR3m rck FR3I3_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (ck=1), min, 2-stack
XMNFR3I3a FR3I3_n FR3mq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (ck=1), min, 2-stack
XMPFR3I4a FR3I4_p FR3mq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, slave in (open ck=1), 2-stack
XMPFR3I4b p3n dcp FR3I4_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, slave in (open ck=1), 2-stack
XMNFR3I4b p3n rck FR3I4_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, slave in (open ck=1), 2-stack
XMNFR3I4a FR3I4_n FR3mq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, slave in (open ck=1), 2-stack
XMPFR3I5 p3 p3n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch
XMNFR3I5 p3 p3n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch
XMPFR3I6a FR3I6_p p3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave keeper (ck=0), min, 2-stack
XMPFR3I6b p3n rck FR3I6_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave keeper (ck=0), min, 2-stack
XMNFR3I6b p3n dcp FR3I6_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (ck=0), min, 2-stack
XMNFR3I6a FR3I6_n p3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (ck=0), min, 2-stack
XMPFR4I1a FR4I1_p r4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, master in (open ck=0), 2-stack
XMPFR4I1b FR4m rck FR4I1_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, master in (open ck=0), 2-stack
XMNFR4I1b FR4m dcp FR4I1_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, master in (open ck=0), 2-stack
XMNFR4I1a FR4I1_n r4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, master in (open ck=0), 2-stack
XMPFR4I2 FR4mq FR4m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch
XMNFR4I2 FR4mq FR4m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch
XMPFR4I3a FR4I3_p FR4mq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master keeper (ck=1), min, 2-stack
XMPFR4I3b FR4m dcp FR4I3_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master keeper (ck=1), min, 2-stack
XMNFR4I3b FR4m rck FR4I3_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (ck=1), min, 2-stack
XMNFR4I3a FR4I3_n FR4mq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (ck=1), min, 2-stack
XMPFR4I4a FR4I4_p FR4mq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, slave in (open ck=1), 2-stack
XMPFR4I4b e4n dcp FR4I4_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, slave in (open ck=1), 2-stack
XMNFR4I4b e4n rck FR4I4_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, slave in (open ck=1), 2-stack
XMNFR4I4a FR4I4_n FR4mq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, slave in (open ck=1), 2-stack
XMPFR4I5 e4 e4n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch
XMNFR4I5 e4 e4n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch
XMPFR4I6a FR4I6_p e4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave keeper (ck=0), min, 2-stack
XMPFR4I6b e4n rck FR4I6_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave keeper (ck=0), min, 2-stack
XMNFR4I6b e4n dcp FR4I6_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (ck=0), min, 2-stack
XMNFR4I6a FR4I6_n e4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (ck=0), min, 2-stack
XMPIrst4 rst4 e4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rst4 = !e4: cell-4 reset and cell-3 ext
XMNIrst4 rst4 e4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rst4 = !e4: cell-4 reset and cell-3 ext
Cw_divclk divclk vss 5f $ wire
Cw_p0 p0 vss 2f $ wire
Cw_p1 p1 vss 2f $ wire
Cw_p2 p2 vss 2f $ wire
Cw_p3 p3 vss 2f $ wire
Cw_e4 e4 vss 2f $ wire
Cw_rst4 rst4 vss 2f $ wire
.ends divout
