* div23_tspc: first extended-range 2/3 cell of the mallard-clock divider, TSPC, runs at the VCO rate.
* States (clk rising edges): S0 (fo=1) -> S1 -> S0 divides by 2; S0 -> S1 -> S2 -> S0 divides by 3.
* Stored bits a (high in S0), b (high in S2), m (modout): each is high for one clk period at a time, so no
* TSPC output ever stays high across an edge and none shows the stage-3 glitch.
*   sw = modin & p (swallow this cycle), swn = modin & !p
*   a+ = !(a | bb&sw)      b+ = !(a | b | swb)      m+ = !(a&swnb | ab&bb&swb | b)
*   (m high in the last clk period of a cycle that saw modin: S1 when p=0, S2 when p=1)
* Each flip-flop: stage 1 = clocked static gate computing x = !f(inputs) while clk=0 (it can only fall while
* clk=1), stage 2 = precharged N stage, stage 3 = clocked output stage: q = x sampled at clk rising.
* No state locks up: (a=1, b=1) goes to S1 on the next edge. modin comes from cell 2 (static).
.subckt div23_tspc clk modin p modout fo vdd vss
* static side logic: modin and p change at most once per cell-2 period
XMPIp pb p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static code, min
XMNIp pb p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, min
XMPGswba swb modin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ swb = !(modin&p), 2 stage-1 gates
XMPGswbb swb p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ swb = !(modin&p), 2 stage-1 gates
XMNGswba swb modin Gswb_n vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ swb = !(modin&p), 2 stage-1 gates, 2-stack
XMNGswbb Gswb_n p vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ swb = !(modin&p), 2 stage-1 gates, 2-stack
XMPIsw sw swb vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ sw drives 2 stage-1 gates
XMNIsw sw swb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ sw drives 2 stage-1 gates
XMPGswnba swnb modin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ swnb = !(modin&!p), one stage-1 gate
XMPGswnbb swnb pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ swnb = !(modin&!p), one stage-1 gate
XMNGswnba swnb modin Gswnb_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ swnb = !(modin&!p), one stage-1 gate, 2-stack
XMNGswnbb Gswnb_n pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ swnb = !(modin&!p), one stage-1 gate, 2-stack

* FF1: a+ = !(a | bb&sw). stage 1 x1: 3 P in series (incl. clk), so 2x wide
XMP1a x1_u1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pull-up a, 2x for 3-stack
XMP1b x1_u2 bb x1_u1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pull-up bb||sw
XMP1c x1_u2 sw x1_u1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pull-up bb||sw
XMP1d x1 clk x1_u2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ clocked pull-up, open while clk=0
XMN1a x1 a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-down a
XMN1b x1 bb x1_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-down bb&sw, 2-stack
XMN1c x1_n sw vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-down bb&sw, 2-stack
XMP1e y1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage 2 precharge while clk=0
XMN1e y1 x1 y1_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage 2 evaluate, fast: y1 must fall before a feeds back
XMN1f y1_n clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage 2 clocked foot
XMP1g a y1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stage 3 pull-up, a drives 4 gates + inverter
XMN1g a y1 a_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage 3 pull-down, 2-stack
XMN1h a_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage 3 clocked foot

* FF2: b+ = !(a | b | swb). stage 1 x2: 4 P in series, static swb at the top
XMP2a x2_u1 swb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, 4-stack, 2.4x
XMP2b x2_u2 a x2_u1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, 4-stack
XMP2c x2_u3 b x2_u2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, 4-stack
XMP2d x2 clk x2_u3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clocked pull-up, 4-stack
XMN2a x2 a vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ pull-down a
XMN2b x2 b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ pull-down b
XMN2c x2 swb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ pull-down swb
XMP2e y2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage 2 precharge
XMN2e y2 x2 y2_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage 2 evaluate
XMN2f y2_n clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage 2 clocked foot
XMP2g b y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stage 3 pull-up, b drives 3 gates + inverter
XMN2g b y2 b_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage 3 pull-down, 2-stack
XMN2h b_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage 3 clocked foot

* FF3: m+ = !(a&swnb | ab&bb&swb | b); feeds modout only, so smaller
XMP3a x3_u1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ pull-up a||swnb
XMP3b x3_u1 swnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ pull-up a||swnb
XMP3c x3_u2 ab x3_u1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ pull-up ab||bb||swb
XMP3d x3_u2 bb x3_u1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ pull-up ab||bb||swb
XMP3e x3_u2 swb x3_u1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ pull-up ab||bb||swb
XMP3f x3_u3 b x3_u2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ pull-up b
XMP3g x3 clk x3_u3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ clocked pull-up
XMN3a x3 a x3_n1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ pull-down a&swnb
XMN3b x3_n1 swnb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ pull-down a&swnb
XMN3c x3 ab x3_n2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ pull-down ab&bb&swb, 3-stack
XMN3d x3_n2 bb x3_n3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ pull-down ab&bb&swb, 3-stack
XMN3e x3_n3 swb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ pull-down ab&bb&swb, 3-stack
XMN3f x3 b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ pull-down b
XMP3h y3 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stage 2 precharge, small
XMN3h y3 x3 y3_n vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stage 2 evaluate
XMN3i y3_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stage 2 clocked foot
XMP3j m y3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage 3 pull-up, one inverter load
XMN3j m y3 m_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stage 3 pull-down, min
XMN3k m_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stage 3 clocked foot, min

* complements for stage-1 logic, fo and modout buffers (a, b, m are dynamic while clk=0: buffered out)
XMPIa ab a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ab drives 3 gates + fo inverter
XMNIa ab a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ab drives 3 gates + fo inverter
XMPIb bb b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bb drives 4 gates, min
XMNIb bb b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bb drives 4 gates, min
XMPIfo fo ab vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ fo drives the cell-2 clock (~12 latch gates) + wire
XMNIfo fo ab vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fo drives the cell-2 clock (~12 latch gates) + wire
XMPIm1 mbo m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ modout buffer, min
XMNIm1 mbo m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ modout buffer, min
XMPIm2 modout mbo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ modout, min (not used in this chain)
XMNIm2 modout mbo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ modout, min (not used in this chain)
Cw_clk clk vss 2f $ wire
Cw_fo fo vss 2f $ wire
.ends div23_tspc
