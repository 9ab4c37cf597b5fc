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
| 3 | ICP | rw | [2:0] integral code, [6:4] proportional code, reset @ICP@ |
| 4 | STATUS | ro | [0] locked, [1] lol, [2] lor, [3] cal_fail, [4] cal_done, [5] busy, [6] ratio_err, [7] ratio_pending |
| 5 | STATE | ro | [3:0] OFF, BIAS, PRESET, SEARCH, CLOSE, ACQUIRE, LOCKED, CAL_FAIL, HOLDOVER (0..8) |
| 6 | COUNT | ro | last search count |
| 7 | STATUS2 | ro | [0] vint_rail, [1] lor (live), [2] second search running |

A write to a read-only or unknown address answers pslverr. lol, lor and ratio_err are sticky until cleared.

## Results

@RESULTS@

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
  and the model comparison, and the rerun of the settled loop's last 0.5 µs at a finer step. Both run
  outside CI, and their results are recorded in `doc/design-notes.md`.
- `make tables`: regenerates the sizing tables in `tables/` (gm/ID and inverter delay) from the kit.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (read `signoff help`); it is
the project's sign-off and the project writes no check of its own for what it checks. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is listed in
`signoff/pending`, which CI prints at the end of every run. `signoff/mallard.limits.toml` and
`signoff/ring.limits.toml` are the locked copies of the specification's rows and are never edited.
`signoff/mallard.toml` holds every row (kind models), `signoff/ring.toml` the ring on its own (kind
analog), whose drawn layout does not exist yet.

Other tools used: ngspice (with its Icarus bridge for d_cosim), Verilator, Icarus Verilog, Yosys, g++ and
make, and the SKY130 kit under `$PDK_ROOT`.

## Layout of the repository

`cells/` circuits, `bench/` ngspice decks (`bench/behavioural/` is a development aid with ideal blocks,
never a sign-off bench), `rtl/` the logic, `model/` the loop model, `sw/` the C bring-up, `tools/` C++
bench drivers and measurements, `tests/` unit tests, their cases, the logic's Icarus tests and the
planted faults, `tables/` generated sizing tables, `signoff/` configurations and the pending list, `doc/`
design notes, the review table and the logic's description.
