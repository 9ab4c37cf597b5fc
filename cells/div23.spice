* div23: static-CMOS extended-range 2/3 cell (cells 2..4 of the mallard-clock divider).
* Same state machine as div23_tspc, static master-slave flip-flops (clocked inverters), capture on clk rising:
*   me  = modin | ext (ext forces the cell to act as the last cell of a shortened chain)
*   sw  = me & p, swn = me & !p
*   a+  = !(a | bb&sw)  (fo = a, high in S0)    b+ = ab&bb&sw (S2)    m+ = a&swn | ab&bb&sw (modout)
* rst = 1 holds the cell asynchronously in its start state S0 (a=1, b=0, modout=0): after release the
* next clk rising edge takes it to S1 and, with modin high, raises modout for the second half of its cycle.
.subckt div23 clk modin ext p rst modout fo vdd vss
* clock: clk drives the ck-side latch gates directly (one gate less of latency), ckb from one inverter
XMPIck ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ ckb drives 6 latch gates
XMNIck ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ ckb drives 6 latch gates
XMPIrst rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static-ish, min
XMNIrst rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static-ish, min
* static side logic
XMPIp pb p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static code, min
XMNIp pb p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code, min
XMPGmea Gme_p modin vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ meb = !(modin|ext), 2-stack
XMPGmeb meb ext Gme_p vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ meb = !(modin|ext), 2-stack
XMNGmea meb modin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ meb = !(modin|ext)
XMNGmeb meb ext vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ meb = !(modin|ext)
XMPGswa Gsw_p meb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ sw = me&p, 2-stack
XMPGswb sw pb Gsw_p vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ sw = me&p, 2-stack
XMNGswa sw meb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sw = me&p
XMNGswb sw pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sw = me&p
XMPGswna Gswn_p meb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ swn = me&!p, 2-stack
XMPGswnb swn p Gswn_p vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ swn = me&!p, 2-stack
XMNGswna swn meb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ swn = me&!p
XMNGswnb swn p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ swn = me&!p
* next-state logic
XMPGdaa Gda_p a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ da = !(a | bb&sw), 2-stack
XMPGdab da bb Gda_p vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ da = !(a | bb&sw), 2-stack
XMPGdac da sw Gda_p vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ da = !(a | bb&sw), 2-stack
XMNGdaa da a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ da = !(a | bb&sw)
XMNGdab da bb Gda_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ da = !(a | bb&sw), 2-stack
XMNGdac Gda_n sw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ da = !(a | bb&sw), 2-stack
XMPGt2a t2 ab vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ t2 = !(ab&bb&sw), 3-stack N 1.5x
XMPGt2b t2 bb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ t2 = !(ab&bb&sw), 3-stack N 1.5x
XMPGt2c t2 sw vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ t2 = !(ab&bb&sw), 3-stack N 1.5x
XMNGt2a t2 ab Gt2_n1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ t2 = !(ab&bb&sw), 3-stack N 1.5x, 3-stack
XMNGt2b Gt2_n1 bb Gt2_n2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ t2 = !(ab&bb&sw), 3-stack N 1.5x, 3-stack
XMNGt2c Gt2_n2 sw vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ t2 = !(ab&bb&sw), 3-stack N 1.5x, 3-stack
XMPIdb db t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ db = ab&bb&sw, min
XMNIdb db t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ db = ab&bb&sw, min
XMPGt1a t1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ t1 = !(a&swn)
XMPGt1b t1 swn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ t1 = !(a&swn)
XMNGt1a t1 a Gt1_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ t1 = !(a&swn), 2-stack
XMNGt1b Gt1_n swn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ t1 = !(a&swn), 2-stack
XMPGdma dm t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dm = a&swn | ab&bb&sw
XMPGdmb dm t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dm = a&swn | ab&bb&sw
XMNGdma dm t1 Gdm_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dm = a&swn | ab&bb&sw, 2-stack
XMNGdmb Gdm_n t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dm = a&swn | ab&bb&sw, 2-stack
* FFA (set by rst): q = a, storage node ab
XMPFAI1a FAI1_p da vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, master in (open ck=0), 2-stack
XMPFAI1b FAm clk FAI1_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, master in (open ck=0), 2-stack
XMNFAI1b FAm ckb FAI1_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, master in (open ck=0), 2-stack
XMNFAI1a FAI1_n da vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, master in (open ck=0), 2-stack
XMPFAI2a FAmq FAm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, set forces master 1
XMPFAI2b FAmq rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, set forces master 1
XMNFAI2a FAmq FAm FAI2_n vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ min static latch, set forces master 1, 2-stack
XMNFAI2b FAI2_n rstb vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ min static latch, set forces master 1, 2-stack
XMPFAI3a FAI3_p FAmq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master keeper (ck=1), min, 2-stack
XMPFAI3b FAm ckb FAI3_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master keeper (ck=1), min, 2-stack
XMNFAI3b FAm clk FAI3_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (ck=1), min, 2-stack
XMNFAI3a FAI3_n FAmq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (ck=1), min, 2-stack
XMPFAI4a FAI4_p FAmq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, slave in (open ck=1), 2-stack
XMPFAI4b ab ckb FAI4_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, slave in (open ck=1), 2-stack
XMNFAI4b ab clk FAI4_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, slave in (open ck=1), 2-stack
XMNFAI4a FAI4_n FAmq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, slave in (open ck=1), 2-stack
XMPFAI5a a ab vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, set forces q 1
XMPFAI5b a rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, set forces q 1
XMNFAI5a a ab FAI5_n vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ min static latch, set forces q 1, 2-stack
XMNFAI5b FAI5_n rstb vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ min static latch, set forces q 1, 2-stack
XMPFAI6a FAI6_p a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave keeper (ck=0), min, 2-stack
XMPFAI6b ab clk FAI6_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave keeper (ck=0), min, 2-stack
XMNFAI6b ab ckb FAI6_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (ck=0), min, 2-stack
XMNFAI6a FAI6_n a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (ck=0), min, 2-stack
* FFB (reset by rst): q = b, storage node bb
XMPFBI1a FBI1_p db vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, master in (open ck=0), 2-stack
XMPFBI1b FBm clk FBI1_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, master in (open ck=0), 2-stack
XMNFBI1b FBm ckb FBI1_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, master in (open ck=0), 2-stack
XMNFBI1a FBI1_n db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, master in (open ck=0), 2-stack
XMPFBI2a FBI2_p FBm vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ min static latch, reset forces master 0, 2-stack
XMPFBI2b FBmq rst FBI2_p vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ min static latch, reset forces master 0, 2-stack
XMNFBI2a FBmq FBm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, reset forces master 0
XMNFBI2b FBmq rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, reset forces master 0
XMPFBI3a FBI3_p FBmq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master keeper (ck=1), min, 2-stack
XMPFBI3b FBm ckb FBI3_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master keeper (ck=1), min, 2-stack
XMNFBI3b FBm clk FBI3_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (ck=1), min, 2-stack
XMNFBI3a FBI3_n FBmq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (ck=1), min, 2-stack
XMPFBI4a FBI4_p FBmq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, slave in (open ck=1), 2-stack
XMPFBI4b bb ckb FBI4_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, slave in (open ck=1), 2-stack
XMNFBI4b bb clk FBI4_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, slave in (open ck=1), 2-stack
XMNFBI4a FBI4_n FBmq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, slave in (open ck=1), 2-stack
XMPFBI5a FBI5_p bb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ min static latch, reset forces q 0, 2-stack
XMPFBI5b b rst FBI5_p vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ min static latch, reset forces q 0, 2-stack
XMNFBI5a b bb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, reset forces q 0
XMNFBI5b b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, reset forces q 0
XMPFBI6a FBI6_p b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave keeper (ck=0), min, 2-stack
XMPFBI6b bb clk FBI6_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave keeper (ck=0), min, 2-stack
XMNFBI6b bb ckb FBI6_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (ck=0), min, 2-stack
XMNFBI6a FBI6_n b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (ck=0), min, 2-stack
* FFM (reset by rst): q = m, storage node mbn
XMPFMI1a FMI1_p dm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, master in (open ck=0), 2-stack
XMPFMI1b FMm clk FMI1_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, master in (open ck=0), 2-stack
XMNFMI1b FMm ckb FMI1_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, master in (open ck=0), 2-stack
XMNFMI1a FMI1_n dm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, master in (open ck=0), 2-stack
XMPFMI2a FMI2_p FMm vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ min static latch, reset forces master 0, 2-stack
XMPFMI2b FMmq rst FMI2_p vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ min static latch, reset forces master 0, 2-stack
XMNFMI2a FMmq FMm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, reset forces master 0
XMNFMI2b FMmq rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, reset forces master 0
XMPFMI3a FMI3_p FMmq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master keeper (ck=1), min, 2-stack
XMPFMI3b FMm ckb FMI3_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master keeper (ck=1), min, 2-stack
XMNFMI3b FMm clk FMI3_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (ck=1), min, 2-stack
XMNFMI3a FMI3_n FMmq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper (ck=1), min, 2-stack
XMPFMI4a FMI4_p FMmq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, slave in (open ck=1), 2-stack
XMPFMI4b mbn ckb FMI4_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min static latch, slave in (open ck=1), 2-stack
XMNFMI4b mbn clk FMI4_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, slave in (open ck=1), 2-stack
XMNFMI4a FMI4_n FMmq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, slave in (open ck=1), 2-stack
XMPFMI5a FMI5_p mbn vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ min static latch, reset forces q 0, 2-stack
XMPFMI5b m rst FMI5_p vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ min static latch, reset forces q 0, 2-stack
XMNFMI5a m mbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, reset forces q 0
XMNFMI5b m rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min static latch, reset forces q 0
XMPFMI6a FMI6_p m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave keeper (ck=0), min, 2-stack
XMPFMI6b mbn clk FMI6_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave keeper (ck=0), min, 2-stack
XMNFMI6b mbn ckb FMI6_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (ck=0), min, 2-stack
XMNFMI6a FMI6_n m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper (ck=0), min, 2-stack
* outputs from the slave storage nodes
XMPIfo fo ab vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fo drives the next cell clock (~12 latch gates) + wire
XMNIfo fo ab vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fo drives the next cell clock (~12 latch gates) + wire
XMPImo modout mbn vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ modout to the previous cell (and divout) + wire
XMNImo modout mbn vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ modout to the previous cell (and divout) + wire
Cw_fo fo vss 2f $ wire
Cw_modout modout vss 2f $ wire
.ends div23
