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
Xmna1 p1 p3 tn1 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ main N: about 16 fF of device load a node, plus 7..11 fF of drawn wiring, sets the band-0 to 1 step (b0 2.2 fF)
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
Xmna2 p2 p1 tn2 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ main N: about 16 fF of device load a node, plus 7..11 fF of drawn wiring, sets the band-0 to 1 step (b0 2.2 fF)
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
Xmna3 p3 p2 tn3 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ main N: about 16 fF of device load a node, plus 7..11 fF of drawn wiring, sets the band-0 to 1 step (b0 2.2 fF)
Xmpb3 n3 n2 tp3 vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ main P, other phase
Xmnb3 n3 n2 tn3 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ main N, other phase
Xmlp3 n3 p3 tp3 vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ latch P, 0.4 of main: keeps p3/n3 opposite, too weak to stop the ring
Xmln3 n3 p3 tn3 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ latch N, 0.4 of main
Xmlq3 p3 n3 tp3 vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ latch P, other side
Xmlm3 p3 n3 tn3 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ latch N, other side
* band bank: on each of the six nodes, four MIM bits (b0..b3), each to vss through an lvt switch.
* MIM, not MOS caps: an nfet gate cap keeps its depletion charge to the body when switched off, and
* the kit's varactor needs an n-well island per bit (see the design notes, "Ring and output buffer").
* The MIM follows the capacitance corner, small squares most (the 0.15 um edge term moves +-0.095 um),
* so the steps of the small bits are largest at ss and those of the large bits at ff. The sizes are
* set for at most 10% at either: 1 : 2.0 : 4.1 : 8.6 at nominal (2.2, 4.3, 9.0, 18.6 fF).
* b0 is two 1.325 um squares in series: one square of that value would be under capm.1 (1 um), and
* the pair moves less with the corner than a small square would. Their top plates float at DC.
* Every switch is the minimum device: an off switch's drain junction, in series with its MIM, loads
* band 0, and the 0.84 and 1.68 um b2/b3 switches cost 4.8% of band 0 at ss_hot. Ron is 3.7 kOhm
* there, so the b3 square (22 fF) settles in 80 ps: band 15 runs 0.7% faster for it.
Xcp10a p1 mp10 sky130_fd_pr__cap_mim_m3_1 w=1.325 l=1.325 $ 2.2 fF in series with the next
Xcp10b mp10 kp10 sky130_fd_pr__cap_mim_m3_1 w=1.325 l=1.325
Xmsp10 kp10 b0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp11 p1 kp11 sky130_fd_pr__cap_mim_m3_1 w=1.32 l=1.32 $ 4.3 fF
Xmsp11 kp11 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp12 p1 kp12 sky130_fd_pr__cap_mim_m3_1 w=1.97 l=1.97 $ 9.0 fF
Xmsp12 kp12 b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp13 p1 kp13 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 $ 18.6 fF
Xmsp13 kp13 b3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn10a n1 mn10 sky130_fd_pr__cap_mim_m3_1 w=1.325 l=1.325 $ 2.2 fF in series with the next
Xcn10b mn10 kn10 sky130_fd_pr__cap_mim_m3_1 w=1.325 l=1.325
Xmsn10 kn10 b0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn11 n1 kn11 sky130_fd_pr__cap_mim_m3_1 w=1.32 l=1.32 $ 4.3 fF
Xmsn11 kn11 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn12 n1 kn12 sky130_fd_pr__cap_mim_m3_1 w=1.97 l=1.97 $ 9.0 fF
Xmsn12 kn12 b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn13 n1 kn13 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 $ 18.6 fF
Xmsn13 kn13 b3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp20a p2 mp20 sky130_fd_pr__cap_mim_m3_1 w=1.325 l=1.325 $ 2.2 fF in series with the next
Xcp20b mp20 kp20 sky130_fd_pr__cap_mim_m3_1 w=1.325 l=1.325
Xmsp20 kp20 b0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp21 p2 kp21 sky130_fd_pr__cap_mim_m3_1 w=1.32 l=1.32 $ 4.3 fF
Xmsp21 kp21 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp22 p2 kp22 sky130_fd_pr__cap_mim_m3_1 w=1.97 l=1.97 $ 9.0 fF
Xmsp22 kp22 b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp23 p2 kp23 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 $ 18.6 fF
Xmsp23 kp23 b3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn20a n2 mn20 sky130_fd_pr__cap_mim_m3_1 w=1.325 l=1.325 $ 2.2 fF in series with the next
Xcn20b mn20 kn20 sky130_fd_pr__cap_mim_m3_1 w=1.325 l=1.325
Xmsn20 kn20 b0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn21 n2 kn21 sky130_fd_pr__cap_mim_m3_1 w=1.32 l=1.32 $ 4.3 fF
Xmsn21 kn21 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn22 n2 kn22 sky130_fd_pr__cap_mim_m3_1 w=1.97 l=1.97 $ 9.0 fF
Xmsn22 kn22 b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn23 n2 kn23 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 $ 18.6 fF
Xmsn23 kn23 b3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp30a p3 mp30 sky130_fd_pr__cap_mim_m3_1 w=1.325 l=1.325 $ 2.2 fF in series with the next
Xcp30b mp30 kp30 sky130_fd_pr__cap_mim_m3_1 w=1.325 l=1.325
Xmsp30 kp30 b0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp31 p3 kp31 sky130_fd_pr__cap_mim_m3_1 w=1.32 l=1.32 $ 4.3 fF
Xmsp31 kp31 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp32 p3 kp32 sky130_fd_pr__cap_mim_m3_1 w=1.97 l=1.97 $ 9.0 fF
Xmsp32 kp32 b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp33 p3 kp33 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 $ 18.6 fF
Xmsp33 kp33 b3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn30a n3 mn30 sky130_fd_pr__cap_mim_m3_1 w=1.325 l=1.325 $ 2.2 fF in series with the next
Xcn30b mn30 kn30 sky130_fd_pr__cap_mim_m3_1 w=1.325 l=1.325
Xmsn30 kn30 b0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn31 n3 kn31 sky130_fd_pr__cap_mim_m3_1 w=1.32 l=1.32 $ 4.3 fF
Xmsn31 kn31 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn32 n3 kn32 sky130_fd_pr__cap_mim_m3_1 w=1.97 l=1.97 $ 9.0 fF
Xmsn32 kn32 b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn33 n3 kn33 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 $ 18.6 fF
Xmsn33 kn33 b3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ring
