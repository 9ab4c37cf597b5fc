* pll_core: the whole analog part of mallard-clock, composition only (no devices of its own).
* Parent level: .included by decks, never listed as a cell in signoff (its leaves are).
* Needs the leaf cells and cells/divider.spice (parent of the divider cells).
*
* refin      reference clock in (40 MHz)           clkout  output clock to the ADC sampling switch
* divclk     divided clock (to the logic)          late    phase error over ~1.5 ns, held per comparison
* r4..r0     ratio N (binary, 10..20)              b3..b0  band code (higher = slower)
* ci2..ci0   integral pump code                    cp2..cp0 proportional pump code
* en_bias    bias on                               en_pump detector and pumps on (0: holdover)
* preset     ties vint to vcm
.subckt pll_core refin clkout divclk late r4 r3 r2 r1 r0 b3 b2 b1 b0 ci2 ci1 ci0 cp2 cp1 cp0
+ en_bias en_pump preset vdd vss
xbias en_bias ib_cpi ib_cpp ib_gmi ib_gmp ictl vcm vdd vss bias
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
xdiv  divck r4 r3 r2 r1 r0 divclk vdd vss divider
.ends pll_core
