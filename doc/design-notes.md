# Design notes

Each design failure met so far: what failed, its cause, its fix. Figures are schematic unless said
otherwise; block figures come from development decks run at the named corner (tt 1.8 V 27 °C, ss 1.71 V
125 °C, ff 1.89 V -40 °C), loop figures from the loop bench driver (`tools/loopbench`).

## Kit and simulator

- **nf > 1 devices simulate wrongly.** A pfet `w=6.72 nf=4` drove 165 µA where the same device written as
  nf = 1 drove 1.29 mA; `w=5.04 nf=3` stopped with "u0 ... is not positive". Cause: ngspice picks the model
  bin by total width and evaluates the narrow finger in that bin. Fix: wide devices are written as nf = 1
  fingers with `m=`; wide-finger devices (≥ 10 µm a finger, one bin) are left as they were.
- **Model bin by width changes a mirror ratio.** A 2x output from one W = 80 device gave 1.978x the
  W = 40 unit. Fix: every ratio is built from fingers of the unit device.
- **ss model bin of a pfet 0.42 x 20 µm is broken** ("Pclm is not positive", run aborted). Fix: two
  0.42 x 8 µm in series.
- **fT from `[cgg]` reads 1.6x high.** BSIM4's `cgg` is the intrinsic capacitance only. Fix: the sizing
  tables use gm / (2π (cgg + cgso + cgdo)).
- **pfet gm/ID has a shoulder** at 15..17 /V and rises again on a sub-nA branch at L = 0.15; a grid
  interpolated from the global peak picked points on that branch. Fix: the tables interpolate only on the
  branch from the top of the sweep down to its first peak.
- **ngspice control language.** `$&v` followed by letters reads as one name (`{$&k}` works); `>` inside `let`
  is an output redirect (use `gt`); vectors made by `let` vanish with the plot of a new analysis (keep them
  in the `const` plot or in `set` variables); a failed `meas` keeps its old value (every result is preset to a
  sentinel and checked); `destroy all` also empties the `const` plot.
- **Simulation cost is the loop's limit.** The first whole loop (about 1,100 MOSFET instances, 600 of them in
  the divider) simulated 34 ns of 800 MHz operation a minute at tt (loop bench driver, 0.3 µs run), so a
  1.5 µs settling run would take about 45 minutes. Cause: BSIM4 evaluation of every instance at every
  iteration; with the divider left out, the oscillator assembly ran six times faster. Fix: the divider,
  detector and pumps are rewritten with fewer instances (parallel copies merged with `m=`), the loop deck uses
  `bypass=1` (57 s to 44 s for 40 ns of the loop at tt) and a 25 ps maximum step (50 points a cycle at
  800 MHz), and the oscillator benches load divck with the divider's first cell only.

## Ring and output buffer

- **ictl at 0.35 V** (Vsg 1.45 V at 125 µA) with a 4/0.3 µm PMOS diode. Cause: pfet_01v8 at L = 0.3 µm has
  |Vt| about 0.94 V. Fix: diode and headers 120 µm (30 fingers of 4 µm): ictl 0.80..0.91 V over corners.
- **Top band step 18%** with 2 fF units on a 9 fF node. Cause: a binary bank steps most at the top, by
  C_unit / C_node. Fix: main inverters 2/4 µm (node about 16 fF) and a 2.65 fF unit: largest step 10.3%.
- **Band caps not binary** (1 : 1.86 : 3.7 : 7.2). Cause: cap_mim_m3_1 adds 0.15 µm to each side. Fix:
  side = 1.15 √(2^j) - 0.15 µm.
- **Duty 55..58%** with a self-biased complementary receiver. Cause: its output rises and falls through
  different paths. Fix: an inverter on each phase with a half-strength cross-coupled pair: 49.0..50.7%.
- **Tuning is sublinear**, f about I_ctl^0.8, so dF/dI at 800 MHz tt is 5.1 MHz/µA, not the 6.5 planned, and
  K_vP, K_vI come out about 22% below the plan. Cause: the headers sit 0.15..0.35 V below vdd, in weak
  inversion, and their copy ratio falls with current. Tried: a weaker latch, a wider main P; neither moved it.
  Not fixed: the loop's crossover falls by the same 22% (still inside the bandwidth row by the behavioural
  analysis at x0.61 gain).
- **Tuning half-range 13.5%** per band in the osc bench at tt (vprop = vcm, so only gm_int moves I_ctl), below
  the plan's 15% target (DR-11). Open: needs about 25% more gm_int range; the band overlap (19%) and the
  architecture's worst band placement (8%) still fit.
- **Start-up from the symmetric operating point depends on numerical noise.** Fix: benches hold
  `v(p1) = 0, v(n1) = vdd` for the operating point only.

## Bias and transconductors

- **imin 139 µA instead of 70** at start-up: a long weak pull-down carried more than the sense current, so the
  start-up injector stayed on. Fix: no static pull-down; the sense node is reset while en = 0 and held by a
  MIM capacitor; the start-up branch draws nothing once running.
- **Tuning half-range 12.1% at ss** with imin copied from the beta multiplier (PTAT, +25% at 125 °C). Fix:
  imin is 20% PTAT + 80% Vgs/R (68.6 / 70.6 / 71.1 µA at ss / tt / ff), gm_int 44 µA/V.
- **vcm Thevenin 5.05 kΩ at ss** (res_high_po temperature coefficient). Fix: 9.0 kΩ legs: 4.45..4.78 kΩ.
- **gm_prop 124 µA/V** instead of 150: the pair's 2/gm was comparable to the degeneration. Fix: wider pair,
  7.8 kΩ: 149..152 µA/V.
- **gm_prop balance moved ±3.7%** with ictl. Fix: cascoded offset sink, longer pair: ±2.2%.
- **gm_prop lost 3° at the crossover** (a mirror pole near 7 MHz). Fix: a smaller mirror: -0.9° at 1.15 MHz.

## Detector, pumps, filter

- **Pump charge error +4.9 fC a comparison** at zero skew (about 330 ps of static offset). Cause: long
  output cascodes put 185 fF on their source node, refilled at each turn-on. Fix: L = 0.15 cascodes.
- **Pump droop 5.2% at ff_cold.** Cause: the cascode bias diode left 0.17 V across the P source. Fix: diode
  L = 0.17 µm: droop ≤ 1.8% at every corner.
- **late never set.** Cause: the clear pulse at the start of each comparison (about 60 ps) was too narrow.
  Fix: slower delay stages (about 0.2 ns).
- **late missed near its threshold.** Cause: a slow ramp after the RC node. Fix: two inverters sharpen it.
- **late window set by a current, not by RC**: the switch transistor between the capacitor and R worked as a
  follower. Fix: R between the capacitor and the switch: a true RC decay.
- **Reset pulse 470 ps** (limit 150..300). Cause: a long output path. Fix: reset from the flip-flops' inner
  nodes through one OAI21: 168 / 214 / 269 ps at ff / tt / ss.
- **Detector offset -15 ps** from unequal gate loads of up (P switches) and dn (N switches). Fix: skewed
  dn/dnb drivers: -2.4 / -4.0 / +0.5 ps at tt / ss / ff.
- **Net charge per comparison at zero skew** -0.82 fC at ff, +0.64 fC at ss (static phase offset about ±50 ps)
  from switch charge injection. Smaller switches made it worse. Open in the first cut; see the reworked pump.

- **Pump charge far below I x dt, and asymmetric** (lean pump, pfd in front, outputs held at 0.93 / 0.9 V,
  tt): at +-300 ps of skew the integral pump gave +0.76 / -2.25 fC where I x dt is +-4.5 fC; the first loop
  on these cells settled slowly (0.36 ns of undershoot after a 1.2 ns start, loop bench driver, tt, 2.5 us).
  Cause: steering switches (6 um) and cascodes (30 / 15 um) far too large for 15..40 uA, so the nodes
  between them take hundreds of ps to settle and short pulses lose most of their charge. Fix: switches and
  cascodes sized for the current, and the switches moved after the cascodes, so the source node never
  moves (26 instances): within 15% of I x dt at ±300 and ±600 ps at every corner; the first closed loop on
  it locked to 54.5 ps at tt. Its up/dn mismatch over 10 samples rose to 4.2% worst (from 2.6%) with the
  smaller cascodes: inside the 5% row, with less margin.

## Divider

- **Retime slip at ss** near 0.95 GHz: the clk to mo3 latency reached one clock period, so the retiming
  flip-flop sampled across a transition. Fix: latches clocked straight from clk, retiming on clk delayed by
  six inverters: ss divides to 1.22 GHz.
- **TSPC output glitch** (by reading the structure): a TSPC output that stays high dips at each rising edge.
  Fix: store bits that are high for one clock period at a time.
- **600 MOSFET instances** in the first divider (a three-flip-flop state machine a cell, static latches
  with set/reset): it cost more simulation time than the rest of the loop. Fix: the classic two-latch-pair
  2/3 cell with the logic merged into clocked-CMOS latches (176 instances for the whole divider); divclk is
  the inverted mod output of cell 3 (high 60..80% of the period), so no retiming flip-flop is needed; the
  ratio bits p2, p3 load on divclk's falling edge and p0, p1, e4 on its rising edge (with all on the rising
  edge each chain-length change gave one period off by 4 p2).
- **The loop's operating point failed** ("dynamic gmin stepping failed"; vcm at 0.64 V, bias off) once the
  divider latches were dynamic: their storage nodes float at DC. Fix: `rshunt = 1e10` (10 GOhm from every
  node to ground) in the loop and oscillator decks; it moves vint by far less than a femtosecond of phase a
  cycle.
- **Operating point on a dead bias at ff_cold** (vcm 0.69 V, 0.52 A from the supply: every inverter of the
  ring, buffers and divider at mid-rail), even with rshunt and the nodeset that fixed tt and ss_hot; holding
  the bias nodes with .ic made it worse. Fix: the loop bench driver tries operating-point recipes in a fixed
  order and keeps the first whose vcm is at vdd / 2: none, then the whole ring and both buffer outputs held
  at logic levels for the operating point only (it converges at ff_cold; it does not at tt, which needs
  none). The recipe used is printed (op_recipe).
- **Ratio latch not atomic under a violated set-up** (a bench moved r 0.19 ns before a divclk edge: one
  8-cycle period). The logic's hand-off moves r right after a divclk edge, a whole period ahead.

## Loop

- **The loop started with a cycle slip** (loop bench driver, tt, 0.8 µs): vprop fell 100 mV in the first
  30 ns. Cause: the detector's flip-flops came out of the operating point in an arbitrary state, and the
  divider's first edge after power-up is not a whole count, so the "first divided edge" that placed the
  reference was a start-up edge. Fix: en_pump is low at the operating point (as the logic's CLOSE state
  gives it, through a kit buffer), the driver takes the second divided edge as the first whole count,
  enables the detector between the two, and places the reference's first edge 1.2 ns ahead of it.

- **Lock was measured on a transient** (LR-1): the bench stopped at a fixed 2.5 µs, and at ss_hot the
  error was still falling when it was measured. Fix: the loop bench runs the deck in chunks (ngspice paused
  with `stop when time > t` and resumed over a pipe) and stops once the mean error of the last 10 reference
  cycles is within 5 ps of the 10 before. It checks from 1 µs on every 0.1 µs and fails at a 4 µs cap. With
  pump codes 3 and 3 on the cells of this branch, tt settled at 1.89 µs with a drift of 4.9 ps and a static
  offset of -41 ps (loop bench driver at tt, preset band 3 at 0.92997 V as its own search had found it).
  The 1.2 ns start error overshoots to -250 ps at 0.44 µs, and the 10-cycle mean still moved 85 ps a
  window at 1.4 µs, so settling is set by the slow integral tail. At ss_hot (own preset search, band 1 at
  0.608 V, no step decks) it settled at 2.62 µs with a static offset of -108 ps.
- **lock_corners missed at ss_hot** (the run above): 115.5 ps over the last 10 cycles, against 100 ps.
  Cause: the static offset of -108 ps, the pump's net charge at zero skew (LR-10). The charge pump repair
  on its own branch is meant to fix it; this branch's pump is the old one.
- **The loop bench outlived signoff's 30-minute limit** (`signoff sim signoff/mallard.toml loop --corner tt`,
  steps at 2.0 µs): signoff stopped the command at 30 minutes with every deck at 1.3 µs. The machine ran
  0.06 to 0.15 µs of loop a minute with 8 to 10 ngspice runs on its 8 cores, and the osc deck of the
  preset search alone took 7 to 8 minutes. Cause: three whole-loop decks, the longest 3.55 µs, after the
  preset search and the model's fit. No fix yet: at the CI rate of 0.13 µs a minute the step decks alone
  take 27 minutes, so the bench needs the specification's two-run route or a longer limit.
- **The step decks were not quiet before their step** (tt, seed edge at 2.515 µs): the error strayed
  29.9 ps from the mean of the 20 cycles before the step (limit 10 ps). Between 1.9 and 2.5 µs it swung
  from -26 to -82 ps in slow swings of about 0.3 µs, with no noise source in the deck. Not fixed; the step
  needs a quiet loop first.
- **A pause moves the trajectory.** The loop deck and both step decks are the same deck until the step,
  and their phase errors agreed to 0.001 ps until 1.0 µs, the loop deck's first pause; after it they
  differed by up to 30 ps (-67 against -95 ps at 1.24 µs). Cause: the pause cuts the time step, and the
  locked loop carries that small numerical difference into tens of picoseconds within ten cycles. So a
  single run's lock figures carry about ±30 ps of numerical spread at tmax 25 ps, reltol 1e-3 and
  bypass=1 (LR-8).
- **Operating point on the dead bias at ff_cold with codes 3 and 3** (loop bench driver, own preset
  search: band 5 at 0.808 V, no step decks): vcm 0.686 V at t = 0 with both operating-point recipes, so
  the bench stopped before the loop ran. The same deck with codes 2 and 2 and a pulse reference converged
  with the second recipe. Cause not found yet; the run is listed, not mended.
- **The accuracy rerun slipped the divider.** The first rerun of the last 0.5 µs from the run's node
  voltages started with a -10 ns phase error. Cause: node names of 20 characters or more run straight
  into their colon in ngspice's `display`, so the driver read only 177 of the 269 nodes and the divider's
  inner latches started from the operating point. Fix: the name is read up to the colon.
- **The loop deck is not accurate enough** (LR-8; loop bench driver at tt with LOOP_ACCURACY=1, preset
  band 3 at 0.92997 V, no step decks): from the node voltages at 1.40 µs, the rerun with the deck's own
  settings ended with a lock error of 65.3 ps against the run's 48.9 ps (cycles up to 21.9 ps apart), and
  the rerun with tmax 12.5 ps, reltol 1e-4 and no bypass started 80 ps off, ran away to +697 ps within
  10 cycles at about 160 ps a cycle, and ended at 567 ps (lock error moved 649 ps, limit 10 ps). Cause:
  the ring's frequency at the same control voltages differs by about 0.6% between the two settings, so
  the finer run must re-lock; the deck's 25 ps step with bypass biases the ring. Not fixed: the loop
  figures of this branch carry that bias, and the settings that remove it cost well over twice the
  simulation time.
- **The model's step response is less damped than the transistors'** (tt, model fitted by its own decks
  in the same run, re-seeded at the seed edge): after the 0.5 ns phase step the model overshoots to
  +131 ps where the transistors reach +4 ps (largest difference 160 ps at cycle 20, 32.6% of the
  transistors' 492 ps peak), and after the +0.5% frequency step its peak is 586 ps against 467 ps (24.0%
  at cycle 14). Both miss the 20% of model_phase_step and model_freq_step. Not fixed; the model's loop
  gains need checking against the transistors.

## Behavioural loop (development aid)

- Pump charge error of ±5 ps a comparison at a 20 ps step with 10 ps ideal edges: the simulator never cut
  the step at those edges. Fix: ideal edges smooth on the step's scale.
- `meas` keeps 7 digits (10 ps at 30 µs). Fix: phase error from one trig/targ difference.
