* pfd: tri-state phase-frequency detector with lateness flag (mallard-clock PLL)
* refin and divin go through identical two-inverter buffers (DR-10) into two TSPC flip-flops
* with D = 1. up AND dn resets both (OAI21 + 2 inverters a side): up/dn reset pulse 0.17 ns (ff_cold),
* 0.21 ns (tt), 0.27 ns (ss_hot), so no dead zone;
* en = 0 holds both reset. late: p = up OR dn; an RC-delayed copy of p (rise 1.5 ns late, fall
* fast) sets a latch h, cleared at the start of each comparison; a master-slave flip-flop
* clocked by the falling edge of p (end of comparison) moves h to late, held until the next end.
.subckt pfd refin divin en up upb dn dnb late vdd vss
* ---- refin side: input buffer (identical on both inputs), TSPC flip-flop, output drivers
XMPB1r bir refin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input buffer, stage 1 (same on both inputs)
XMNB1r bir refin vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input buffer, stage 1 (same on both inputs)
XMPB2r ckr bir vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input buffer, stage 2: drives the flip-flop clock
XMNB2r ckr bir vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ input buffer, stage 2: drives the flip-flop clock
XMPF1r f1r rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge cut while reset
XMPF2r xu ckr f1r vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge x while clock low
XMNF1r xu rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset discharges x
XMPF3r qbu xu vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x low: qb high (reset)
XMNF2r qbu ckr f2r vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clock edge with x high pulls qb low
XMNF3r f2r xu vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series with the clock device
XMPQr qu qbu vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ q: internal, feeds the reset and late logic
XMNQr qu qbu vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ q: internal, feeds the reset and late logic
XMPKr qbu qu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper: holds qb when the clock is low
XMNKr qbu qu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMNTr qbu vdd qbu2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always-on TG: matches the extra inverter on the upb path
XMPTr qbu vss qbu2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always-on TG: matches the extra inverter on the upb path
XMPOr up qbu2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ up driver: two pump switch gates (PMOS) + wire
XMNOr up qbu2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ up driver: two pump switch gates (PMOS) + wire
XMPOBr upb qu vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ upb driver
XMNOBr upb qu vss vss sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.4988 as=0.4988 pd=4.02 ps=4.02 $ upb driver
* ---- divin side: input buffer (identical on both inputs), TSPC flip-flop, output drivers
XMPB1d bid divin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input buffer, stage 1 (same on both inputs)
XMNB1d bid divin vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input buffer, stage 1 (same on both inputs)
XMPB2d ckd bid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input buffer, stage 2: drives the flip-flop clock
XMNB2d ckd bid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ input buffer, stage 2: drives the flip-flop clock
XMPF1d f1d rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge cut while reset
XMPF2d xd ckd f1d vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge x while clock low
XMNF1d xd rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset discharges x
XMPF3d qbd xd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x low: qb high (reset)
XMNF2d qbd ckd f2d vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clock edge with x high pulls qb low
XMNF3d f2d xd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series with the clock device
XMPQd qd qbd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ q: internal, feeds the reset and late logic
XMNQd qd qbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ q: internal, feeds the reset and late logic
XMPKd qbd qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper: holds qb when the clock is low
XMNKd qbd qd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMNTd qbd vdd qbd2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always-on TG: matches the extra inverter on the dnb path
XMPTd qbd vss qbd2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always-on TG: matches the extra inverter on the dnb path
XMPOd dn qbd2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ dn driver: two pump switch gates (NMOS) + wire; P/N skewed to match the up width
XMNOd dn qbd2 vss vss sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.4988 as=0.4988 pd=4.02 ps=4.02 $ dn driver: two pump switch gates (NMOS) + wire; P/N skewed to match the up width
XMPOBd dnb qd vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ dnb driver
XMNOBd dnb qd vss vss sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.4988 as=0.4988 pd=4.02 ps=4.02 $ dnb driver
* ---- reset: rst = NOT((qbu OR qbd) AND en), one OAI21 stage from the flip-flop nodes,
* then 2 inverters a side: rst = 1 when up and dn are both high, or en = 0
XMPRDu0 rdu0 qbu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reset delay (same on both sides)
XMNRDu0 rdu0 qbu vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ reset delay (same on both sides)
XMPRDu1 rdu1 rdu0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset delay (same on both sides)
XMNRDu1 rdu1 rdu0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reset delay (same on both sides)
XMPRDd0 rdd0 qbd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reset delay (same on both sides)
XMNRDd0 rdd0 qbd vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ reset delay (same on both sides)
XMPRDd1 rdd1 rdd0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset delay (same on both sides)
XMNRDd1 rdd1 rdd0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reset delay (same on both sides)
XMPRA rst_m rdu1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ OAI21: series pair pulls rst up when both qb are low
XMPRB rst rdd1 rst_m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ OAI21 series pair
XMPRC rst en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ OAI21: en = 0 forces rst
XMNRA rst rdu1 rst_n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ OAI21 parallel pair
XMNRB rst rdd1 rst_n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ OAI21 parallel pair
XMNRC rst_n en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ OAI21 enable device
* ---- late: p = up OR dn = NAND(qbu, qbd), pn = NOT p
XMPLOa p qbu vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p = up OR dn
XMPLOb p qbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p = up OR dn
XMNLOa p qbu LO_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p = up OR dn
XMNLOb LO_m qbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p = up OR dn
XMPLP pn p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pn
XMNLP pn p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pn
* 1.5 ns window: p high discharges c through R (RC ~ 1.6 ns, inverter threshold ~0.4 vdd), p low
* recharges c at once. Spread follows R (res_high_po +-14%, +5% at 125 C) and C (MIM +-11%):
* window (width of p that sets late) 1.19 ns ff_cold, 1.54 ns tt, 1.91 ns ss_hot (pfd bench).
XMPD c p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast recharge of c while p is low
XMND rn p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p high: c discharges through R (switch, ~1 kOhm)
XRD c rn vss sky130_fd_pr__res_high_po w=0.5 l=21 $ window resistor, ~13 kOhm
XCD c vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ window capacitor, ~100 fF
XMPLC cd1 c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ window threshold ~0.75 V
XMNLC cd1 c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ window threshold ~0.75 V
XMPLC2 cd2 cd1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharpens the slow edge
XMNLC2 cd2 cd1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sharpens the slow edge
XMPLC3 cd cd2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cd = p still high after the window
XMNLC3 cd cd2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cd = p still high after the window
* start-of-comparison pulse pr = p AND NOT(p delayed 4 stages): clears h
XMPPL0 pl0 p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pr pulse width (~0.2 ns over 4 stages)
XMNPL0 pl0 p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pr pulse width (~0.2 ns over 4 stages)
XMPPL1 pl1 pl0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pr pulse width (~0.2 ns over 4 stages)
XMNPL1 pl1 pl0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pr pulse width (~0.2 ns over 4 stages)
XMPPL2 pl2 pl1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pr pulse width (~0.2 ns over 4 stages)
XMNPL2 pl2 pl1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pr pulse width (~0.2 ns over 4 stages)
XMPPL3 pl3 pl2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pr pulse width (~0.2 ns over 4 stages)
XMNPL3 pl3 pl2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pr pulse width (~0.2 ns over 4 stages)
XMPPRa PR_m pn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pr: ~0.1 ns pulse at the rising edge of p
XMPPRb pr pl3 PR_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pr: ~0.1 ns pulse at the rising edge of p
XMNPRa pr pn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pr: ~0.1 ns pulse at the rising edge of p
XMNPRb pr pl3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pr: ~0.1 ns pulse at the rising edge of p
* h: NOR latch, set by cd, reset by pr
XMPHAa HA_m pr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ h latch
XMPHAb h hb HA_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ h latch
XMNHAa h pr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ h latch
XMNHAb h hb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ h latch
XMPHBa HB_m cd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ h latch
XMPHBb hb h HB_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ h latch
XMNHBa hb cd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ h latch
XMNHBb hb h vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ h latch
* late: master-slave flip-flop on the falling edge of p (master open while p = 1)
XMNMT h p lm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master input TG
XMPMT h pn lm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master input TG
XMPLM lmb lm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master
XMNLM lmb lm vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master
XMPLMF lmf lmb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master feedback
XMNLMF lmf lmb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master feedback
XMNMF lmf pn lm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master feedback TG, closed while p = 0
XMPMF lmf p lm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master feedback TG, closed while p = 0
XMNST lmb pn ls vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slave input TG, open while p = 0
XMPST lmb p ls vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave input TG, open while p = 0
XMPLS late ls vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ late driver (to the logic)
XMNLS late ls vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ late driver (to the logic)
XMPLSF lsf late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave feedback
XMNLSF lsf late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave feedback
XMNSF lsf p ls vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave feedback TG, closed while p = 1
XMPSF lsf pn ls vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave feedback TG, closed while p = 1
Cw_up up vss 10f $ wire
Cw_upb upb vss 10f $ wire
Cw_dn dn vss 10f $ wire
Cw_dnb dnb vss 10f $ wire
.ends pfd
