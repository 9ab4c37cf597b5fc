* gm/ID characterisation at |VDS| = 0.9 V, run by make tables
.include kit_tt.lib
.temp 27

vg g 0 0
vdn dn 0 0.9      $ nfet VDS = 0.9 V
vdp g dp 0.9      $ pfet VSD = 0.9 V, tracks the swept source node

* sky130_fd_pr__nfet_01v8: W = 5 um one finger, ad = as = 0.29*W, pd = ps = 2*(W+0.29)
xn015 dn g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn03 dn g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn05 dn g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn07 dn g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.7 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn10 dn g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn20 dn g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn40 dn g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* sky130_fd_pr__nfet_01v8_lvt: W = 5 um one finger, ad = as = 0.29*W, pd = ps = 2*(W+0.29)
xl015 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xl03 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xl05 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xl10 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58

* sky130_fd_pr__pfet_01v8: W = 5 um one finger, ad = as = 0.29*W, pd = ps = 2*(W+0.29)
xp015 dp 0 g g sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp02 dp 0 g g sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp03 dp 0 g g sky130_fd_pr__pfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp05 dp 0 g g sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp10 dp 0 g g sky130_fd_pr__pfet_01v8 w=5 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp20 dp 0 g g sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp40 dp 0 g g sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* sky130_fd_pr__pfet_01v8_lvt: W = 5 um one finger, ad = as = 0.29*W, pd = ps = 2*(W+0.29)
xq10 dp 0 g g sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0 ad=1.45 as=1.45 pd=10.58 ps=10.58
xq20 dp 0 g g sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xq40 dp 0 g g sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* ngspice names a kit device m.<instance>.m<model subckt>; cgg is intrinsic, cgso/cgdo the overlaps
save @m.xn015.msky130_fd_pr__nfet_01v8[id] @m.xn015.msky130_fd_pr__nfet_01v8[gm] @m.xn015.msky130_fd_pr__nfet_01v8[gds] @m.xn015.msky130_fd_pr__nfet_01v8[cgg] @m.xn015.msky130_fd_pr__nfet_01v8[cgso] @m.xn015.msky130_fd_pr__nfet_01v8[cgdo] @m.xn015.msky130_fd_pr__nfet_01v8[vth]
save @m.xn03.msky130_fd_pr__nfet_01v8[id] @m.xn03.msky130_fd_pr__nfet_01v8[gm] @m.xn03.msky130_fd_pr__nfet_01v8[gds] @m.xn03.msky130_fd_pr__nfet_01v8[cgg] @m.xn03.msky130_fd_pr__nfet_01v8[cgso] @m.xn03.msky130_fd_pr__nfet_01v8[cgdo] @m.xn03.msky130_fd_pr__nfet_01v8[vth]
save @m.xn05.msky130_fd_pr__nfet_01v8[id] @m.xn05.msky130_fd_pr__nfet_01v8[gm] @m.xn05.msky130_fd_pr__nfet_01v8[gds] @m.xn05.msky130_fd_pr__nfet_01v8[cgg] @m.xn05.msky130_fd_pr__nfet_01v8[cgso] @m.xn05.msky130_fd_pr__nfet_01v8[cgdo] @m.xn05.msky130_fd_pr__nfet_01v8[vth]
save @m.xn07.msky130_fd_pr__nfet_01v8[id] @m.xn07.msky130_fd_pr__nfet_01v8[gm] @m.xn07.msky130_fd_pr__nfet_01v8[gds] @m.xn07.msky130_fd_pr__nfet_01v8[cgg] @m.xn07.msky130_fd_pr__nfet_01v8[cgso] @m.xn07.msky130_fd_pr__nfet_01v8[cgdo] @m.xn07.msky130_fd_pr__nfet_01v8[vth]
save @m.xn10.msky130_fd_pr__nfet_01v8[id] @m.xn10.msky130_fd_pr__nfet_01v8[gm] @m.xn10.msky130_fd_pr__nfet_01v8[gds] @m.xn10.msky130_fd_pr__nfet_01v8[cgg] @m.xn10.msky130_fd_pr__nfet_01v8[cgso] @m.xn10.msky130_fd_pr__nfet_01v8[cgdo] @m.xn10.msky130_fd_pr__nfet_01v8[vth]
save @m.xn20.msky130_fd_pr__nfet_01v8[id] @m.xn20.msky130_fd_pr__nfet_01v8[gm] @m.xn20.msky130_fd_pr__nfet_01v8[gds] @m.xn20.msky130_fd_pr__nfet_01v8[cgg] @m.xn20.msky130_fd_pr__nfet_01v8[cgso] @m.xn20.msky130_fd_pr__nfet_01v8[cgdo] @m.xn20.msky130_fd_pr__nfet_01v8[vth]
save @m.xn40.msky130_fd_pr__nfet_01v8[id] @m.xn40.msky130_fd_pr__nfet_01v8[gm] @m.xn40.msky130_fd_pr__nfet_01v8[gds] @m.xn40.msky130_fd_pr__nfet_01v8[cgg] @m.xn40.msky130_fd_pr__nfet_01v8[cgso] @m.xn40.msky130_fd_pr__nfet_01v8[cgdo] @m.xn40.msky130_fd_pr__nfet_01v8[vth]
save @m.xl015.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl015.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl015.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl015.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xl015.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.xl015.msky130_fd_pr__nfet_01v8_lvt[cgdo] @m.xl015.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.xl03.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl03.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl03.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl03.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xl03.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.xl03.msky130_fd_pr__nfet_01v8_lvt[cgdo] @m.xl03.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.xl05.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl05.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl05.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl05.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xl05.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.xl05.msky130_fd_pr__nfet_01v8_lvt[cgdo] @m.xl05.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.xl10.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl10.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl10.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl10.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xl10.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.xl10.msky130_fd_pr__nfet_01v8_lvt[cgdo] @m.xl10.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.xp015.msky130_fd_pr__pfet_01v8[id] @m.xp015.msky130_fd_pr__pfet_01v8[gm] @m.xp015.msky130_fd_pr__pfet_01v8[gds] @m.xp015.msky130_fd_pr__pfet_01v8[cgg] @m.xp015.msky130_fd_pr__pfet_01v8[cgso] @m.xp015.msky130_fd_pr__pfet_01v8[cgdo] @m.xp015.msky130_fd_pr__pfet_01v8[vth]
save @m.xp02.msky130_fd_pr__pfet_01v8[id] @m.xp02.msky130_fd_pr__pfet_01v8[gm] @m.xp02.msky130_fd_pr__pfet_01v8[gds] @m.xp02.msky130_fd_pr__pfet_01v8[cgg] @m.xp02.msky130_fd_pr__pfet_01v8[cgso] @m.xp02.msky130_fd_pr__pfet_01v8[cgdo] @m.xp02.msky130_fd_pr__pfet_01v8[vth]
save @m.xp03.msky130_fd_pr__pfet_01v8[id] @m.xp03.msky130_fd_pr__pfet_01v8[gm] @m.xp03.msky130_fd_pr__pfet_01v8[gds] @m.xp03.msky130_fd_pr__pfet_01v8[cgg] @m.xp03.msky130_fd_pr__pfet_01v8[cgso] @m.xp03.msky130_fd_pr__pfet_01v8[cgdo] @m.xp03.msky130_fd_pr__pfet_01v8[vth]
save @m.xp05.msky130_fd_pr__pfet_01v8[id] @m.xp05.msky130_fd_pr__pfet_01v8[gm] @m.xp05.msky130_fd_pr__pfet_01v8[gds] @m.xp05.msky130_fd_pr__pfet_01v8[cgg] @m.xp05.msky130_fd_pr__pfet_01v8[cgso] @m.xp05.msky130_fd_pr__pfet_01v8[cgdo] @m.xp05.msky130_fd_pr__pfet_01v8[vth]
save @m.xp10.msky130_fd_pr__pfet_01v8[id] @m.xp10.msky130_fd_pr__pfet_01v8[gm] @m.xp10.msky130_fd_pr__pfet_01v8[gds] @m.xp10.msky130_fd_pr__pfet_01v8[cgg] @m.xp10.msky130_fd_pr__pfet_01v8[cgso] @m.xp10.msky130_fd_pr__pfet_01v8[cgdo] @m.xp10.msky130_fd_pr__pfet_01v8[vth]
save @m.xp20.msky130_fd_pr__pfet_01v8[id] @m.xp20.msky130_fd_pr__pfet_01v8[gm] @m.xp20.msky130_fd_pr__pfet_01v8[gds] @m.xp20.msky130_fd_pr__pfet_01v8[cgg] @m.xp20.msky130_fd_pr__pfet_01v8[cgso] @m.xp20.msky130_fd_pr__pfet_01v8[cgdo] @m.xp20.msky130_fd_pr__pfet_01v8[vth]
save @m.xp40.msky130_fd_pr__pfet_01v8[id] @m.xp40.msky130_fd_pr__pfet_01v8[gm] @m.xp40.msky130_fd_pr__pfet_01v8[gds] @m.xp40.msky130_fd_pr__pfet_01v8[cgg] @m.xp40.msky130_fd_pr__pfet_01v8[cgso] @m.xp40.msky130_fd_pr__pfet_01v8[cgdo] @m.xp40.msky130_fd_pr__pfet_01v8[vth]
save @m.xq10.msky130_fd_pr__pfet_01v8_lvt[id] @m.xq10.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xq10.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xq10.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xq10.msky130_fd_pr__pfet_01v8_lvt[cgso] @m.xq10.msky130_fd_pr__pfet_01v8_lvt[cgdo] @m.xq10.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xq20.msky130_fd_pr__pfet_01v8_lvt[id] @m.xq20.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xq20.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xq20.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xq20.msky130_fd_pr__pfet_01v8_lvt[cgso] @m.xq20.msky130_fd_pr__pfet_01v8_lvt[cgdo] @m.xq20.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xq40.msky130_fd_pr__pfet_01v8_lvt[id] @m.xq40.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xq40.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xq40.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xq40.msky130_fd_pr__pfet_01v8_lvt[cgso] @m.xq40.msky130_fd_pr__pfet_01v8_lvt[cgdo] @m.xq40.msky130_fd_pr__pfet_01v8_lvt[vth]
dc vg 0 1.8 0.005
wrdata gmid_nfet_01v8_L0p15.dat @m.xn015.msky130_fd_pr__nfet_01v8[id] @m.xn015.msky130_fd_pr__nfet_01v8[gm] @m.xn015.msky130_fd_pr__nfet_01v8[gds] @m.xn015.msky130_fd_pr__nfet_01v8[cgg] @m.xn015.msky130_fd_pr__nfet_01v8[cgso] @m.xn015.msky130_fd_pr__nfet_01v8[cgdo] @m.xn015.msky130_fd_pr__nfet_01v8[vth]
wrdata gmid_nfet_01v8_L0p3.dat @m.xn03.msky130_fd_pr__nfet_01v8[id] @m.xn03.msky130_fd_pr__nfet_01v8[gm] @m.xn03.msky130_fd_pr__nfet_01v8[gds] @m.xn03.msky130_fd_pr__nfet_01v8[cgg] @m.xn03.msky130_fd_pr__nfet_01v8[cgso] @m.xn03.msky130_fd_pr__nfet_01v8[cgdo] @m.xn03.msky130_fd_pr__nfet_01v8[vth]
wrdata gmid_nfet_01v8_L0p5.dat @m.xn05.msky130_fd_pr__nfet_01v8[id] @m.xn05.msky130_fd_pr__nfet_01v8[gm] @m.xn05.msky130_fd_pr__nfet_01v8[gds] @m.xn05.msky130_fd_pr__nfet_01v8[cgg] @m.xn05.msky130_fd_pr__nfet_01v8[cgso] @m.xn05.msky130_fd_pr__nfet_01v8[cgdo] @m.xn05.msky130_fd_pr__nfet_01v8[vth]
wrdata gmid_nfet_01v8_L0p7.dat @m.xn07.msky130_fd_pr__nfet_01v8[id] @m.xn07.msky130_fd_pr__nfet_01v8[gm] @m.xn07.msky130_fd_pr__nfet_01v8[gds] @m.xn07.msky130_fd_pr__nfet_01v8[cgg] @m.xn07.msky130_fd_pr__nfet_01v8[cgso] @m.xn07.msky130_fd_pr__nfet_01v8[cgdo] @m.xn07.msky130_fd_pr__nfet_01v8[vth]
wrdata gmid_nfet_01v8_L1p0.dat @m.xn10.msky130_fd_pr__nfet_01v8[id] @m.xn10.msky130_fd_pr__nfet_01v8[gm] @m.xn10.msky130_fd_pr__nfet_01v8[gds] @m.xn10.msky130_fd_pr__nfet_01v8[cgg] @m.xn10.msky130_fd_pr__nfet_01v8[cgso] @m.xn10.msky130_fd_pr__nfet_01v8[cgdo] @m.xn10.msky130_fd_pr__nfet_01v8[vth]
wrdata gmid_nfet_01v8_L2p0.dat @m.xn20.msky130_fd_pr__nfet_01v8[id] @m.xn20.msky130_fd_pr__nfet_01v8[gm] @m.xn20.msky130_fd_pr__nfet_01v8[gds] @m.xn20.msky130_fd_pr__nfet_01v8[cgg] @m.xn20.msky130_fd_pr__nfet_01v8[cgso] @m.xn20.msky130_fd_pr__nfet_01v8[cgdo] @m.xn20.msky130_fd_pr__nfet_01v8[vth]
wrdata gmid_nfet_01v8_L4p0.dat @m.xn40.msky130_fd_pr__nfet_01v8[id] @m.xn40.msky130_fd_pr__nfet_01v8[gm] @m.xn40.msky130_fd_pr__nfet_01v8[gds] @m.xn40.msky130_fd_pr__nfet_01v8[cgg] @m.xn40.msky130_fd_pr__nfet_01v8[cgso] @m.xn40.msky130_fd_pr__nfet_01v8[cgdo] @m.xn40.msky130_fd_pr__nfet_01v8[vth]
wrdata gmid_nfet_01v8_lvt_L0p15.dat @m.xl015.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl015.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl015.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl015.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xl015.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.xl015.msky130_fd_pr__nfet_01v8_lvt[cgdo] @m.xl015.msky130_fd_pr__nfet_01v8_lvt[vth]
wrdata gmid_nfet_01v8_lvt_L0p3.dat @m.xl03.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl03.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl03.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl03.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xl03.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.xl03.msky130_fd_pr__nfet_01v8_lvt[cgdo] @m.xl03.msky130_fd_pr__nfet_01v8_lvt[vth]
wrdata gmid_nfet_01v8_lvt_L0p5.dat @m.xl05.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl05.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl05.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl05.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xl05.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.xl05.msky130_fd_pr__nfet_01v8_lvt[cgdo] @m.xl05.msky130_fd_pr__nfet_01v8_lvt[vth]
wrdata gmid_nfet_01v8_lvt_L1p0.dat @m.xl10.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl10.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl10.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl10.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xl10.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.xl10.msky130_fd_pr__nfet_01v8_lvt[cgdo] @m.xl10.msky130_fd_pr__nfet_01v8_lvt[vth]
wrdata gmid_pfet_01v8_L0p15.dat @m.xp015.msky130_fd_pr__pfet_01v8[id] @m.xp015.msky130_fd_pr__pfet_01v8[gm] @m.xp015.msky130_fd_pr__pfet_01v8[gds] @m.xp015.msky130_fd_pr__pfet_01v8[cgg] @m.xp015.msky130_fd_pr__pfet_01v8[cgso] @m.xp015.msky130_fd_pr__pfet_01v8[cgdo] @m.xp015.msky130_fd_pr__pfet_01v8[vth]
wrdata gmid_pfet_01v8_L0p2.dat @m.xp02.msky130_fd_pr__pfet_01v8[id] @m.xp02.msky130_fd_pr__pfet_01v8[gm] @m.xp02.msky130_fd_pr__pfet_01v8[gds] @m.xp02.msky130_fd_pr__pfet_01v8[cgg] @m.xp02.msky130_fd_pr__pfet_01v8[cgso] @m.xp02.msky130_fd_pr__pfet_01v8[cgdo] @m.xp02.msky130_fd_pr__pfet_01v8[vth]
wrdata gmid_pfet_01v8_L0p3.dat @m.xp03.msky130_fd_pr__pfet_01v8[id] @m.xp03.msky130_fd_pr__pfet_01v8[gm] @m.xp03.msky130_fd_pr__pfet_01v8[gds] @m.xp03.msky130_fd_pr__pfet_01v8[cgg] @m.xp03.msky130_fd_pr__pfet_01v8[cgso] @m.xp03.msky130_fd_pr__pfet_01v8[cgdo] @m.xp03.msky130_fd_pr__pfet_01v8[vth]
wrdata gmid_pfet_01v8_L0p5.dat @m.xp05.msky130_fd_pr__pfet_01v8[id] @m.xp05.msky130_fd_pr__pfet_01v8[gm] @m.xp05.msky130_fd_pr__pfet_01v8[gds] @m.xp05.msky130_fd_pr__pfet_01v8[cgg] @m.xp05.msky130_fd_pr__pfet_01v8[cgso] @m.xp05.msky130_fd_pr__pfet_01v8[cgdo] @m.xp05.msky130_fd_pr__pfet_01v8[vth]
wrdata gmid_pfet_01v8_L1p0.dat @m.xp10.msky130_fd_pr__pfet_01v8[id] @m.xp10.msky130_fd_pr__pfet_01v8[gm] @m.xp10.msky130_fd_pr__pfet_01v8[gds] @m.xp10.msky130_fd_pr__pfet_01v8[cgg] @m.xp10.msky130_fd_pr__pfet_01v8[cgso] @m.xp10.msky130_fd_pr__pfet_01v8[cgdo] @m.xp10.msky130_fd_pr__pfet_01v8[vth]
wrdata gmid_pfet_01v8_L2p0.dat @m.xp20.msky130_fd_pr__pfet_01v8[id] @m.xp20.msky130_fd_pr__pfet_01v8[gm] @m.xp20.msky130_fd_pr__pfet_01v8[gds] @m.xp20.msky130_fd_pr__pfet_01v8[cgg] @m.xp20.msky130_fd_pr__pfet_01v8[cgso] @m.xp20.msky130_fd_pr__pfet_01v8[cgdo] @m.xp20.msky130_fd_pr__pfet_01v8[vth]
wrdata gmid_pfet_01v8_L4p0.dat @m.xp40.msky130_fd_pr__pfet_01v8[id] @m.xp40.msky130_fd_pr__pfet_01v8[gm] @m.xp40.msky130_fd_pr__pfet_01v8[gds] @m.xp40.msky130_fd_pr__pfet_01v8[cgg] @m.xp40.msky130_fd_pr__pfet_01v8[cgso] @m.xp40.msky130_fd_pr__pfet_01v8[cgdo] @m.xp40.msky130_fd_pr__pfet_01v8[vth]
wrdata gmid_pfet_01v8_lvt_L1p0.dat @m.xq10.msky130_fd_pr__pfet_01v8_lvt[id] @m.xq10.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xq10.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xq10.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xq10.msky130_fd_pr__pfet_01v8_lvt[cgso] @m.xq10.msky130_fd_pr__pfet_01v8_lvt[cgdo] @m.xq10.msky130_fd_pr__pfet_01v8_lvt[vth]
wrdata gmid_pfet_01v8_lvt_L2p0.dat @m.xq20.msky130_fd_pr__pfet_01v8_lvt[id] @m.xq20.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xq20.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xq20.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xq20.msky130_fd_pr__pfet_01v8_lvt[cgso] @m.xq20.msky130_fd_pr__pfet_01v8_lvt[cgdo] @m.xq20.msky130_fd_pr__pfet_01v8_lvt[vth]
wrdata gmid_pfet_01v8_lvt_L4p0.dat @m.xq40.msky130_fd_pr__pfet_01v8_lvt[id] @m.xq40.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xq40.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xq40.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xq40.msky130_fd_pr__pfet_01v8_lvt[cgso] @m.xq40.msky130_fd_pr__pfet_01v8_lvt[cgdo] @m.xq40.msky130_fd_pr__pfet_01v8_lvt[vth]
.endc
.end
