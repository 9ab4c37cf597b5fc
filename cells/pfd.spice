* pfd: tri-state phase-frequency detector with a lateness flag
.subckt pfd refin divin en up upb dn dnb late vdd vss
* Driver delays are read from the inverter delay table (tt, 27 C, 1.8 V: 26.9 / 41.6 / 70.8 ps at fan-out
* 1 / 2 / 4). Fan-out is the gate width loading a node, at L = 0.15 um, over the driver's own; 10 fF of
* wire counts as 8 um (about 1.2 fF/um of gate from fT, gm/ID and ID/W in the L = 0.15 tables).
* ---- refin side: input buffer (identical on both inputs), TSPC flip-flop, drivers
XMPB1r bir refin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input buffer, stage 1 (same on both inputs), fan-out 3: about 56 ps
XMNB1r bir refin vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input buffer, stage 1 (same on both inputs)
XMPB2r ckr bir vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input buffer, stage 2: drives the flip-flop clock, fan-out 1: about 27 ps
XMNB2r ckr bir vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ input buffer, stage 2: drives the flip-flop clock
XMPF1r f1r rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge cut while reset
XMPF2r xu ckr f1r vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge x while clock low
XMNF1r xu rst vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset discharges x
XMPF3r qbu xu vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ x low: qb high (reset)
XMNF2r qbu ckr f2r vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clock edge with x high pulls qb low
XMNF3r f2r xu vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series with the clock device
XMPKr qbu up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper: holds qb while the clock is low
XMNKr qbu up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMPQr up qbu vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ up driver: two pump dummy gates + upb stage + keeper + wire, fan-out 2.6: about 51 ps
XMNQr up qbu vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ up driver
XMPQBr upb up vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ upb driver: two pump switch gates + reset/late logic + wire, fan-out 2.7: about 51 ps
XMNQBr upb up vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ upb driver
* ---- divin side: input buffer (identical on both inputs), TSPC flip-flop, drivers
XMPB1d bid divin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input buffer, stage 1 (same on both inputs), fan-out 3: about 56 ps
XMNB1d bid divin vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input buffer, stage 1 (same on both inputs)
XMPB2d ckd bid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input buffer, stage 2: drives the flip-flop clock, fan-out 1: about 27 ps
XMNB2d ckd bid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ input buffer, stage 2: drives the flip-flop clock
XMPF1d f1d rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge cut while reset
XMPF2d xd ckd f1d vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge x while clock low
XMNF1d xd rst vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset discharges x
XMPF3d qbd xd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ x low: qb high (reset)
XMNF2d qbd ckd f2d vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clock edge with x high pulls qb low
XMNF3d f2d xd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series with the clock device
XMPKd qbd dni vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper: holds qb while the clock is low
XMNKd qbd dni vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
* dn is taken one stage after dnb, as upb is one stage after up. Each pump's steering switch then moves
* after its dummy on both sides, and the P and N legs lose or keep the same charge at the edges.
XMPQd dni qbd vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ first stage: dnb driver + keeper, fan-out 1.3: about 32 ps
XMNQd dni qbd vss vss sky130_fd_pr__nfet_01v8 w=3.44 l=0.15 ad=0.9976 as=0.9976 pd=7.46 ps=7.46
XMPQBd dnb dni vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dnb driver: two dummy gates + wire + reset/late logic + dn stage, fan-out 3.1: about 58 ps
XMNQBd dnb dni vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPQ3d dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ dn driver: two switch gates + wire, fan-out 1.7: about 37 ps; the wider P shortens the dn switch's late close at low out
XMNQ3d dn dnb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* ---- reset: rst = NOT((upb OR dnb) AND en), one OAI21: rst = 1 when up and dn are both high or
* en = 0. Loop qb -> up -> upb -> rst -> x -> qb sets the reset pulse (~0.17..0.29 ns).
XMPRa rm1 upb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ OAI21 series pair pulls rst up when upb and dnb are low; wide: sets the reset delay
XMPRb rst dnb rm1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ OAI21 series pair
XMPRc rst en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ OAI21: en = 0 forces rst
XMNRa rst upb rm2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OAI21 parallel pair
XMNRb rst dnb rm2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OAI21 parallel pair
XMNRc rm2 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ OAI21 enable device
* ---- late: p = up OR dn = NAND(upb, dnb)
XMPLa p upb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p = up OR dn
XMPLb p dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p = up OR dn
XMNLa p upb pm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p = up OR dn
XMNLb pm dnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p = up OR dn
* window: p high discharges c through R (RC ~ 1.5 ns), p low recharges c; R between c and the
* switch so that the decay is RC (not a source follower). Spread follows R and C only.
XMPD c p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ recharge of c while p is low; slow enough that c holds while the latch closes
XMND rn p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p high: c discharges through R
XRD c rn vss sky130_fd_pr__res_high_po w=0.5 l=21 $ window resistor
XCD c vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ window capacitor, ~100 fF
XMPLC cd c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ window inverter, P 4x N: trips near 0.88 V (L = 0.15 tables), so cd = 1 once c fell below that
XMNLC cd c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ window threshold
* late latch: cross-coupled inverters written while rst = 1 (end of comparison, p still high) by
* two NMOS stacks: c high (p short) pulls late low, cd high (p long) pulls lb low. Held until the
* next rst; the c stack is also cut by en, so late holds while en = 0 keeps rst high.
XMNW1 late rst w1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ write stack: strong against the 0.42 um latch PMOS
XMNW2 w1 c w3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ c above Vt (p short): late = 0
XMNW5 w3 en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ en = 0 (rst held): late keeps its value
XMNW3 lb rst w2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ write stack
XMNW4 w2 cd vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cd high (p long): late = 1; wider so it wins near the threshold
XMPL1 late lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch (weak P: the stacks write it), drives late
XMNL1 late lb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch
XMPL2 lb late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch
XMNL2 lb late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch
Cw_up up vss 10f $ wire
Cw_upb upb vss 10f $ wire
Cw_dn dn vss 10f $ wire
Cw_dnb dnb vss 10f $ wire
.ends pfd
