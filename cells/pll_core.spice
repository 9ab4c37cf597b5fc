* pll_core: the analog part of mallard-clock (composition only, needs cells/divider.spice)
.subckt pll_core refin clkout divclk divtap late vlo vhi r4 r3 r2 r1 r0 b3 b2 b1 b0
+ ci2 ci1 ci0 cp2 cp1 cp0 en_bias en_pump preset range1 range0 vdd vss
xbias en_bias range1 range0 ib_cpi ib_cpp ib_gmi ib_gmp ictl vcm vdd vss bias
xpfd  refin divclk en_pump up upb dn dnb late vdd vss pfd
* integral path: pump onto C1 (vint), then gm_int into the ring's control current
xcpi  up upb dn dnb vint ib_cpi ci2 ci1 ci0 vdd vss chargepump
* proportional path: pump into R || C2 (vprop - vcm), then gm_prop into the same node
xcpp  up upb dn dnb vprop ib_cpp cp2 cp1 cp0 vdd vss chargepump
xlf   vint vprop vcm preset vdd vss loopfilter
xgmi  vint ictl ib_gmi vdd vss gm_int
xgmp  vprop vcm ictl ib_gmp vdd vss gm_prop
xring ictl b3 b2 b1 b0 p1 n1 p2 n2 p3 n3 vdd vss ring
xbuf  p3 n3 clkout divck vdd vss outbuf
xdiv  divck r4 r3 r2 r1 r0 divclk divtap vdd vss divider
* vint window for the logic's loss of lock
xwin  vint en_bias vlo vhi vdd vss vwin
.ends pll_core
