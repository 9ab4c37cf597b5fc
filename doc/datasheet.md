# mallard-clock datasheet

mallard-clock is an integer-N charge-pump PLL that clocks the sampling switch of a pipelined ADC on a
SKY130 1.8 V chip. From a 40 MHz reference it makes 400 to 800 MHz in 40 MHz steps (N = 10 to 20). The
loop has two control paths: an integral pump onto a MIM capacitor and a proportional pump into a
res_high_po resistor shunted by a small MIM capacitor, each with its own transconductor into the control
current of a three-stage pseudo-differential current-starved ring. A 4-bit switched-capacitor bank sets
the ring's band, and a 2-bit current range (slow, nominal, fast) scales its fixed control current. A small logic block brings the loop up, searches the band, watches lock, the control
voltage and the reference, and holds the host's registers. A C driver brings the IP up over the
register bus.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.71 | 1.8 | 1.89 | V |
| junction temperature | -40 | 27 | 125 | °C |
| reference frequency | | 40 | | MHz |
| reference duty cycle | 37.5 | 50 | 62.5 | % |
| reference edges (as simulated) | | 0.2 ns through 200 Ohm | | |
| divide ratio N | 10 | | 20 | |
| output frequency (N x 40 MHz) | 400 | | 800 | MHz |
| output load (as simulated) | | ADC sampling switch, nfet W 40 µm L 0.15 µm, 1 pF held at 0.9 V through 50 Ohm, 50 fF of wire | | |

The reference must have a duty cycle of 37.5 to 62.5% because the loss-of-reference detector watches
both of its edges.

## Pins

| pin | direction | meaning |
|---|---|---|
| refin | in | 40 MHz reference, CMOS levels |
| clkout | out | output clock into the ADC's sampling switch |
| vdd, vss | supply | 1.8 V supply and ground |
| rst_n | in | power-on reset of the logic, active low, asynchronous |
| pclk | in | register bus clock |
| psel, penable, pwrite, paddr[3:0], pwdata[7:0] | in | register bus, two-cycle APB-style transfers |
| prdata[7:0], pready, pslverr | out | read data, always ready, error response |
| irq | out | STATUS.locked rising or a sticky flag set, held until cleared |

The analog core (`pll_core`) and the logic (`mallard_logic`) are joined inside the IP by these nets.

| net | from | to | meaning |
|---|---|---|---|
| divclk | divider | logic | divided clock, N output cycles a period |
| divtap | divider | logic | divider cell 3 output, clocks the loss-of-reference detector |
| late | detector | logic | a detector pulse outlasted its window, a level for each comparison |
| vlo, vhi | window detector | logic | vint below the lower or above the upper window trip |
| en_bias, en_pump, preset, vwin_en | logic | core | bias on, detector and pumps on, filter preset, window detector on |
| b3..b0 | logic | ring | band code |
| range1, range0 | logic | bias | ring current range: 0 slow, 1 nominal (reset), 2 fast; the logic never drives 3 (the cell runs it as 2); the osc bench steps every range, and the transistor loop bench holds the nominal one |
| ci2..ci0, cp2..cp0 | logic | pumps | integral and proportional pump codes |
| r4..r0 | logic | divider | divide ratio, moved only on a rising divclk edge |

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

A write to a read-only or unknown address answers pslverr and changes nothing. lol, lor and ratio_err
are sticky until cleared. The pump currents are (code + 1) x 5 µA on the integral path and (code + 1) x
10 µA on the proportional path.

## Start-up

After enable the sequencer runs the bias for 2 µs, presets the filter, searches the band (successive
approximation over the band code, then the nearer of two neighbours over 64 reference cycles), closes
the loop and reports lock after 32 clean reference cycles. A target that no band reaches ends in
CAL_FAIL with the pumps off. The kept band must count within 4 of 64 cycles at vint = vcm, except the
last band towards the target (band 0 of the fast range, band 15 of the slow range), which is kept
within 8 counts and left to the loop to reach, so that a die whose ring runs slow or fast by its
mismatch still calibrates at the ends of the ratio range. A new ratio is taken only at the start of a new search and reaches the
divider only at the end of a divided count. When the reference stops, the pumps go off, the band is
held and STATUS.lor is set. STATUS.locked reads 0 from then until the loop locks again after the
reference returns. The C driver in `sw/` runs this
sequence and bounds every wait (see its README).

## Performance

Every figure names where it comes from. **Schematic** is a transistor bench on the blocks' schematics
with estimated wire loads. **Extracted** means that the drawn ring is simulated from its extracted
layout (capacitance only) with every other block on its schematic. **Model** is the event-driven loop
model with the Verilated logic inside, fitted at each corner to transistor decks that hold the drawn
ring's extraction. Corners: tt (1.8 V, 27 °C), ss_hot (ss, 1.71 V, 125 °C, high R and C) and ff_cold
(ff, 1.89 V, -40 °C, low R and C).

Every figure below comes from one run, `.ci/run` on a clean clone at commit 588810c (21 Dec), unless
another run is named; the loop model's figures (loop dynamics, calibration, jitter) come from the
clean-clone run at f8d6445 (21 Dec), where the logic's search moves the current range. The specification's rows come first. A row marked **missed** is not met, and it
stands in `signoff/pending` with its best figure and the attempts made.

### Frequency and tuning

| row | limit | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|---|
| lowest band's bottom, slow range (MHz), band_low | ≤ 400 | 150.5 | 99.8 | 220.8 | osc bench, extracted |
| highest band's top, fast range (MHz), band_high | ≥ 800 | 1169.9 | 921.3 | 1497.2 | osc bench, extracted |
| smallest overlap of adjacent bands in any range (%), band_overlap | ≥ 3 | 42.1 | 38.3 | 47.4 | osc bench, extracted |
| top of band 0 with its own signed-off configuration (MHz), ring_band_high | ≥ 800 | 1169.9 | 921.3 | 1497.2 | ring configuration, extracted |

The osc bench holds the ring with both transconductors, the bias and the buffer with the ADC load, and
measures every band in each current range at vint = 0.4 V, vcm and VDD - 0.45 V (the pump's compliance)
with vprop at vcm. The logic's search moves the range where an end band misses (model below); the
transistor loop bench holds the nominal range at every corner.

### Loop dynamics and calibration

| row | limit | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|---|
| bandwidth at 800 MHz (MHz), at the kept range and band | 1..3 | 2.29 | 2.13 | 1.85 | model |
| phase margin at 800 MHz (deg), at the kept range and band | ≥ 55 | 65.2 | 67.0 | 60.7 | model |
| range and band kept for 800 MHz | | 1, 0 | 2, 0 | 1, 4 | model |
| cold start to lock, worst of N = 10..20 (µs), cold_lock | ≤ 25 | 12.1 | 19.1 | 16.5 | model |
| the same with the reference at 37.5% and at 62.5% duty (µs), cold_lock_duty | ≤ 25 | 12.1 | 18.8 | 16.7 | model |
| loss-of-reference flags with the reference running, those cold starts and at 50%, cold_lor_duty | 0 | 0 | 0 | 0 | model |
| room from the locked vint to the nearer window trip, worst of N = 10..20 (%), lock_room | ≥ 9 | 20.5 | 13.4 | 22.9 | model |
| calibration failure flagged above and below every band | 1 | 1 | 1 | 1 | model |
| cold start at N = 20 with the ring 4.9% slow, the slowest mismatch sample (µs), cold_lock_slow_ring | ≤ 25 | | 18.9 | | model |
| loss of reference flagged after (reference periods) | ≤ 4 | 3.21 | 3.50 | 3.50 | model |
| the same, worst of the stops in the first 1.2 µs after a range move, lor_range_move_late | ≤ 4 | no move | 3.55 | 2.96 | model |
| the same with the ring 4.9% slow, first 0.3 µs, N = 20, lor_range_move_slow_ring_late | ≤ 4 | | 3.73 | | model |
| band code changes while the reference is lost | 0 | 0 | 0 | 0 | model |
| C bring-up steps that fail | 0 | 0 | 0 | 0 | model |

Every ratio locks at every corner. At ss_hot the cold starts at N = 17..20 move to the fast range and
lock within 19.1 µs, and at ff_cold those at N = 10..12 move to the slow range and lock within 16.7 µs;
every other ratio locks in the nominal range within 12.1 µs, with the reference at 37.5%, 50% or 62.5%
duty and no loss-of-reference flag (a development sweep of 21 duties over that range at every N raised
none either). These cold start, duty, loss-of-reference and ff_cold band and bandwidth figures come from `signoff sim` of the model
at each corner on 23 Dec (model and logic of commit 449d5f3). Device mismatch spreads the ring's
frequency at one setting by 2.7% rms. At ss_hot and N = 20, where band 0 of the fast range is the last
band, a ring 4.9% slow (the slowest of ten mismatch samples, bench `osc_band0`) keeps band 0 with a
count of 58 of 64 and locks after 18.9 µs. From the ten samples' mean and spread, about 0.8% of dice
would run band 0 under the 700 MHz that the search keeps at N = 20 and end in CAL_FAIL there. The model is fitted at each corner to
transistor decks that hold the drawn ring's extraction, in every range: in full in the nominal range and
in a range that the search keeps, and elsewhere where the search counts, and the ring through each of
the search's range moves. The loss of reference is
measured from a lock at N = 10, 15 and 20, and after each of the search's range moves at N = 10, 17
and 20 (at ss_hot and ff_cold) from stops every 12.5 ns through the first 1.2 µs, with the reference at
37.5%, 50% and 62.5% duty, held low and held high, and at ss_hot and N = 20 with the ring 4.9% slow
through the first 0.3 µs. Not met: a reference lost in PRESET at N = 14 or 15, before the search's
first trial, is flagged up to 4.42 periods after the first missing edge (tt, where the ratio's move
from 20 at PRESET entry is still acknowledged; 4.30 at ss_hot, 4.64 with the ring 4.9% slow), and with
the ring 4.9% slow at ss_hot and N = 20 a reference lost just before the first trial's move from band
8 is flagged after 4.03 (development sweep, `signoff/pending` lor_start_n14_n15): the ring starts on
band 8, and divtap there runs slower than the detector needs.

### Noise and spurs

| row | limit | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|---|
| integrated random jitter, 10 kHz..20 MHz at 800 MHz (ps rms), jitter | ≤ 12 | 39.7, **missed** | | | model estimate |
| the same, stretch row | ≤ 9 | 39.7, missed | | | model estimate |
| reference spur, larger sideband (dBc) | ≤ -35 at ss_hot | -67.9 | -70.7 | -65.2 | transistor run, extracted, run at bd4a248 |

The jitter is an estimate from `.noise` and the ring's impulse sensitivity, with the reference assumed
noiseless, because ngspice has no periodic noise analysis. It is taken where the search keeps 800 MHz at
tt (nominal range, band 0). The phase noise is -80.7 dBc/Hz at 1 MHz in the loop (-79.4 dBc/Hz for
the free-running ring). The ring's flicker gives 31.9 ps of the total, the bias 20.5 ps, gm_int 9.6 ps
and gm_prop 6.5 ps (`doc/plots/phase_noise.png`, drawn from the run at 588810c, band 1). Five design attempts,
recorded in the design notes, reached 16.1 ps on the ring's schematic, and none was adopted.

### Closed loop on transistors

The loop runs at N = 20 as two runs, at the current range and band nearest 800 MHz at vcm by the logic's
band rule at each corner (range 1 band 0 at tt, range 2 band 0 at ss_hot, range 1 band 5 at ff_cold; the
model's search at ff_cold keeps band 4 since 23 Dec, with a 64-cycle count of 65). A settling run with the
ring and divider behavioural (fitted at the corner) around the transistor bias, detector, pumps, filter,
window detector and transconductors comes first. The whole transistor loop then runs 40 reference cycles,
started in lock from every node of a short transistor pre-run. No deck uses device bypass. The transistor
run is settled from its start, so its last 20 cycles give the spread, drift, spur and power and its last
10 the lock error. Figures from the clean-clone CI run at bd4a248 (22 Dec), drawn ring extracted.

| row | limit | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|---|
| largest phase error over the last 10 of 40 cycles in lock (ps), lock_typical and lock_corners | ≤ 100 | 12.28 | 7.68 | 12.97 | transistor run, extracted |
| spread of the last 20 cycles about their mean (ps rms), loop_settled_spread | ≤ 10 | 0.92 | 1.06 | 1.82 | transistor run, extracted |
| vint drift over the last 20 cycles (µV a cycle), loop_vint_drift | ±20 | -1.79 | -0.90 | -1.73 | transistor run, extracted |
| mean phase error over the last 10 cycles (ps), loop_static_offset | ±40 | 11.75 | 7.49 | 10.39 | transistor run, extracted |
| supply power in lock at 800 MHz (mW) | ≤ 20 at tt | 2.77 | 2.60 | 3.30 | transistor run, extracted |
| model against transistors on a phase step (%), model_phase_step | ≤ 20 | **missed** (not run in CI) | | | loop steps, outside CI |
| model against transistors on a frequency step (%), model_freq_step | ≤ 20 | **missed** (not run in CI) | | | loop steps, outside CI |

The step comparison runs only outside CI (`make loop-steps`). Its three recorded attempts at tt gave
32.6% and 24.0% on earlier cells, no figure once, and 11.1% and 25.0% from the transistor run's in-lock
start, the last two invalid because the error strayed 39.2 ps before the step.

### Divider, matching and buffer

| row | limit | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|---|
| divided periods not 15 or 16 cycles through 15 to 16 and back | 0 | 0 | 0 | 0 | divider bench with the logic, schematic |
| shortest divided-clock high pulse (% of the period) | ≥ 40 | 73.5 | 73.6 | 73.5 | divider bench with the logic, schematic |
| pump up/down mismatch at mid-compliance, 10 samples (%) | ≤ 5 | 0.35..2.28 | | | pumps bench, schematic |
| untrimmed output duty cycle at 800 MHz, 10 samples (%), stretch | 48..52 | 48.96..50.40 | | | buffer bench, extracted |

### Logic

| row | limit | figure | source |
|---|---|---|---|
| failed checks of the logic bench around the model (175 cases) | 0 | 0 | `signoff sim` of the logic bench, 23 Dec, logic of commit 6652e04 |
| outputs unknown after reset | 0 | 0 | Icarus reset test |
| routing violations | 0 | 0 | stock OpenROAD flow, sky130hd |
| worst setup slack, slow and fast Liberty, 5% derate (ns) | ≥ 0 | 0.291 | routed and extracted logic, `signoff sim` of the flow, logic of commit 6652e04 |
| worst hold slack, slow and fast Liberty, 5% derate (ns) | ≥ 0 | 0.094 | routed and extracted logic, `signoff sim` of the flow, logic of commit 6652e04 |

### The project's own rows

These rows hold margins that the plan asks for beyond the specification's rows.

| row | limit | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|---|
| band 0's top in the fast range (MHz), osc_band0_top | ≥ 1000 | 1169.9 | 921.3, **missed** | 1497.2 | osc bench, extracted |
| lowest band's bottom in the slow range (MHz), osc_bottom | ≤ 360 | 150.5 | 99.8 | 220.8 | osc bench, extracted |
| band 0 at vint = vcm, highest over the ranges (MHz), osc_band0_vcm | ≥ 750 | 941.8 | 755.4 | 1178.6 | osc bench, extracted |
| band 0 of the fast range at vcm over 10 mismatch samples (MHz), osc_band0_vcm_mismatch | ≥ 700 | | 718.1..773.5 | | osc_band0 bench, extracted, clean-clone run at 113f885 |
| band 15 at vint = vcm, lowest over the ranges (MHz), osc_band15_vcm | ≤ 425 | 260.4 | 180.2 | 377.7 | osc bench, extracted |
| largest step between adjacent bands in any range (%) | ≤ 11 | 9.8 | 10.2 | 10.2 | osc bench, extracted |
| smallest tuning half-range in any range (%) | ≥ 17 | 21.4 | 20.6 | 22.8 | osc bench, extracted |
| the same at -40 °C (%), osc_halfrange_cold | ≥ 17 | 19.95 | 16.11, **missed** | | osc bench, extracted |
| drift over temperature against 27 °C, worst (%) | ±4 | -3.36 | -2.93 | -3.99 | osc bench, extracted |
| drift from 1.71 or 1.89 V against 1.8 V, worst at the corner's temperature (%) | ±3 | -2.24 | +1.69 | -2.85 | osc bench, extracted |
| the same at -40 °C (%), osc_drift_vdd_cold | ±3 | -3.23, **missed** | -3.58, **missed** | | osc bench, extracted |
| impulse sensitivity from 6 fC kicks against 3 fC kicks, largest difference over its rms (%), isf_linearity | ≤ 5 | 56.80, **missed** | | | model bench, tt, run at bd4a248 |
| ring frequency 0.25 µs after a band switch against 2 µs after (%), osc_band_switch | ±0.1 | +0.0025 | -0.0125 | -0.0152 | osc_switch bench, extracted |
| detector static offset at vint 0.45 / 0.9 / VDD - 0.5 V (ps) | ±40 | -11.2 / 8.8 / 22.2 | -22.2 / 4.0 / 29.6 | -7.6 / 14.4 / 28.3 | pfd bench, schematic |
| detector reset pulse (ps) | 150..300 | 201 | 258 | 158 | pfd bench, schematic |
| dead zone ±100 ps: monotonic, slope error (%) | 1, ≤ 20 | 1, 4.4 | 1, 7.1 | 1, 7.6 | pfd bench, schematic |
| vint window trips: vlo, and vhi below VDD (V) | 0.42..0.55, 0.47..0.60 | 0.485, 0.514 | 0.461, 0.490 | 0.509, 0.536 | vwin bench, schematic |
| the same over 10 mismatch samples at 1.71 / 1.89 V (V) | 0.42..0.55, 0.47..0.60 | 0.440..0.473, 0.484..0.508 / 0.489..0.521, 0.534..0.558 | | | vwin bench, schematic |

Every oscillator row is the worst over the three current ranges. The drift over temperature is taken at
bands 0 and 15 with vint and vprop at vcm, at -40 °C and 125 °C against the same point at 27 °C; tt's
entry is the worse of its two ends, ss_hot's is its -40 °C point and ff_cold's its 125 °C point.

## Plots

| plot | what it shows |
|---|---|
| `plots/tuning_curves.png` | every band's frequency against vint at each corner (extracted ring) |
| `plots/lock_transient.png` | phase error, vint and vprop - vcm in the settling run and the transistor run at each corner |
| `plots/phase_noise.png` | phase noise by source at tt after the loop (model estimate) |
| `plots/ring_layout.png` | the drawn ring with its band bank |

`make plots` redraws the first three from a finished `make check`, and each names its run in its
caption. `make layout-png` redraws the layout.
