# mallard-clock

mallard-clock is an integer-N charge-pump PLL that makes the sampling clock of a pipelined ADC on a
SKY130 1.8 V mixed-signal chip: 400 to 800 MHz in 40 MHz steps from a 40 MHz reference (N = 10..20),
1.8 V ±5%, -40 to 125 °C. Its control has two paths: an integral charge pump onto a MIM capacitor and
a proportional charge pump into a res_high_po resistor shunted by a small MIM capacitor, each through
its own transconductor into the control current of a three-stage pseudo-differential current-starved
ring with a 4-bit switched-capacitor band bank. Circuits are hand-written SPICE on the kit's devices;
the bench drivers and measurements are C++.

## Block diagram

```
            en_pump          ci2..ci0 (integral code)                 b3..b0 (band)
              |                   |                                       |
refin -> [pfd] --up/dn--> [chargepump I] --> vint ---[gm_int]--+          |
 divclk->[   ] --up/dn--> [chargepump P] --> vprop -[gm_prop]-+--> ictl --> [ring: 3 pseudo-diff starved stages]
         [   ] --late-->        |          (R || C2 to vcm)   |                 | p3/n3
                          cp2..cp0        [loopfilter: C1,    +<-- imin         v
[bias: beta multiplier, start-up] -> ib_*, imin, vcm          R || C2, C3,    [outbuf] --> clkout (ADC switch)
                                                              preset switch]      |
                                                                                  +--> divck
divclk <-- [divider: div23_tspc -> div23 x3 -> divout (ratio latch, chain length, retiming)] <--+
              ^ r4..r0 (ratio, from the logic; tied in the decks until the logic exists)
```

Cells (one leaf `.subckt` a file in `cells/`, sizes commented beside each device): `pfd`, `chargepump`
(used twice), `loopfilter`, `gm_int`, `gm_prop`, `ring`, `bias`, `div23_tspc`, `div23`, `divout`,
`outbuf`; the parents `divider.spice` and `pll_core.spice` are composition only.

## Results

All figures are from the **schematic** (no layout is drawn yet), simulated in ngspice 45 on the kit's
combined models. Corners: tt (1.8 V, 27 °C), ss_hot (ss, 1.71 V, 125 °C, high R and C), ff_cold (ff,
1.89 V, -40 °C, low R and C). Rows not met, and parts not built yet (the logic, the model, the C bring-up,
the layout, the four faults, the datasheet), are listed in `signoff/pending`.

Closed loop on transistors (bench `loop`, `tools/loopbench`, N = 20, 40 MHz reference through 200 Ohm with
0.2 ns edges, ADC load on clkout, default pump codes 2 / 2, its own preset search, reference first edge
1.2 ns ahead of the divided edge, 2.5 µs run):

| figure | tt | ss_hot | ff_cold | row |
|---|---|---|---|---|
| start phase error (ps) | 1192 | 1201 | 1197 | |
| lock error, last 10 reference cycles (ps) | 54.5 | 94.1 | 85.2 | lock_typical, lock_corners: ≤ 100 |
| settled (error under 100 ps from, µs) | 1.44 | 2.14 | 1.17 | |
| reference spur (dBc, larger sideband) | -55.6 | -62.4 | -61.2 | ref_spur (ss_hot): ≤ -35 |
| supply power in lock (mW) | 2.37 | 2.11 | 2.65 | power (tt): ≤ 20 |
| preset band / vint (V) | 3 / 0.930 | 1 / 0.608 | 5 / 0.843 | |
| loop run time (min) / whole bench (min) | 9.1 / 12.4 | 8.7 / 12.3 | 10.4 / 16.1 | DR-8: ≤ 20 |

Runs: `signoff sim signoff/mallard.toml loop --corner tt` (and `--corner ss_hot`, `--corner ff_cold`), one
ngspice thread each, on the cells of this commit. At ff_cold the driver needed its second operating-point
recipe (op_recipe = 1: the ring and buffer outputs held at logic levels for the operating point only).
At the loop's speed at tt (about 0.27 µs simulated a
minute, 2.5 µs in 9.1 minutes) a 0.5 µs full-loop run takes about 1.8 minutes (DR-8).

Blocks (schematic):

| bench | figure | tt | ss_hot | ff_cold | row |
|---|---|---|---|---|---|
| osc | lowest frequency, lowest band (MHz) | 323 | 269 | 411 | band_low: ≤ 400 (missed at ff_cold) |
| osc | highest frequency, highest band (MHz) | 1180 | 1054 | 1374 | band_high: ≥ 800 |
| osc | smallest adjacent overlap (%) | 19.1 | 8.2 | 25.4 | band_overlap: ≥ 3 |
| osc | smallest tuning half-range of a band (%) | 13.2 | 10.2 | 15.4 | DR-11 target 15 (not met at tt, ss_hot) |
| pumps | up/dn mismatch at 0.9 V, worst of both pumps, 10 mismatch samples (%) | 0.53..4.20 | | | pump_match: ≤ 5 |
| pfd | offset at zero skew (ps) | 6.9 | 9.0 | 5.8 | DR-10 |
| pfd | late at +3 ns / -3 ns / ±0.5 ns | 1 / 1 / 0 | 1 / 1 / 0 | 1 / 1 / 0 | DR-6 |
| buffer | output duty at about 800 MHz, 10 mismatch samples (%) | 48.7..51.0 | | | duty_stretch (stretch): 48..52 |

The loop, osc, pumps and buffer figures were reproduced to the digit by `signoff run signoff/mallard.toml`
inside `.ci/run` on a clean clone of the cells and benches as committed here (verdict SIGNOFF OPEN: every failure listed in
`signoff/pending`); there the loop bench took 12.1, 11.9 and 15.2 minutes at tt, ss_hot and ff_cold
(the loop run itself 8.2, 7.7 and 9.5). The pfd figures come from `signoff sim signoff/mallard.toml pfd
--corner C`; no row uses that bench, so `signoff run` does not run it.


## Commands

- `make lock`: the main job. Builds the C++ programs and runs the closed loop at the typical corner on
  transistors (bench `loop` through `signoff sim`), showing the simulated time against the stop time while
  it runs, then its figures.
- `make check`: the test command. Builds everything, runs the unit tests of the measurements, then
  `signoff run` whole on each configuration in `signoff/`.
- `make tables`: regenerates the sizing tables in `tables/` (gm/ID and inverter delay) from the kit.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (read `signoff help`); it is
the project's sign-off and the project writes no check of its own for what it checks. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is listed in
`signoff/pending`, which CI prints at the end of every run; `signoff/mallard.limits.toml` is the locked
copy of the specification's rows and is never edited.

Other tools used: ngspice, g++ and make, and the SKY130 kit under `$PDK_ROOT`.

## Layout of the repository

`cells/` circuits, `bench/` ngspice decks (`bench/behavioural/` is a development aid with ideal blocks,
never a sign-off bench), `tools/` C++ bench driver and measurements, `tests/` unit tests and their
cases, `tables/` generated sizing tables, `signoff/` configuration and pending list, `docs/` design notes
and the review table.
