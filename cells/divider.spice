* divider: mallard-clock programmable divider, N = 10..20 (composition only).
* clk from the output buffer's divck chain; r4..r0 binary N from the logic (moved right after a divclk
* rising edge, stable through the low phase); divclk to the pfd divin and the div-domain logic.
* Self-starting from power-up: no reset input (exact from the second divided period).
* Chain of four Vaucher 2/3 cells: fo of each cell clocks the next, modout of each cell is modin of the
* one before. Cell 3 acts as last cell while rst4 = 1 (ext); cell 4 is held in reset then and gets
* modin = e4 (last cell) when the chain is long. mo4 is cell 3's modin; divout does not need it.
* Cell 1's modout (mo1) and cell 4's fo (fo4) are not used.
.subckt divider clk r4 r3 r2 r1 r0 divclk vdd vss
Xcell1 clk mo2 p0 mo1 fo1 vdd vss div23_tspc
Xcell2 fo1 mo3 vss p1 vss mo2 fo2 vdd vss div23
Xcell3 fo2 mo4 rst4 p2 vss mo3 fo3 vdd vss div23
Xcell4 fo3 e4 vss p3 rst4 mo4 fo4 vdd vss div23
Xout clk r4 r3 r2 r1 r0 mo3 mo4 p0 p1 p2 p3 e4 rst4 divclk vdd vss divout
.ends divider
