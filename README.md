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

RESULTS_TABLE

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
