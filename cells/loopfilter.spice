* loopfilter: dual-path loop filter of the mallard-clock PLL
.subckt loopfilter vint vprop vcm preset vdd vss
* vint: integral pump into C1 (20 pF to vss). vprop: proportional pump into R || C2 to vcm
* (4.7 kOhm, 3.2 pF: ripple pole ~10.6 MHz). C3 holds vcm (>= 10 pF; vcm's Thevenin <= 5 kOhm).
* preset = 1 ties vint to vcm through a transmission gate (C1 + C3 through ~6 kOhm: 90% in ~0.5 us,
* settled well inside the >= 1 us PRESET wait). MIM unit: 28.72 x 28.72 um = 1.667 pF (2 fF/um2).
* C1 = 12 x 1.667 pF = 20.0 pF, vint to vss
XC1_0 vint vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ C1 unit 1.667 pF
XC1_1 vint vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ C1 unit
XC1_2 vint vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ C1 unit
XC1_3 vint vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ C1 unit
XC1_4 vint vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ C1 unit
XC1_5 vint vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ C1 unit
XC1_6 vint vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ C1 unit
XC1_7 vint vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ C1 unit
XC1_8 vint vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ C1 unit
XC1_9 vint vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ C1 unit
XC1_10 vint vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ C1 unit
XC1_11 vint vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ C1 unit
* R = 4.70 kOhm res_high_po (325 Ohm/sq + head), w = 2 um for matching and low current density
XR vprop vcm vss sky130_fd_pr__res_high_po w=2 l=27.7 $ 4.70 kOhm at tt, tracks the bias resistors
* C2 = 2 x 1.600 pF = 3.2 pF across R
XC2_0 vprop vcm sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ C2 unit 1.600 pF
XC2_1 vprop vcm sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ C2 unit
* C3 = 7 x 1.667 pF = 11.7 pF, vcm to vss
XC3_0 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ C3 unit
XC3_1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ C3 unit
XC3_2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ C3 unit
XC3_3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ C3 unit
XC3_4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ C3 unit
XC3_5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ C3 unit
XC3_6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ C3 unit
* preset: own inverter, then a transmission gate vint <-> vcm
XMPI presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preset inverter
XMNI presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ preset inverter
XMNT vint preset vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ TG n: ~1.2 kOhm at mid-rail (small beside the 5 kOhm of vcm); L = 0.5 for low off leakage
XMPT vint presetb vcm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ TG p: conducts near the top of vint's range
Cw_vint vint vss 20f $ wire
Cw_vprop vprop vss 20f $ wire
.ends loopfilter
