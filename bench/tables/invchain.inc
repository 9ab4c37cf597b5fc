* Fan-out chains for the inverter delay table (needs .param vdd)

* One chain per fan-out k = 1, 2, 4, 8. Each loaded copy drives k open copies of its own, so every
* gate on in<k> and out<k> sees the same Miller swing as the DUT's.

* the unit inverter: the DUT and every copy
.subckt tinv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum modelled width
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x nfet width
.ends

* an open copy: a gate load whose output is free
.subckt cp a vdd vss
xi a y vdd vss tinv
.ends

* a loaded copy for fan-out 1: one copy driving 1 open copy
.subckt ld1 a vdd vss
xi a y vdd vss tinv
xc1 y vdd vss cp
.ends

* a loaded copy for fan-out 2: one copy driving 2 open copies
.subckt ld2 a vdd vss
xi a y vdd vss tinv
xc1 y vdd vss cp
xc2 y vdd vss cp
.ends

* a loaded copy for fan-out 4: one copy driving 4 open copies
.subckt ld4 a vdd vss
xi a y vdd vss tinv
xc1 y vdd vss cp
xc2 y vdd vss cp
xc3 y vdd vss cp
xc4 y vdd vss cp
.ends

* a loaded copy for fan-out 8: one copy driving 8 open copies
.subckt ld8 a vdd vss
xi a y vdd vss tinv
xc1 y vdd vss cp
xc2 y vdd vss cp
xc3 y vdd vss cp
xc4 y vdd vss cp
xc5 y vdd vss cp
xc6 y vdd vss cp
xc7 y vdd vss cp
xc8 y vdd vss cp
.ends

* fan-out 1 chain
.subckt chain1 src in out vdd vss
x0 src n0 vdd vss tinv
x1 n0 in vdd vss tinv
xdut in out vdd vss tinv
xl1 out vdd vss ld1
.ends

* fan-out 2 chain
.subckt chain2 src in out vdd vss
x0 src n0 vdd vss tinv
x0c1 n0 vdd vss cp
x1 n0 in vdd vss tinv
x1c1 in vdd vss ld2
xdut in out vdd vss tinv
xl1 out vdd vss ld2
xl2 out vdd vss ld2
.ends

* fan-out 4 chain
.subckt chain4 src in out vdd vss
x0 src n0 vdd vss tinv
x0c1 n0 vdd vss cp
x0c2 n0 vdd vss cp
x0c3 n0 vdd vss cp
x1 n0 in vdd vss tinv
x1c1 in vdd vss ld4
x1c2 in vdd vss ld4
x1c3 in vdd vss ld4
xdut in out vdd vss tinv
xl1 out vdd vss ld4
xl2 out vdd vss ld4
xl3 out vdd vss ld4
xl4 out vdd vss ld4
.ends

* fan-out 8 chain
.subckt chain8 src in out vdd vss
x0 src n0 vdd vss tinv
x0c1 n0 vdd vss cp
x0c2 n0 vdd vss cp
x0c3 n0 vdd vss cp
x0c4 n0 vdd vss cp
x0c5 n0 vdd vss cp
x0c6 n0 vdd vss cp
x0c7 n0 vdd vss cp
x1 n0 in vdd vss tinv
x1c1 in vdd vss ld8
x1c2 in vdd vss ld8
x1c3 in vdd vss ld8
x1c4 in vdd vss ld8
x1c5 in vdd vss ld8
x1c6 in vdd vss ld8
x1c7 in vdd vss ld8
xdut in out vdd vss tinv
xl1 out vdd vss ld8
xl2 out vdd vss ld8
xl3 out vdd vss ld8
xl4 out vdd vss ld8
xl5 out vdd vss ld8
xl6 out vdd vss ld8
xl7 out vdd vss ld8
xl8 out vdd vss ld8
.ends

vdd vdd 0 {vdd}
vin src 0 pulse(0 {vdd} 0.1n 50p 50p 1.45n 3n)   $ rises at 0.1 ns, falls at 1.6 ns
xc1 src in1 out1 vdd 0 chain1
xc2 src in2 out2 vdd 0 chain2
xc4 src in4 out4 vdd 0 chain4
xc8 src in8 out8 vdd 0 chain8
