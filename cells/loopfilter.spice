* loopfilter: dual-path loop filter of the mallard-clock PLL
.subckt loopfilter vint vprop vcm preset vdd vss
* vint: integral pump into C1 (33.3 pF to vss). vprop: proportional pump into R || C2 to vcm
* (4.7 kOhm, 2.4 pF: ripple pole ~14 MHz at tt). C3 holds vcm (>= 10 pF; vcm's Thevenin 3.8..5.4 kOhm).
* C1 sets the stabilising zero I_I K_vI / (C1 I_P K_vP R): 0.32 MHz at tt and 0.46 MHz at ff_cold, where
* R and C1 are both low, against a crossover of 1.1..1.5 MHz. C2 is small so that its pole adds little
* phase lag at the crossover; the spur has room (-35 dBc against about -45).
* preset = 1 ties vint to vcm through a transmission gate (about 2 kOhm at tt): C1 + C3 settle with a
* slow time constant of 0.2..0.4 us, set mostly by vcm's own source resistance, so a 0.45 V step is within
* about 30 mV after the 1 us PRESET wait at ss_hot and within 7 mV at tt.
* MIM unit: 28.72 x 28.72 um = 1.667 pF (2 fF/um2).
* C1 = 20 x 1.667 pF = 33.3 pF, vint to vss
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
XC1_12 vint vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ C1 unit
XC1_13 vint vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ C1 unit
XC1_14 vint vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ C1 unit
XC1_15 vint vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ C1 unit
XC1_16 vint vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ C1 unit
XC1_17 vint vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ C1 unit
XC1_18 vint vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ C1 unit
XC1_19 vint vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ C1 unit
* R = 4.70 kOhm res_high_po (325 Ohm/sq + head), w = 2 um for matching and low current density
XR vprop vcm vss sky130_fd_pr__res_high_po w=2 l=27.7 $ 4.70 kOhm at tt, tracks the bias resistors
* C2 = 2 x 1.2 pF = 2.4 pF across R
XC2_0 vprop vcm sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 $ C2 unit 1.2 pF
XC2_1 vprop vcm sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 $ C2 unit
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
XMNT vint preset vcm vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ TG n: 16 um for the larger C1 (about 4 kOhm at ss_hot, where 8 um gave 7.9); L = 0.5 for low off leakage, 0.29 against 1.3 pA/um at L = 0.15 (nfet_01v8 L = 0.5 and 0.15 tables at VGS 0.05 V, their lowest point)
XMPT vint presetb vcm vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ TG p: conducts near the top of vint's range; L = 0.5 leaks about 1e-5 against 26 pA/um at L = 0.15 (pfet_01v8 L = 0.5 and 0.15 tables at VSG 0.05 V)
Cw_vint vint vss 20f $ wire
Cw_vprop vprop vss 20f $ wire
.ends loopfilter
