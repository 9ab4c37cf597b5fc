* divider: mallard-clock programmable divider, N = 10..20 (composition only)
.subckt divider clk r4 r3 r2 r1 r0 divclk divtap vdd vss
* Cell 3 is the last cell while rst4 = 1 (ext). There is no reset input: the count is exact from the
* second divided period. r4..r0 must move only right after a rising divclk edge.
Xcell1 clk mo2 p0 mo1 fo1 vdd vss div23_tspc
Xcell2 fo1 mo3 vss p1 vss mo2 fo2 vdd vss div23
Xcell3 fo2 mo4 rst4 p2 vss mo3 fo3 vdd vss div23
Xcell4 fo3 e4 vss p3 rst4 mo4 fo4 vdd vss div23
Xout clk r4 r3 r2 r1 r0 mo3 mo4 fo3 p0 p1 p2 p3 e4 rst4 divclk divtap vdd vss divout
.ends divider
