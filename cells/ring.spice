* ring: 3-stage pseudo-differential current-starved ring oscillator with a 4-bit band bank.
.subckt ring ictl b3 b2 b1 b0 p1 n1 p2 n2 p3 n3 vdd vss
* f rises with the current pulled out of ictl (PMOS diode from vdd, ~0.8 V below vdd at 125 uA);
* each stage's header copies I_ctl, its footer copies it through an N mirror. b3..b0 = band,
* higher code = more capacitance = slower (band 0 fastest). Sizing from the L = 0.3 gm/ID tables and the inverter delay table.
* Wide devices: 4 um (or narrower) nf=1 fingers with mult = m = fingers (ngspice bins nf>1 by total W).
* bias
Xmd ictl ictl vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=30 m=30 $ ictl diode, L=0.3: |Vt| ~0.94 V at this L, so W is large: ~1 uA/um, gm/ID ~14 (pfet_01v8 L = 0.3 table), Vsg ~0.98 V, ictl ~0.8 V
Xmpr nb ictl vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.3 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 mult=8 m=8 $ 0.25 x I_ctl into the N diode: small reference branch, same L and density as md
Xmnd nb nb vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ N diode, ~10 uA/um at 125 uA: gm/ID ~12 (nfet_01v8 L = 0.3 table), Vov ~0.13 V for mirror matching
* stage 1: p3->p1, n3->n1; latch p1<->n1; all four inverters share the starved rails tp1/tn1
Xmh1 tp1 ictl vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=30 m=30 $ header, same W and L as md: charges the rising node; averages 0.72..0.84 I_ctl (tp sits 0.15..0.35 V below vdd)
Xmf1 tn1 nb vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=3 m=3 $ footer = 4 x mnd: discharges the falling node with the same current
Xmpa1 p1 p3 tp1 vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ main P, 2x N (inverter delay table: rise ~ fall at 2:1)
Xmna1 p1 p3 tn1 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ main N: about 16 fF of device load a node, plus 7..11 fF of drawn wiring, sets the band-0 to 1 step (b0 2.4 fF)
Xmpb1 n1 n3 tp1 vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ main P, other phase
Xmnb1 n1 n3 tn1 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ main N, other phase
Xmlp1 n1 p1 tp1 vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ latch P, 0.4 of main: keeps p1/n1 opposite, too weak to stop the ring
Xmln1 n1 p1 tn1 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ latch N, 0.4 of main
Xmlq1 p1 n1 tp1 vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ latch P, other side
Xmlm1 p1 n1 tn1 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ latch N, other side
* stage 2: p1->p2, n1->n2; latch p2<->n2; all four inverters share the starved rails tp2/tn2
Xmh2 tp2 ictl vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=30 m=30 $ header, same W and L as md: charges the rising node; averages 0.72..0.84 I_ctl (tp sits 0.15..0.35 V below vdd)
Xmf2 tn2 nb vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=3 m=3 $ footer = 4 x mnd: discharges the falling node with the same current
Xmpa2 p2 p1 tp2 vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ main P, 2x N (inverter delay table: rise ~ fall at 2:1)
Xmna2 p2 p1 tn2 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ main N: about 16 fF of device load a node, plus 7..11 fF of drawn wiring, sets the band-0 to 1 step (b0 2.4 fF)
Xmpb2 n2 n1 tp2 vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ main P, other phase
Xmnb2 n2 n1 tn2 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ main N, other phase
Xmlp2 n2 p2 tp2 vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ latch P, 0.4 of main: keeps p2/n2 opposite, too weak to stop the ring
Xmln2 n2 p2 tn2 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ latch N, 0.4 of main
Xmlq2 p2 n2 tp2 vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ latch P, other side
Xmlm2 p2 n2 tn2 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ latch N, other side
* stage 3: p2->p3, n2->n3; latch p3<->n3; all four inverters share the starved rails tp3/tn3
Xmh3 tp3 ictl vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=30 m=30 $ header, same W and L as md: charges the rising node; averages 0.72..0.84 I_ctl (tp sits 0.15..0.35 V below vdd)
Xmf3 tn3 nb vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=3 m=3 $ footer = 4 x mnd: discharges the falling node with the same current
Xmpa3 p3 p2 tp3 vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ main P, 2x N (inverter delay table: rise ~ fall at 2:1)
Xmna3 p3 p2 tn3 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ main N: about 16 fF of device load a node, plus 7..11 fF of drawn wiring, sets the band-0 to 1 step (b0 2.4 fF)
Xmpb3 n3 n2 tp3 vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ main P, other phase
Xmnb3 n3 n2 tn3 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ main N, other phase
Xmlp3 n3 p3 tp3 vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ latch P, 0.4 of main: keeps p3/n3 opposite, too weak to stop the ring
Xmln3 n3 p3 tn3 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ latch N, 0.4 of main
Xmlq3 p3 n3 tp3 vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ latch P, other side
Xmlm3 p3 n3 tn3 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ latch N, other side
* band bank: on each of the six nodes, four MIM bits (b0..b3), each to vss through an lvt switch.
* The switch gates are driven from g0..g3 (plate bias, below), not from the bit ports themselves.
* MIM, not MOS caps: an nfet gate cap keeps its depletion charge to the body when switched off, and
* the kit's varactor needs an n-well island per bit (see the design notes, "Ring and output buffer").
* The MIM follows the capacitance corner, small squares most (the 0.15 um edge term moves +-0.095 um),
* so the steps of the small bits are largest at ss and those of the large bits at ff. The sizes are
* set for at most 10% at either: 1 : 1.8 : 3.75 : 7.75 at nominal (2.4, 4.3, 9.0, 18.6 fF). b0 was
* 2.2 fF until its middle node got a device, whose 0.5 fF there narrows b0's own step.
* b0 is two 1.395 um squares in series: one square of that value would be under capm.1 (1 um), and
* the pair moves less with the corner than a small square would. Their middle node has its own
* weak lvt device to vss (Xmm..), biased like an off b2 switch, because it has no switch.
* Every switch is the minimum device: an off switch's drain junction, in series with its MIM, loads
* band 0, and the 0.84 and 1.68 um b2/b3 switches cost 4.8% of band 0 at ss_hot. Ron is 3.7 kOhm
* there, so the b3 square (22 fF) settles in 80 ps: band 15 runs 0.7% faster for it.
Xcp10a p1 mp10 sky130_fd_pr__cap_mim_m3_1 w=1.395 l=1.395 $ 2.4 fF in series with the next
Xcp10b mp10 kp10 sky130_fd_pr__cap_mim_m3_1 w=1.395 l=1.395
Xmmp10 mp10 vw2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the middle node of b0 like an off b2 switch
Xmsp10 kp10 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp11 p1 kp11 sky130_fd_pr__cap_mim_m3_1 w=1.32 l=1.32 $ 4.3 fF
Xmsp11 kp11 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp12 p1 kp12 sky130_fd_pr__cap_mim_m3_1 w=1.97 l=1.97 $ 9.0 fF
Xmsp12 kp12 g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp13 p1 kp13 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 $ 18.6 fF
Xmsp13 kp13 g3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn10a n1 mn10 sky130_fd_pr__cap_mim_m3_1 w=1.395 l=1.395 $ 2.4 fF in series with the next
Xcn10b mn10 kn10 sky130_fd_pr__cap_mim_m3_1 w=1.395 l=1.395
Xmmn10 mn10 vw2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmsn10 kn10 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn11 n1 kn11 sky130_fd_pr__cap_mim_m3_1 w=1.32 l=1.32 $ 4.3 fF
Xmsn11 kn11 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn12 n1 kn12 sky130_fd_pr__cap_mim_m3_1 w=1.97 l=1.97 $ 9.0 fF
Xmsn12 kn12 g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn13 n1 kn13 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 $ 18.6 fF
Xmsn13 kn13 g3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp20a p2 mp20 sky130_fd_pr__cap_mim_m3_1 w=1.395 l=1.395 $ 2.4 fF in series with the next
Xcp20b mp20 kp20 sky130_fd_pr__cap_mim_m3_1 w=1.395 l=1.395
Xmmp20 mp20 vw2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmsp20 kp20 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp21 p2 kp21 sky130_fd_pr__cap_mim_m3_1 w=1.32 l=1.32 $ 4.3 fF
Xmsp21 kp21 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp22 p2 kp22 sky130_fd_pr__cap_mim_m3_1 w=1.97 l=1.97 $ 9.0 fF
Xmsp22 kp22 g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp23 p2 kp23 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 $ 18.6 fF
Xmsp23 kp23 g3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn20a n2 mn20 sky130_fd_pr__cap_mim_m3_1 w=1.395 l=1.395 $ 2.4 fF in series with the next
Xcn20b mn20 kn20 sky130_fd_pr__cap_mim_m3_1 w=1.395 l=1.395
Xmmn20 mn20 vw2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmsn20 kn20 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn21 n2 kn21 sky130_fd_pr__cap_mim_m3_1 w=1.32 l=1.32 $ 4.3 fF
Xmsn21 kn21 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn22 n2 kn22 sky130_fd_pr__cap_mim_m3_1 w=1.97 l=1.97 $ 9.0 fF
Xmsn22 kn22 g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn23 n2 kn23 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 $ 18.6 fF
Xmsn23 kn23 g3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp30a p3 mp30 sky130_fd_pr__cap_mim_m3_1 w=1.395 l=1.395 $ 2.4 fF in series with the next
Xcp30b mp30 kp30 sky130_fd_pr__cap_mim_m3_1 w=1.395 l=1.395
Xmmp30 mp30 vw2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmsp30 kp30 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp31 p3 kp31 sky130_fd_pr__cap_mim_m3_1 w=1.32 l=1.32 $ 4.3 fF
Xmsp31 kp31 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp32 p3 kp32 sky130_fd_pr__cap_mim_m3_1 w=1.97 l=1.97 $ 9.0 fF
Xmsp32 kp32 g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp33 p3 kp33 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 $ 18.6 fF
Xmsp33 kp33 g3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn30a n3 mn30 sky130_fd_pr__cap_mim_m3_1 w=1.395 l=1.395 $ 2.4 fF in series with the next
Xcn30b mn30 kn30 sky130_fd_pr__cap_mim_m3_1 w=1.395 l=1.395
Xmmn30 mn30 vw2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmsn30 kn30 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn31 n3 kn31 sky130_fd_pr__cap_mim_m3_1 w=1.32 l=1.32 $ 4.3 fF
Xmsn31 kn31 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn32 n3 kn32 sky130_fd_pr__cap_mim_m3_1 w=1.97 l=1.97 $ 9.0 fF
Xmsn32 kn32 g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn33 n3 kn33 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 $ 18.6 fF
Xmsn33 kn33 g3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* plate bias: an off switch is held at vw, copied from a diode-connected replica of itself, instead of
* vss. It then sinks a fixed small current from its plate and conducts hard once the plate dips below
* vss, so each plate swings from just under vss up to about 1.3 V with a DC path of its own. The
* current is 12 to 17 nA for each fF of plate. A resistor of some MOhm a plate, in poly or as a long
* channel, would load the plates with more capacitance than band 0 can give up.
Xmw1 vw1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1.4 uA at tt (1.0 ss_hot, 2.0 ff_cold): Vsg = vdd, gate at vss, long L for a small current
Xmw2 vw2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmw3 vw3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmr1 vw1 vw1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20 $ replica of the switch: 1/20 of mw1 a finger, 70 nA for the 4..6 fF plates of b0 and b1
Xmr2 vw2 vw2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=11 m=11 $ 0.13 uA for b2 (10 fF) and b0's middle node (7 fF with b0 off, 11 fF on)
Xmr3 vw3 vw3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ 0.35 uA for the 20 fF plates of b3
* gate drivers: gk follows bk, with a replica level (vw1 for b0 and b1) as its low level
Xmip0 c0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, bit to its complement
Xmin0 c0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmgp0 g0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the six switch gates to vdd (about 8 fF with the line)
Xmgn0 g0 c0 vw1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ and down to the replica level; it only carries the line's charge
Xmip1 c1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmin1 c1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmgp1 g1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmgn1 g1 c1 vw1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmip2 c2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmin2 c2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmgp2 g2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmgn2 g2 c2 vw2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmip3 c3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmin3 c3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmgp3 g3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmgn3 g3 c3 vw3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ring
