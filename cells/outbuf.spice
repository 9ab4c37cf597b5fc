* outbuf: differential-to-single-ended receiver on both ring phases (inp = p3, inn = n3), then a
.subckt outbuf inp inn out divck vdd vss
* tapered inverter chain into the ADC sampling switch; a separate small chain from the other receiver
* side makes divck, so the ADC load never loads the divider. Wide devices: nf=1 fingers with mult = m.
* receiver: an inverter on each phase (equal load on p3 and n3, no static current) and a weak
* cross-coupled pair that makes ro/rb flip together at the inp/inn crossing: duty follows the
* differential crossing (50%), not each phase's own threshold
Xmr1 ro inp vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ input inverter N, 4x min W: Vt mismatch sets duty error on slow ring edges; ~6 fF on p3
Xmr2 ro inp vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ input inverter P, 2x N
Xmr3 rb inn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matched inverter on the other phase
Xmr4 rb inn vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ matched P
Xmr5 ro rb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cross-coupled N, 0.50 of the input inverter: aligns edges, cannot hold
Xmr6 ro rb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ cross-coupled P
Xmr7 rb ro vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cross-coupled N (other side)
Xmr8 rb ro vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ cross-coupled P (other side)
Cw_inp inp vss 1f $ wire from the drawn ring's p3 (about 8 um of met2)
Cw_inn inn vss 1f $ wire from n3
Cw_ro ro vss 1f $ wire
Cw_rb rb vss 1f $ wire
Xmcn1 c1 ro vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ chain 1, taper x4: a fan-out-4 stage takes 97 ps at ss_hot, 1.71 V (inverter delay table), so three stages fit well inside the 625 ps half period at 800 MHz
Xmcp1 c1 ro vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ P 2x N: fan-out-4 rise and fall within 7% at tt (the inverter delay table, 79.2 / 74.3 ps at 1.71 V)
Xmcn2 c2 c1 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ chain 2, taper x4 (fan-out ~4)
Xmcp2 c2 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 mult=2 m=2 $ P ~2x N: equal edges for 50% duty
Xmcn3 out c2 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 mult=4 m=4 $ chain 3, taper x4 (fan-out ~4); drives the ~0.1 pF ADC gate + 50 fF wire
Xmcp3 out c2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.808 l=0.15 nf=1 ad=1.1043 as=1.1043 pd=8.196 ps=8.196 mult=6 m=6 $ P 1.7x N: centres out duty at 800 MHz into the ADC gate
Cw_out out vss 5f $ wire
Xmdn1 d1 rb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ divck chain 1 on rb, same size as chain 1 on ro: equal loads keep the pair symmetric
Xmdp1 d1 rb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ P 2x N
Xmdn2 divck d1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ divck driver, 2x: the first TSPC cell's clock is ~20 fF of gates + wire
Xmdp2 divck d1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ P 2x N
Cw_divck divck vss 2f $ wire
.ends outbuf
