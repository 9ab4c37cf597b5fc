# mallard-clock

mallard-clock is an integer-N charge-pump PLL that makes the sampling clock of a pipelined ADC on a
SKY130 1.8 V mixed-signal chip: 400 to 800 MHz in 40 MHz steps from a 40 MHz reference (N = 10..20),
1.8 V ±5%, -40 to 125 °C. Its control has two paths: an integral charge pump onto a MIM capacitor and
a proportional charge pump into a res_high_po resistor shunted by a small MIM capacitor, each through
its own transconductor into the control current of a three-stage pseudo-differential current-starved
ring with a 4-bit switched-capacitor band bank. A small logic block brings the loop up, searches the
band, watches lock, the control voltage and the reference, and holds the host's registers. Circuits are
hand-written SPICE on the kit's devices, the logic is SystemVerilog, the loop model and the bench
drivers are C++, and the bring-up is C.

## Block diagram

```
            en_pump          ci2..ci0 (integral code)                 b3..b0 (band)
              |                   |                                       |
refin -> [pfd] --up/dn--> [chargepump I] --> vint ---[gm_int]--+          |
 divclk->[   ] --up/dn--> [chargepump P] --> vprop -[gm_prop]-+--> ictl --> [ring: 3 pseudo-diff starved stages]
         [   ] --late-->        |          (R || C2 to vcm)   |                 | p3/n3
                          cp2..cp0        [loopfilter: C1,    +<-- imin         v
[bias: beta multiplier, start-up] -> ib_*, imin, vcm          R || C2, C3,    [outbuf] --> clkout (ADC switch)
[vwin: vint window] --> vlo, vhi                              preset switch]      |
range1..0 (imin: slow, nominal, fast) --> [bias]                                  +--> divck
divclk, divtap <-- [divider: div23_tspc -> div23 x3 -> divout (ratio register, chain length)] <--+
     |                 ^ r4..r0
     v                 |
[logic: sequencer, band search, lock and loss of lock, loss of reference, ratio hand-off, registers]
```

Cells (one leaf `.subckt` a file in `cells/`, sizes commented beside each device): `pfd`, `chargepump`
(used twice), `loopfilter`, `gm_int`, `gm_prop`, `ring`, `bias`, `vwin`, `div23_tspc`, `div23`, `divout`,
`outbuf`; the parents `divider.spice` and `pll_core.spice` are composition only. The logic is in `rtl/`
(top `mallard_logic`, described in `doc/logic.md`), the event-driven loop model with the Verilated logic
inside in `model/`, and the C bring-up in `sw/` (`sw/README.md`).

## Registers

| addr | name | access | bits |
|---|---|---|---|
| 0 | CTRL | rw | [0] enable, [1] start (write 1: new search), [2] manual range and band, [3] hold range and band, [4] clear sticky flags (write 1) |
| 1 | RATIO | rw | [4:0] N, 10..20, reset 20; another value is refused with pslverr and sets ratio_err |
| 2 | BAND | rw | [3:0] band, [5:4] current range (0 slow, 1 nominal, 2 fast); writes the manual pair (reset band 8, range 1) and reads the pair in use; range 3 is refused with pslverr and changes nothing |
| 3 | ICP | rw | [2:0] integral code, [6:4] proportional code, reset 3 and 4 |
| 4 | STATUS | ro | [0] locked (0 from the live lor flag until the loop has locked again), [1] lol, [2] lor, [3] cal_fail, [4] cal_done, [5] busy, [6] ratio_err, [7] ratio_pending |
| 5 | STATE | ro | [3:0] OFF, BIAS, PRESET, SEARCH, CLOSE, ACQUIRE, LOCKED, CAL_FAIL, HOLDOVER (0..8); HOLDOVER while the live lor flag is set |
| 6 | COUNT | ro | last search count |
| 7 | STATUS2 | ro | [0] vint_rail, [1] lor (live), [2] search retried after an ACQUIRE time-out |

A write to a read-only or unknown address answers pslverr. lol, lor and ratio_err are sticky until cleared.

The reference must have a duty cycle of 37.5 to 62.5%, because the loss-of-reference detector watches both
of its edges. Cold start to lock takes about 12.1 µs in the model at tt (see below), and the C driver in
`sw/` bounds every wait.

## Results

The ring is drawn (`layout/ring.py`), so every figure of a bench that holds the ring (osc, osc_switch, osc_band0,
buffer, loop and the model's fits) comes from the ring's **extracted layout** (capacitance only) with
every other block on its **schematic**; the pfd, pumps, divider and vwin benches are **schematic**, and
the loop model's figures are **model** figures fitted to those benches at the same corner. The logic's
flow figures come from its routed and extracted layout. The oscillator, detector, pump, window, buffer
and ring figures come from `.ci/run` on a clean clone at commit 588810c (21 Dec), and the clean-clone run
at bd4a248 (22 Dec) printed them again, the same in every digit given here. The loop, model and logic figures come from the
run at bd4a248 and name it. The divider bench, now without device bypass, printed the same figures in
the clean-clone run at 64b78b6 (22 Dec). Corners: tt (1.8 V, 27 °C), ss_hot (ss, 1.71 V, 125 °C, high R and C),
ff_cold (ff, 1.89 V, -40 °C, low R and C).

The latest clean-clone run, at 06768d8 (23 Dec, empty HOME, the machine's own python3), ended with exit 0
after 22.7 minutes and 154 core-minutes (user and system CPU time of `.ci/run` and everything it
started), under the project's 45 minutes and 200 core-minutes, SIGNOFF OPEN on signoff/mallard.toml
(every failure in `signoff/pending`, the three faults caught in 5.6 minutes) and SIGNOFF PASS on
signoff/ring.toml. It printed every model figure of the signoff sim runs at 449d5f3 given below, digit
for digit, and the routed logic's setup and hold slack of +0.291 and +0.094 ns. The run at a926e0f
(23 Dec) took 21.3 minutes and 144 core-minutes. The run at c43e1cf
(23 Dec) took 43.4 minutes and 308 core-minutes. The run at d1e13fc (23 Dec) took 76.3 minutes and
541 core-minutes. The run before it, at
113f885 (22 Dec), took 76.8 minutes and 540 core-minutes. The clean-clone run at 64b78b6 (22 Dec, empty HOME, Debian's
python3 first in PATH) ended with exit 0 after 72.0 minutes and 508 core-minutes, SIGNOFF OPEN on
signoff/mallard.toml (every failure in `signoff/pending`, the faults caught in 13.3 minutes) and SIGNOFF
PASS on signoff/ring.toml. The clean-clone run at bd4a248 (22 Dec), on 8 cores with an
empty HOME and Debian's python3 first in PATH, took 69.6 minutes and 482 core-minutes (user and system
CPU time of `.ci/run` and everything it started), against 25.5 minutes and 180 core-minutes at 2eca1dc
(21 Dec). The spec phase took about 54 minutes and the planted faults 15.8. The run ended SIGNOFF FAIL on
signoff/mallard.toml only because the divider bench could not start: with /usr/bin ahead of /usr/local/bin
in PATH, Debian's Icarus 12 compiled the divider's d_cosim image, which ngspice's Icarus 13 runtime
refused. The Makefile now takes the iverilog installed beside ngspice. Every other failure was listed in
`signoff/pending`, all three faults were caught, and signoff/ring.toml ended SIGNOFF PASS. A `make lock`
in another clean clone ran beside it for its last 33 minutes. By bench, the sum of each run's wall time:

| bench | runs | wall-minutes, summed | CPU-minutes |
|---|---|---|---|
| loop | 3 | 126.2 | 96.5 (the bench's own count) |
| osc | 7 | 125.0 | not counted (one ngspice thread a run) |
| osc_switch | 3 | 55.4 | not counted (one thread a run) |
| model | 3 | 54.4 | not counted (four ngspice runs at once) |
| model, the pump fault's rerun | 3 | about 40 | not counted |
| flow | 1 | 17.3 | not counted (four threads) |
| pfd, vwin, pumps, buffer, logic | 47 | 27.6 | not counted |

Three changes account for the growth. The transistor loop runs without device bypass, which makes every
transistor deck about 1.3 times longer, and its in-lock run, pre-runs and settling run take 18, 7 and 4
CPU-minutes a corner. The model's deck store is gone, so the pump fault reruns the whole model bench at
three corners. The machine was loaded to 10 to 16 runnable processes on 8 cores for most of the spec
phase, so every bench's wall time about doubled. The figures of the runs before are in the design notes
("Loop bench as two runs" and "No deck store").

Rows not met are listed in `signoff/pending`; every part of the specification is built, and the logic's
search moves the ring's current range where an end band misses. The datasheet (`doc/datasheet.md`) states every figure with its limit and source, and
`doc/plots/` has the tuning curves, the lock transient, the phase noise by source and the ring's layout
(`make plots`, `make layout-png`).

Closed loop (bench `loop`, `tools/loopbench`, N = 20, 40 MHz reference through 200 Ohm with 0.2 ns
edges, ADC load on clkout, pump codes 3 and 4), as the specification's two runs, with no device bypass in
any deck. The bench picks the current range and band by the search's own rule from its own band runs
(each band counted at vint = vcm, the range moved one step where an end band misses by more than 2
counts of 64), and fits that band's ring and the divider on transistors at the corner. The **settling
run** keeps the bias, detector, pumps, filter, window detector and transconductors as transistors, with
the ring and divider behavioural (XSPICE, fitted), starts with the reference 1.2 ns ahead of the first
whole divided count, and stops once the mean phase error of the last 10 reference cycles is within 5 ps
of the 10 before. Short transistor pre-runs with the detector held reset then trim vint until the ring
runs within 0.05 MHz of the fit, and the **transistor run** starts the whole transistor loop in lock from
every node of the last pre-run. It runs 40 reference cycles: the first 20 are allowed to settle, and the
last 20 give the spread, vint's drift, the spur and the power, the last 10 the lock error and the static
offset. Figures from the clean-clone CI run at bd4a248 (22 Dec); the ring is the drawn ring's
extraction and every other block its schematic.

| figure | tt | ss_hot | ff_cold | row |
|---|---|---|---|---|
| range, band (frequency at vcm, MHz) | 1, 0 (790.28) | 2, 0 (757.46) | 1, 5 (790.34) | |
| settling run: settled after (µs), mean error at its end (ps) | 1.90, 1.80 | 2.15, -5.48 | 1.73, 11.43 | |
| transistor run: ring at the start against the fit (MHz) | 800.10 / 800.09 | 800.20 / 800.13 | 800.07 / 800.03 | |
| transistor run: lock error, largest of the last 10 of 40 cycles (ps) | 12.28 | 7.68 | 12.97 | lock_typical, lock_corners: ≤ 100 |
| transistor run: largest error from the start (ps) | 12.28 | 17.95 | 15.22 | |
| transistor run: spread of the last 20 cycles about their mean (ps rms) | 0.92 | 1.06 | 1.82 | project loop_settled_spread: ≤ 10 |
| transistor run: vint drift over the last 20 cycles (µV a cycle) | -1.79 | -0.90 | -1.73 | project loop_vint_drift: ±20 |
| transistor run: mean error of the last 10 cycles (ps) | 11.75 | 7.49 | 10.39 | project loop_static_offset: ±40 |
| transistor run: ring cycles in every divided period, correction's sign | 20, right | 20, right | 20, right | |
| reference spur, larger sideband (dBc) | -67.9 | -70.7 | -65.2 | ref_spur (ss_hot): ≤ -35 |
| supply power in lock (mW) | 2.77 | 2.60 | 3.30 | power (tt): ≤ 20 |
| bench CPU-minutes (of which the transistor run) | 33.1 (17.9) | 32.0 (14.2) | 31.4 (18.7) | |

Loop model (bench `model`, `model/`, fitted at each corner in every current range, Verilated logic
inside). The bandwidth, phase margin, K and jitter figures come from the clean-clone CI run at f8d6445
(21 Dec), where every range was fitted in full; the runs at 1ab4119 and bd4a248, which fit in full only
the ranges that the search keeps, bd4a248 without the deck store, printed the same figures. The cold
start, lock room, loss-of-reference and duty figures, and the range, band, K and bandwidth at ff_cold,
come from `signoff sim signoff/mallard.toml model` at each corner on 23 Dec (model and logic of commit 449d5f3:
the ring through each range move as fitted, and the limit after a move leaving on the edge of the move):

| figure | tt | ss_hot | ff_cold | row |
|---|---|---|---|---|
| range and band the search keeps for 800 MHz | 1, 0 | 2, 0 | 1, 4 | |
| K_vI, K_vP there (GHz/V) | 0.60, 0.77 | 0.42, 0.56 | 0.60, 0.73 | |
| bandwidth (MHz) | 2.29 | 2.13 | 1.85 | bandwidth: 1..3 |
| phase margin (deg) | 65.2 | 67.0 | 60.7 | phase_margin: ≥ 55 |
| cold start to lock, worst of N = 10..20 (µs) | 12.06 | 19.10 (N = 17..20 move to the fast range) | 16.54 (N = 10..12 move to the slow range) | cold_lock: ≤ 25 |
| room from the locked vint to the nearer window trip, worst of N = 10..20 (%) | 20.5 | 13.4 | 22.9 | lock_room: ≥ 9 |
| calibration failure flagged above and below every band | 1 | 1 | 1 | cal_fail: 1 |
| cold start at N = 20 with the ring at the slowest of 10 mismatch samples (x0.951) (µs) | | 18.94 | | cold_lock_slow_ring: ≤ 25 |
| loss of reference flagged after (periods), band moves | 3.21, 0 | 3.50, 0 | 3.50, 0 | lor_flag ≤ 4, lor_band_held 0 |
| the reference stopped every 12.5 ns through the first 1.2 µs after each range move (N = 10, 17, 20; 37.5, 50, 62.5% duty; held low and high): stops flagged later than 4 periods, worst (periods), flags on a running reference, band moves | no move | 0 of 1152, 3.55, 0, 0 | 0 of 576, 2.96, 0, 0 | lor_range_move_late 0, lor_range_move_running 0, lor_range_move_band 0 |
| the same at N = 20 with the ring at x0.951, through the first 0.3 µs after each range move | | 0 of 144, 3.73, 0, 0 | | lor_range_move_slow_ring_late 0, _running 0, _band 0 |
| cold starts with the reference at 37.5% and 62.5% duty, worst of N = 10..20 (µs) | 12.06 | 18.78 | 16.70 | cold_lock_duty: ≤ 25; at N = 20 cold_lock_duty375_n20, cold_lock_duty625_n20: ≤ 25 |
| loss-of-reference flags with the reference running, cold starts at N = 10..20 at 37.5, 50 and 62.5% duty | 0 | 0 | 0 | cold_lor_duty: 0; at N = 20 cold_lor_duty375_n20, cold_lor_duty625_n20: 0 |
| C bring-up steps failed | 0 | 0 | 0 | bringup: 0 |
| random jitter estimate, 10 kHz..20 MHz at 800 MHz (ps rms) | 39.7 | | | jitter ≤ 12 (missed), stretch ≤ 9 |

The search moves the current range one step when the kept end band misses by more than 2 counts, and
runs again. With no range left that way, an end band is kept within 8 counts of 64 (4 for every other
band), because the ring's mismatch spreads band 0 of the fast range at ss_hot by 2.7% rms (bench
`osc_band0`: 718.1 to 773.5 MHz at vcm over 10 samples, against the 700 MHz kept at N = 20); the slowest cold start at each corner is traced in the design notes ("Calibration over the
current ranges"). The jitter is an estimate, because
ngspice has no periodic noise analysis and its devices are silent in a transient. At tt the model bench
measures the ring's impulse sensitivity with 41 small charge kicks in one transient, takes the ring's
device noise from `.noise` at 24 frozen points of its cycle and the noise of the pumps, filter resistor,
transconductors, bias and buffer from `.noise` at the locked bias, shapes each with the loop fitted at tt,
and integrates the phase noise from 10 kHz to 20 MHz (`model/noise.cpp`, `tools/jitter.cpp`). The
reference is assumed noiseless. By source: ring 31.9 ps (its flicker dominates up to 20 MHz), bias 20.5, gm_int 9.6, gm_prop 6.5, filter
resistor 1.5, pumps under 0.5, buffer 0.05 ps; the phase noise is -80.7 dBc/Hz at 1 MHz in the loop and
-79.4 dBc/Hz for the free ring. The row is missed. Five design attempts, recorded in `doc/design-notes.md`
("Jitter attempts"), reached 16.1 ps on the ring's schematic, and the largest step needs the ring redrawn
with larger footers.

Oscillator (bench `osc`) in each current range, slow / nominal / fast. Every band is measured at vint =
0.4 V, vcm and VDD - 0.45 V; the rows take the worst over the ranges. band_low is the slow range's
lowest bottom and band_high the fast range's band 0 top.

| figure | tt | ss_hot | ff_cold | row |
|---|---|---|---|---|
| lowest band's bottom (MHz) | 150.5 / 276.4 / 358.1 | 99.8 / 196.2 / 257.5 | 220.8 / 387.7 / 497.7 | band_low ≤ 400; project osc_bottom ≤ 360 |
| band 0's top (MHz) | 859.5 / 1052.6 / 1169.9 | 672.3 / 816.3 / 921.3 | 1116.5 / 1351.0 / 1497.2 | band_high ≥ 800; project osc_band0_top ≥ 1000 (missed at ss_hot) |
| band 0 at vint = vcm (MHz) | 546.8 / 788.4 / 941.8 | 429.1 / 631.4 / 755.4 | 709.2 / 993.7 / 1178.6 | project osc_band0_vcm: ≥ 750 in some range |
| band 15 at vint = vcm (MHz) | 260.4 / 373.5 / 445.8 | 180.2 / 267.2 / 322.5 | 377.7 / 528.4 / 626.3 | project osc_band15_vcm: ≤ 425 in some range |
| smallest overlap (%) | 149.1 / 66.1 / 42.1 | 157.6 / 63.5 / 38.3 | 146.0 / 69.8 / 47.4 | band_overlap ≥ 3 |
| largest step (%) | 9.8 / 9.2 / 9.1 | 10.2 / 9.9 / 9.9 | 10.2 / 9.9 / 9.7 | project: ≤ 11 |
| smallest half-range (%) | 45.9 / 28.6 / 21.4 | 47.6 / 27.8 / 20.6 | 45.8 / 29.7 / 22.8 | project: ≥ 17 |
| worst supply drift, 1.71 or 1.89 V against 1.8 V (%) | -2.24 | +1.69 | -2.85 | project: ±3 |
| band switch, 0.25 µs against 2 µs after, 7 to 8 / 8 to 7 (%) | -0.0015 / +0.0025 | -0.0125 / -0.0025 | -0.0152 / +0.0011 | project osc_band_switch: ±0.1 |

At the temperature crossings (the same bench at the other temperature end) the worst figures over the
ranges are: temperature drift against 27 °C -1.50% (tt, -40 °C), -3.36% (tt, 125 °C), -2.93% (ss,
-40 °C) and -3.99% (ff, 125 °C) against ±4%; supply drift -3.23% (tt, -40 °C) and -3.58% (ss, -40 °C),
missed (osc_drift_vdd_cold), +1.61% and -2.01% at 125 °C; smallest half-range 19.95%, 22.93%, 16.11%
(ss, -40 °C, fast range, missed: osc_halfrange_cold) and 24.41%; largest step at most 10.49%.

Blocks:

| bench | figure | tt | ss_hot | ff_cold | row |
|---|---|---|---|---|---|
| ring (own configuration) | ring_band_high on the extraction (band 0's top, fast range), DRC, LVS, PEX | 1169.9 MHz | 921.3 MHz | 1497.2 MHz | ring_band_high ≥ 800; area 1706.7 µm², wiring 355.8 fF, 115 devices |
| pfd | static offset from the zero-skew charge at vint 0.45 / 0.9 / VDD-0.5 V (ps) | -11.2 / 8.8 / 22.2 | -22.2 / 4.0 / 29.6 | -7.6 / 14.4 / 28.3 | project: ±40 |
| pfd | dead zone ±100 ps: monotonic, slope error (%) | 1, 4.4 | 1, 7.1 | 1, 7.6 | project: 1, ≤ 20 |
| pfd | reset pulse (ps) | 201 | 258 | 158 | project: 150..300 |
| pumps | up/dn mismatch at 0.9 V, worst of both pumps at code 3, 10 samples (%) | 0.35..2.28 | | | pump_match ≤ 5 |
| divider | periods not 15 or 16, shortest high pulse (%) over 8 switches | 0, 73.5 | 0, 73.6 | 0, 73.5 | ratio_count 0, ratio_pulse ≥ 40 |
| vwin | vlo trip (V), vhi trip below VDD (V) | 0.485, 0.514 | 0.461, 0.490 | 0.509, 0.536 | project: 0.42..0.55, 0.47..0.60 |
| vwin | the same over 10 mismatch samples at 1.71 V / 1.89 V (tt) | 0.440..0.473, 0.484..0.508 / 0.489..0.521, 0.534..0.558 | | | project: 0.42..0.55, 0.47..0.60 |
| buffer | output duty at 800 MHz, 10 samples (%) | 48.96..50.40 | | | duty_stretch (stretch): 48..52 |
| logic | failed cases of 175, unknown outputs after reset (`signoff sim` of the logic bench, 23 Dec, logic of commit 6652e04) | 0, 0 | | | logic_bench 0, logic_reset 0 |
| flow | routing violations, worst setup / hold slack over the slow and fast Liberty corners (ns), `signoff sim` of the flow, logic of commit 6652e04 | 0, 0.291 / 0.094 | | | logic_route 0, logic_setup ≥ 0, logic_hold ≥ 0 |

The logic goes through the stock OpenROAD flow for sky130hd (`flow/run.sh`, bench `flow`) with both
Liberty corners, ss 100 °C 1.60 V and ff -40 °C 1.95 V, and a 5% derate. Its clocks are constrained at the
fastest each can run at any corner (pclk 16 ns, refclk 22 ns, divclk 6 ns, divtap 5 ns). In the run at
1ab4119, with the range search, it routes to 35,473 µm² of cells at 40% utilisation (36,481 µm² with the
lock mask on the logic branch at 33b8c9d, 22 Dec; 34,857 µm² in the run
at 588810c, before it).

All four faults are caught in the same run: the pump fault (tests/faults/pump_code_bits_swapped.patch, the
pump's code bits c0 and c2 on each other's legs) by the model's phase margin, the window fault
(tests/faults/vwin_high_on_low_tap.patch, the upper comparator's reference on the lower tap) by
vwin_high_trip, the logic fault (tests/faults/ratio_on_falling_divclk.patch, the ratio hand-off on the
falling divclk edge) by the logic bench, and the layout fault (tests/faults/band_switch_gate_contact.patch,
band switches drawn without their gate contacts) by LVS. The
crossings of the corners (slow and cold, fast and hot at 1.71 V, passives against the devices) were run
once outside CI for the osc, pfd, divider and vwin benches, on the cells before the current range and the
bank's paths; they have not been run on the new bias and ring. `doc/design-notes.md` has their figures.

Not in CI: the step decks and the model comparison (`make loop-steps`, about 70 CPU-minutes a corner).
Three attempts at tt: 32.6% (phase step) and 24.0% (frequency step) against 20% on the loop branch's
earlier cells; a second run stopped by the bench's time limit before the steps ended; and from the
two-run bench's in-lock start, 11.10% and 24.97%, both invalid because the error strayed 39.2 ps before
the step against the 10 ps quiet limit. They have not been run on the bench without bypass. The accuracy
rerun (`make loop-accuracy`, the in-lock run's last 0.5 µs from its node voltages with the step halved and
reltol 1e-4) moved the lock error by 88.7 ps against 10 ps at tt on the bench without bypass, because the
ring runs 0.14% faster at the finer settings from the same node voltages. Both are recorded in
`doc/design-notes.md` and listed in `signoff/pending`.

## Commands

- `make lock`: the main job. Builds everything, draws the ring (gdstk from `build/venv`, see below) and
  runs the closed loop at the typical corner on transistors (bench `loop` through `signoff sim`). Each new
  line of the bench's progress is shown once, then its figures; the target exits 0 when signoff reports
  lock_typical met, whatever the bench's other rows at tt say. In a clean clone at 09bae76 (22 Dec), with
  an empty HOME and Debian's python3 first in PATH, it exited 0 after 31.5 minutes with lock_typical met
  (12.28 ps), beside a CI run on the same machine.
- `make check`: the test command. Builds everything, runs the unit tests, then `signoff run` whole on each
  configuration in `signoff/`, side by side.
- `make test`: unit tests of the measurements, the loop model, the logic bench's checks and the C bring-up
  driver. `make test-pfd`: known answers for the pfd bench's own measurements (ngspice, about 8 minutes).
- `make rtl-lint`, `make reset-test`, `make logic-smoke`: Verilator lint and the Yosys read, the Icarus reset
  test, and a directed Icarus test of the logic around an ideal loop.
- `make loop-steps` (CORNER=tt) and `make loop-accuracy`: the loop with the phase and frequency step decks
  and the model comparison, and the rerun of the in-lock run's last 0.5 µs at a finer step. Both run
  outside CI, and their results are recorded in `doc/design-notes.md`.
- `make tables`: regenerates the sizing tables in `tables/` (gm/ID for every device type and length the
  cells size with, and inverter delay) from the kit; the cells' sizing comments cite them.
- `make venv`: a virtual environment in `build/venv` with gdstk and matplotlib from PyPI, made by the
  first `python3` in `PATH` (`HOST_PYTHON=` names another). A distribution's python3 refuses `pip install`
  outside a virtual environment, and on Debian `python3 -m venv` needs the python3-venv package, which
  `.ci/run` installs where it is missing. The layout, the plots and the plots' unit test run from it.
- `make layout`: draws the ring with its band bank (`layout/ring.py`) into `build/layout/ring.gds`;
  `make check` runs it first. `make layout-png` redraws `doc/plots/ring_layout.png` from that GDS.
- `make flow`: the logic through the stock OpenROAD flow (`flow/run.sh`) into `build/flow`, then its
  routing violations and worst slacks.
- `make plots`: redraws `doc/plots/tuning_curves.png`, `lock_transient.png` and `phase_noise.png` from
  the run folders of a finished `make check` (`PLOTS_RUN=` names another run, such as a clean clone's).

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (read `signoff help`); it is
the project's sign-off and the project writes no check of its own for what it checks. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is listed in
`signoff/pending`, which CI prints at the end of every run. `signoff/mallard.limits.toml` and
`signoff/ring.limits.toml` are the locked copies of the specification's rows and are never edited.
`signoff/mallard.toml` holds every row (kind models), `signoff/ring.toml` the drawn ring on its own
(kind analog: DRC, LVS, extraction, the locked ring_band_high row and the layout fault). Both give the ring
its layout, so every bench that holds the ring simulates its extraction (capacitance only).

`signoff run --release` was run on each configuration at commit 0cb5f4e (21 Dec). signoff/ring.toml
ended SIGNOFF PASS, so the drawn ring with its band bank stands on its own. signoff/mallard.toml ended
SIGNOFF FAIL, because a release allows no open row, and seven rows stand open: jitter (39.4 ps against
12), cold_lock (60 µs at ss_hot and ff_cold), model_phase_step and model_freq_step (not measured in CI),
and the project's osc_band0_top, osc_bottom and osc_drift_vdd_cold. Every other row passed, and the
four faults were caught. A locked row can stand at a release only once the specification's owner marks it
out of reach after three recorded attempts, so no release is cut. The release runs were not repeated on
the cells with the current range and the bank's paths.

Other tools used: ngspice (with its Icarus bridge for d_cosim), Verilator, Icarus Verilog, Yosys, g++ and
make, gdstk from PyPI for the layout script and matplotlib from PyPI for the plots (both in
`build/venv`, `make venv`), OpenROAD with the stock OpenROAD-flow-scripts under `$FLOW_HOME` for the
logic's flow, the klayout Python module under `$PYTHON_EXE` for the layout picture, and the
SKY130 kit under `$PDK_ROOT`.

## Layout of the repository

`cells/` circuits, `layout/` the ring's layout script and its picture script, `flow/` the logic's flow
script and constraints, `bench/` ngspice decks (`bench/behavioural/` is a development aid with ideal blocks,
never a sign-off bench), `rtl/` the logic, `model/` the loop model, `sw/` the C bring-up, `tools/` C++
bench drivers and measurements, `tests/` unit tests, their cases, the logic's Icarus tests and the
planted faults, `tables/` generated sizing tables, `signoff/` configurations and the pending list, `doc/`
the datasheet and its plots, design notes, the review table and the logic's description.
