* div23_tspc: first extended-range 2/3 cell of the mallard-clock divider, TSPC, clocked at the VCO rate.
.subckt div23_tspc clk modin p modout fo vdd vss
* True single-phase clock: no clock complement. Same function and timing as the Vaucher cells 2..4:
*   FF1 (edge, clk rising):        fo+ = !(fo | e2)    divide by 2, or by 3 when e2 holds fo low once more
*   P-latch (open while clk=0):    modout = modin & fo (window of one clk period, as in div23)
*   N-latch (open while clk=1):    e2 = modout & p     (swallow)
* FF1 = three TSPC stages: x1 = !(fo|e2) static while clk=0 (can only fall while clk=1), y1 precharged
* while clk=0 and evaluated while clk=1, fo = !y1 while clk=1, held while clk=0.
* fo and e2 are each high for one clk period at a time, so no stage-3 output stays high across a
* rising edge (a TSPC stage 3 that does dips there). fo leaves from stage 3 directly (no buffer):
* driven while clk=1, held on its load while clk=0 (half a period). The latches have no precharge.
* Dynamic nodes (x1, y1, fo, xm, modout, xe, e2) hold for at most half a clk period.
* Inputs: modin (cell 2's modout) changes only while fo=0; p static.
* 27 MOSFET instances.
* FF1 stage 1: x1 = !(fo | e2) while clk=0; clock P at x1, e2 (settled half a period early) at vdd
XMP1a x1_p1 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-stack pull-up 3x N: x1 must rise within the clk low phase (625 ps at 800 MHz); the stack has about twice the pull-up resistance of the table inverter's 0.84 um pfet, so about 2 x 97 ps at fan-out 4, ss_hot, 1.71 V (inverter delay table)
XMP1b x1_p2 fo x1_p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-stack pull-up
XMP1c x1 clk x1_p2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ clocked pull-up, open while clk=0 (clk load)
XMN1a x1 fo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down fo, min: x1 may fall any time while clk=1
XMN1b x1 e2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down e2 (swallow), min
* FF1 stage 2: y1 precharged while clk=0, y1 = !x1 while clk=1
XMP2 y1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge while clk=0 (clk load)
XMN2a y1 x1 y1_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate, 2-stack: y1 must fall before fo turns x1 off
XMN2b y1_n clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clocked foot, 2-stack (clk load)
* FF1 stage 3: fo = !y1 while clk=1; drives cell 2 clock (~6 fF), own 4 gates, wire
XMP3 fo y1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fo pull-up, 2x N: fo rise starts cell 2
XMN3a fo y1 fo_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fo pull-down, 2-stack
XMN3b fo_n clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clocked foot, 2-stack (clk load)
* modout P-latch (open while clk=0): xm = !(modin & fo), modout = !xm; a full period of slack
XMPMc xm clk xm_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked pull-up at xm, open while clk=0
XMPMa xm_p modin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up modin, 2-stack with clock
XMPMb xm_p fo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up fo, 2-stack with clock
XMNMa xm fo xm_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down fo & modin, min 2-stack
XMNMb xm_n modin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down fo & modin, min 2-stack
XMPOc modout clk mo_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked pull-up, open while clk=0, 2-stack
XMPOa mo_p xm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up, 2-stack
XMNOa modout xm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down, min (modout loads e2 latch + wire)
* e2 N-latch (open while clk=1): xe = !(modout & p), e2 = !xe; e2 needed a half period later
XMPEa xe modout vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up modout, min
XMPEb xe p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up p, min
XMNEc xe clk xe_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked pull-down, open while clk=1, min 3-stack
XMNEa xe_n1 modout xe_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down modout & p, min 3-stack
XMNEb xe_n2 p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down modout & p, min 3-stack
XMPFa e2 xe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up, e2 loads 2 gates of stage 1
XMNFc e2 clk e2_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked pull-down, open while clk=1, min 2-stack
XMNFa e2_n xe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down, min 2-stack
Cw_fo fo vss 2f $ wire
Cw_modout modout vss 2f $ wire
.ends div23_tspc
