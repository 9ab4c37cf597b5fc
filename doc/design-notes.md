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

- **CI ran 57 minutes against its 45** once every ring bench simulated the drawn ring's extraction (clean-clone
  run at 3fdb687). Cause: the transistor loop's settling run (38 to 52 minutes a corner), the model's 144
  ring transients, four osc runs that existed only for the supply drift, the whole osc bench run again for
  the ring's own configuration, and a divider run longer than its eight ratio changes need. Fix: the loop
  bench as the specification's two runs (below, "Loop bench as two runs"), the supply drift inside each
  osc run, a light deck for ring_band_high (`bench/osc_top.sp`: band 0's low end and top as the osc bench
  runs them, and band 1's top to confirm the order), divider requests at 100 MHz, and K_vP measured in full
  on four bands only. The clean-clone run at 3d6ec59 took 32 minutes.
- **Two sizing reasons did not hold against the tables.** When the tables were extended to every length
  and device type the cells use (nfet_01v8 and pfet_01v8 at L = 2 and 4 µm, pfet_01v8_lvt, a few odd
  lengths) and the cells' comments were rewritten from them at the tt operating point, two reasons failed.
  The detector's window inverter (P 2 µm over N 0.5 µm) trips near 0.88 V, not 0.75 V, and gm_prop's
  pair at L = 1 µm has about the gm·ro it would have at L = 0.5 µm at its 0.31 µA/µm (84 against 83, tables
  at Vds 0.9 V). Neither moves a figure: the late window is measured by the pfd bench at every corner, and
  gm_prop's gain is fitted by the model. Fix: the comments now give the tables' values.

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
  the plan's 15% target (DR-11). Fix: gm_int spans about 94 µA with no offset (see "Bias and
  transconductors"): the smallest half-range of any band is 27.6% at ss_hot, 28.2% at tt and 29.4% at ff_cold, and 22.4% at ss and -40 °C (osc bench, schematic, "Oscillator figures").
- **Frequency drift +19% from -40 to 125 °C** at a fixed band (tt band 2, vint = vprop = vcm). Cause: at a
  constant 133 µA the ring alone runs 11.4% faster at 125 °C than at -40 °C, and ictl itself rose 8.7%: the
  offsets in gm_prop (25 µA) and gm_int (8 µA) and part of imin were PTAT copies of the beta multiplier
  (development deck, tt). Fix: no PTAT current in ictl. imin is threshold-referenced (Vgs/R) and the offsets
  are gone, so ictl falls about 12% from -40 to 125 °C and the ring holds its frequency: within -2.8..+0.5% of the same point at 27 °C at every corner and both
  temperature ends, and -3.4..+3.1% from -40 to 125 °C (osc bench, "Oscillator figures").
- **Low-threshold headers drift more.** To lift ictl we tried pfet_01v8_lvt headers (L 0.35 µm) and shorter
  pfet_01v8 headers (L 0.2 and 0.15 µm). At a constant 133 µA the ring then ran 23%, 25% and 80% faster at
  125 °C than at -40 °C, against 11.4% with L 0.3 µm (development deck, tt). The headers stay at L 0.3 µm, and
  the sinks get their headroom from mirrors instead (see "Bias and transconductors").
- **Band step 13.9% at ss_hot** once gm_int spanned more (osc bench, schematic, 4..6 fF of wiring). Cause: at
  the high capacitance corner the MIM unit is about 30% larger (11.5% on the area term, 17% from the edge term
  of a 1 µm square), while the device load of the node is not. Fix: the wiring of the layout plan (9..11 fF)
  and a 0.93 µm unit: 10.3% at ss_hot, 10.4% at ss and -40 °C, 8.0% at tt, 7.2% at ff_cold.
  A 0.96 µm unit gave 11.01% at ss and -40 °C, and a 0.94 µm unit 11.03% with ff devices against high
  resistance and capacitance (crossing run with that bank). That unit was since replaced (below).
- **Band ends short of the plan's room.** Band 0 topped out at 885 MHz at ss_hot (plan 1.0 GHz with the
  layout plan's wiring) and the lowest band bottomed out at 387 MHz at ff_cold (plan 360 MHz, specification
  400 MHz). Cause: the same band and control run 1.6 times (band 0) to 2.0 times (band 15) faster at ff_cold
  than at ss_hot. res_high_po moves ±14% and the MIM units -25..+31%, on top of the devices, and the control
  current now falls with temperature as the drift fix needs. A binary bank spans about 1 + 15 times its
  largest step, and the step limit at ss_hot caps it. Attempts (band 0 top at ss_hot, lowest band bottom at
  ff_cold): layout-plan wiring with imin 4 Vgs/R and gm_int at 3 µm / 5.9 kΩ, 894 / 419 MHz (development deck of
  six band points); imin 15% lower and gm_int at 4 µm / 4.8 kΩ, 910 / 368 MHz, but an 11.6% step at ss_hot (same
  deck); 0.96 µm unit and L 2 µm mirrors, 891 / 374 MHz (osc bench); 0.94 µm unit, 885 / 382 MHz (osc bench);
  0.93 µm unit, 885 / 387 MHz (osc bench). The bank that followed (below) reaches 922 / 388 MHz (osc
  bench). With that bank, the bias was tried four ways (development deck): imin 8% lower (RQ 79 µm) with
  gm_int's Rdeg 13% lower (14 to 12.2 µm), 937 / 364 MHz, but the slope of band 1 at tt from 628 to 700 MHz/V;
  Rdeg 29% lower (10 µm), 997 MHz at ss_hot, with about 40% more integral gain (not measured); imin 10% lower
  (RQ 81 µm), 902 / 357 MHz; Rdeg alone at 12.2 µm (present bank and bias), 951 MHz at ss_hot with the slope of
  band 1 at tt from 628 to 684 MHz/V. None is kept: the first, second and fourth raise K_vI by 9 to 40% over what the loop
  filter is designed on, and the third gives up band 0 room that the drawn ring needs (ring_band_high). Not met: both rows stand
  in the pending list.
- **The off band switches loaded band 0 by 10%.** With the bank taken out, band 0 at ss_hot rose from 885 to
  974 MHz (development deck). Cause: an off switch's drain junction sits in series with its MIM, and the
  b2 and b3 switches were 0.84 and 1.68 µm wide. Fix: all 24 switches at the minimum lvt device (0.42 / 0.15 µm):
  928 MHz. Its 3.7 kΩ at ss_hot with the b3 square (22 fF) makes 80 ps, so band 15 runs 0.7% faster and the
  top of band 8 at ss_hot moves up to within 2% of band 7's (still monotonic).
- **Bank unit under the kit's minimum MIM width.** The 0.93 µm unit broke capm.1 (1 µm), and a 1 µm square
  (3.46 fF at high capacitance) would give a band 0 to 1 step near 12% at ss_hot (scaled from the
  0.88 µm square's step). Fix: b0 is two 1.325 µm squares in series (2.2 fF nominal, top plate of the first on the ring node, middle node floating at DC).
  The pair moves +26 / -22% with the capacitance corner against +33 / -27% for a single 0.88 µm square.
- **Bank range at ff against steps at ss.** Small squares move more with the corner than large ones (the
  edge term), so at ss the steps of b0 and b1 are the largest and at ff those of b2 and b3 (the 3 to 4 and
  7 to 8 transitions). Super-binary squares (0.90, 1.39, 2.11, 3.05 µm) brought band 15 at ff_cold to 369 MHz
  but with steps of 10.9% at ss_hot and 11.2% at ff_cold (development deck). Fix: b1..b3 at 1.32, 1.97 and
  2.90 µm (1 : 2.0 : 4.1 : 8.6 with b0 at nominal), largest step 9.3% at ss_hot, 9.6% at ss and -40 °C,
  9.9% at ff_cold and 9.9% with ff devices against high resistance and capacitance (development deck).
- **MOS caps in the bank.** The kit's MOS capacitors do not follow the capacitance corner, so a bank of them
  could be sized for the step limit at every corner and reach lower at ff_cold. Tried in the development
  deck: nfet_01v8 gate caps (1 x 0.5 µm unit, binary multiples, both diffusions on the switch) took band 0 at tt
  from 1126 to 632 MHz, since the off gate keeps its depletion charge to the body. The lvt varactor
  (cap_var_lvt, 1 x 0.18 µm unit, n-well on the switch) gave steps of 6.2% at ss_hot and 9.3% at ff_cold, band
  15 down to 311 MHz at ff_cold, and band 0 at 889 MHz at ss_hot. Not used: its model keeps its charge on an
  internal node that `rshunt = 1e9` loads (every band then ran at band 0's frequency, with no error; it works
  at 1e12), it loads band 0 4% more than the MIM bank, and each bit needs its own n-well island, whose junction
  to the substrate is neither in the model nor in the extraction.
- **cold_lock depends on the bands at the preset vint.** The search runs at vint = vcm and keeps a band only
  within 4 counts of 64 (about 6%). At ss_hot band 0 runs at 708 MHz at vcm (N = 19 at 760 MHz is 4.4 counts
  away, N = 20 is 13% off), and at ff_cold band 15 runs at 531 MHz at vcm (N = 12 at 480 MHz is 11% off), so
  the band ends alone do not settle cold_lock. Closing both corners needs about 1.78 : 1 between those two
  figures against 1.33 : 1 now (development deck, present cells). With the first bank tried and
  imin's mirrors at L 2 µm band 0 ran at 715 MHz there (3.8 counts at N = 19): the L 4 µm mirrors lower imin
  by about 1%.
- **Start-up from the symmetric operating point depends on numerical noise.** Fix: benches hold
  `v(p1) = 0, v(n1) = vdd` for the operating point only.

## Ring layout plan

The ring is planned as one row of three stage cells, stage 1 to 3 from left to right. The bias branch of
the ring (md, mpr, mnd) sits at the left end beside stage 1, and outbuf at the right end beside stage 3.
Each stage cell is about 15 µm wide and 26 µm tall:

| part | placement | size (µm) |
|---|---|---|
| header mh, 30 fingers of 4/0.3 µm | top of the cell in the n-well, two rows of 15 fingers on shared diffusion | 13 x 10 |
| main and latch inverters (L 0.15 µm) | middle, P above N, the p and n halves mirrored about the cell's centre line | 8 x 7 |
| footer mf, 3 fingers of 4/0.3 µm | bottom | 4 x 5 |
| band switches, 8 lvt devices | bottom beside the footer, on one vss strap | 6 x 3 |
| band MIMs, 4 a node (16 µm² of capm a node) | met3 and capm over the inverters and switches | 2 x (5 x 5) |

Stage k drives its pair (pk, nk) on met2, side by side, from its drains to the gates of the next stage one
cell pitch away (15 µm). A via stack takes each node up to the top plates of its four MIMs (about 5 µm of
met3 and met4), and li1 and met1 straps join drains and gates inside the cell (about 8 µm). The pair p3, n3
also runs back over stages 2 and 3 to stage 1 on met3 (30 µm) and on to outbuf (8 µm). ictl runs on met2
along the three headers (about 50 µm).

The kit's Magic extraction rules give about 0.13 fF/µm for a minimum met2 line beside its partner net
(17.5 aF/µm² of area, 37.8 aF/µm of fringe on each edge, 50 aF/µm to the partner at 0.3 µm), about
0.12 fF/µm on met3 and about 0.09 fF/µm for li1 and met1 straps.

| node | lines | from the lines (fF) | in ring.spice (fF) |
|---|---|---|---|
| p1, n1, p2, n2 | 15 µm met2, 5 µm met3/met4, 8 µm li1/met1 | 3.3 | 9 |
| p3, n3 | 38 µm met3, 5 µm met4, 8 µm li1/met1 | 5.9 | 11 |
| ictl | 50 µm met2, header gate straps | 7 | 12 |

The lines alone give 3 to 6 fF a ring node. A compact hand-drawn SKY130 ring extracted at about 10 fF a node
(notes on the kit, "Ring oscillators on SKY130"), so the schematic carries 9 fF a node and 11 fF on the
pair that also reaches outbuf. The difference stands for the via stacks, the MIM top-plate fringe and the
crossings with the rails and ictl, which the line estimate leaves out. The drawn ring will replace these
capacitors with its extraction.

The drawing (next section) departs from this plan. The headers are two rows of 15 fingers, so a stage is
10.4 µm wide instead of 15 µm. The MIMs sit in two columns under each stage, beside their own switches,
and not over the inverters. p3 and n3 run back to stage 1 on met4 over the P row, and outbuf is not part
of the cell.

## Ring layout

The ring with its band bank is drawn by `layout/ring.py` on gdstk, and `make layout` writes
`build/layout/ring.gds`. The script draws this one cell from a few plain functions (a finger row, a gate
bus, a via stack, a tap rail) and places every shape by hand. `make layout-png` redraws the picture below
from that GDS with the klayout module.

![Ring layout](plots/ring_layout.png)

### Floorplan as drawn

The cell is 42.0 µm wide and 40.2 µm tall (ring.area_um2 = 1701 µm²). The bias column (md, mpr, mnd) is
on the left, and stages 1 to 3 follow at a pitch of 10.4 µm. The rows, from the bottom:

| row | contents | height (µm) |
|---|---|---:|
| substrate rail | ptap with li and met1 (vss) | 0.4 |
| band bank | two MIM columns a stage (p node left, n node right), each switched MIM with its lvt switch beside it and a vss strap between the columns; bit lines b0 to b3 on met2, each under its own switches | 17.0 |
| vss rail | ptap with li and met1 | 0.4 |
| N row | N inverters, footers (3 fingers of 4/0.3 µm), mnd; the tn bus below on met1 | 4.9 |
| gap | poly contacts of the inverter gates; met2 tracks nb, n (local), n, p | 3.1 |
| P row | P inverters, mpr; the tp bus above on met1 (ictl in the bias column) | 4.9 |
| headers | two rows of 15 fingers of 4/0.3 µm (md in the bias column) around the shared ictl line | 9.1 |
| vdd rail | ntap with li and met1 | 0.4 |

In each stage the four inverter columns (main to p, latch to p, main to n, latch to n) are one P device
over one N device on a single poly line. Their drains meet on a short met1 bridge across the gap, and
their sources and drains are li over the diffusion with met1 only at the ends. The output p leaves on
the top track and n two pitches lower, so that the two phases stay 1.1 µm apart, and both run to the
gates of the next stage. Each node climbs a via stack to met4 above its MIM column, and the met4 line
runs down over the top plates of b3, b2, b1 and the upper b0 square. p3 and n3 return to stage 1 on met4
over the P row, 3.4 µm apart.
A column holds, from the bottom, b0's two 1.325 µm squares in series, then b1, b2 and b3 (1.32, 1.97 and
2.90 µm). The lower b0 square is switched; the upper one sits on the node, and a met3 tab under it takes
its bottom plate up to met4 and down onto the lower square's top plate. A switch drain reaches its MIM's
bottom plate through a small met3 tab beside the capm, because via2 may not sit under the capm.

The extraction is capacitance only (notes on the kit). The li under the inverter sources and drains
(up to about 300 Ω along a 4 µm device) is therefore not in the simulated netlist.

### Wiring capacitance

`signoff run signoff/ring.toml --only drc,lvs,pex` gives CELL.wiring_fF = 314 fF for the whole cell.
The ring nodes, summed over every capacitor on the node in the extracted netlist:

| node | wiring (fF) | to vss, vdd | to the other phase | to the other ring nodes | to tp, tn | to its bank's bottom plates | in ring.spice before (fF) |
|---|---:|---:|---:|---:|---:|---:|---:|
| p1, p2 | 7.3, 7.2 | 2.6, 2.2 | 1.4 | 0.9, 1.2 | 0.9 | 1.1 | 9 |
| n1, n2 | 7.6, 7.6 | 2.0, 2.0 | 1.4 | 1.4 | 0.8 | 1.1 | 9 |
| p3 | 9.1 | 3.0 | 2.0 | 1.4 | 0.9 | 1.1 | 11 |
| n3 | 11.0 | 4.4 | 2.0 | 1.1 | 0.9 | 1.1 | 11 |
| ictl | 71.5 | 56.5 | | 0.4 | 4.6 to each tp | | 12 |

The rest of a ring node's wiring goes to nb (0.2 to 0.7 fF) and the bit lines. tp carries 31 fF, mostly
to vdd, and tn 4.9 fF. A switched bottom plate carries 0.8 fF (b0) to 1.8 fF (b3), and b0's floating
middle node 0.9 fF.

### Frequencies, extracted against schematic

Osc bench at each corner. Extracted: `signoff sim signoff/mallard.toml osc --corner tt` and `--corner
ff_cold`, which simulate the ring's extraction now that the configuration carries its layout key, and
`signoff sim signoff/ring.toml osc --corner ss_hot`. Schematic: the same bench on signoff/ring.toml with
`layout = ""` and the ring.spice of the band bank's branch, which has the same bank and still the layout
plan's Cw_ capacitors. Every other cell is as on main (the bias cell without the band branch's later
change to imin's mirror).

| run | fmin (MHz) | fmax (MHz) | overlap (%) | half-range (%) | step (%) |
|---|---:|---:|---:|---:|---:|
| tt, extracted | 283.8 | 1083.8 | 63.2 | 28.0 | 9.5 |
| tt, schematic | 280.4 | 1173.5 | 64.0 | 27.8 | 9.0 |
| ss_hot, extracted | 202.2 | 855.7 | 59.3 | 27.4 | 10.3 |
| ss_hot, schematic | 200.7 | 927.8 | 59.4 | 27.1 | 9.4 |
| ff_cold, extracted | 398.2 | 1391.6 | 67.3 | 29.1 | 10.4 |
| ff_cold, schematic | 393.3 | 1504.6 | 67.8 | 29.0 | 10.1 |

ring_band_high is met on the extraction at every corner: a whole `signoff run signoff/ring.toml` measured
1083.8, 855.7 and 1391.6 MHz at tt, ss_hot and ff_cold against 800, and passed drc, lvs, pex and the layout
fault (the n-column switches drawn without their gate contacts, caught by lvs). The top of band 0 falls
by 7.6% at tt, 7.8% at ss_hot and 7.5% at ff_cold. With every MIM off, each bottom plate
(0.8 to 1.8 fF of its own) sits in series with its MIM, which the schematic did not have, and the two
phases of a stage couple by 1.4 to 2.0 fF. The lowest band, with every MIM on, runs up to 1.3% faster than
the schematic's, because its wiring is lighter than the layout plan's estimate. The same lighter wiring
makes the largest step grow (10.3% against 9.4% at ss_hot, 10.4% against 10.1% at ff_cold), still under
the project's 11%. The extraction was also run at the temperature ends that hold the step and drift
rows (`signoff sim signoff/mallard.toml osc --corner CORNER --at temp=T`, at the corner's own supply):

| run | fmin (MHz) | fmax (MHz) | half-range (%) | step (%) | drift T (%) |
|---|---:|---:|---:|---:|---:|
| tt, -40 °C | 289.7 | 1075.2 | 26.5 | 9.8 | -1.80 |
| tt, 125 °C | 269.0 | 1064.6 | 29.4 | 9.6 | -1.32 |
| ss_hot, -40 °C | 213.6 | 834.2 | 22.5 | 10.4 | -3.62 |
| ff_cold, 125 °C | 372.0 | 1335.5 | 29.7 | 9.9 | -1.82 |

The supply points (1.71 V and 1.89 V) were not run on the extraction.

The bench's first transient (14 ns, for rising edges 3 to 7) holds band 0's bottom at ss_hot (2.05 ns a
cycle) with little room. With the old bank the extracted ring took 2.1 ns there and the bench stopped
with "clkout does not oscillate".

Band by band (MHz, both ends of each band):

| band | tt, extracted | tt, schematic | ss_hot, extracted | ss_hot, schematic | ff_cold, extracted | ff_cold, schematic |
|---:|---|---|---|---|---|---|
| 0 | 607..1084 | 661..1174 | 488..856 | 533..928 | 763..1392 | 828..1505 |
| 1 | 580..1035 | 616..1094 | 459..804 | 487..849 | 738..1348 | 784..1426 |
| 2 | 536..954 | 573..1017 | 416..731 | 445..779 | 691..1261 | 739..1345 |
| 3 | 515..916 | 539..955 | 394..693 | 412..720 | 672..1225 | 704..1279 |
| 4 | 470..840 | 496..884 | 359..638 | 379..672 | 617..1127 | 650..1187 |
| 5 | 454..808 | 470..835 | 343..606 | 354..625 | 600..1096 | 621..1134 |
| 6 | 426..757 | 443..786 | 317..561 | 329..582 | 569..1039 | 593..1080 |
| 7 | 412..732 | 421..746 | 304..536 | 310..546 | 556..1013 | 568..1036 |
| 8 | 377..683 | 386..701 | 283..523 | 290..537 | 504..930 | 516..953 |
| 9 | 365..660 | 368..667 | 271..498 | 274..503 | 492..906 | 497..917 |
| 10 | 344..622 | 351..633 | 253..463 | 258..471 | 468..863 | 476..877 |
| 11 | 335..603 | 335..605 | 244..444 | 245..446 | 459..844 | 460..849 |
| 12 | 314..565 | 316..570 | 229..415 | 231..420 | 432..793 | 435..799 |
| 13 | 305..549 | 304..547 | 221..399 | 220..399 | 422..776 | 421..773 |
| 14 | 291..522 | 291..524 | 209..377 | 209..379 | 406..744 | 405..746 |
| 15 | 284..509 | 280..504 | 202..364 | 201..362 | 398..730 | 393..722 |

### Layout failures

- **MIM unit under the minimum width.** The unit of 0.931 µm failed capm.1 (minimum capm width 1.0 µm) in
  both the KLayout deck and Magic. Fix (band bank, "Ring and output buffer"): b0 became two 1.325 µm
  squares in series, and the drawing took the new bank lines unchanged.
- **Contacts off the grid.** The centres of the 1.325 µm squares fall between 5 nm grid points, so the
  contacts centred on them came out 0.165 µm wide (licon.1, mcon.1, li.1, via3.1). Fix: centres snapped.
- **met3 pads too small.** 0.4 µm met3 pads on the via stacks failed m3.6 (minimum area 0.24 µm²). Fix:
  0.5 µm pads.
- **Gate contacts too close to P diffusion.** The header and mpr gate buses put their licons 0.195 µm from
  the P diffusion, and Magic's rule (licon.9 with psdm.5a) needs 0.235 µm. Fix: both buses moved up.
- **Opens found by LVS.** The footers' gates lost nb when its track moved (no met1 riser), the stage's tp
  bus started right of the first inverter's source, and stage 3's p3 track ended at its via stack, short of
  the latch gate. Each was mended in the script.
- **The first drawing ran at 0.75 of the schematic.** With one header row of 30 fingers (18.6 µm a stage),
  the bit lines under the MIM plates and the wrap lines 0.4 µm apart, the extracted ring took 7.81 ns for
  three cycles at ss_hot, band 0, vint 0.4 V, against 5.83 ns for the schematic with the plan's wiring and
  3.65 ns without it (development deck: the osc bench's ss_hot netlist, 20 ns transient). Removing
  capacitors from the extracted netlist in turn showed the cause: couplings between the ring nodes
  (p3 to n3 alone 8.9 fF), to nb and to tp, and the bottom plates of the off MIMs; the same capacitance to
  ground alone cost far less. Fixes in order, with the same deck: the wrap lines 2.6 µm apart with a vdd
  shield and a vss track between p and n (7.78 ns); two header rows at 10.4 µm a stage, the bank in columns
  with its bit lines clear of the plates (6.65 ns); the inverter drains on li with short met1 bridges
  (6.41 ns); shields removed and the wrap moved over the P row (6.28 ns, 0.93 of the schematic); the
  wrap lines 3.4 µm apart (6.24 ns). All of these used the old bank with its 0.931 µm unit; the drawing
  with the new bank gives 6.06 ns there.

### Bank plates

Until now b0's two MIMs in series left their middle node with no DC path, and every off switch left its
plate to junction leakage; the loop decks' rshunt of 1 GΩ was the only path, and it set the 4 µs droop of
the ring's gain. Every plate now has a path, and no resistor is used. An off switch no longer has its
gate at 0 V: it rests at a replica level vw, set by a diode-connected copy of the switch (lvt, 0.42 /
0.15 µm) fed by a 0.42 / 8 µm pfet with its gate at vss, so the off switch sinks a small fixed current
from its plate and turns on hard if the plate dips below vss. Three levels serve the bits by their
capacitance: vw1 (20 replica fingers, about 70 nA) for b0 and b1, vw2 (11 fingers, 0.13 µA) for b2 and
b0's middle nodes, and vw3 (4 fingers, 0.35 µA) for b3, 12 to 17 nA per fF of plate at tt. Each of b0's
six middle nodes has its own lvt device to vss on vw2. Four inverter pairs drive the switch gates, their
pull-downs on the vw levels, so b3..b0 see only the first inverters. The paths add about 4 µA at tt, and
the drawn ring grew from 1700.8 to 1706.7 µm² with its wiring from 313.7 to 355.8 fF.

The path is a current sink with a clamp, not a resistor, so it is given here as the resistor R_eq that
would dissipate the same power at the plate's measured swing (extracted ring, band 0 at vint 0.4 V, no
rshunt, development decks, bank-paths branch at fe40f8c). The plan asks for R·C of 8..50 ns and at least
20 times the plate's reactance at 400 MHz.

| plate | C (fF) tt / ss_hot / ff_cold | R_eq·C (ns) | ω R_eq C at 400 MHz | swing (V) |
|---|---|---|---|---|
| b0, switch side | 3.7 / 4.4 / 3.2 | 15.0 / 25.6 / 8.8 | 38 / 64 / 22 | -0.12..0.81 |
| b0, middle, b0 off | 7.0 / 8.3 / 5.9 | 16.3 / 28.2 / 9.6 | 41 / 71 / 24 | -0.14..0.98 |
| b0, middle, b0 on | 11.1 / 13.6 / 9.0 | 24.6 / 41.1 / 13.6 | 62 / 103 / 34 | -0.11..0.61 |
| b1 | 5.5 / 6.7 / 4.5 | 21.9 / 39.6 / 12.7 | 55 / 99 / 32 | -0.14..1.19 |
| b2 | 10.5 / 12.5 / 8.8 | 23.9 / 42.7 / 14.3 | 60 / 107 / 36 | -0.15..1.28 |
| b3 | 20.7 / 24.1 / 17.6 | 17.8 / 31.6 / 10.9 | 45 / 79 / 27 | -0.17..1.31 |

Two departures from the plan are kept. The plates swing 0.09 to 0.17 V below vss, not around mid-rail:
there the switch's own channel conducts, well before its drain junction would (about 0.5 V). And at the
top of the swing the path's plain V/I gives R·C above 50 ns at ss_hot for b1, b2 and b3 (about 72 ns for
b3), since the b3 path carries 188, 353 and 589 nA at 0.1, 0.6 and 1.2 V (tt). What the 50 ns was for, the
ring's frequency after a band switch, settles within 0.004% at 0.25 µs (below and "Oscillator figures").
Mismatch between a replica and its switches was not simulated.

- **No resistor path fits.** By estimate (not simulated), 1 MΩ of res_xhigh_po is 175 µm long with about 17
  fF of its own capacitance, so at 400 MHz its input impedance is about 150 kΩ, under 20 times a plate's
  reactance; a long-channel MOS at 1 MΩ needs about 50 µm of gate. Fix: the replica-biased switch, which
  adds no capacitance to the switched plates.
- **b0's step grew** once the middle node had a device: about 0.4 fF more on that node (wiring 0.9 to 1.30
  fF, 0.2 fF of it from the vw2 line under the met3 hop) narrowed b0's own step, so band 1 to 2 reached
  10.87% at ss_hot. Fix: the line moved below the hop (1.23 fF) and the b0 squares from 1.325 to 1.395 µm
  (2.2 to 2.4 fF): 10.32%.
- **A longer device does not weaken the path.** At the same gate level an lvt 0.42 µm device carries 1.7
  times (L 0.2 µm) to 4 times (L 0.35..0.5 µm) the current of L 0.15 µm (reverse short-channel effect).
  Fix: weaker paths come from the replica's finger count.
- **b0's plates too lightly isolated at ff_cold.** At about 20 nA per fF the b0 plates' ratio was 14 to 15
  at ff_cold. Fix: currents cut by about 0.7. The middle node sees 7 fF with b0 off and 11 fF at half the
  swing with b0 on, which confines its current to 1.25..1.9 times vw1's, hence vw2 at 1.6 times vw1.
- **At ff_cold band 1's top rose over band 0's** in the fast range (1494.5 against 1475.8 MHz) with the
  first drawing of the paths, and osc_top stopped with an error. At fe40f8c the order holds by 0.10%; the
  osc bench prints the smallest band step (step_min_pct) so that an inverted pair shows.

rshunt. Every deck now reaches its operating point with rshunt at 1 TΩ or without it. The 1 GΩ of before
served three things: b0's middle nodes, which had no other path (now their own devices); the bias core's
zero-current state together with a nodeset (the nodeset alone holds it, and the loop decks found the running
bias with their first recipe at every corner); and the dynamic nodes of the divider, which float at DC
while the clocks rest. The oscillator assembly, the loop decks and the model's decks keep 1 TΩ, and the
divider bench starts its nine dynamic nodes from .ic at a state the divider can be in and has no rshunt.
At 1 GΩ the plates settled over microseconds in the transient as well, which is where the loop deck's
1.2 MHz/µs creep came from: the unchanged ring with rshunt at 1 TΩ already moves less than 0.04% from 0.25
to 2 µs after a band switch (development decks of both branches, tt and ss_hot), because its plates then
keep their operating-point charge.

## Oscillator figures

Osc bench, schematic with the layout plan's wiring (`signoff sim signoff/mallard.toml osc --corner
tt,ss_hot,ff_cold -j 2`, which runs every `at` point of the project's rows), cells of the band branch with
the bank of "Ring and output buffer" and imin's mirrors at L 4 µm. Drift is against the same point at 27 °C
(temperature) or at 1.8 V with vint held at 0.9 V (supply), worst of bands 0 and 15. The gains are taken at
800 MHz in the band whose centre is nearest 800 MHz.

| run | fmin (MHz) | fmax (MHz) | overlap (%) | half-range (%) | step (%) | drift T (%) | drift V (%) | band, vint (V) | K_vI, K_vP (MHz/V) |
|---|---:|---:|---:|---:|---:|---:|---:|---|---|
| tt | 277 | 1169 | 65.3 | 28.2 | 8.9 | 0 | 0 | 1, 0.87 | 629, 836 |
| tt, -40 °C | 284 | 1174 | 59.9 | 26.7 | 9.3 | -1.10 |  | 1, 0.87 | 633, 813 |
| tt, 125 °C | 260 | 1137 | 72.5 | 29.8 | 8.5 | -2.43 |  | 1, 0.90 | 609, 828 |
| tt, 1.71 V | 273 | 1086 | 55.1 | 25.3 | 9.0 |  | -2.03 | 1, 0.89 | 600, 794 |
| tt, 1.89 V | 281 | 1246 | 74.5 | 30.6 | 9.0 |  | +1.74 | 2, 0.95 | 597, 765 |
| ss_hot (125 °C, 1.71 V) | 197 | 922 | 61.2 | 27.6 | 9.5 | -1.96 | -1.25 | 0, 1.02 | 545, 711 |
| ss_hot, -40 °C | 212 | 924 | 44.1 | 22.4 | 9.6 | -2.81 | -3.27 | 0, 1.02 | 526, 631 |
| ss_hot, 1.89 V | 202 | 1047 | 78.3 | 32.1 | 9.6 | -2.55 | +1.10 | 0, 0.99 | 586, 762 |
| ff_cold (-40 °C, 1.89 V) | 388 | 1498 | 69.2 | 29.4 | 10.0 | +0.51 | +2.06 | 6, 0.95 | 590, 730 |
| ff_cold, 125 °C | 356 | 1413 | 76.1 | 30.3 | 9.6 | -2.84 |  | 4, 0.87 | 578, 807 |
| ff_cold, 1.71 V | 374 | 1295 | 49.8 | 24.0 | 10.2 | -1.46 | -2.48 | 4, 0.88 | 594, 758 |

The ss_hot run at 125 °C and at 1.71 V, and the ff_cold run at -40 °C and at 1.89 V, repeat the corner's
own point and give the same figures. The ss_hot run at -40 °C is also the slow and cold crossing.

Each osc run now steps its own supply through 1.71, 1.8 and 1.89 V at its own temperature, with vint held
at 0.9 V and each point a fresh netlist, so the supply row holds at every corner without a crossing of its
own (osc bench, drawn ring extracted, trim branch runs of 21 Dec: -2.35% at tt, -1.23% at ss_hot, -2.73%
at ff_cold). Against the crossings of the run at 3fdb687, every frequency at 1.71 and 1.89 V agrees within
0.1% and the 1.8 V reference within 0.2% (the old crossings reached 1.8 V by altering the supply of a 1.71
or 1.89 V netlist, and their two references for one point differed by up to 0.15%). The temperature
crossings now print the supply drift too, and rows hold it there (osc_drift_vdd_cold and _hot): -3.23% at
tt and -40 °C and -3.53% at ss and -40 °C, both 1.71 against 1.8 V, missed the ±3%, and 125 °C gave +1.27%
(tt) and +1.57% (ff). The fix tried in "Bias and transconductors" (supply drift at -40 °C) met them in the
osc bench but broke the loop bench, so it was reverted and the row stands in the pending list. From -40 to
125 °C at vint = vcm, band 0 and band 15 move -2.4% and -0.1% at tt, -1.0% and +3.1% with ss devices, and
-3.4% and -2.4% with ff devices.

Against the previous bank (0.93 µm unit, wider switches) the top of band 0 at ss_hot rose from 885 to
922 MHz and the largest step at ss_hot fell from 10.3% to 9.5%, while the bottom at ff_cold stayed at
388 MHz (387 before). K_vI at 800 MHz rose from 597 to 629 MHz/V at tt and from 500 to 545 MHz/V at ss_hot,
and K_vP from 778 to 836 and from 643 to 711 MHz/V, because 800 MHz now falls lower in band 1 at tt
(vint 0.87 V against 0.92 V) and in band 0 at ss_hot (1.02 V against 1.08 V), where the sublinear curve is steeper.

Crossings of the bank, run once outside CI in a development deck (the osc assembly with one transient a
point, both compliance ends of all 16 bands, signoff's model files in a hand-written header, since the
corners of signoff cannot pair passives against the devices): ff devices with high resistance and
capacitance at -40 °C and 1.89 V gave fmin 236 MHz, fmax 1244 MHz and a largest step of 9.9% (10.8% with the
previous bank); ss devices with low resistance and capacitance at 125 °C and 1.71 V gave fmin 334 MHz, fmax
1084 MHz and 8.7%. The supply and temperature drift of those two crossings was not rerun with this bank.
ff devices at 125 °C and 1.71 V (`signoff sim signoff/mallard.toml osc --corner ff_cold --at temp=125 --at
vdd=1.71`) gave fmin 345 MHz, fmax 1259 MHz, half-range 26.8%, step 9.5%, drift -2.54% (temperature) and
-1.18% (supply), every osc row met.

The buffer bench at tt with this bank (band 1, vint 0.89 V, 10 mismatch samples) gave a duty cycle of
49.3..50.9% at 791..851 MHz (`signoff sim signoff/mallard.toml buffer --corner tt -j 2`).

## Bias and transconductors

- **imin 139 µA instead of 70** at start-up: a long weak pull-down carried more than the sense current, so the
  start-up injector stayed on. Fix: no static pull-down; the sense node is reset while en = 0 and held by a
  MIM capacitor; the start-up branch draws nothing once running.
- **Tuning half-range 12.1% at ss** with imin copied from the beta multiplier (PTAT, +25% at 125 °C). Fix:
  imin is 20% PTAT + 80% Vgs/R (68.6 / 70.6 / 71.1 µA at ss / tt / ff), gm_int 44 µA/V. Since replaced by
  an all Vgs/R imin and a wider gm_int (below).
- **vcm Thevenin 5.05 kΩ at ss** (res_high_po temperature coefficient). Fix: 9.0 kΩ legs: 4.45..4.78 kΩ.
- **gm_prop 124 µA/V** instead of 150: the pair's 2/gm was comparable to the degeneration. Fix: wider pair,
  7.8 kΩ: 149..152 µA/V.
- **gm_prop balance moved ±3.7%** with ictl. Fix: cascoded offset sink, longer pair: ±2.2%.
- **gm_prop lost 3° at the crossover** (a mirror pole near 7 MHz). Fix: a smaller mirror: -0.9° at 1.15 MHz.
- **PTAT offsets in ictl** made the ring drift with temperature (see "Ring and output buffer"). Fix: gm_prop
  and gm_int have no offset sink any more, and imin is Vgs(MQ1)/RQ alone (no beta-multiplier part). MQ1 runs
  in deep weak inversion (six fingers of 20/1 µm at 5 µA), so imin falls with temperature faster than a
  Vgs in moderate inversion would. With two fingers the ring still ran 2 to 3% slower at -40 °C than at
  27 °C (development decks).
- **imin starved at ss and -40 °C.** With the follower's drain on ictl, ictl sat at 0.60 V and the follower's
  source at 0.59 V, so imin came out 89 µA instead of about 100 µA and the ring ran 4.7% slow cold (development
  deck). Fix: the Vgs/R loop runs in its own branch into an lvt PMOS diode near 1 V and reaches ictl through a
  1:4 NMOS mirror, which needs about 0.15 V.
- **gm_int in triode at the top of its range.** Its drain was on ictl (0.81 V at tt) and its source reached
  0.69 V at vint = 1.35 V, which is worse at ss and -40 °C. Fix: the drain goes into an lvt PMOS diode and
  the current reaches ictl through a PMOS and an NMOS mirror. Degeneration 4.8 kΩ on a 4/0.5 µm lvt device:
  about 0, 38 and 94 µA at vint = 0.4, 0.9 and 1.35 V (tt), with imin at 86 µA.
- **Supply drift +3.0% at ff_cold** (1.89 against 1.8 V, vint held at 0.9 V). Cause: ictl follows vdd, and the
  mirrors into it (L 1 µm) passed 1.9% more current for 90 mV. Fix: L 2 µm mirrors, 1.3% for 90 mV: +2.5%
  at ff_cold. Still -3.07% at ff and -40 °C from 1.8 to 1.71 V (osc bench, ff_cold at vdd = 1.71), against ±3%. Cause: the
  lvt PMOS mirrors in bias and gm_int copy 1.4% more for 90 mV because their output Vsd follows vdd
  while the diode's does not, and the ring itself runs about 2% faster for 90 mV when cold. A longer
  gm_int input device (8/1 µm) did not move it (operating point, ff, -40 °C). A cascode on those
  mirrors needs headroom that ictl does not have at ss and -40 °C. Fix, in part: imin's lvt PMOS mirror
  (MKA, MKB) and its NMOS mirror into ictl (MK1, MK2) at L 4 µm with the same W/L. Band 15 at ff and -40 °C
  from 1.8 to 1.71 V went from -2.93% to -2.76% with the PMOS pair and to -2.63% with both (development deck,
  vint 0.9 V), and from 1.8 to 1.89 V from +2.23% to +2.13%. The osc bench then gave -2.48% at ff_cold and
  1.71 V, +2.06% at ff_cold's own 1.89 V and -3.27% at ss, -40 °C and 1.71 V (no row holds the last). The same change in gm_int's mirrors added
  nothing to the PMOS pair's share and would put a lower pole in the integral path, so gm_int keeps L 2 µm.
- **The integral gain grew 2.7 times.** K_vI at 800 MHz was 597 (tt), 500 (ss_hot) and 595 (ff_cold) MHz/V
  (osc bench; 629, 545 and 590 MHz/V with the bank of "Ring and output buffer") against the 0.22 GHz/V the loop was first designed on, because gm_int now spans about twice the current and the ring tunes harder at
  the top. The default integral pump code must be chosen on this figure.

- **Supply drift -3.5% at ss and -40 °C** (band 15, 1.71 against 1.8 V, vint held at 0.9 V; -3.2% at tt and
  -40 °C). A development deck (the osc assembly with signoff's models and the extracted ring, ictl split
  into one branch per sink) showed two parts. The drawn ring runs 2.8% slower on band 15 and 1.7% slower
  on band 0 at a fixed control current, because its footer reference is an L 0.3 µm PMOS whose Vsd follows
  vdd. The sinks lost another 1.1% of their current: imin 0.9%, mostly through MK2's drain on ictl, and
  gm_int 1.8% through NB's drain on ictl, PB's Vsd and M1's drain on da. The ring is drawn, so the sinks
  make up for it. Three attempts, in the development deck: self-cascoded NMOS mirrors gave -3.29% at ss
  and -2.80% at tt, with band 0 at ss_hot down to 837 MHz; the same with the input cascodes on the
  supply-following na and da gave -2.25% and -2.34%, but the outputs sat at 0.13 V of Vds, so imin fell
  5.7% and band 0 at ss_hot fell to 772 MHz. The fix: the output cascodes are biased from nodes that don't
  follow the supply (ncas in the bias cell, and an ibias lifted by 26 kΩ in gm_int), so no mirror into
  ictl sees ictl's voltage. In the bias cell only, MK1's cascode takes its gate from na, so imin rises
  0.77% at 1.71 V against the ring's own drift; MK1 and MK2 are at L 2 for that term (-2.70% at L 4,
  -2.35% at L 2), and RQ is 4.4% shorter to keep imin. The osc bench then gives -2.39% at tt and -2.55% at
  ss at -40 °C (drift branch runs of 21 Dec, drawn ring extracted). The cost is in temperature: MK1's Vds
  rises with temperature faster than MK2's, so the ss_hot temperature drift goes from -1.38% to -2.49%,
  while ss at -40 °C improves from -3.00% to -1.71%. Overlap lost 0.5 to 1.8 points and half-range 0.2
  to 0.5 points, all still met; band 0's top at ss_hot moved 840.2 to 840.9 MHz and band 15's bottom at
  ff_cold 390.4 to 389.2 MHz. The model's bias start-up stays at 0.90 to 0.99 µs (its bias deck with the
  new cells). The clean-clone CI run with these cells (at c46f55a) then failed the loop bench at tt: the
  in-lock pre-runs moved the ring 803.4, 799.2, 798.9 and 801.3 MHz at vint 0.95696, 0.95124, 0.95192 and
  0.95251 V, never within 0.25 MHz of the fitted 800.01 MHz, and ss_hot locked with 94.9 ps of error
  against 41.3 ps before. The likely cause is the new cascode nodes of gm_int and the bias cell, which the
  settling run's hand-off does not carry, settling inside the 100 ns pre-runs; this was not checked. The
  change was reverted, and the drift at -40 °C stays open with these three attempts.

### Current range

The search counts every band at vint = vcm and keeps a band only within 60/64..68/64 of the target, so at
ss_hot band 0 must reach 750 MHz at vcm and at ff_cold band 15 must come down to 425 MHz. A 4-bit bank
cannot span both inside its 11% step limit, so range[1:0] scales the ring's fixed current imin: 0 slow,
1 nominal (reset), 2 fast. The nominal range keeps the 8 imin units of before (5 always on, and a 3-unit
leg that only the slow range turns off), so imin at nominal stays at 84.3 µA (tt). Fast adds 3 imin units
(MK4, its gate switched onto nm only in that range) and two copies of the core current I0 (MN3), less a
supply-rising current (below); slow
feeds two small I0 copies (MO5) back into imin through two series PMOS switches. Range 3 runs as range 2;
the logic never drives it. The transconductors' bias does not follow the range.

| imin (µA) | slow | nominal | fast |
|---|---:|---:|---:|
| tt | 41 | 84 | 115 |
| ss_hot | 27 | 62 | 86 |
| ff_cold | 56 | 109 | 148 |

At vint = vprop = vcm (development decks on the drawn ring's extraction, range-bias branch, 21 Dec, before
the fast range's supply term below) the fast range runs band 0 at ss_hot 1.264 times faster than nominal (810.5 against 641.0 MHz), and the slow
range runs band 15 at ff_cold at 0.715 of nominal (380.0 against 531.7 MHz). The ends need 1.17 and 0.80 in
absolute terms, since the drawn ring now gives 641.0 and 531.7 MHz at nominal rather than the 686.8 and
524.5 MHz of the plan.

The loop gains at 800 MHz, K_vI / K_vP in MHz/V in the band whose centre is nearest 800 MHz, from the same
decks:

| corner | slow | nominal | fast |
|---|---|---|---|
| tt | 680 / 818 (band 0) | 625 / 815 (band 0) | 404 / 517 (band 4) |
| ss_hot | no band reaches 800 MHz (top 674) | 464 / 590 (band 0) | 415 / 590 (band 0) |
| ff_cold | 845 / 1003 (band 0) | 592 / 733 (band 5) | 421 / 506 (band 10) |

The search keeps the nominal range for 800 MHz at tt and ff_cold and the fast range at ss_hot, where band 0
at nominal reaches 800 MHz only at the top of its tuning (see "Oscillator figures"). There the fast range's
gains are 0.895 (K_vI) and 1.00 (K_vP) of nominal, inside the 0.85..1.15 window in which the model's loop
formula keeps 1..3 MHz and 55° at every corner. The model still fits the nominal range only.

- **Legs of imin alone broke the temperature drift.** Halving imin moved tt to -5.1% at -40 °C, and 1.5
  times imin gave -4.1% at 125 °C (ff_cold -4.8% at 125 °C), because gm_int's share of the control current
  has no threshold term and its weight changes with the range. Fix: each leg also carries a share of I0, so
  every range drifts like the nominal one (worst -3.15%, ss_hot, fast range, band 15 at -40 °C).
- **The legs' gate area slowed the bias start-up** from 0.916 to 0.996 µs at ff_cold. Fix: MK4's gate is
  switched, and MO5 is at L = 1 µm: 0.934 µs at ff_cold and 0.978 µs at tt (the old cell gives 0.956 µs in
  the same deck).
- **MK4 at L = 2 µm broke the fast range's temperature drift** (ss_hot, band 15, -40 °C: -4.12%). Fix: L = 4
  µm with the gate switch.
- **The fast range lost the supply drift**: band 15 moved -3.47% from 1.8 to 1.71 V at ff_cold in the fast
  range, against -2.85% in the nominal one. A development deck at ff and -40 °C with an ammeter in each
  sink showed the sinks losing about the same share in both ranges (-1.01% against -0.96%), while the drawn
  ring itself is more supply-dependent at the fast range's current (about 200 µA, ictl at 0.61 V): band 15
  spans 6.4% from 1.71 to 1.89 V there against 5.0% at nominal. So cascoding the fast legs would have won
  0.2 points at most. Fix: in the fast range only, a pfet of 8 / 2 µm with its gate on vss, degenerated by
  34 kΩ of res_high_po, takes about 11 µA back out of imin, rising 17 µA/V with the supply. The fast range
  then gives -2.78% at ff_cold and -3.01% at tt and -40 °C (osc bench, fast-drift branch at 5197e9e, 21 Dec).
  It costs the fast range about 9% of its current (imin 115 µA at tt), and band 0 at vcm at ss_hot drops to
  755.4 MHz against the 750 MHz the search needs; 28 kΩ gave 749.2 MHz and was not kept. More I0 copies on nd
  instead made the ring drift for tens of ns after its start (band 0 -4.1%) and were not used.
- **A slower start-up found a logic fault.** With the new start-up time the model's cal_fail case read 0 at
  every corner: when loss of reference flagged at BIAS's end with the reference 15% slow, the pending
  RATIO write was lost (see "Logic").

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

- **Zero-skew charge followed the output voltage** (LR-10). At code 3 with the detector in front and out
  held, the integral pump gave +3.18 fC at out = 0.45 V, +0.55 fC at 0.9 V and -2.54 fC at 1.3 V (tt): a
  static offset of -159..+127 ps over the compliance range. Cause: the dummy switches steered the idle
  current to the rails, so pc and nc sat at fixed levels while out moved, and the step between the two
  levels was shared with out at every edge (about 6.7 fF on pc and nc together). Fix: the dummies steer
  to a node vx that two unity-gain 5T buffers (N and P input pairs in parallel, kit devices, 1 pF MIM
  on vx) hold at out, and each dummy is the same size as its switch.
- **+0.92 fC at zero skew once vx followed out** (tt, 0.9 V). Cause: upb comes one inverter after up, so
  the P switch moves after its dummy, but dn came one inverter before dnb, so the N switch moved before
  its dummy. At turn-off the N leg opened before its dummy closed and the N source drew on nc for about
  40 ps instead of on out. Wider or narrower switches changed it by less than 0.2 fC. Fix: dn is taken
  one stage after dnb in the detector, like upb after up: +0.04 fC at tt.
- **Dummy buffer 68 mV low near the top of the range** (ff_cold, out = 1.39 V), so -0.87 fC and +41.6 ps
  of offset there (static_offset_high missed, pfd bench). Cause: only the N-input buffer works there, and
  its input device sat near triode under a standard-Vt PMOS load. Fix: lvt load devices: 12 mV and
  -0.34 fC (development deck, ff_cold).
- **Tried and dropped** (development deck, ss_hot at out = 0.45 V unless named): lvt steering switches
  (+0.85 fC against +0.74), transmission gates to line up up with upb and dn with dnb (+1.16 fC at tt,
  0.9 V), 32 fF MIM on pc and on nc (edges within 0.55 fC, but the slope near zero skew rose to 25% over I
  at tt, which fails deadzone_slope).
- **-36.3 ps at the low window edge** (ss_hot, out = 0.45 V, +0.77 fC, pfd bench), 3.7 ps inside the row.
  Cause: at low out, nc dips to about 0.2 V in the gap between the N dummy opening and the dn switch
  closing, the N cascode leaves saturation, and the N leg loses charge. Fix: a wider pull-up in the dn
  stage (4.5 µm, was 3) shortens that gap. The edges are now -22.2 / +29.6 ps at ss_hot and -7.6 / +28.3 ps
  at ff_cold, and the reset pulse at ff_cold rose from 151.7 to 157.7 ps. The price is a dn pulse 10..13 ps
  wider than up at the detector outputs (the detector's own offset figure), which is what balances the
  charge: the loop's offset is set by charge, not by pulse width.
- **Held output source rang under trap integration** ("timestep too small" on the source current with a
  20 ps step cap). Fix: 100 Ohm between each held source and the pump's out in the pfd bench.

### Detector and pumps at the corners and crossings

The pfd bench (`signoff sim signoff/mallard.toml pfd`, schematic, default codes 3 / 3, outs held at 0.9 V
and, for the edge figures, at 0.45 V and VDD - 0.5 V) gave the figures below. The crossings were run once,
outside CI. signoff's corners tie the passives to the devices, so the two passive crossings were run by hand:
the bench deck that signoff wrote for ss_hot, with only the kit's resistor and capacitor corner swapped
(and, for ff, the device corner, temperature and supply), through `ngspice -b`.

| run | static offset at 0.45 / 0.9 V / VDD - 0.5 V (ps) | slope error (%) | monotonic | reset (ps) | late window (ns) |
|---|---|---|---|---|---|
| tt | -11.2 / 8.8 / 22.2 | 4.3 | 1 | 200.8 | 1.43 |
| ss_hot | -22.2 / 4.0 / 29.6 | 7.1 | 1 | 257.4 | 1.78 |
| ff_cold | -7.6 / 14.4 / 28.3 | 7.6 | 1 | 157.7 | 1.09 |
| ss, 1.71 V, -40 °C, R and C high | -3.5 / 13.6 / 22.9 | 1.0 | 1 | 254.4 | 2.18 |
| ff, 1.71 V, 125 °C, R and C low | -9.3 / 7.7 / 30.2 | 8.1 | 1 | 202.2 | 1.03 |
| ss, 1.71 V, 125 °C, R and C low | -22.1 / 4.3 / 29.9 | 7.0 | 1 | 257.3 | 1.18 |
| ff, 1.89 V, -40 °C, R and C high | -7.4 / 14.4 / 28.4 | 7.5 | 1 | 157.8 | 1.69 |

Every row holds at every run. The zero-skew charge is measured only in the pfd bench, with the detector in
front; the pumps bench is DC. The late window follows the window's R and C and the temperature
(1.03..2.18 ns); it has no row of its own. The up/dn mismatch at code 3 is 0.35..2.28% over the 10 samples
(pumps bench, tt, `--samples 10`), where it was 0.53..4.20% at code 2 before the rework.

### Loop filter and phase margin

The loop has two paths into the ring, so its open-loop gain at 800 MHz is

    L(s) = [I_I K_vI / (s C1) + I_P K_vP R / (1 + s R C2)] e^(-s T/2) / (N s)

The integral path falls below the proportional one above f_z = I_I K_vI / (2π C1 I_P K_vP R), and the
phase margin is close to 90° - atan(f_z / f_c) - atan(2π f_c R C2) - 180° f_c T, where f_c is the
crossover and T the reference period. At f_c = 1.5 MHz the detector's sampling alone costs 6.8°, so for
55° the two filter terms may take about 28° between them.

- **Phase margin 49.4° at ff_cold** with C1 = 12 MIM units and C2 = 3.2 pF (model bench, codes 3 and 4;
  56.6° at tt, 57.5° at ss_hot). Cause: the pump currents do not follow the kit's resistor corner (20.1
  and 49.5 µA at ff_cold against 20.4 and 50.2 µA at tt), while R fell to 3.92 kΩ and C1 to 17.7 pF.
  That raised f_z from 0.53 MHz at tt to 0.76 MHz and lowered f_c from 1.55 to 1.26 MHz, so f_z / f_c
  rose from 0.34 to 0.60. The code pairs do not help: a larger proportional code pushes the bandwidth
  over 3 MHz at tt and ss_hot first, and a smaller integral code doubles the static offset. Fix: C1 = 20
  units (33.4 pF at tt), which lowers f_z by a factor of 1.67 at every corner, and C2 = 2 units of
  24.3 µm (2.41 pF at tt), which moves the ripple pole from 10.5 to 14.0 MHz at tt and gives back 1 to
  2.6° at the crossover. C1 alone at 20 units would give 63.6 / 63.1 / 59.1° (the model's loop formula on
  the fitted values of the old run).
- **The larger C1 slowed the preset.** C1 and C3 settle through the transmission gate into vcm's source
  resistance (4.5 kΩ at tt, 5.4 kΩ at ss_hot), and the old 4 µm gate read 16.2 kΩ at ss_hot (model fit),
  so a 0.45 V step on vint left 60 mV after the 1 µs PRESET wait with the old C1 and would leave 64 mV
  with the new one (the filter's two-pole solution on the fitted values). Fix: a 16 µm gate, 3.94 kΩ at
  ss_hot and 1.81 kΩ at tt in the model's fit: 32 mV at ss_hot and 7 mV at tt. vcm's own
  resistance sets the floor (5.4 kΩ times 50.6 pF is 275 ns at ss_hot).

The model bench on the filter of commit c7db676 (`signoff sim signoff/mallard.toml model`, one corner a
run, schematic, codes 3 and 4; f_z and f_c from the printed gains and currents; "before" is the run at
080c5b5's cells):

| corner | f_z before / after (MHz) | f_c before / after (MHz) | bandwidth before / after (MHz) | phase margin before / after |
|---|---|---|---|---|
| tt | 0.53 / 0.32 | 1.55 / 1.48 | 2.59 / 2.25 | 56.6° / 65.5° |
| ss_hot | 0.41 / 0.25 | 1.60 / 1.55 | 2.77 / 2.44 | 57.5° / 65.7° |
| ff_cold | 0.76 / 0.46 | 1.26 / 1.15 | 2.04 / 1.72 | 49.4° / 60.0° |

The ring's gain will move once the band bank changes and the ring is extracted. With both gains scaled by
0.85 the same formula gives 65.3 / 66.5 / 58.3° and 1.88 / 2.01 / 1.49 MHz, and scaled by 1.15 it gives
2.65 / 2.90 / 1.96 MHz, so a 15% move either way keeps both rows. The larger C1 slows the loop's integral
tail: the model's largest error 2 µs after the lock flag over N = 10..18 grew from 4 to 31 ps at ss_hot,
and the lock time at tt went from 14.46 to 14.62 µs.

Bandwidth and phase margin for code pairs near the default (integral, proportional) in the same runs:

| codes | tt | ss_hot | ff_cold |
|---|---|---|---|
| 3, 3 | 1.86 MHz, 62.0° | 1.95 MHz, 64.1° | 1.51 MHz, 53.3° |
| 3, 4 | 2.25 MHz, 65.5° | 2.44 MHz, 65.7° | 1.72 MHz, 60.0° |
| 3, 5 | 2.71 MHz, 66.6° | 3.00 MHz, 65.5° | 1.96 MHz, 64.2° |
| 2, 3 | 1.75 MHz, 66.0° | 1.86 MHz, 67.3° | 1.39 MHz, 58.8° |
| 1, 3 | 1.64 MHz, 70.4° | 1.77 MHz, 70.7° | 1.26 MHz, 65.6° |

The default pair 3 and 4 stays: it is the pair the model picks as centring at ff_cold, and at tt and
ss_hot its bandwidth is nearer the middle of 1 to 3 MHz than that of 3 and 5.

### Over the current ranges

The osc bench now runs every band in each of the three ranges at vint = 0.4 V, vcm and VDD - 0.45 V, each
point a transient of its own from its own operating point with a 25 ps step, and reruns bands 0 and 15 in
every range for the supply drift (1.71, 1.8 and 1.89 V at vint 0.9 V) and the temperature drift (against
27 °C at vcm). Every row is judged worst over the ranges, fmin in the slow range and fmax in the fast
one. The loop gains left the bench, since the model bench fits them. A second bench, osc_switch, switches
band 7 to 8 and back (every bit toggles) in the nominal range at vcm and compares 64 periods from 0.25 µs
after each switch with 64 periods from 2 µs after.

Figures by range, slow / nominal / fast (signoff sim of each bench at each corner, osc-ranges branch at
e4efe04 with the bias at ee0632b and the ring at 0bccf83, 21 Dec, drawn ring extracted):

| figure | tt | ss_hot | ff_cold | tt, -40 °C |
|---|---|---|---|---|
| lowest bottom (MHz) | 150.5 / 276.4 / 384.3 | 99.8 / 196.2 / 280.2 | 220.8 / 387.7 / 532.7 | 159.9 / 283.9 / 388.5 |
| band 0 top (MHz) | 859.5 / 1052.5 / 1205.0 | 672.2 / 815.9 / 953.3 | 1117.0 / 1350.8 / 1497.4 | 851.5 / 1047.9 / 1203.4 |
| band 0 at vcm (MHz) | 547 / 789 / 989 | 429 / 631 / 799 | 709 / 994 / 1236 | 536 / 781 / 984 |
| band 15 at vcm (MHz) | 260 / 374 / 469 | 180 / 267 / 343 | 378 / 528 / 657 | 256 / 368 / 462 |
| overlap (%) | 149 / 66.6 / 36.5 | 158 / 63.5 / 31.9 | 146 / 69.6 / 41.4 | 132 / 59.9 / 33.5 |
| largest step (%) | 9.83 / 9.27 / 9.16 | 10.23 / 9.88 / 9.96 | 10.24 / 10.11 / 9.68 | 9.76 / 9.55 / 9.22 |
| smallest half-range (%) | 45.9 / 28.6 / 19.3 | 47.6 / 27.8 / 18.2 | 45.8 / 29.8 / 21.0 | 42.9 / 27.0 / 18.5 |
| temperature drift (%) |  | -0.49 / -1.56 / +1.12 | -1.55 / -0.14 / +0.29 | -1.50 / -1.30 / -1.48 |
| supply drift (%) | +1.84 / -2.24 / -2.76 | +1.68 / -1.36 / -1.75 | +2.30 / -2.85 / -3.47 | -2.45 / -3.23 / -3.71 |
| band switch 7 to 8 / 8 to 7 (%) | +0.0041 / -0.0093 | -0.0019 / -0.0025 | -0.0051 / -0.0194 |  |

The search's reach now holds at both ends: band 0 at vcm runs 799 MHz in the fast range at ss_hot, and
band 15 at vcm 378 MHz in the slow range at ff_cold. The bottom of the lowest band (osc_bottom) is met in
the slow range at every corner; band 0's top in the fast range at ss_hot is 953.3 MHz against the
project's 1000.

- **Short starts read low-current points fast.** The model's ring fits measure 3 to 4 ns after the
  operating point, where tt band 0 at 0.4 V reads 2% fast (0.2% at 12 ns), and more in the slow range: the
  ring's starved rails and its off plates settle over tens of ns at low current. Fix in the osc bench: a
  start per compliance point (20, 8 and 5 ns at the low end, vcm and the top); slow-range band 0 at 0.4 V at
  ss_hot still reads 0.7% fast at 27 ns. The model's fits keep their start.
- **An .ic kick settled a few ns late.** Holding p1 and n1 apart with .ic for the operating point left the
  ring 0.1% fast 30 ns on (band 8 at tt). Fix: a 50 ps charge pulse into p1.
- **The idle pumps cost a third of every step.** With vint held they moved band 0 at vcm by 0.006%, but they
  sent most operating points into gmin stepping (645 against about 50 Newton iterations). Fix: they are no
  longer in the oscillator assembly, which the model's ring fits, the buffer bench and the loop bench's
  preset points include too.
- **One deck holds one netlist.** ngspice's .if stops with the kit's models loaded ("Undefined parameter"),
  so the band switch, which needs a smaller assembly for its 4.45 µs, is a bench of its own (osc_switch).
- **A coarse step hid the band switch.** A 100 ps or error-controlled step gave ±0.15% of noise over 16
  periods. Fix: a 50 ps step and 64 periods (about ±0.01%).
- **The fast range lost the supply drift.** Band 15 at 1.71 V moved -3.47% at ff_cold and -3.71% at tt and
  -40 °C in the fast range, against -2.85% and -3.23% in the nominal range (see "Current range").
- **Cost.** The old bench ran 2.7 to 3.9 minutes a run on this machine under load, about 24 CPU-minutes for
  CI's seven runs. The new one takes 6.9 to 8.0 minutes a run (about 53 CPU-minutes for seven) and the band
  switch 5.9 to 15.3 minutes a corner (about 30), mostly in the settling time that low-current points need.
  A step of 1/48 of the period instead of 25 ps moved single points by up to 2% and the supply drift by
  0.5 points, so it was not kept.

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

- **Floating ratio register.** p0..p3 and e4 were clocked-CMOS slave outputs held only by their own
  capacitance while the slave was closed (up to one divclk phase, about 15 ns), beside wiring that
  switches at the VCO rate, and the master nodes floated in the other phase. Fix: every one of the ten
  latch nodes has a keeper (a minimum inverter and a feedback inverter of pfet L = 1 um and nfet
  L = 2 um, which the latch overdrives five to ten times by W/L and mobility), 40 transistors. The divider bench
  below switches the ratio eight times with them at every corner.
- **divtap.** The logic's loss-of-reference detector takes cell 3's output. We buffer fo3 with a minimum
  and a 2x inverter inside divout (about 1.5 fF on fo3), so the logic's wire never loads cell 4's clock.
- **Divider bench too slow.** The first bench (a 2.35 us switching sequence, 20 ps maximum step) ran
  past its 30-minute time-out at tt on a loaded machine (27 CPU minutes). A 60 ns piece showed 95 time
  points per input cycle, set by the truncation error and not by the maximum step (50 ps changed
  nothing). Fix: the request wrapper waits k mod 4 reference cycles after request k instead of k, and
  `bypass=1` (the 60 ns piece went from 58 s to 41 s): 1.62 us, 17.6 minutes at tt under the same load.
- **High phase at N = 15.** The bench measures divclk high for 11 of 15 and 12 of 16 input cycles (tt),
  so cell 3's modulus window is 4 cycles at N = 15, not the 7 that L3 = 4 + 2p1 + p0 gives. The pulse
  row holds with room either way. Other ratios were not run in this bench.

The divider bench (`bench/divider.sp`) drives the transistor divider at 800 MHz from both ring phases
through 200 Ohm into the output buffer, which carries its ADC load. divclk loads the detector and a kit
buffer, divtap another, and the ratio bits come through kit buffers from the logic's `ratio_handoff`
running in Icarus through d_cosim. A small wrapper (`bench/divider_cosim.sv`) on a 100 MHz request clock
(faster than the chip's 40 MHz reference, which only paces the requests here) asks for 15, then 16 and 15
four times each, so the run is 1.0 µs (626 s of CPU at tt, against 957 s for the 1.62 µs run on a 40 MHz
clock). At tt the runs were then 5, 6, 5 and 6 periods at 16 and 5, 4 and 5 at 15. tools/divmeas counts input edges in each divided period from the
first whole count at 15. At tt the runs at each ratio were 8, 11, 8 and 10 periods at 16 and 10, 7 and
9 at 15 (8, 10, 9, 10 and 10, 7, 10 at ss_hot and ff_cold), so the switches fall after both odd and even
runs, where a free-running cell 4 would sit at either of its phases. A run takes 17 to 24 minutes on
this machine while other benches run beside it.

| run (divider bench, schematic) | bad_periods | min_pulse_pct | periods (15 / 16) | switches |
|---|---|---|---|---|
| tt | 0 | 73.54 | 37 / 37 | 8 |
| tt, 100 MHz requests (trim branch, 21 Dec) | 0 | 73.54 | 20 / 22 | 8 |
| ss_hot | 0 | 73.63 | 37 / 37 | 8 |
| ff_cold | 0 | 73.48 | 37 / 37 | 8 |
| ss, 1.71 V, -40 C (ss_hot at temp = -40) | 0 | 73.49 | 37 / 37 | 8 |
| ff, 1.71 V, 125 C (ff_cold at temp = 125, vdd = 1.71) | 0 | 73.65 | 38 / 36 | 8 |

- **The divider bench's operating point without rshunt.** With the clocks at rest only leakage holds the
  dynamic nodes (fo1, which cell 1 holds while divck is low, and n1, n2, n3 and e2 in cells 2 to 4). With
  no rshunt, or at 1 TΩ, the operating point needed gmin stepping, and under bypass = 1 it then converged
  falsely, every node near 0.85 V and 92 mA from the supply at tt; with bypass = 0 it converged with fo1 at
  1.57 V. Even at 1 GΩ the old deck left six dynamic nodes at 0.56..0.80 V at ss_hot. Fix: the deck starts
  nine dynamic nodes from .ic at a state the divider can be in (divck and fo3 low, fo2 high) and has no
  rshunt: the supply then draws 0.016 / 0.278 / 0.003 µA at the operating point (tt / ss_hot / ff_cold),
  the first divided periods match the old deck's within 0.5 ps at tt, and the full bench at tt gave
  bad_periods 0 and min_pulse_pct 73.54 (vwin-mc branch at 2f5f624, 21 Dec, schematic). Note that bypass can
  report convergence at a false point: a kit buffer with its input at 0 V had its output at 0.85 V there.

The two crossings were run once, outside CI, and nothing needed mending. Passives at the opposite
extreme to the devices was not run for the divider, which has no resistor and only wire capacitors.

## Window detector

vwin compares vint with two taps of a res_high_po divider: vlo is asserted below 0.27 VDD and vhi
above 0.715 VDD. The taps follow the supply, while the pump's lower compliance edge (0.4 V) does not, so
the ratios were picked to stay inside both edges from 1.71 to 1.89 V. Equal-unit taps at 3/11 and 8/11
would have put the vhi trip only 16 mV inside the upper edge at 1.71 V. The project rows ask for the vlo
trip within 0.42..0.55 V and VDD minus the vhi trip within 0.47..0.60 V at every corner, that is at least
20 mV inside the compliance and no more than 150 mV of it given up on each side.

- **Long pfets need about 1 V of Vsg.** By the sizing tables, pfet_01v8 at L = 0.5 and 1.0 um needs
  about 1.0 V at 0.25 uA/um. The lower comparator's pfet pair is therefore L = 0.3 um, and the upper
  comparator's mirror load L = 0.15 um: with L = 0.5 um loads its nfet pair would have had about 40 mV of
  Vds at ss, -40 C and 1.71 V (an estimate from the tables, not a run). The pfet current sources are 4 um wide (L = 1 um) for the tail's headroom.

| run (vwin bench, schematic) | vlo trip (V) | VDD - vhi trip (V) | supply (uA) | off (nA) |
|---|---|---|---|---|
| tt | 0.485 | 0.514 | 12.5 | 1.4 |
| ss_hot | 0.461 | 0.490 | 10.3 | 24.6 |
| ff_cold | 0.509 | 0.536 | 15.3 | 0.26 |
| ss, 1.71 V, -40 C (ss_hot at temp = -40) | 0.461 | 0.492 | 10.3 | 0.03 |
| ff, 1.71 V, 125 C (ff_cold at temp = 125, vdd = 1.71) | 0.461 | 0.480 | 13.4 | 582 |

Outputs sat at the rails away from the trips and both stayed low with en = 0 in every run
(bad_levels = 0). Passives at the opposite extreme to the devices was not run: the trip points are
ratios of one resistor type, and the resistance only moves the bias current.
## Loop

The trips also hold in every one of 10 mismatch samples at 1.71 and 1.89 V (project rows
vwin_low_trip_mismatch and vwin_high_trip_mismatch, tt, schematic, vwin-mc branch at e017673), so the cell
was not changed. At 1.71 V the vlo trip spans 0.440..0.473 V against its 0.42 V bound and VDD minus the vhi
trip 0.484..0.508 V against 0.47 V; at 1.89 V they span 0.489..0.521 V and 0.534..0.558 V. The samples'
spread is about 9.5 mV (vlo) and 8.2 mV (vhi), so a 3-sigma estimate of the high margin at 1.71 V, about
0.465 V, falls under its bound: ten samples pass, a larger count could find a miss.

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
  pump codes 3 and 3 on the cells of the loop branch, tt settled at 1.89 µs with a drift of 4.9 ps and a static
  offset of -41 ps (loop bench driver at tt, preset band 3 at 0.92997 V as its own search had found it).
  The 1.2 ns start error overshoots to -250 ps at 0.44 µs, and the 10-cycle mean still moved 85 ps a
  window at 1.4 µs, so settling is set by the slow integral tail. At ss_hot (own preset search, band 1 at
  0.608 V, no step decks) it settled at 2.62 µs with a static offset of -108 ps.
- **lock_corners missed at ss_hot** (the run above): 115.5 ps over the last 10 cycles, against 100 ps.
  Cause: the static offset of -108 ps, the pump's net charge at zero skew (LR-10). The charge pump repair
  on its own branch is meant to fix it; the loop branch's pump was the old one.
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
- **The same dead bias on the merged cells** (loop bench at ff_cold, codes 3 and 3, both recipes: vcm
  0.689 V and 0.755 A from the supply at t = 0). A short run of the written deck converged at codes 2 and 2
  (vcm 0.943 V, 0.92 mA) and failed at 3 and 3 with gmin stepping, source stepping and a smaller rshunt
  alike, so it is Newton's path, not a second stable state of the cells. Fix: the code bits come from
  sources through kit buffers that hold codes 2 and 2 for the operating point and move to the default codes
  at 1 ns, long before the detector is enabled. The same short run then converged at ff_cold (vcm 0.943 V,
  still there at 3 ns with the default codes).
- **Default codes from the fitted gain.** With the reworked ring the model's fit (once its settling was
  mended, see "Loop model") gives K_vI 0.58 and K_vP 0.76 GHz/V at tt. At codes 3 and 3 that is 2.19 MHz
  and 51.7° (tt) and 2.28 MHz and 54.5° (ss_hot), so the phase margin row fails. The integral code stays 3
  because the static offset (the pump's zero-skew charge over I_I) needs 20 µA to stay inside 40 ps at the
  window edges, and the proportional code goes to 4: 2.59 MHz and 56.6° at tt, 2.77 MHz and 57.5° at
  ss_hot (model bench, code pairs printed beside the default). The logic's ICP reset value, the loop deck
  and the model use the same pair.
- **The settling run is slow on the merged cells.** At tt the loop deck ran 0.08 µs of loop a minute with
  five ngspice runs on the machine (0.8 µs in 610 s), against 0.27 µs a minute for the first loop. With
  the preset search (about 6 minutes) a corner takes 30 to 35 minutes, so the bench's limit is 45 minutes
  and the plan's 30-minute budget is not met. The step decks and the model comparison run outside CI
  (`make loop-steps`). Not found yet: which of the reworked cells (the pump's buffers, the keepers, the
  window detector, the new mirrors) costs the most time steps.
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
  figures of the loop branch carry that bias, and the settings that remove it cost well over twice the
  simulation time.
- **The model's step response is less damped than the transistors'** (tt, model fitted by its own decks
  in the same run, re-seeded at the seed edge): after the 0.5 ns phase step the model overshoots to
  +131 ps where the transistors reach +4 ps (largest difference 160 ps at cycle 20, 32.6% of the
  transistors' 492 ps peak), and after the +0.5% frequency step its peak is 586 ps against 467 ps (24.0%
  at cycle 14). Both miss the 20% of model_phase_step and model_freq_step. Not fixed; the model's loop
  gains need checking against the transistors.

- **Static offset 48.7 ps at tt** in the loop bench (CI run of 20 Dec, old filter), where the pfd bench
  puts the integral pump's zero-skew charge at 8.8 ps (LR-10). Three parts were found, in the loop runs
  below and in development decks of the detector and both pumps at tt:
  1. The pump's balance point in the loop. The step of vint from one quiet point to the next (3 ns before
     each reference edge) is the integral pump's net charge over C1, so a line fitted to it against the
     phase error gives the error at which vint stops moving, whatever C1 is and however far the loop has
     settled. It is 13.7 ps on the first tt run (47 comparisons, slope 21.0 µA), 20.2 ps at ss_hot and
     21.0 ps at ff_cold, and 14.0, 19.9 and 18.5 ps in the final runs. The loop bench now prints it
     (balance_offset_ps, `tools/balance.cpp`, tests in `tests/test_balance.cpp`).
  2. The loop deck's time step. The pfd bench's deck rerun with the loop deck's settings (10 ps step, 25 ps
     cap, bypass=1) reads -0.31 fC and 13.7 ps at tt, against -0.18 fC and 8.8 ps at its own 2 ps step and
     10 ps cap, so about 5 ps of the loop's figure is numerical (LR-8). With the divided edge through a
     kit inverter and buffer and swept 5 ps a comparison past the reference, it read 16.2 ps with a pulse
     source and 17.4 ps with a sine source (no breakpoints at the divided edge), both at the loop's
     settings. The same sweep at the fine settings stopped on "timestep too small" and gave no figure.
  3. The settling check passes on the integral path's slow tail. Over the last 10 cycles of the first
     runs vint still gained 0.18 fC a comparison at tt, 0.12 fC at ss_hot and 0.42 fC at ff_cold, which
     8, 6 and 20 ps of phase error account for. At ff_cold the mean error rose through the balance point
     into a slow overshoot (-52, 6, 32, 43, 43 ps at 1.0, 1.2, 1.4, 1.6 and 1.7 µs in the first run; up to
     55 ps at 1.8 µs in the second, with 0.69 fC a comparison still flowing) and the check passed at its
     turning point, where the drift between windows is smallest. The deck's cycle-to-cycle wander (±8 ps,
     see "A pause moves the trajectory") comes on top.
  The pump's own zero-skew charge also follows vint: at ss_hot the loop settles at 1.07 V, where the pfd
  bench's figures (4.0 ps at 0.9 V, 29.6 ps at 1.21 V) put it near 18 ps. None of the three is a fault of
  the pump, and every pfd row holds. With the new filter the loop's figure is 23.4 to 25.6 ps at tt and
  27.4 to 27.8 ps at ss_hot, but 43.0 and 55.0 ps at ff_cold in two runs, over the plan's 40 ps, while
  the balance point there is 21.0 and 18.5 ps. Not mended: the numerical part needs the finer settings of
  LR-8. A settling check that also waits for vint to stop moving (the charge balance's residual under
  5 ps) would make the offset figure the settled one; it is not built, and the extra simulated time at
  ff_cold is not known (the tail's time constant, 1 / (2π f_z), is about 0.35 µs there, so roughly 1 µs
  or 13 minutes of the bench). The larger C1 that the phase margin needs is what slowed this tail.
- **Dead bias at ff_cold with the new filter** (loop bench, ff_cold, first run): the first pre-run's
  operating point landed on the dead bias with recipe 0 (vcm 0.838 V at 20 ns), recipe 1 held, and at the
  third pre-run (vint 0.98458 V) both recipes failed. The bench had kept the recipe index from one
  pre-run to the next and stopped. A third recipe that also held the bias core and vcm at tt's levels
  passed the check but ran the ring at 767 MHz where recipe 1 gave about 797 MHz at the same vint,
  because the held bias was still relaxing when the frequency was read; it was dropped. Fix: every
  pre-run tries the recipes from the first, and where none holds, vint0 moves by 1 or 2 mV (about
  1 MHz), which changes Newton's path. The ff_cold run that followed needed recipe 1 and a 1 mV move at
  its third pre-run, and its preset took 22 minutes, because each dead start still ran its full 150 ns.
  A pre-run now pauses at 20 ns to check the bias, so a dead start costs 20 ns of simulation.
- **The preset search took 7 to 12 minutes** of the bench (loop_budget), because it ran the whole osc deck
  for 32 band ends. Fix: `bench/loop_preset.sp` runs only those 32 transients (1.4 minutes at ss_hot and
  1.9 at tt, on a machine running 8 to 10 ngspice processes). The line between a band's ends put the
  first pre-run 5% low at tt (759.6 MHz at 0.8384 V), because gm_int gives little current at the bottom of
  the range, so each corner took four or five whole-loop pre-runs of 1.5 to 2.5 minutes. Seven points of
  the chosen band's curve on the same small assembly (half a minute) now place the first pre-run at
  803.4 MHz at tt and 802.4 MHz at ff_cold, where the line gave 759.6 and 758.5 MHz. At ss_hot the line
  was already close (798.5 MHz) and the curve gave 803.9 MHz. The small assembly runs 0.3 to 0.5% slower
  than the whole loop at the same vint, so two to four pre-runs still follow, since a pre-run stops the
  search only within 0.5 MHz. The preset part of the bench took 12.7, 6.0 and 9.4 minutes at tt, ss_hot and
  ff_cold in the final runs below, against 9.7, 4.6 and 22.3 in the first runs; the machine ran 8 to 11
  ngspice processes throughout, so these times move by minutes from run to run. loop_budget stays open:
  the settling run alone took 18 to 23 minutes a corner.
- **The drawn ring broke two first transients.** With the extraction at ss_hot, band 0 at the bottom of
  its range takes 2.05 ns a cycle, and the first transient of the osc bench and of the loop's preset deck
  (10.5 times a 1.33 ns guess) ended before its seventh rising edge, so both stopped with "clkout does
  not oscillate" (osc bench on the drawn ring, and the loop bench at ss_hot in a clean-clone CI run of
  20 Dec). Fix: band 0's low end runs for 24 ns in both decks.
- **Dead bias at ff_cold on the drawn ring** (loop bench at ff_cold, the same CI run): recipes 0 and 1
  failed at every nudge of vint0 (vcm 0.840 and 0.844 V at 20 ns). An operating point of that deck showed
  the beta multiplier off (pg at 1.886 V, nd at 0.20 V) with the start-up node s at 1.29 V. s is charged
  only by the core's own copy and discharged only while en is low, so with en high from the start the
  leakage of its pfet against rshunt holds s high, the injector stays off, and the dead core is a
  consistent solution, which a real start-up never reaches. Holding s low for the operating point did not
  start the core within 2 ns. Holding the ring as in recipe 1 and the core near its running levels (pg at
  VDD - 1.15 V, nd at 0.6 V) with s high gave vcm 0.943 V at 0 and 25 ns and 2 mA of supply current
  (development runs of the deck at ff_cold). That hold is now the third recipe, tried after the other two;
  the ff_cold pre-run then passed its bias check. Starting the deck from en_bias low, as the chip does,
  would remove the guesswork but costs about 0.3 µs of simulation, and is not built.

The loop bench with the new filter (`signoff sim signoff/mallard.toml loop --corner C`, one corner a run,
schematic, codes 3 and 4, three corners side by side with other benches on the machine). The final runs
are at bench commit 118dea2; the first runs (tt and ss_hot at 677f71a, ff_cold at 3f59d20) differ only in
how the preset was found, and their charge balance was computed afterwards with `tools/balance.cpp` on
their records.

| figure | tt | ss_hot | ff_cold | row |
|---|---|---|---|---|
| preset band / vint (V) | 1 / 0.906 | 0 / 1.071 | 6 / 0.989 | |
| settled at (µs), last drift (ps) | 1.67, 4.3 | 1.52, 3.6 | 1.79, 4.6 | |
| lock error, last 10 reference cycles (ps) | 48.5 | 56.6 | 65.4 | lock_typical, lock_corners: ≤ 100 |
| static offset, mean of the last 10 (ps) | 23.4 | 27.8 | 55.0 | plan: ≤ 40 (missed at ff_cold) |
| charge balance of vint (ps) | 14.0 | 19.9 | 18.5 | |
| reference spur, larger sideband (dBc) | -49.9 | -55.9 | -68.8 | ref_spur (ss_hot): ≤ -35 |
| supply power in lock (mW) | 2.75 | 2.56 | 3.33 | power (tt): ≤ 20 |
| bench, of which preset and loop run (min) | 35.3, 12.7, 22.6 | 25.4, 6.0, 19.4 | 27.6, 9.4, 18.2 | plan: ≤ 30 |
| first runs: lock error, static offset, balance (ps) | 46.6, 25.6, 13.7 | 37.4, 27.4, 20.2 | 53.7, 43.0, 21.0 | |
| first runs: spur (dBc), bench (min) | -50.4, 28.8 | -65.4, 20.4 | -53.5, 44.3 | |

### Loop bench as two runs

The whole transistor loop settled from its 1.2 ns start over 1.5 to 2.4 µs, at about 0.06 µs of loop a
CPU-minute with the drawn ring, so the bench took 38 to 52 minutes a corner and CI 57 minutes. The bench
now runs the specification's two runs. After the preset, it fits the preset band (the model's six points,
seven more 40 mV apart around the preset, and K_vP from a 50 mV step of vprop - vcm) and the divider (delay,
high count and divclk's edges), all in the oscillator assembly on transistors at the corner. The settling
run (`bench/loop_settle.sp`) keeps the bias, detector, pumps, filter, window detector and both
transconductors as transistors, with ictl held at VDD - 0.8 V, and replaces the ring and divider by
XSPICE: a B-source control F(vint) + K_vP (vprop - vcm) into `d_osc`, `d_fdiv` with the fitted delay and
high count, and a `dac_bridge` with divclk's fitted edges into the detector's real divclk load. The
transistor run then starts the whole loop deck from the settled filter and bias nodes, places the
reference at the settled phase error by the first-count alignment, and runs 20 reference cycles, from
which come lock_err_ps, the ring count per divided period, the correction's sign, spur and power.

The behavioural run leaves out the ring's noise (neither deck has any), its supply and temperature
coupling within the run, the transconductors' output dynamics (their 20 to 30 ns settling), K_vP's
dependence on vint and step size, the divider's cells and the output buffer with its ADC load. The
transistor run has all of them.

- **The fitted ring ran 0.3 to 2.1 MHz off the loop deck's ring** (held in reset at the settled vint: tt
  801.54 against 800.02 MHz, ss_hot 801.99 against 799.92). Cause: the fit's fixed 25 ps step against the
  loop deck's steps with bypass, the same step bias that the accuracy rerun found. With 0.84 MHz left,
  the in-lock error rose from 17 to 78 ps in five cycles. Fix: up to four 100 ns pre-runs move vint by the
  fitted slope through the mean offset of all runs so far. tt still kept 0.57 MHz after four.
- **The ring's frequency is not smooth in vint below 1 MHz** in the loop deck (tt: 801.40, 801.07, 800.01
  and 799.18 MHz at 0.95942, 0.95712, 0.95614 and 0.95549 V, each repeated within 0.1 MHz), with local
  slopes of 143 and 1080 MHz/V against 601 fitted. A secant between two pre-runs is therefore unreliable,
  and the mean-offset step is used instead.
- **Settling-run time step.** 25 ps took 7.5 CPU-minutes at tt; 50 ps about half that, with 4.2 ps rms
  cycle-to-cycle noise against 2.8 ps; 100 ps a third, with 6.0 ps noise and window means that wandered
  5 ps after settling. The bench uses 50 ps. Saving every node of the run took 860 MB by 1.9 µs, so only
  the nodes carried over and measured are saved.
- **The behavioural settled offset is not the transistor loop's.** It settled at 8.6 / 19.3 / 17.8 ps
  (tt / ss_hot / ff_cold) against in-lock means of 39.2 / -10.0 / -37.8 ps, which wander over 60 to 100 ps
  from cycle to cycle. The charge-balance points agree within 3 ps (16.1 / 31.4 / 19.3 against 17.2 /
  30.5 / 22.5 ps), so the wander comes from the ring's remaining offset and the deck's numerical spread,
  not from the pumps.
- **The step decks are not quiet 22 cycles after the in-lock start** (error stray 39.2 ps against the
  10 ps quiet limit at tt), so the third step comparison (11.10% phase, 24.97% frequency) is not valid.
  Not mended.
- **The transistor run's start transient grew past the lock limit.** With the range legs, the bank's paths
  and the assembly without idle pumps, the 20-cycle transistor run at tt gave 184.65 ps (integ runs of 21
  Dec; 146.2 ps with the range legs alone, against 82.7 ps before). Its error went from 10 ps at the start to
  -185 ps about ten cycles in and had come back to -92 ps by cycle 20; vcm moved from 0.9026 V, the value the
  settling run hands over, to about 0.898 V over the first 0.35 µs, and vint followed the error down by 1.5 mV.
  A 60-cycle run of the same start settled into a wander of -9 to +39 ps after about 40 cycles. Fix: the
  transistor run is 60 cycles long and the lock error is the largest error of its last 10, the row's own
  definition; the largest error from the start and the difference of the last two 10-cycle means are printed
  beside it (lock_err_from_start_ps, lock_drift_ps), and the spur and power are taken over the last 20
  cycles. Loop bench with the 60-cycle run (main at 8370012, 21 Dec): ss_hot 20.96 ps over the last 10, 90.57
  ps from the start, drift 8.88 ps; ff_cold 34.88, 70.09 and -11.81 ps. The run costs about 1 µs more of
  transistor loop, 5 to 10 CPU-minutes a corner. Why the hand-off moves vcm was not traced.
- **KLU in the loop decks.** A 100 ns pre-run took 96 CPU-seconds with the default solver and 70 with KLU,
  and the ring ran 0.73 MHz apart between the two; the fits and the in-lock trim use the same deck, so
  the offset is trimmed out with the rest.

| stage (loop bench, CPU-minutes, three corners and other benches at once) | tt | ss_hot | ff_cold |
|---|---|---|---|
| preset (bands measured) | 1.64 (3) | 1.08 (2) | 2.83 (5) |
| fits | 1.42 | 1.39 | 1.63 |
| settling run | 2.44 | 2.70 | 2.81 |
| in-lock pre-runs | 5.60 | 5.17 | 3.58 |
| transistor run, 20 cycles | 6.91 | 6.48 | 7.55 |
| whole bench | 18.02 | 16.82 | 18.41 |

### Loop bench without bypass, settled, at the calibrated band

Device bypass made the transistor loop's error wander. The in-lock run's spread grew over its 60 cycles
(20.7, 31.7 and 36.5 ps rms over its thirds at tt) and the output moved ±0.5 MHz from one reference cycle to
the next. The model's ISF deck shows the same without any loop. We ran it at tt, 300 ns free-running with
its kicks removed (range 1, band 0, vint 0.9105 V, edges from 20 ns on, five windows of about 55 ns;
development run on the model branch, 22 Dec, drawn ring extracted):

| deck setting | frequency (MHz) | against no bypass at 6.25 ps | edge wander from a fixed period, peak to peak (ps) | spread between windows | CPU (s) |
|---|---|---|---|---|---|
| no bypass, 6.25 ps | 794.66 | | 1.63 | 0.003% | 263 |
| bypass, 6.25 ps | 803.08 | +1.06% | 19.00 | 0.042% | 237 |
| no bypass, 25 ps | 793.35 | -0.17% | 3.19 | 0.006% | 91 |
| bypass, 25 ps | 799.03 | +0.55% | 27.52 | 0.060% | 75 |

So no deck of the loop bench uses bypass now, and the bench stops with an error if bench/loop.sp or
bench/loop_settle.sp sets it. The transistor decks keep their 25 ps step and the behavioural settling run
its 50 ps. The divider bench dropped its bypass too. Its 42 divided periods kept their counts, their start
times moved by at most 0.2 ps and their high times by 0.3 ps, for 1.23 times the CPU at tt (logic branch,
21 Dec). ngspice-45 runs without bypass unless a deck sets it (a ring deck gives the same edges with no
option and with bypass=0), so the other decks needed no change.

- **No operating point without bypass.** Newton, gmin stepping and source stepping all failed on the whole
  transistor loop deck at tt and ff_cold, and ngspice's transient operating point then ran for over 8
  CPU-minutes without an end. The pre-run's operating point is now solved in a deck of its own with
  bypass, which takes one 1 ps step (`op` ignores the deck's `.ic` lines, which first left vint at 1.27 V),
  and the pre-run starts from every node of it without bypass. That deck resolves no timing. Giving the
  failing nodes a DC path in the cells was not tried.
- **The start transient was the in-lock run's own operating point.** Each pre-run and the in-lock run
  started again from an operating point with only the bias, pumps, filter and window detector carried
  over from the settling run, so the in-lock run repeated the pre-run's start: the ring, the bank's plates
  and the transconductors' outputs settling. In its first reference cycle vprop - vcm was 6 to 8 mV off and
  the ring ran 4 to 6% slow at tt and ff_cold. Fix: the in-lock run starts from every node of the last
  pre-run, one divided period before its last whole count, with the reference placed so that the first
  comparison sees the settling run's error. In the first reference cycle vprop - vcm is now -0.16 / -0.18
  / -0.005 mV and the ring runs 799.97 / 800.16 / 800.07 MHz (tt / ss_hot / ff_cold). The first 20
  cycles' spread is 2.6 / 7.2 / 2.2 ps, so the run is 40 cycles, 20 to settle and 20 to measure.
- **The vint trim.** Without bypass a 120 ns pre-run reads the ring's frequency to a few tens of kHz, so
  vint is trimmed by a secant through the last two pre-runs to within 0.05 MHz of the fit at the settled
  vint. At ss_hot the reading moves about ±0.1 MHz for 0.16 mV of vint, the trim stopped at 0.072 MHz after
  four pre-runs, and the best run is used.
- **Range and band by the search's rule.** The bench counts each band at vint = vprop = vcm in the nominal
  range, keeps the band nearest 800 MHz, and moves the range one step when an end band misses by more than
  2 counts of 64, as the logic does. It keeps range 1 band 0 at tt (790.28 MHz at vcm, 63.22 counts),
  range 2 band 0 at ss_hot (band 0 of range 1 counted 50.7; in range 2 757.46 MHz, 60.60 counts, just
  inside the 4-count window) and range 1 band 5 at ff_cold (790.34 MHz, 63.23 counts), the pairs the
  model's search keeps. Where the rule finds no band, the bench would run the nearest one and print the
  miss.
- **Static offset.** The in-lock mean over the last 10 cycles is 11.75 / 7.49 / 10.39 ps and sits just
  below the integral pump's zero-charge point in the same run (13.95 / 8.23 / 12.88 ps), while vint still
  falls about 1.8 µV a cycle, about 3 ps below balance at the integral path's 0.6 µV/ps. The pfd bench's
  static offset at 0.9 V is 8.80 / 4.03 / 14.40 ps. The settling run's offset (1.8 / -5.5 / 11.4 ps) only
  sets where the approach starts: at ss_hot two runs with different trims ended at -0.74 and 7.49 ps. The
  ring fit's error at the lock point (-0.83 / -0.56 / -0.18%) is trimmed out by the pre-runs, and the deck
  restarted from its own node voltages repeats its cycles within 0.46 ps.
- **Accuracy rerun, unmet.** The in-lock run's last 0.5 µs rerun from its node voltages with the step
  halved and reltol 1e-4 moved the lock error by 88.7 ps against 10 ps at tt (12.28 to 101.02 ps). From the
  same node voltages the ring runs 801.10 MHz at the finer settings against 799.95 MHz at the bench's
  (+0.14%), so the rerun takes a frequency step of its own, and its error is still coming back (-61 ps)
  20 cycles later. The same-settings restart gives 11.92 ps and agrees within 0.46 ps a cycle. Meeting it
  needs the fits and pre-runs at the finer settings too, about three times the CPU, which was not tried
  (`make loop-accuracy`, loop branch at 65a19f6, 22 Dec).

Loop bench at the loop branch's cf246a9 (22 Dec, three corners side by side with other simulations on the
machine, drawn ring extracted, other blocks schematic):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock error, last 10 of 40 cycles (ps) | 12.28 | 7.68 | 12.97 |
| spread of the last 20 cycles about their mean (ps rms) | 0.92 | 1.06 | 1.82 |
| vint drift over the last 20 cycles (µV a cycle) | -1.79 | -0.90 | -1.73 |
| largest cycle-to-cycle move of the output over the last 20 cycles (MHz) | 0.030 | 0.0052 | 0.0996 |
| CPU-minutes: band search, fits, settling run, pre-runs, in-lock run (tt) | 1.0, 1.8, 4.3, 8.0, 18.6 | | |
| CPU-minutes of the bench | 33.8 | 32.5 | 27.4 |

## Behavioural loop (development aid)

- Pump charge error of ±5 ps a comparison at a 20 ps step with 10 ps ideal edges: the simulator never cut
  the step at those edges. Fix: ideal edges smooth on the step's scale.
- `meas` keeps 7 digits (10 ps at 30 µs). Fix: phase error from one trig/targ difference.

## Logic

Failures found by the Icarus testbenches around the ideal loop model (`tests/logic/`) and, where
marked, by the logic bench around the C++ model.

- **A RATIO write lost to a loss of reference at PRESET entry** (model bench, cal_fail 0 at every corner once
  the new bias started a few ns later). On every entry to PRESET the sequencer took the move's ratio from
  retune unless a write was pending. A loss-of-reference flag raised in the last cycles of BIAS, where it
  is not acted on, sent the first PRESET cycle to HOLDOVER and dropped the move; the entry after HOLDOVER then
  read back the old ratio, so a ratio written before enable was lost and the target below every band locked
  at N = 20 instead of failing calibration. A flag one cycle later moved the ratio 20, 10 and back to 20. It
  depended on the bias start-up time in a pattern of 12 to 24 ns: 16, 21 and 18 of 51 start-up times from
  0.90 to 1.00 µs failed on the tt, ss_hot and ff_cold fits. Fix: the sequencer keeps the ratio it took and
  replaces it only with a new write. The logic bench's cases lor_bias_end_ratio_pending_1..4 (reference
  stopped one to four cycles before PRESET) failed on the old logic and pass now, and
  cal_fail_bias_startup_sweep flags every one of the 51 start-up times (calfail-fix branch at 535491e).
- **Loss of reference flagged late at N = 10..15** (sweep, in lock, ring slowed 145 MHz from the first
  missing edge): up to 4.6 reference periods. Cause: divtap is cell 3's output, which is the last cell for
  N = 10..15, so it runs at the reference rate in lock, not at fvco/8. With rising reference edges only the
  limit had to be 2 samples, and two synchroniser stages added up to three stretched samples. Fix: the
  detector also watches the falling reference edge (a toggle beside the rising-edge Gray count), so every
  divtap period below 1.6 reference periods sees a change and the limit drops to 1, and the sample is
  compared on divtap's falling edge. Worst 3.11 periods in lock and 2.73 in the search afterwards.
- **False loss of reference in PRESET** (sweep, N = 20 to 14 after a reset): the limit was scaled down to the
  new ratio's divtap rate before the move, but divtap ran at the old rate for part of a divided period
  after it. Fix: a ratio move never lowers the rate bound; the next clean 32-cycle block does.
- **Ratio written during the search never applied** (smoke test): the search requested a band move in the
  same cycle as the jump to PRESET, that move reached retune first, and PRESET's own move with the new
  ratio arrived while retune was busy and was dropped. Fix: a move requested in a cycle where the state
  changes is cancelled, and a move is requested only when none is in flight.
- **Detector not armed when the reference stopped one cycle into PRESET** (sweep): the armed bit followed
  the state, and its message to the divtap domain needed reference edges after PRESET was entered.
  Fix: the detector is armed once BIAS has measured the ring, and BIAS ends only when the divtap domain has
  acknowledged it.
- **False loss-of-reference flags in the development sweep** (`lor_tb`, whole run, N = 15 in ACQUIRE
  and LOCKED; 4 flags before the fix, 5 in an earlier run). The logic bench's edge sweep around the
  C++ model saw none. Cause: the testbench, not the logic. Its ideal loop held lock by snapping the VCO
  count to zero whenever it was one cycle off at a reference edge, and its VCO period, rounded to the
  1 ps time step, walked a cycle every few microseconds. A snap from count 1 to 0 gave divtap a pulse one
  VCO cycle long (1.66 ns at 600 MHz) that a divider never makes, and at N = 10..15 the limit of one divtap
  edge read that short period as one without a reference edge. It showed in the whole run, where the duty-cycle
  part runs 10 µs of lock with the divtap phase (tap_shift 6) left by the search part; run alone, that
  part is at phase 0, where the snap does not move divtap. A divtap monitor in a scratch copy of the testbench put
  every false flag on such a pulse. Fix: the loop model places its VCO edges on an exact time line and
  never moves the count; it stops pulling once the divided edge is within one VCO cycle. The whole sweep
  then printed false_flags = 0, worst 2.87 periods in lock and 2.85 in the search, and the smoke test
  still ended with smoke_failures = 0. The logic was not changed, so no logic bench case was added.
- **New search skipped after a loss of reference in CLOSE** (logic bench, `lor_close`): CLOSE lasts one
  reference cycle, and the reference domain saw the flag only after the returning reference had moved it
  to ACQUIRE, so it kept the band. Fix: the detector latches, as the flag rises, a synchronised level that
  is high in ACQUIRE and LOCKED, and HOLDOVER keeps the band only when that bit is set.
- **Two searches did not fit in 20 µs** (logic bench at nominal()): one search took 8.9 µs at tt (four
  trials of 10 + 32 cycles, two 64-cycle counts and about 10 cycles of hand-off a move), so a cold start
  with a range move came near 23 µs. Fix: trials count 16 cycles after a 4-cycle settle, and retune skips
  its ratio steps when the ratio stays. A search now takes 6.9 µs; the final 64-cycle counts and their
  settle are unchanged.
- **16-cycle trials misjudge a band by up to 1/16**, which can leave band c one band fast with c + 1
  also faster than the target; the old final pair c, c + 1 then kept a band 67 to 68 counts off beside a
  63-count band (2 of 41 points of a drift sweep). Fix: the final step counts c + 1 first, then c or c + 2
  on the target's side. The sweep case `search_nearest_band` passes and misses with the old pairing.
- **The first trial after a range move** settles 20 cycles (0.5 µs). A development deck then measured
  the settle: the bias with both transconductors into ictl held at VDD - 0.8 V (the model's bias deck),
  range moved 1 to 2 and 1 to 0 through the kit buffers after 3 µs, at each corner (schematic, 21 Dec).
  The current into ictl, as its mean over 0.1 µs, is within 0.13% of its final value 0.1 µs after the
  move (0.81% for 1 to 2 at ss_hot), within 0.06% after 0.2 µs and within 0.03% after 0.5 µs. Sampled
  point by point it seemed to drift by several percent for 10 µs, but that was the trapezoidal rule
  ringing on the held source's current (14 µA from step to step at tt), which the mean removes.
- **The smoke test's manual band write of 11 became range 0** under the new BAND layout and never locked.
  Fix: it writes 0x1b (range 1, band 11).
- **`ratio_cal_fail_10_to_20` failed once the model had three ranges** (logic bench at the new nominal()):
  the case set its drift from the ring's reach at the compliance ends over every range (the slow range's
  bottom, 150.5 MHz, gave x3.99), which put both the old and the new target out of the search's reach,
  so CAL_FAIL was right and the case's expectation wrong. Fix: the case takes the search's reach, every
  range's bands at vint = vcm within the 4-count limit (x2.30); it passes, and the logic is unchanged.
- **Loss of reference with the range search**: the Icarus sweep's worst rose from 3.23 to 3.88 periods in
  the search (3.73 in lock), still under 4, with no false flag. Icarus 13 refuses an enum assigned from a
  ternary without a cast, so those are written as if/else.
- **STATUS.locked set while the reference was lost** (model at every corner, N = 20: STATUS read 0x15, locked
  beside lor, 5 µs after the reference stopped, with the ring 1.2 to 2% off 800 MHz). The lock bit lives in
  the reference domain, which has no clock then. A mask on the live flag alone was the first fix and was
  not enough: after the reference returns, the flag clears in the pclk domain before the sequencer's
  HOLDOVER reaches the status snapshot, so the logic bench's `lor_status_acquire_end` still read locked 180 ns
  after the return, and the smoke test failed at pclk of 50, 8, 5 and 4 MHz. A second try held the mask
  until the snapshot left LOCKED. It passed the logic bench, but at 5 and 4 MHz pclk the smoke test still
  read locked for one or two pclk edges. Fix: the reference domain counts the flags it has seen (2 bits,
  carried in the status snapshot), and the register block keeps the mask until that count differs from
  its value when the mask was set. STATE reads HOLDOVER while the mask holds, and irq's lock event follows
  the masked bit. The count wraps only if four flags come within one status transfer, which cannot happen
  at a pclk of 8 MHz or more. The logic bench has 106 cases with 0 failures; on the old registers 7 of them
  fail (`lor_status_locked`, `lor_status_acquire_end`, `lor_locked` and the four `ratio_jump_lor` cases,
  the last five on the new check that locked is clear while lor is live). The smoke test ends with 0
  failures from pclk half-periods of 7.3 to 500 ns, and 15 on the old registers (logic branch, 22 Dec).
- **The sequencer can pass through LOCKED on stale counts.** When the reference stops one or two edges
  before LOCKED, the sequencer finishes its lock count on divided counts taken before the stop, in its
  first cycles back, and enters LOCKED before it sees the flag. The register mask above hides it from the
  host. The sequencer itself is unchanged, and whether it also sets a spurious sticky lol was not checked.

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

Every parameter is fitted at the bench's own corner by small decks, four ngspice runs at a time.

| deck | gives |
|---|---|
| ring | F against vint at six points over the pump's compliance (0.4 V to VDD - 0.45 V) for every band, and K_vP (vprop - vcm at 50 mV) at the second, fourth and sixth point, in the assembly of `bench/osc_core.sp` (imin and the transconductor offsets included); each point is a transient from its own operating point |
| pumps | up and dn current of both pumps at every code, output from 0.2 V to VDD - 0.2 V in 0.1 V steps; vcm and its source resistance |
| pfd | reset width at zero skew, the late window (skews 0.3 to 1.7 ns), and each pump's net charge per comparison at zero skew (codes 3 and 3), with the detector held in reset through the operating point |
| divider | delay from the clock's edge to divclk at N = 20 and 800 MHz, a check that divclk is high for 16 of the 20 cycles, and divtap's rising and falling edges in cycles before divclk's rise, at N = 20 and (a second deck) N = 15 |
| bias | start-up time, from en to ictl's current within 5% of its end value |
| filter | C1, R, C2 and C3 from small-signal admittances at 1 kHz and 2 MHz, and the preset switch's resistance at 0.1 V |
| vwin | vint at which vlo falls and vhi rises (dc sweep of vint from 0.2 V to VDD - 0.2 V, outputs at VDD/2) |
| range moves | the ring's frequency, one point a period, over its frequency in the last 100 ns, through each of the search's one-step range moves (1 to 2, 2 to 1, 1 to 0, 0 to 1) in the assembly of `bench/osc_core.sp` at band 8, vint = VDD / 2 and vprop at vcm, the range bits moved together through the kit buffers, 400 ns from the move; the model scales the new range's curve by it from the logic's edge |

A few parts are simplified. divtap's edges come a fixed number of ring cycles before the end of each
count, fitted at N = 15 (cell 3 last: rising 6 and falling 2 cycles before) and N = 20 (cell 3 feeding
cell 4: rising 14 and 6, falling 10 and 2 before, so its periods are 8 and 12 cycles), and taken as the
same at every N of each chain length: a development run of the divider deck at every N from 10 to 20
at tt, ss_hot and ff_cold (22 Dec) gave those cycles at every N, within 0.1 of a cycle, and the model
gives divtap divclk's delay. divclk is high for N - 4 - (N mod 4) cycles, which the divider deck checks
at N = 20; the same development run read divclk high for N - 4 cycles at every N, so wherever N is not
a multiple of 4 the model's divclk falls one to three cycles early. Its fall only samples the next count's ratio in
the model, and it was left as it is. The reference's duty cycle is a setting (50% unless a bench moves
it). The zero-skew charge is taken at the default codes and added at every comparison. The window
detector trips exactly at its fitted levels, with no hysteresis or delay; the logic's four-cycle filter
on vint_rail stays. nominal() predates the vwin fit and keeps the levels used before it, 0.45 V and
VDD - 0.5 V. The gm_prop mirror's pole (near 30 MHz) is left out of the loop. Below 0.4 V the ring's curve is held at
its lower end.

The bench prints the linear loop at 800 MHz, N = 20 and codes 3 and 3 (the loop gain of the
architecture's "Loop design" section, with e^(-s T/2) for the detector's sampling), the code pair whose
bandwidth is nearest the geometric middle of 1 to 3 MHz with at least 55° of margin, cold starts at every
ratio from 10 to 20, the same with the reference at 37.5% and at 62.5% duty (every rise of the
loss-of-reference detector's flag with the reference running is counted, up to each lock and 2 µs on,
at 50% as well), calibration against a target 15% above band 0's top and one 15% below the slowest
band's bottom (the reference frequency is moved to put N fref there), and the reference stopped at twelve
points of a period in lock at N = 10, 15 and 20. The flag's latency depends on where the stop falls
against divtap and divclk, so the points are spread evenly. Where the cold start at 10, 15 or 20 does not
lock, those twelve cases run at the nearest ratio that does and that gives divtap the same rate (N = 10 to
15, where cell 3 is the last cell, or N = 16 to 20); the bench prints the ratio used as lor_n_for_n10,
lor_n_for_n15 and lor_n_for_n20, and the missed cold start stays in lock_us. Every case starts from a
real lock, and one whose loop is not in lock 2 µs after its lock flag leaves lor_ref_periods and
lor_band_moves unprinted, so their rows read "not measured". Each ratio's cold start is printed as
lock_us_nN, and a miss is logged with the state it ended in and the kept band's count.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| bw_mhz | 2.190 | 2.275 | 1.836 |
| pm_deg | 51.7 | 54.5 | 42.1 |
| band, vint at 800 MHz (V) | 1, 0.911 | 0, 1.079 | 6, 0.993 |
| K_vI, K_vP at 800 MHz (GHz/V) | 0.584, 0.756 | 0.500, 0.620 | 0.555, 0.677 |
| centring codes (integral, proportional) | 0, 3 | 0, 3 | 0, 5 |
| lock_us (worst of N = 10..20) | 14.46 | 60 (N = 19 and 20 end in CAL_FAIL, band 0 kept) | 60 (N = 10 to 12 end in CAL_FAIL, band 15 kept) |
| calfail_flag | 1 | 1 | 1 |
| lor_ref_periods | 2.75 | not measured | not measured |
| lor_band_moves | 0 | not measured | not measured |
| zero-skew charge, integral and proportional pump (fC) | -0.17, -0.53 | -0.07, -0.59 | -0.24, -0.60 |
| static offset at N = 20 (ps) | 8.4 | not locked | 11.9 |
| bringup_failures | 0 | 0 | 0 |
| fit time (min) | 8.2 | 6.9 | 10.9 |

Bandwidth and phase margin at 800 MHz, N = 20, for code pairs near the default (bw_mhz_iI_pP and
pm_deg_iI_pP in the same runs):

| codes (integral, proportional) | tt | ss_hot | ff_cold |
|---|---|---|---|
| 3, 3 | 2.19 MHz, 51.7° | 2.28 MHz, 54.5° | 1.84 MHz, 42.1° |
| 3, 4 | 2.59 MHz, 56.6° | 2.77 MHz, 57.5° | 2.04 MHz, 49.4° |
| 3, 5 | 3.07 MHz, 58.9° | 3.32 MHz, 58.2° | 2.29 MHz, 54.6° |
| 2, 3 | 2.03 MHz, 56.9° | 2.14 MHz, 58.9° | 1.66 MHz, 48.0° |
| 1, 3 | 1.86 MHz, 63.0° | 1.99 MHz, 63.9° | 1.47 MHz, 55.9° |

Every figure comes from `signoff sim signoff/mallard.toml model --corner tt,ss_hot,ff_cold -j 2` at commit
0b9a86b (model, fitted on the schematic cells of that commit), on a machine shared with other benches
(load average about 10). No pair with the integral code at 3 holds 55° at ff_cold within 1 to 3 MHz.
At ss_hot N = 19 and 20, and at ff_cold N = 10 to 12, do not lock in 60 µs (see "Cold start at the
band ends" below).

The fits on the drawn ring's extraction outlived the bench's 15 minutes in the first clean-clone CI run
with the layout (20 Dec): a ring transient takes 3 s on an idle core and up to 14 s when CI runs every
bench at once, and there were 144 of them. The bench now has 45 minutes. The ring deck now measures
K_vP at the second, fourth and sixth point on bands 0, 7, 8 and 15 and at the fourth on the others; a
middle band scales its own middle value by the shape of its half's end bands, interpolated by band, so
the fit takes 120 transients. On the same records as the full fit (the CI run at 3fdb687), bw and pm
moved by at most 0.07% at tt, ss_hot and ff_cold, and lock_us, cal_fail, lor and bring-up not at all;
the derived points moved by about the full fit's own band-to-band scatter (1.3% and 0.5% mean at tt for
the low and top points). Fitting only bands 0 and 15 in full moved the ss_hot lock error by 15%, so
that variant was not used. The fitted figures with the
drawn ring are in the README's results.

### Runs with the fitted window levels

`signoff sim signoff/mallard.toml model --corner tt`, `--corner ss_hot` and `--corner ff_cold` (one ngspice
run at a time, the model with the vwin fit and the loss-of-reference ratios above; cells of
main at 080c5b5) gave, beside the figures of the table above, which did not move:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| vwin trips, vlo and vhi (V) | 0.485, 1.286 (VDD - 0.514) | 0.461, 1.220 (VDD - 0.490) | 0.509, 1.354 (VDD - 0.536) |
| lock_us (worst of N = 10..20) | 14.46 | 60: N = 19 and 20 end in CAL_FAIL (counts 58 and 55) | 60: N = 10, 11, 12 end in CAL_FAIL (counts 84, 76, 70) |
| lock_us at the ratios that lock | up to 14.46 | 13.34 to 14.14 | 13.34 to 14.14 |
| loss-of-reference ratios for N = 10, 15, 20 | 10, 15, 20 | 10, 15, 18 | 13, 15, 20 |
| lor_ref_periods | 2.875 | 3.042 | 1.917 |
| lor_band_moves | 0 | 0 | 0 |
| static offset at N = 20 (ps) | 8.4 | not measured (no lock at N = 20) | 12.0 |
| calfail_flag, bringup_failures | 1, 0 | 1, 0 | 1, 0 |
| fit time (min) | 9.7 | 9.2 | 10.8 |

Both loss-of-reference rows are now measured at every corner, from a real lock, and are met. cold_lock
still misses at ss_hot and ff_cold for the reason given below.

### Step comparison against the transistors

The loop bench's step decks (`make loop-steps`) seed the model from the transistors at one reference
edge: vint, vprop and vcm, the phase error there, and the ring's frequency over the 10 ns before it. The
model then takes the same 0.5 ns phase step or +0.5% frequency step, and the two phase errors are
compared over 40 cycles.

- **The seed was not a steady state of the model** (records of the first recorded attempt, tt, loop
  branch cells at codes 3 and 3: 32.6% on the phase step and 24.0% on the frequency step). Left without a
  step from that seed, the model's phase error moved from -53 ps to +76 ps within 10 cycles and settled
  near +5 ps (nominal() parameters, development driver). Causes: the ring was trimmed to the
  transistors' frequency over the last 10 ns (799.83 MHz), which is part of one period and catches the
  tail of the proportional pulse, while a locked loop's mean is exactly N fref; and the transistors'
  static offset (-53 ps there) is not the model's, whose pumps' zero-skew charge gives about +5 ps
  (loop_static_offset). Fix: the step run now takes the seed as the loop's equilibrium. The integral path
  gets a fixed charge at every comparison that cancels the pumps' net charge at the seed's error, and the
  ring's trim is found by secant steps so that the model, left without a step, holds that error (mean of
  cycles 9 to 12 within 0.05 ps). The 10 ns frequency is only the secant's start. Unit tests: a seed
  error of ±0.3 ns is held within 15 ps without a step, the second edge after a 0.5 ns step reads
  -419.2 ps from the hand figure, and a step from a seed of -0.3 ns follows the one from zero within
  15 ps. On the first attempt's transistor records with nominal() parameters (fitted on other cells,
  so a guide only) the phase step went from 43.2% to 20.3% and the frequency step from 42.2% to 54.7%.
- **What the trims leave.** The transistors recover from the phase step with little overshoot and from
  the frequency step slowly (113 ps of the 518 ps peak left after 40 cycles), where the model overshoots
  and comes back within 25 cycles. Both point at less integral gain in the transistor loop than the
  fitted K_vI I_I / C1: with the ring's slope about vint scaled by 0.6 the same offline comparison gave
  14.7% and 29.6%. The pumps are not the cause, because the integral pump's charge against skew in the
  fit's detector deck rises at 22.0 µA (code 3, 20.3 µA dc). The ring model is not far off on the fast
  scale either: driven by the transistors' own vint and vprop - vcm, cycle by cycle, it follows the first
  eight cycles after the step within about 10 ps a cycle. It does not follow the slow part: from 2.7 to
  3.5 µs vint rose 2.3 mV while the phase error stayed flat, so the transistor ring ran slower at the same
  controls as time went on, by about 1.2 MHz/µs. No scaling was put into the model, because the fits
  give no reason for one.
- **The second attempt was stopped by the bench's limit** (`make loop-steps CORNER=tt`, model at
  commit 57b8d2d, cells of main at 080c5b5, codes 3 and 4). The preset search found
  band 1 and the settling run settled at 1.8 µs (drift -4.51 ps, mean error 48.70 ps), but signoff ends
  the loop bench at its 45 minutes, when both step decks stood at 2.05 of their 3.55 µs (about 0.04 µs
  of loop a minute, with ten to twelve ngspice runs on the machine). No step figure came out. The target
  runs the bench under signoff, so it cannot finish under the present limit. A direct run of the driver
  (same environment, fit decks of the stopped run reused, LOOP_PRESET "1 0.8384") stopped at once with
  "the preset left the pump's compliance": the preset's first step assumes 200 MHz/V and overshot. There
  was no time left for a third run. model_phase_step and model_freq_step keep their first attempt's
  figures (32.6% and 24.0%).
- **The ring's gain to vint droops over microseconds.** A development deck (the fit's ring assembly at
  tt, band 1, vint held by a source at 0.90 V and stepped by +10 mV at 0.6 µs, 3.6 µs, tmax 25 ps, rshunt
  1 GOhm as in every deck) ran at 790.9 MHz just after the operating point, 791.8 MHz from 0.3 µs on, and
  797.80 MHz 20 ns after the step: a fast gain of 0.598 GHz/V, as the fit's 0.584. It then fell steadily,
  to 797.24 MHz at 1.5 µs, 796.52 MHz at 3.0 µs and 796.34 MHz at 3.55 µs, still falling. An exponential
  through those points gives a time constant of about 4 µs and a final gain near 0.33 GHz/V. Every ring
  point of the fit is read within 10 ns of its own operating point, so the fit gives the fast gain only,
  while the loop's integral tail lives on the slow one. This is the direction of the step comparison's
  residue, and also a likely cause of the settled loop's slow vint ramp and part of its static offset
  (loop_static_offset). On the first attempt's records the model with such a droop (45%, 4 µs) moved
  the comparison only to 19.6% and 51.7%, because 40 cycles are 1 µs, so the droop is not the whole
  difference either.
- **The droop is rshunt's.** The same deck with rshunt left out, and again with rshunt at 1e12 Ohm, both
  reached their operating points and gave the opposite tail: 798.47 and 798.43 MHz 20 ns after the step,
  then a slow rise to 798.99 and 798.97 MHz at 3.55 µs. Before the step they crept up too (791.2 MHz
  after the operating point, 792.4 MHz at 0.56 µs). So with 1 GOhm from every node to ground some node of
  the ring assembly settles over microseconds towards a level that the resistor sets, and the ring's
  gain to vint and its frequency at fixed controls move with it. Which node it is was not found. Every
  transistor deck of the loop uses rshunt = 1e9 to reach its operating point, so the loop bench's step
  decks and settled offset carry this too. The model was not changed for it: the fit's ring points, read
  10 ns after their operating points, agree with the fast gain either way (0.598 GHz/V with rshunt,
  0.605 without). The loop deck should reach its operating point with rshunt and then run without it,
  or with 1e12 Ohm, before the step comparison is run again.

### Cold start at the band ends

The failing cold starts were traced in the model on the fits of `signoff sim signoff/mallard.toml model
--corner ss_hot` and `--corner ff_cold` (the cells of commit 080c5b5), with a
development driver that loads the fitted parameters the bench wrote and logs every band move, state,
count and window trip. All five end the same way. The search runs with preset on, so every band is
counted at vint = vcm (0.855 V at ss_hot, 0.943 V at ff_cold). It keeps the right band, the end band
nearer the target, and 0.28 µs after its last count it enters CAL_FAIL, because that band's 64-cycle
count is more than 4 away from 64. Neither window comparator trips, ACQUIRE is never entered, and there
is no time-out or second search. The bench then waits out its 60 µs.

| corner | N (target) | kept band, its frequency at vint = vcm | count | state |
|---|---|---|---|---|
| ss_hot | 19 (760 MHz) | 0, 686.8 MHz | 58 | CAL_FAIL |
| ss_hot | 20 (800 MHz) | 0, 686.8 MHz | 55 | CAL_FAIL |
| ff_cold | 10 (400 MHz) | 15, 524.5 MHz | 84 | CAL_FAIL |
| ff_cold | 11 (440 MHz) | 15, 524.5 MHz | 76 | CAL_FAIL |
| ff_cold | 12 (480 MHz) | 15, 524.5 MHz | 70 | CAL_FAIL |

At ss_hot the band output reads 1 afterwards only because band 1 (c + 1) was counted last, and CAL_FAIL
moves nothing. So the earlier reading, that the search ends in band 1, was wrong. Band 0 does reach
800 MHz at ss_hot (885 MHz at the compliance edge, vint 1.08 V for 800 MHz). But the tuning curves are
far from symmetric about vcm: band 0 spans -24% to +29% about its vcm frequency at ss_hot, and band 15
spans -26% to +35% at ff_cold. The calibration threshold, 7.8% at vcm, assumes the plan's ±17% about
vcm. The logic does what the architecture asks, and the model follows the fitted cells, so neither was
changed. The cause is the end bands' frequency at vint = vcm.

To find exactly how far the end bands must move, the same driver scaled the end band's whole curve (F
and K_vP) in 0.25% steps until the cold start locked within 25 µs:

| corner | N | end band at vint = vcm (now) | needed | same curve's end | lock |
|---|---|---|---|---|---|
| ss_hot | 19 | band 0, 686.8 MHz | at least 702.3 MHz (x 1.0225) | top 905 MHz at 1.26 V | 14.52 µs, count 60 |
| ss_hot | 20 | band 0, 686.8 MHz | at least 740.1 MHz (x 1.0775) | top 954 MHz at 1.26 V | 14.20 µs, count 60 |
| ff_cold | 12 | band 15, 524.5 MHz | at most 512.7 MHz (x 0.9775) | bottom 378 MHz at 0.4 V | 11.48 µs, count 68 |
| ff_cold | 11 | band 15, 524.5 MHz | at most 470.7 MHz (x 0.8975) | bottom 347 MHz at 0.4 V | 11.48 µs, count 68 |
| ff_cold | 10 | band 15, 524.5 MHz | at most 428.8 MHz (x 0.8175) | bottom 316 MHz at 0.4 V | 11.48 µs, count 68 |

The rule behind every row is the count: the kept band at vint = vcm must run within 60/64 to 68/64 of
the target, give or take the window's one count. Note that the project's oscillator rows would not be
enough at ff_cold. Band 0's top of 1000 MHz at ss_hot (osc_band0_top) would put band 0 at about 776 MHz
at vcm, which covers N = 19 and 20. But a lowest band whose bottom just meets osc_bottom (360 MHz) would
still run at about 488 MHz at vcm, which leaves N = 10 and 11 flagged. Either the bands' rows should be
written on the frequency at vint = vcm (band 0 at least 740 MHz at ss_hot, band 15 at most 429 MHz at
ff_cold), or the search should count at a preset level nearer the middle of each band's frequency range.
Both are changes to the band plan or the architecture and need their own review. This is recorded as
the first attempt on cold_lock: the best figure stays 14.46 µs at tt and 60 µs (a CAL_FAIL) at ss_hot and
ff_cold.
A second attempt tried the search change that this trace suggests: an end band whose count lies beyond
the 4-count limit in its own direction (band 0 slow, band 15 fast) is kept and the loop closed, so that
ACQUIRE decides. It was built on a branch (the sequencer, two logic bench cases, a longer cal-fail wait in
the model bench) and run with the drawn ring's extraction: the model locked every N from 10 to 20 at tt
(14.30 µs) and at ss_hot (14.62 µs), with calfail_flag = 1 at both, and the two logic bench cases that
miss on the present search passed (88 cases, 0 failures). The ff_cold runs stopped at the bench's time
limit during the fits. At ss_hot N = 20 locked at vint 1.171 V, 49 mV (about 2.7% of tuning) below the
vhi trip. The change was reviewed on paper at the same time ("Review of the end-band search change" in
the design review), which showed that 400 MHz at ff_cold lies below band 15 at the vlo trip, that the
end-band locks keep far less than the 9% drift budget, and that a final vint just above a trip gives an
endless round of lock, loss of lock and search. The change was therefore not merged: cold_lock stays
open, and the fix is the ring's range at the window trips (band 0 at least about 917 MHz and band 15 at
most about 343 MHz at the compliance edges).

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
- **Gains 2 to 3 times the osc bench's and zero-skew charge 25 times the pfd bench's** once gm_int ran
  through lvt mirrors and the pump held vx with buffers (tt: K_vI 1.089 and K_vP 2.44 GHz/V, vint 1.036 V
  at 800 MHz, q0_int -4.32 fC, against 597 and 778 MHz/V, 0.92 V and -0.18 fC). Causes: gm_int's mirrors
  now take 10 to 20 ns to follow a vint step (more when gm_int starts from near zero), so stepped ring
  points 4 ns apart were read while ictl still moved, and the last K_vP point, 4 ns after vint fell from
  the top, read 4.4 GHz/V. In the pfd deck en was high at the operating point, which left up high and dn
  half way, so vx started away from out and the first comparisons carried its 100 ns recovery. A development
  deck at band 1 (osc_core, tt) agreed with the osc bench: from operating points 773.6 / 803.8 / 833.7 MHz at vint 0.87 /
  0.92 / 0.97 V (601 MHz/V) and 764.2 / 842.6 MHz at vprop - vcm of -50 / +50 mV (782 MHz/V, the same
  through a current in R or a source across it), and a stepped run gave the same values 20 ns after each
  step. The pfd deck with the detector reset at the operating point read -0.169 fC from the first
  comparison on. Fix: each ring point is its own transient from its operating point (3 ns, 4 ns for bands 8
  to 15, before the window), at six vint points with K_vP at three; the detector's en rises at 20 ns and
  the first comparison is at 30 ns. At tt the fit now gives K_vI 0.584 and K_vP 0.756 GHz/V, vint 0.911 V
  and q0_int -0.170 fC. The fit took 8.2, 6.9 and 10.9 minutes at tt, ss_hot and ff_cold, two
  benches at once on a loaded machine.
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

### Calibration over the current ranges

The model fits the ring in every current range at every corner, each range from its own transistor decks
and never scaled from another. The nominal range is fitted in full (six vint points, K_vP). The slow and
fast ranges are first measured only where the search counts, every band at 0.45 and 0.55 VDD around vcm,
with the slow range's band 15 at the bottom of the compliance and the fast range's band 0 at its top, so
that the calibration-failure targets lie beyond the ring's measured extremes. The cold starts N = 10..20
on those fits name the ranges that the search keeps, and those ranges are fitted in full before every
figure is taken; a lock in a range measured only at the search's points stops the bench. At ss_hot the
fast range and at ff_cold the slow range is fitted in full. In the slow range the lowest vint point starts
its window 24 ns after the operating point, and the windows are 12 and 16 ns, because the slowest bands
run near 100 MHz there at ss_hot. Fitting all three ranges in full had taken the model bench from 9.6 to
19.7 CPU-minutes at tt (jitter included), and to 18 at ss_hot and 25 at ff_cold, and the clean-clone run
at f8d6445 from 245 to 298 core-minutes.

The search moves the range as the logic description says. The loop's figures are taken where the search
keeps 800 MHz: range 1, band 0 at tt (2.29 MHz, 65.2°), range 2, band 0 at ss_hot (2.13 MHz, 67.0°), and
range 1, band 5 at ff_cold (1.80 MHz, 60.7°). The cold starts, from the clean-clone CI run at 1ab4119 (the range-logic branch at ec6427a gave the
same) with the fits of the drawn ring at each corner:

| corner | N | range moves | lock, worst | lock room, worst |
|---|---|---|---|---|
| tt | 10 to 20 | none | 12.38 µs (N = 18) | 20.5% |
| ss_hot | 17 to 20 | 1 to 2 | 18.78 µs (N = 17 and 20) | 13.4% (N = 20, towards vhi) |
| ss_hot | 10 to 16 | none | 11.42 µs | 21.6% |
| ff_cold | 10 to 12 | 1 to 0 | 16.54 µs (N = 11 and 12) | 37.8% |
| ff_cold | 13 to 20 | none | 12.06 µs | 22.9% |

Each corner's slowest cold start, with every change of range, band or pump enable (`cold_start_trace.txt`
in the model's run folder; vint is held at vcm until the loop closes):

| corner, N | trace (µs: range, band) |
|---|---|
| tt, 18 | 0.01: 1, 8; 4.16: 1, 4; 4.84: 1, 2; 5.59: 1, 1; 6.26 to 10.31: final pair 2 and 1, band 2 kept; pumps on at 10.34; lock at 12.38 |
| ss_hot, 17 | 0.01: 1, 8; 4.01: 1, 4; 4.69: 1, 2; 5.36: 1, 1; 7.64: 1, 0 (count too low); 9.69: 2, 8; 10.84: 2, 4; 11.51: 2, 2; 12.26: 2, 1; 14.54: 2, 2 kept; pumps on at 16.59; lock at 18.78 |
| ff_cold, 11 | 0.01: 1, 8; 3.91: 1, 12; 4.59: 1, 14; 5.26: 1, 15 (count too high); 7.64: 0, 8; 8.71: 0, 12; 9.49: 0, 10; 10.16: 0, 9; 10.84 to 15.06: final pair 10 and 9, band 10 kept; pumps on at 15.09; lock at 16.54 |

The transistor loop bench still holds the nominal range at every corner, so at ss_hot it locks 800 MHz on
band 0 of the nominal range near the top of its compliance, where the search would have moved to the fast
range.

### Mismatch at the search's last band

At ss_hot the search keeps band 0 of the fast range for N = 20, and that band ran 755.4 MHz at vcm against
the 750 MHz that a 4-count limit asks. No bench had measured the ring's frequency under mismatch where
the search decides. The `osc_band0` bench (band 0 of the fast range at vcm in the osc assembly, 10
mismatch samples at ss_hot, drawn ring extracted) gave 718.1 to 773.5 MHz, a mean of 749.5 MHz and
2.7% rms, with five samples under 750 MHz. The model at ss_hot with every ring curve scaled to the
slowest sample (x0.951) ended in CAL_FAIL with a count of 58 (development run at the end-band
branch's base, 22 Dec). The same band reaches about 907 MHz at the upper window trip (model fit), so
every sample could hold 800 MHz.

The spread is the ring's own. A development deck with an ammeter in ictl gave 114 to 118 µA over the
same samples (0.9% rms, not in step with the frequency), and the footer reference branch at four times
its area moved the schematic ring's spread only from 1.4% to 1.2% rms, so the main and latch devices
carry most of it.

- **More current in the fast range did not fit.** Five MK4 units instead of three took band 0 at vcm at
  ss_hot to 823.7 MHz (slowest sample 783.1 MHz), but the osc bench then missed rows that hold today:
  the half-range fell to 16.99% at ss_hot and 16.53% at tt and -40 °C, the temperature drift reached
  -4.16% at tt and 125 °C and -4.74% at ff and 125 °C, and the largest step 11.22% at tt and 125 °C
  (development runs, 22 Dec). Fixed current dilutes the transconductors' share, so band 0 can't be
  raised without narrowing its tuning.
- **Fix, in the logic.** An end band that misses towards the target with no range left that way is
  kept up to 8 counts off, and the loop decides whether it reaches (see the logic description). Every
  sample now calibrates at N = 20 at ss_hot. The model with the slowest sample's ring keeps band 0
  with a count of 58 and locks after 19.1 µs, with vint at 1.050 V 2 µs later, which leaves 7.8% of frequency
  to the upper window trip (lock_room asks 9% of the nominal die). From ss_hot the die can only cool, which
  the osc bench puts at -2.93% for ss at -40 °C, and a higher supply makes the ring faster (+1.69% at
  1.89 V), so the 7.8% covers both. From the samples' mean and spread, about 0.8% of dice would run band 0 under 700 MHz at vcm
  (2.4 sigma) and still end in CAL_FAIL at N = 20 at ss_hot. The logic bench adds a slow die that locks
  on the end band, an end band that can't reach (CAL_FAIL after the second search), and the range that
  never moves back beyond the wider limit. The case with the fast range's band 15 12.5% fast now expects
  a lock on that band, because 8 counts are inside the new limit.

### False loss of reference at the reference's duty ends

At ss_hot and N = 20, with the reference at 42% or 58% duty or further out, the loop never locked: the
loss-of-reference detector flagged a running reference during the search, and each flag sent the
sequencer through HOLDOVER back to PRESET. No bench could show it. The model's divtap was a square wave
at fvco/8 at every N with the reference at 50%, and the Icarus loop model spaced divtap evenly.

- **Cause.** divtap is cell 3's output. For N = 16..20 cell 3 feeds cell 4 and its two periods a count
  are 8 and N - 8 VCO cycles (divider deck at every N at the three corners, development run of 22 Dec;
  see "Loop model"). Retune's limit, floor(5/8 * r / 32) + 1 divtap edges, takes the mean period. In
  the search at ss_hot and N = 20, band 1 of the nominal range runs about 593 MHz at vcm, S is about 47
  and the limit one edge, and the 8-cycle period (13.5 ns) is shorter than a reference phase of more
  than 54% of the period. The range step's bound had the same kind of error: 1.375 against the fits'
  1.50 at vcm (nominal against slow at ss_hot; 1.41 at ff_cold) and 1.81 at vint = 0.4 V at ff_cold.
- **Shown first.** The model takes divtap's edges from the divider deck at N = 15 and 20, the
  reference's duty is a setting, and the bench counts every rise of the detector's flag. On the logic as
  landed, the cold starts at N = 20 at ss_hot with the reference at 37.5% and at 62.5% never locked in
  60 µs, with 11 flags each, the first 6.3 µs after the enable; every other ratio, and N = 20 at 50%,
  locked with no flag (`signoff sim` of the model at ss_hot, 22 Dec, commit 4781afd).
- **Fix, in the logic.** The limit adds the shortfall of the shortest run of divtap periods, (1 - 16/N)
  of a mean period, and a range step up is bounded by 2 (two steps by 2.44); see the logic description.
  In lock the limits do not change. The shortfall moves the limit once more after the first PRESET
  block at N = 10..15, so the search there starts about four reference cycles later.
- **Runs.** `signoff sim` of the model at each corner (23 Dec, logic of commit 9d9b89f): no flag in any
  cold start at N = 10..20 at 37.5%, 50% and 62.5% duty; worst lock at the duty ends 12.06, 19.10 and
  16.86 µs at tt, ss_hot and ff_cold (18.78 µs at N = 20 at ss_hot, at both ends). A development sweep
  of 21 duties from 37.5% to 62.5% at every N on each corner's fitted parameters raised no flag, nor at
  ss_hot with the slowest mismatch sample's ring. Loss of reference in lock: 3.21, 3.50 and 3.46 periods.
  With the divider's divtap edges and the new limit, the model's search at ff_cold and N = 20 keeps band 4 (count 65) where
  it kept band 5, and the slowest cold start at ss_hot moved from 18.78 µs (N = 20) to 19.10 µs (N = 17).
- **Logic bench.** 66 cold starts at 37.5% and 62.5% duty at every N, with the ring as fitted and at
  80% and 75% of it; on the logic as landed the four at N = 20 with the slower rings failed (17 to 46
  flags, no lock in 80 µs). The loss-of-reference cases timed the flag by irq less two pclk cycles,
  which reads up to a pclk cycle (0.8 reference periods) late; after the fix lor_range_move_slower, whose
  stop now falls at another point of divtap, read 4.15 periods that way while the detector flagged 3.44
  periods after the first missing edge. The cases now time the detector's own flag, which the model
  reads, and check that irq follows within three pclk cycles.

### Late loss of reference after a move to a slower setting

At ss_hot and N = 20 a reference stopped in the first microsecond after the search's move to the fast
range was flagged up to 4.15 reference periods after the first missing edge. The model bench timed the
flag only from a lock, the logic bench stopped the reference once half a period after a range move at
nominal() parameters, and the Icarus sweep stopped 137.5 ns apart around its ideal loop, held low only.

- **Cause.** Before a move retune scaled the divtap rate bound to the fastest the new setting can run,
  and never lowered it for a slower band; the next clean block, about 1 µs later, did. The move to the
  fast range scaled the bound by 2 from band 0 of the nominal range (53, a limit of 2 edges) and also
  set band 8, eight bands slower: the limit read 3 edges while the ring ran at 459 MHz, and three
  divtap periods of 17.5 and 26.2 ns plus the detector's two take more than 4 reference periods.
- **Shown first.** The model's reference can be held high as well as low, and the model bench stops it
  every 12.5 ns through the first 1.2 µs after each range move in cold starts at N = 10, 17 and 20 at
  37.5%, 50% and 62.5% duty (rows lor_range_move_late, lor_range_move_running, lor_range_move_band). On
  the logic as landed, 18 of 1152 stops at ss_hot came later than 4 periods, all at N = 20, worst 4.151
  (37.5%, held high); ff_cold's move to the slow range at N = 10 gave at most 2.96 (development run of
  the bench of commit e9648e0 on the parameters fitted by `signoff sim` of the model on 23 Dec).
- **Fix, in the logic.** Retune keeps a second bound, the new setting's own, with a factor below 1 for
  steps towards a slower band, and drops to it once the move has landed (on the edge that moves band and
  range, or when the divider acknowledges a ratio); see the logic description. At the move to the fast
  range the limit is 2 edges from that edge on. The first fix made the Icarus sweep flag a running
  reference at N = 20 in BIAS, on the edge where the armed limit of 2 arrived: the detector's run
  comparison, made a cycle ahead with the limit sent before arming (1, from the ring as it started),
  set the flag. Its duty part alone does the same on the logic as landed. The detector no longer acts
  on a comparison made with a lower limit than the one in force. Compared directly with the limit in
  force, that check put the limit back on the flag's path, and the clean-clone CI run at 279e708 failed
  logic_setup (-0.066 ns at the flow's slow corner, limit_sync to lor_keep's enable). The rise is now
  registered on the edge that loads the limit, from the synchroniser's next value (setup +0.361 ns,
  `signoff sim` of the flow at aa196bc). Ignoring the comparison after every load, lowered limits
  included, was tried first and delayed the flag by a divtap period where a stop met a load: 4.29
  periods at ss_hot at the arming edge at every N, 4.71 at tt and N = 13.
- **Runs.** Development run of the model bench on the same parameters (logic of commits 279e708 and aa196bc): no
  stop later than 4 periods (worst 3.81 at ss_hot, right at the move, before the lower limit lands;
  2.96 at ff_cold), no flag on a running reference, no band move. A development sweep stopping the
  reference every 12.5 ns from 2 to 30 µs after the enable at every N, at the three duties, held low and
  high, on the tt, ss_hot and ff_cold fits, raised no flag on a running reference; every stop at
  N = 10..13 and 16..20 came within 3.84 periods. `signoff sim` of the model at each corner (23 Dec,
  logic of commit aa196bc): the three new rows met at ss_hot (0 of 1152 stops late, worst 3.81) and
  ff_cold (0 of 576, worst 2.96); loss of reference in lock 3.21, 3.50 and 3.46 periods as before; the
  cold starts at ff_cold at N = 11..15 lock 0.16 to 0.32 µs sooner, because the limit is already low
  when the search's first PRESET block ends (worst 16.54 µs, was 16.86); tt and ss_hot as before.
- **Left open.** The same sweep flags stops in PRESET at N = 14 and 15 up to 4.42 periods (tt) and 4.39
  (ss_hot), on the logic as landed as well. The ring starts on band 8, so divtap at N = 15, one period a
  count, runs at 25.2 MHz at ss_hot, slower than the reference, and even a limit of one edge takes three
  divtap periods. At tt the late stops fall in the few cycles around the ratio's move from 20 to 15 at
  PRESET entry, before the lower limit lands. It stands in signoff/pending (lor_start_n14_n15).

### Late loss of reference through a range move

The model moved the ring to the new range's frequency on the edge of a range move, and at ss_hot and
N = 20 it put the latest stop after the move to the fast range at 3.81 periods (the limit that covered
both settings still in force). A report of the same stop at 4.05 periods, and up to 4.57 with the ring
at the slowest mismatch sample, came from a ring that ran on the nominal range's current for a while
after the move.

- **Cause, in the circuit.** A transistor deck of the oscillator assembly (`bench/osc_core.sp`, extracted
  ring) at ss_hot, band 8, vint = VDD / 2, the range bits moved from 1 to 2 together through the kit
  buffers: the ring runs 375.1 MHz before the move, 252 MHz 15 ns after it, 442.5 MHz after 100 ns and
  456.7 MHz after 200 ns. With the bias's nodes saved, the switch that joins the fast range's mirror
  gate (gk, held at ground) to the bias mirror's gate (nm) pulls nm from 0.628 to 0.559 V within 10 ns,
  so the sinks into ictl give up current until nm recovers (0.624 V after 100 ns). The development deck
  of 21 Dec that set the first trial's settle after a range move held ictl at a fixed voltage and took
  the current's mean over 0.1 µs, which hides this.
- **Cause, in the logic.** Before the move the bound was the old one scaled by the range step (106 from
  53, limit 3 edges), and it was not lowered for the eight slower bands; after the move the lower limit
  (2) went out on the next reference edge, which a stopped reference never gives.
- **Shown first.** The fits run one deck for each one-step range move and the model scales the ring by
  that curve (commit ea9acba); the model bench adds the stops of the slow ring (x0.951) at ss_hot and
  N = 20 through the first 0.3 µs after each move (rows lor_range_move_slow_ring_late, _running,
  _band). On the logic as landed (`signoff sim` of the model, 23 Dec): lor_range_move_late 14 of 1152 at
  ss_hot, worst 4.63 periods; the slow ring 10 of 144, worst 4.61; ff_cold 0 of 576.
- **Fix, in the logic** (commit 449d5f3). Before a move the bound is the larger of the old one and the
  new setting's own (80 for this move, limit 2), and the limit is formed from the bound that an edge
  leaves, so the lower limit leaves with the move itself. Tried first on its own (development runs on
  the ss_hot fit, N = 20, stops through 1.2 µs), the early send left 1 of 192 stops late at 37.5% and
  at 50% duty as fitted (4.19, the stop right at the move, held high) and 1 or 2 of 192 at each duty
  with the slow ring (4.50); with both changes none.
- **Runs.** `signoff sim` of the model at tt, ss_hot and ff_cold (23 Dec, logic of 449d5f3): ss_hot
  0 of 1152 late, worst 3.55; the slow ring 0 of 144, worst 3.73; ff_cold 0 of 576, worst 2.96; no flag
  on a running reference, no band move while stopped. A development sweep stopped the reference every
  12.5 ns from 50 ns before to 300 ns after every range, band and ratio move of cold starts at N =
  10..20, at 37.5, 50 and 62.5% duty, held low and high, with the ring as fitted and at x0.951, on the
  tt, ss_hot and ff_cold fits (80,752 stops): no flag on a running reference, no band move while
  stopped, every stop at N = 10..13 and 16..20 within 3.98 periods but two at 4.03 (below).
- **Left open** (`signoff/pending` lor_start_n14_n15). The ring on band 8 at ss_hot is slower than the
  detector needs: at N = 14 and 15 in PRESET (up to 4.30 as fitted, 4.64 at x0.951), and at N = 20
  with the slow ring in the 25 ns before the first trial's move from band 8 to band 4, where the limit
  already covers band 4 (4.03; the logic before this fix gives the same). A ratio's lower limit still
  waits for the divider's acknowledgement through the reference domain: at tt the stops in the 100 ns
  after the move from 20 to 15 at PRESET entry come up to 4.42 periods. A switch in the divtap domain on
  the divider's acknowledgement would arrive later than the flag itself (two divclk edges to take the
  request, an end of count, then its own synchroniser), so it was not built. A fitted table for faster
  band steps (the fits' largest ratio plus 3% instead of 1.11 a step) was tried against the 4.03 stop
  and left it unchanged, so it was not kept.

### No deck store

Until 22 Dec the model's fit and noise decks went through a store in `build/store` that a later run read
back, so the planted pump fault's reruns simulated only the decks that hold the pumps (48 s instead of
about 6 minutes at tt). That is a cache between runs, and a fault's rerun must be a rerun, so the store is
gone. Within one run of the bench a deck of the same text is still simulated once: the second fit pass
(the ranges that the search keeps, fitted in full) takes the first pass's runs made in the same process,
and nothing outlives the process. A deck still loses the subcircuits that its instances never reach, so
the ring fit holds no pump and the pump fit no ring.

To pay for the fault's whole rerun, the two search points of a range fitted only there (0.45 and 0.55
VDD) count over shorter windows, 8 and 11 ns instead of 12 and 16 in the slow range and 4 and 6 ns instead
of 5 and 8 in the fast range, and a range fitted in full runs as four decks of four bands so that the
second pass keeps all three jobs busy. Shorter windows in the nominal range were tried on the tt records
and moved K_vP by 2.7% and the bandwidth by 2.6%, so they were not taken. Every printed figure of the
model bench stayed the same to the last digit at tt, ss_hot and ff_cold (model branch at 28c9a9a against
dd59ed5, 22 Dec, drawn ring extracted). The bench then took 9.0 / 8.4 / 15.6 wall-minutes and 20.2 / 22.6
/ 39.3 CPU-minutes at tt / ss_hot / ff_cold on a machine shared with other simulations (13.0 / 8.9 / 16.1
and 26.3 / 21.8 / 36.7 before). ff_cold costs most, because its slow range is fitted in full (2428 ns of
ring transients).

## Logic through the stock flow

`flow/run.sh` takes `rtl/` through the stock OpenROAD flow for sky130hd with the SystemVerilog front end
(`SYNTH_HDL_FRONTEND = slang`), both Liberty corners in one run (`CORNERS = slow fast`, ss 100 °C 1.60 V
and ff -40 °C 1.95 V) and a 5% derate on cells and nets, early and late, in `flow/mallard_logic.sdc`.
The tree is built without repair, then `flow/post_cts.tcl` reads the SDC again with the tree in place and
repairs timing, so that the port budgets count from the clocks' mean arrival at the registers. The design
has four clocks, all entering at ports, timed as asynchronous groups because every crossing goes through
the synchronisers described in `doc/logic.md`.

| clock | period (ns) | why |
|---|---|---|
| pclk | 16 | 50 MHz bus, plus 25% |
| refclk | 22 | 40 MHz reference plus margin; half-period transfers get 1.9 ns more setup uncertainty for a 37.5% phase |
| divclk | 6 | the ring reaches 1.37 GHz at ff_cold on band 0, 137 MHz at N = 10 |
| divtap | 5 | an eighth of that ring at N = 16..20, 171 MHz |

With `CORE_UTILIZATION` 35 the routed block has 3204 cells, 493 of them flops, on a die of 91,870 µm²,
and ends at 40% utilisation once the tree and repair buffers are in (clean-clone CI run at 0cb5f4e). The
run takes about 9 minutes on four threads (21 CPU-minutes), most of it in pin access, which runs in global
routing, in detailed routing and again after any antenna repair.

- **refclk missed setup by 4.0 ns at 16 ns.** The band's rate bound in `retune.sv` goes through a shared
  multiplier (band, step factor, a 15 x 8 product, saturation), about 21 ns at the slow corner. Fix: the
  reference is constrained at 22 ns, still faster than 40 MHz, with the duty-cycle limit applied as extra
  uncertainty on half-period transfers.
- **The route figure was refused.** The router's metrics repeat `detailedroute__route__drc_errors` once
  for each pass, because it routes again after an antenna repair. Fix: the reader takes the last value.
- **One run took 12.5 minutes** because pin access ran a third time after a post-route antenna repair.
  Fix: utilisation 40% to 35%; later runs needed no antenna re-route.
- **Stale hold budgets after the SDC was read again.** `set_input_delay -min ... -add_delay` kept the
  earlier, smaller minimum. Fix: minimum delays are set without `-add_delay`.
- **The loss-of-reference detector missed setup by 2.91 ns at the slow corner.** It took its sample on
  the rising divtap edge and compared it on the falling edge, and at 171 MHz the comparison with the
  limit needs about 4.8 ns against a 2.5 ns half period. Fix, in two steps: the comparison moved to the
  next rising edge (slack -0.80 ns, now on the limit's adder and the run comparison), then both
  comparisons of the run with the limit are made a cycle ahead and registered, so the flag's path holds
  only the change test. Setup slack is +0.28 ns at the slow corner and hold +0.09 ns at the fast one
  (`signoff sim` of the flow bench at tt, 21 Dec). The flag comes half a divtap period later than
  before: the model's worst at tt went from 2.58 to 3.21 reference periods (limit 4), and the logic
  bench's cases now flag within 0.92 to 3.05 periods.

## Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random jitter
is an estimate, made by the model bench at tt (`model/noise.cpp`, integration in `tools/jitter.cpp`).
The reference is assumed noiseless. The ring is run open loop at the band and vint that the model keeps
for 800 MHz at N = 20, in the oscillator assembly (bias, idle pumps, filter, both transconductors, the
drawn ring's extraction, the buffer with the ADC load and the first divider cell).

- **Impulse sensitivity.** One transient with 41 charge kicks of 3 fC, into p1 and into n1, spread over
  the cycle at a constant 4.382 periods apart. Each kick's edge delay D comes from a least-squares fit of
  clkout's edges before and after it (quadratic in the period count), and Γ = -2πD / (T q).
- **Kick linearity.** A second train of 6 fC kicks at the 3 fC train's phases (three transients beside
  the `.noise` decks, each kick placed within 0.0025 of a period of its pair) gives Γ again, and the row
  isf_linearity takes the largest difference over the 40 phases as a share of the 3 fC Γ's rms. It reads
  56.80% at tt against 5%, missed (model branch at 28c9a9a, 22 Dec, drawn ring extracted): every
  difference has the same sign (mean -12.1% of the rms, spread 11.2%), worst at n1 near x = 0.98 (-0.0302
  against -0.0357 rad/fC). Two development runs on the same fits show why. 1.5 fC against 3 fC reads
  22.67% (mean -6.7%), so the difference halves with the charge and the 3 fC kicks are not small enough:
  the 3 fC train overstates Γ, and at 1.5 fC the estimate reads 37.42 ps instead of 39.69. The 3 fC train
  repeated at the same phases reads 8.25% (mean -0.3%), which is the deck's own numerical floor, and it
  grows as the kicks shrink, so no kick size meets 5% with this deck. The earlier check (one 6 fC kick
  at x = 0.56, which the design notes gave as 0.12% and the clean-clone run at a047d7b printed as -16.02%)
  compared one point and held nothing.
- **Ring device noise.** `.noise` at 24 frozen points of the cycle (the six ring nodes and ictl held at
  their transient values) gives the white and flicker current noise into p1 and n1 at each phase. The
  white part adds as the cyclostationary sum, the flicker part through the mean of Γ times its modulation:
  S_φ = 3 [⟨Γ_p² S_w,p + Γ_n² S_w,n⟩ + (⟨Γ_p √S_fl,p⟩ + ⟨Γ_n √S_fl,n⟩)²] / (2πf)².
  The stages 2 and 3 are taken equal to stage 1, and each stage's p and n flicker as fully correlated,
  which is an upper bound (uncorrelated, the ring gives -81.9 instead of -79.7 dBc/Hz at 1 MHz).
- **Other sources.** Noise currents into ictl from gm_int, gm_prop and the bias act through the ring's
  current gain (4.68 MHz/µA on transistors), K_I² S_i / f². Pump noise is weighted by the detector's
  duty (reset pulse times the reference rate) and reaches the output through the loop filter, as does
  the filter resistor's. The buffer's noise gives edge jitter per stage and is not shaped by the loop.
- **Loop shaping.** Every source but the buffer is multiplied by |1/(1+L)|² with the same L(s) as the
  bandwidth and phase margin, from the parameters fitted at tt. L(f) = S_φ/2 and
  σ_t = √(2∫L df) / (2π f0) from 10 kHz to 20 MHz.

At tt the estimate is 39.37 ps against the specification's 12 ps (`signoff sim` of the model bench,
21 Dec, drawn ring extracted, other blocks schematic), with -80.7 dBc/Hz at 1 MHz after the loop and
-79.6 dBc/Hz for the free-running ring, whose white part alone is -93.2 dBc/Hz.

| source | jitter (ps rms) |
|---|---|
| ring | 32.21 |
| bias (imin mirror) | 19.47 |
| gm_int | 9.66 |
| gm_prop | 6.09 |
| filter resistor | 1.47 |
| proportional pump | 0.48 |
| integral pump | 0.30 |
| buffer | 0.05 |

Failures on the way:

- **The wrong noise plot was read.** ngspice numbers its plots across a whole run, so `setplot noise1`
  picked an earlier analysis without a word, and the error that followed came after a progress line,
  where the log check missed it. Fix: `destroy all` before each noise run, and the log check catches
  `Error:` anywhere on a line.
- **Per-device noise was missing.** It is listed only with a trailing 1 on the `.noise` line, and MOSFET
  contributions are named with "." while resistors use "_". A check that the parts sum to the total
  catches a wrong grouping.
- **The kick record looked short** because the stop time was printed to 5 digits. Fix: 9 digits.
- **Kick windows overlapped** with a varying spacing. Fix: a constant 4.382 periods.
- **A drifting period read as a kick.** A straight-line fit of the edges read 1.7 ps of shift when the
  period drifted 0.5 ps a cycle (unit test). Fix: a quadratic term.
- **The p1 and n1 impulse sensitivities differ by 153% rms** (peaks 0.0145 and 0.036 rad/fC) although
  the two waveforms are nearly equal. A rerun at half the charge gave the same, and each kick refitted
  from p3, n3, p1 and n1 gave the same shift as from clkout. The cause is the drawn ring's uneven wiring
  (11.0 fF on n3 against 9.05 fF on p3, and 0.3 to 0.4 fF more on n1 and n2 than on p1 and p2): n1 rises
  0.513 of a period after p1 instead of 0.500, so the two falling edges get different help from the
  latch. On the ring's schematic the two differ by 3.5%. Both are measured and used, but stages 2 and 3
  are still taken as copies of stage 1, which the uneven p3 and n3 loads do not bear out.
- **A kick read 1.42 rad/fC on the ring's schematic** (against 0.036 elsewhere, 165.6 ps of jitter). The
  kick fit rounded each edge's time from the kick to whole periods, and edges near half a period from the
  kick slipped by one count. Fix: edges are counted from each polarity's last edge before the kick (unit
  test). The extracted ring's figure did not change (39.37 ps).
- **A gap in the kick train.** The kicks' own shifts walk the phases they land on, which left 0.16 of a
  period without a kick on the schematic ring. Fix: such a train is run once more with its spacing
  corrected for the walk seen in the first run.

### Jitter attempts

Five design attempts, each measured with the same estimate at tt (`MODEL_JITTER_ONLY` runs of the model
bench, 21 Dec, other blocks schematic). The ring's schematic (`signoff sim --schematic`) stood in where
the drawn ring would have to be redrawn, and gives 38.75 ps before any change (ring 30.8, bias 20.4,
gm_int 9.6 ps), close to the extracted ring's 39.37 ps.

| attempt | change and reason | ring | jitter (ps) | largest sources (ps) | 1 MHz (dBc/Hz) |
|---|---|---|---|---|---|
| 1 | RC filter (500 kΩ, about 9 pF of MOS capacitor) on the imin mirror's gate, with a switch that bypasses the resistor during start-up | extracted | 34.82 | ring 31.6, gm_int 9.7, bias 8.8 | -81.8 |
| 2 | the ring's footers and their diode at L 1.2 µm, W four times, 16 times the gate area, because the diode's flicker is copied into every footer | schematic | 26.22 | bias 20.7, gm_int 10.6, ring 10.1 | -84.7 |
| 3 | gm_int's output mirror at L 4 µm with the same W/L | extracted | 39.17 | ring 32.3, bias 19.5, gm_int 8.5 | -80.8 |
| 4 | 1, 2 and 3 together | schematic | 18.09 | ring 10.4, gm_int 9.5, bias 9.2 | -88.2 |
| 5 | 4 and a 4 kΩ source resistor on each device of gm_int's output mirror | schematic | 16.10 | ring 9.8, bias 9.5, gm_prop 6.7 | -89.7 |

None was adopted, for these reasons.

- **Attempt 1 moves the oscillator.** A plain RC fast enough for the 2 µs BIAS state made the bias worse
  (21 to 25 ps against 19.6), because the resistor's own noise reaches ictl through the mirror below the
  corner, so the corner is slow and bypassed during start-up, which then takes 1.30 µs instead of 0.96.
  In the osc bench at tt the bands ran 0.3 to 0.9% slower and the supply drift at 125 °C went from +1.27
  to -1.29%. Part of it is the benches' rshunt: 1 GΩ from the gate to ground through 500 kΩ pulls the
  gate 0.72 mV low, so imin reads 0.9% low. A filter resistor of that size needs the benches' floating
  nodes given their own DC paths first, and the drift change is not explained yet.
- **Attempt 2 needs the ring redrawn.** The layout would no longer match the schematic, so LVS would
  fail. On the schematic the ring also runs faster (band 0 at vint = vcm from 1340 to 1590 MHz, band 15
  from 457 to 499 MHz), because the larger footer drains hold charge on the tn rails, and the ISF's mean
  falls to about zero. A first try with only the mirror's input at L 1.2 µm stalled band 15, because the
  two sides of a mirror must share their L.
- **Attempt 3 gains 0.2 ps.** Near the loop bandwidth gm_int's mirror noise is mostly thermal, so area
  barely helps; attempt 5's degeneration does.
- **Attempt 5 costs 0.15 V of headroom at ictl**, which was not checked at ss and -40 °C.

Two code pairs were also tried on top of attempts 4 and 5 (3/5 gives 2.89 MHz and 16.66 ps, 4/4 gives
2.74 MHz and 15.97 ps); the reset codes were left at 3 and 4. Reaching 12 ps would take the ring redrawn
with the larger footers (about 7 to 8 ps), the bias near 3 to 5 ps (the output mirror's own noise is the
floor once its gate is filtered; source resistors of 8 kΩ and 2 kΩ gave about 3.4 ps in a quick .noise
run but cost 10 µA of imin), gm_prop degenerated to about 4 ps and the loop near 2.7 to 2.9 MHz, about
11 ps by root-sum-square. None of that is measured yet.

## Circuit faults

Two faults in circuits are planted by `signoff run`, each a slip a designer could make:

| fault | slip | row that catches it | figures, clean and with the fault (tt / ss_hot / ff_cold) |
|---|---|---|---|
| `pump_code_bits_swapped.patch` | the pump's code bits c0 and c2 on each other's leg switches | phase_margin (model) | 65.5 / 66.2 / 59.3° to 29.9 / 34.2 / 20.7° |
| `vwin_high_on_low_tap.patch` | the upper window comparator's reference on the lower ladder tap | vwin_high_trip | 0.514 / 0.490 / 0.536 V to 1.326 / 1.256 / 1.394 V below VDD |

The figures come from `signoff sim` of the model and vwin benches in a patched copy, 21 Dec (model
figures fitted on the drawn ring's extraction, vwin schematic). With c0 and c2 swapped the reset codes
give 7 and 2 units instead of 4 and 5, so the loop's zero moves from 0.32 to 1.37 MHz, above the new
crossover of 0.99 MHz. The bandwidth stays at 1.46 to 1.59 MHz, inside its row, so the fault is aimed at
the phase margin.

- **The phase margin could wrap.** `loop_figures` took 180° plus arg L(fc), and arg wraps below -180°:
  with R ten times larger the tt fit's true margin is -2.1° and the bench printed 357.9°, which passes
  the row (the bandwidth row would still fail). Fix: the phase is summed by parts (filter term, -90° for
  the integrator, the detector's delay), with a unit test whose true margin is -2.79°.
- **A c0 and c1 swap is caught by no row.** At the reset codes 3 and 4 it gives the same currents, and
  no row judges the other code pairs that the model prints. It stays uncaught.
