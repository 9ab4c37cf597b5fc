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

## Behavioural loop (development aid)

- Pump charge error of ±5 ps a comparison at a 20 ps step with 10 ps ideal edges: the simulator never cut
  the step at those edges. Fix: ideal edges smooth on the step's scale.
- `meas` keeps 7 digits (10 ps at 30 µs). Fix: phase error from one trig/targ difference.

## Loop model

The loop model (`model/`) runs the loop as a sequence of events: reference edges, the ring's divided
edges and divider taps, the end of each detector reset, and the edges of the logic's clocks (the register
bus runs at 50 MHz). Between two events the pump currents are constant, so the filter follows its exact
RC solution. vint ramps on C1, vprop - vcm relaxes through R || C2, and vcm relaxes to the bias through
its source resistance and C3. With preset on, vint and vcm form a two-pole RC pair, which is solved
through its eigenvalues. The ring's phase is the integral of F(band, vint, vprop - vcm) along that
solution, by three-point Gauss-Legendre over stretches of at most 0.5 ns, and a divided edge inside a
stretch is found by Newton steps on the same integral (within 10 fs of the closed form in the unit
test). The Verilated `mallard_logic` is evaluated at every edge of its inputs, so the model runs the same
sequencer, search and detectors as the chip.

Every parameter is fitted at the bench's own corner by seven small decks, one ngspice run at a time.

| deck | gives |
|---|---|
| ring | F against vint at five points over the pump's compliance (0.4 V to VDD - 0.45 V) for every band, and K_vP (a 50 mV vprop step) at the second and fifth point, in the assembly of `bench/osc_core.sp` (imin and the transconductor offsets included) |
| pumps | up and dn current of both pumps at every code, output from 0.2 V to VDD - 0.2 V in 0.1 V steps; vcm and its source resistance |
| pfd | reset width at zero skew, the late window (skews 0.3 to 1.7 ns), and each pump's net charge per comparison at zero skew (codes 3 and 3) |
| divider | delay from the clock's edge to divclk at N = 20 and 800 MHz, and a check that divclk is high for 16 of the 20 cycles |
| bias | start-up time, from en to ictl's current within 5% of its end value |
| filter | C1, R, C2 and C3 from small-signal admittances at 1 kHz and 2 MHz, and the preset switch's resistance at 0.1 V |

A few parts are simplified. divtap is a square wave of 8 ring cycles (the cycles that cell 3 swallows once
a count are left out). divclk is high for N - 4 - (N mod 4) cycles, which the divider deck checks at
N = 20. The zero-skew charge is taken at the default codes and added at every comparison. The window
detector's levels are fixed at 0.45 V and VDD - 0.5 V, because vwin is not yet among the fitted cells.
The gm_prop mirror's pole (near 30 MHz) is left out of the loop. Below 0.4 V the ring's curve is held at
its lower end.

The bench prints the linear loop at 800 MHz, N = 20 and codes 3 and 3 (the loop gain of the
architecture's "Loop design" section, with e^(-s T/2) for the detector's sampling), the code pair whose
bandwidth is nearest the geometric middle of 1 to 3 MHz with at least 55° of margin, cold starts at every
ratio from 10 to 20, calibration against a target 15% above band 0's top and one 15% below the slowest
band's bottom (the reference frequency is moved to put N fref there), and the reference stopped at twelve
points of a period in lock at N = 10, 15 and 20. The flag's latency depends on where the stop falls
against divtap and divclk, so the points are spread evenly. A loss-of-reference case whose loop is not in
lock 2 µs after its lock flag leaves lor_ref_periods and lor_band_moves unprinted, so their rows read
"not measured".

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| bw_mhz | 1.835 | 2.532 | 1.690 |
| pm_deg | 65.8 | 65.6 | 63.4 |
| K_vI, K_vP at 800 MHz (GHz/V) | 0.244, 0.778 | 0.213, 0.790 | 0.263, 0.859 |
| centring codes (integral, proportional) | 2, 3 | 1, 2 | 3, 3 |
| lock_us (worst of N = 10..20) | 14.78 | 14.94 | 60 (N = 10 and 11 never lock) |
| calfail_flag | 1 | 1 | 1 |
| lor_ref_periods | 2.73 | 2.73 | not measured |
| lor_band_moves | 0 | 0 | not measured |
| zero-skew charge, integral and proportional pump (fC) | 0.46, 1.39 | 0.90, 1.31 | 0.04, 0.66 |
| phase error 2 µs after the lock flag, mean at N = 20 (ps) | -20.6 | -87.6 | -2.2 |
| fit time (min) | 6.9 | not kept (5.9 in an earlier run of the same decks) | 8.2 |

Every figure comes from `signoff sim signoff/mallard.toml model --corner CORNER` at commit 2164ec3 with
the logic at 3ca8e21 (model, fitted on the schematic cells of that commit), run one at a time on a machine
shared with other benches (load average 7 to 11). That bench stopped the reference at four points of a
period at N = 10 and 20 only. The twelve-point set at N = 10, 15 and 20 reads 2.46 periods on the same tt
parameters (nominal()), against 2.73 from the four points.

At ss_hot the default codes give 2.53 MHz, inside the row but in its upper part. Codes 1 and 2 would
centre it at 1.70 MHz. The lock flag comes there while the phase error is still settling. In a
development run of the model on an earlier ss_hot fit, the error at N = 20 read -194 ps 0.65 µs after the
flag and reached its offset about 4 µs later. The integral pump's zero-skew charge at ss_hot (0.90 fC at
code 3) sets a static offset of -q0 / I_I = -41 ps, just over the architecture's 40 ps target.

At ff_cold, ratios 10 and 11 end in CAL_FAIL. Band 15, the slowest, runs at 484 MHz at the preset vint
and 411 MHz at the lower compliance edge, so 400 MHz is out of reach and 440 MHz lies 9% from the preset,
beyond the search's threshold of 4 counts in 64. This is the lowest band's shortfall in the cells of this
commit (its bottom must reach 360 MHz). cold_lock misses there (60 µs is the bench's time-out), and both
lor rows are unmeasured because N = 10 never locks.

- **A dc sweep of the pump deck took 12 s** (gmin stepping at every point), 8 minutes for the deck. Fix:
  operating points stepped by `alter`, 0.16 s each.
- **`alter vup dc = {vdd}` stopped the pump deck** ("no such vector vdd"): a control block has no access
  to parameters. Fix: the supply is written into the deck as a number.
- **No whole period in a ring window** at band 15 and vint 0.4 V (320 MHz, a 6 ns window holds one or two
  rising edges). Fix: whole periods between rising edges and between falling edges are pooled. At ss_hot
  the slow bands reach 270 MHz and a 5 ns window still held none at times, so bands 8 to 15 are measured
  over 8 ns.
- **Ring points moved by 0.5% with the order of the steps**, and K_vI at 800 MHz by 15% with them. A vint
  step settles to 0.05% in 3 ns, but a vprop step settles through the gm_prop mirror (about 0.1% still
  missing after 20 ns). Fix: vprop steps once a band with 25 ns left out, and every other step moves
  vint only. K_vP at 800 MHz rose from 0.67 to 0.78 GHz/V.
- **Divided edges late by up to a stretch** (unit test against the closed-form phase): a divided edge
  found inside a stretch was queued after the stretch had run to its end. Fix: a stretch ends at every
  ring milestone.
- **late already set at the smallest skew** of the first detector deck (1.0 ns; the window is 1.39 ns of
  pulse including the 0.19 ns reset). Fix: skews from 0.3 ns.
- **The detector deck ran its pumps at code 0.** The code pins were written as `{vdd}` in an instance
  line, where ngspice takes them as nodes of that name, left floating (pulled low by rshunt). The
  zero-skew charge read -0.15 and -0.01 fC at tt instead of 0.46 and 1.39 fC at codes 3 and 3. Fix: the
  deck's instances are written from the cells' port names with plain nets.
- **The ring fit refused the reworked ring, bias and transconductors** (tt): band 0 read 631.3 MHz at
  vint 0.4 V and 630.1 MHz at 0.64 V, because gm_int is off at the bottom of the range. Fix: a flat
  stretch is accepted (a fall of over 1% is not), and the vint for a target is looked for on the rising
  part.
- **The bench stopped at ff_cold** when the loss-of-reference case at N = 10 found no lock, and no row
  got a figure. Fix: such a case is logged as not run and leaves only the two lor rows unmeasured.
- **The detector deck's last comparison was refused** as "past the record's end" by a float comparison
  at the exact stop time. Fix: late is read 1 ns before the next comparison, and only that is checked.
