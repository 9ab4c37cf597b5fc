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
                                                                                  +--> divck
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
| 0 | CTRL | rw | [0] enable, [1] start (write 1: new search), [2] manual band, [3] hold band, [4] clear sticky flags (write 1) |
| 1 | RATIO | rw | [4:0] N, 10..20, reset 20; another value is refused with pslverr and sets ratio_err |
| 2 | BAND | rw | [3:0] manual band; reads the band in use |
| 3 | ICP | rw | [2:0] integral code, [6:4] proportional code, reset 3 and 4 |
| 4 | STATUS | ro | [0] locked, [1] lol, [2] lor, [3] cal_fail, [4] cal_done, [5] busy, [6] ratio_err, [7] ratio_pending |
| 5 | STATE | ro | [3:0] OFF, BIAS, PRESET, SEARCH, CLOSE, ACQUIRE, LOCKED, CAL_FAIL, HOLDOVER (0..8) |
| 6 | COUNT | ro | last search count |
| 7 | STATUS2 | ro | [0] vint_rail, [1] lor (live), [2] second search running |

A write to a read-only or unknown address answers pslverr. lol, lor and ratio_err are sticky until cleared.

The reference must have a duty cycle of 37.5 to 62.5%, because the loss-of-reference detector watches both
of its edges. Cold start to lock takes about 14.5 µs in the model at tt (see below), and the C driver in
`sw/` bounds every wait.

## Results

The ring is drawn (`layout/ring.py`), so every figure of a bench that holds the ring (osc, buffer, loop
and the model's fits) comes from the ring's **extracted layout** (capacitance only) with every other block
on its **schematic**; the pfd, pumps, divider and vwin benches are **schematic**, and the loop model's
figures are **model** figures fitted to those benches at the same corner. The logic's flow figures come
from its routed and extracted layout. Every figure comes from one run: `.ci/run` on a clean clone at
commit 0cb5f4e (21 Dec), which runs `signoff run` on each configuration. Corners: tt (1.8 V, 27 °C),
ss_hot (ss, 1.71 V, 125 °C, high R and C), ff_cold (ff, 1.89 V, -40 °C, low R and C). The run took 30
minutes (08:38 to 09:08) on this machine's 8 cores, against the 45-minute limit: 21 minutes of benches,
then 8 of planted faults. It ended with exit 0, SIGNOFF OPEN on signoff/mallard.toml and SIGNOFF PASS on
signoff/ring.toml. Every figure matched, to the printed digit, the earlier clean-clone run at 9217731,
which took 54 minutes with other simulations sharing the machine, the model's fit decks run one at a time
and the flow on two threads. A third clean-clone run at ae6732a, after the model's noise decks and the
phase-noise reader were made to share the fits' and the measurements' own code, took 30 minutes and
about 188 core-minutes (the machine's user and system CPU time across the run, with nothing else running),
ended the same way and repeated every figure. Rows not met are
listed in `signoff/pending`; every part of the specification is built. The datasheet (`doc/datasheet.md`)
states every figure with its limit and source, and `doc/plots/` has the tuning curves, the lock transient,
the phase noise by source and the ring's layout (`make plots`, `make layout-png`).

Closed loop (bench `loop`, `tools/loopbench`, N = 20, 40 MHz reference through 200 Ohm with 0.2 ns
edges, ADC load on clkout, pump codes 3 and 4), as the specification's two runs. The bench finds its own
preset and fits the preset band and the divider on transistors at the corner. The **settling run** keeps
the bias, detector, pumps, filter, window detector and transconductors as transistors, with the ring and
divider behavioural (XSPICE, fitted), starts with the reference 1.2 ns ahead of the first whole divided
count, and stops once the mean phase error of the last 10 reference cycles is within 5 ps of the 10
before. The **transistor run** then starts the whole transistor loop in lock from that state and runs
20 reference cycles, which give the lock error, the count, the correction's sign, spur and power.

| figure | tt | ss_hot | ff_cold | row |
|---|---|---|---|---|
| preset band / vint (V) | 1 / 0.959 | 0 / 1.169 | 6 / 1.020 | |
| settling run: settled at (µs), mean error (ps) | 1.85, 8.6 | 2.00, 19.3 | 1.65, 17.8 | |
| transistor run: ring at the start against the fit (MHz) | 800.59 / 800.02 | 799.85 / 799.92 | 800.20 / 799.96 | |
| transistor run: lock error, all 20 reference cycles (ps) | 82.7 | 41.3 | 82.2 | lock_typical, lock_corners: ≤ 100 |
| transistor run: ring cycles in every divided period, correction's sign | 20, right | 20, right | 20, right | |
| transistor run: mean error of the 20 cycles (ps) | 39.2 | -10.0 | -37.8 | plan: ≤ 40 |
| charge balance of vint, settling / transistor run (ps) | 16.1 / 16.8 | 31.4 / 33.0 | 19.3 / 22.3 | |
| reference spur, larger sideband (dBc) | -52.8 | -60.8 | -49.7 | ref_spur (ss_hot): ≤ -35 |
| supply power in lock (mW) | 2.8 | 2.6 | 3.4 | power (tt): ≤ 20 |
| bench time under CI load (min) | 14.6 | 13.4 | 12.1 | plan: ≤ 30 |

Loop model (bench `model`, `model/`, fitted at each corner, Verilated logic inside):

| figure | tt | ss_hot | ff_cold | row |
|---|---|---|---|---|
| K_vI, K_vP at 800 MHz (GHz/V) | 0.57, 0.74 | 0.46, 0.57 | 0.55, 0.66 | |
| bandwidth (MHz) | 2.19 | 2.22 | 1.69 | bandwidth: 1..3 |
| phase margin (deg) | 65.5 | 66.2 | 59.3 | phase_margin: ≥ 55 |
| cold start to lock, worst of N = 10..20 (µs) | 14.5 | 60 (N = 18..20 end in CAL_FAIL) | 60 (N = 10..12 end in CAL_FAIL) | cold_lock: ≤ 25 (missed) |
| calibration failure flagged above and below every band | 1 | 1 | 1 | cal_fail: 1 |
| loss of reference flagged after (periods), band moves, from a lock at | 3.21, 0, N = 10, 15, 20 | 3.17, 0, N = 10, 15, 17 | 2.33, 0, N = 13, 15, 20 | lor_flag ≤ 4, lor_band_held 0 |
| C bring-up steps failed | 0 | 0 | 0 | bringup: 0 |
| random jitter estimate, 10 kHz..20 MHz at 800 MHz (ps rms) | 39.4 | | | jitter ≤ 12 (missed), stretch ≤ 9 |
| phase noise at 1 MHz, in the loop and of the free ring (dBc/Hz) | -80.7, -79.6 | | | |
| fit time under CI load, three decks at once (min) | 6.4 | 6.1 | 8.0 | plan: ≤ 10 |

The jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a
transient. At tt the model bench measures the ring's impulse sensitivity with 41 small charge kicks in one
transient, takes the ring's device noise from `.noise` at 24 frozen points of its cycle and the noise of
the pumps, filter resistor, transconductors, bias and buffer from `.noise` at the locked bias, shapes each
with the loop fitted at tt, and integrates the phase noise from 10 kHz to 20 MHz (`model/noise.cpp`,
`tools/jitter.cpp`). The reference is assumed noiseless. By source: ring 32.2 ps (its flicker dominates up
to 20 MHz), bias 19.5, gm_int 9.7, gm_prop 6.1, filter resistor 1.5, pumps under 0.5, buffer 0.05 ps. The
row is missed. Five design attempts, recorded in `doc/design-notes.md` ("Jitter attempts"), reached 16.1 ps
on the ring's schematic, and the largest step needs the ring redrawn with larger footers.

Blocks:

| bench | figure | tt | ss_hot | ff_cold | row |
|---|---|---|---|---|---|
| osc | lowest band's bottom, highest band's top (MHz) | 278, 1065 | 198, 840 | 390, 1367 | band_low ≤ 400, band_high ≥ 800; project: ≤ 360 (missed at ff_cold), ≥ 1000 (missed at ss_hot) |
| osc | smallest overlap, largest step, smallest half-range (%) | 65.4, 9.5, 28.5 | 62.3, 10.1, 28.0 | 69.4, 10.1, 29.7 | band_overlap ≥ 3; project: step ≤ 11, half-range ≥ 17 |
| osc | K_vI, K_vP at 800 MHz (MHz/V) | 625, 817 | 464, 590 | 597, 736 | |
| osc | worst drift against 27 °C (%) | -3.00 (ss_hot at -40 °C) | | | project: ±4 |
| osc | worst drift from 1.71 to 1.89 V against 1.8 V (%) | -2.35 (-3.23 at -40 °C, +1.27 at 125 °C) | -1.23 (-3.53 at -40 °C) | -2.73 (+1.57 at 125 °C) | project: ±3 (missed at -40 °C) |
| ring (own configuration) | ring_band_high on the extraction, DRC, LVS, PEX | 1064 MHz | 840 MHz | 1367 MHz | ring_band_high ≥ 800; area 1700.8 µm², wiring 313.7 fF |
| pfd | static offset from the zero-skew charge at vint 0.45 / 0.9 / VDD-0.5 V (ps) | -11.2 / 8.8 / 22.2 | -22.2 / 4.0 / 29.6 | -7.6 / 14.4 / 28.3 | project: ±40 |
| pfd | dead zone ±100 ps: monotonic, slope error (%) | 1, 4.4 | 1, 7.1 | 1, 7.6 | project: 1, ≤ 20 |
| pfd | reset pulse (ps) | 201 | 258 | 158 | project: 150..300 |
| pumps | up/dn mismatch at 0.9 V, worst of both pumps at code 3, 10 samples (%) | 0.35..2.28 | | | pump_match ≤ 5 |
| divider | periods not 15 or 16, shortest high pulse (%) over 8 switches | 0, 73.5 | 0, 73.6 | 0, 73.5 | ratio_count 0, ratio_pulse ≥ 40 |
| vwin | vlo trip (V), vhi trip below VDD (V) | 0.485, 0.514 | 0.461, 0.490 | 0.509, 0.536 | project: 0.42..0.55, 0.47..0.60 |
| buffer | output duty at 735..802 MHz, 10 samples (%) | 48.2..50.1 | | | duty_stretch (stretch): 48..52 |
| logic | failed cases of 86, unknown outputs after reset | 0, 0 | | | logic_bench 0, logic_reset 0 |
| flow | routing violations, worst setup / hold slack over the slow and fast Liberty corners (ns) | 0, 0.28 / 0.09 | | | logic_route 0, logic_setup ≥ 0, logic_hold ≥ 0 |

The logic goes through the stock OpenROAD flow for sky130hd (`flow/run.sh`, bench `flow`) with both
Liberty corners, ss 100 °C 1.60 V and ff -40 °C 1.95 V, and a 5% derate. Its clocks are constrained at the
fastest each can run at any corner (pclk 16 ns, refclk 22 ns, divclk 6 ns, divtap 5 ns). It routes to 3204
cells, 493 of them flops, on a die of 91,870 µm² (about 303 µm square) at 40% utilisation.

All four faults are caught in the same run: the pump fault (tests/faults/pump_code_bits_swapped.patch, the
pump's code bits c0 and c2 on each other's legs) by the model's phase margin, the window fault
(tests/faults/vwin_high_on_low_tap.patch, the upper comparator's reference on the lower tap) by
vwin_high_trip, the logic fault (tests/faults/ratio_on_falling_divclk.patch, the ratio hand-off on the
falling divclk edge) by the logic bench, and the layout fault (tests/faults/band_switch_gate_contact.patch,
band switches drawn without their gate contacts) by LVS. The
crossings of the corners (slow and cold, fast and hot at 1.71 V, passives against the devices) were run
once outside CI for the osc, pfd, divider and vwin benches; `doc/design-notes.md` has their figures.

Not in CI: the step decks and the model comparison (`make loop-steps`, about 70 CPU-minutes a corner).
Three attempts at tt: 32.6% (phase step) and 24.0% (frequency step) against 20% on the loop branch's
earlier cells; a second run stopped by the bench's time limit before the steps ended; and from the
two-run bench's in-lock start, 11.10% and 24.97%, both invalid because the error strayed 39.2 ps before
the step against the 10 ps quiet limit. The accuracy rerun (`make loop-accuracy`) moved the lock error
by 648.5 ps against 10 ps on the earlier one-run bench, and has not been run on the two-run bench. Both
are recorded in `doc/design-notes.md` and listed in `signoff/pending`.

## Commands

- `make lock`: the main job. Builds everything and runs the closed loop at the typical corner on
  transistors (bench `loop` through `signoff sim`), showing the simulated time against the stop time while
  it runs, then its figures.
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
out of reach after three recorded attempts, so no release is cut.

Other tools used: ngspice (with its Icarus bridge for d_cosim), Verilator, Icarus Verilog, Yosys, g++ and
make, gdstk from PyPI for the layout script (`.ci/run` installs it), OpenROAD with the stock
OpenROAD-flow-scripts under `$FLOW_HOME` for the logic's flow, matplotlib from PyPI for the plots
(`make plots` installs it), the klayout Python module under `$PYTHON_EXE` for the layout picture, and the
SKY130 kit under `$PDK_ROOT`.

## Layout of the repository

`cells/` circuits, `layout/` the ring's layout script and its picture script, `flow/` the logic's flow
script and constraints, `bench/` ngspice decks (`bench/behavioural/` is a development aid with ideal blocks,
never a sign-off bench), `rtl/` the logic, `model/` the loop model, `sw/` the C bring-up, `tools/` C++
bench drivers and measurements, `tests/` unit tests, their cases, the logic's Icarus tests and the
planted faults, `tables/` generated sizing tables, `signoff/` configurations and the pending list, `doc/`
the datasheet and its plots, design notes, the review table and the logic's description.
