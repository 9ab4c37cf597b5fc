# Review table

The project's own record of the design review of the plan: each finding, the test or run that shows
its fix holds, and the result so far. A result names the run that made it and says schematic, model
or extracted layout. "Not yet run" means the part that the test needs is not built; such parts are on
signoff/pending.

## First review (eleven findings)

| id | finding | fix built | test or run | result so far |
|---|---|---|---|---|
| DR-1 | band search ends on the faster neighbour | band plan only (cells/ring.spice: step and tuning per band); the search is logic, not built | osc bench prints each band's ends and half-range; model cold lock at every ratio and corner; logic bench cases | osc: see below; model and logic: not yet run |
| DR-2 | a ratio change keeps a band that cannot reach | not built (sequencer) | model bring-up 15 -> 16 -> 15 at every corner | not yet run |
| DR-3 | lengthening the chain starts cell 4 mid-cycle | divout holds cell 4 in reset (rst4) while the chain is short and releases it on the end-of-count edge that loads e4 | divider bench with several switches at every corner (d_cosim) | not yet run (divider bench not built) |
| DR-4 | loss-of-reference flip-flop races the aligned edges | not built (logic) | logic bench: edges swept through each other in lock | not yet run |
| DR-5 | loss of reference flagged too late | not built (logic) | model lor_flag at every corner | not yet run |
| DR-6 | the lock window sees only a slow oscillator | pfd: late is a level captured at the end of each comparison: was the up-or-dn pulse still high 1.5 ns after it rose (either sign) | pfd bench: late_pos, late_neg at +-3 ns, late_small at +-0.5 ns | see below |
| DR-7 | bandwidth centred too high | default codes 2 and 2: 30 uA proportional, 15 uA integral (loop deck and pll_core ties) | model bandwidth and phase margin at every corner | model not built; behavioural loop: see docs/design-notes.md |
| DR-8 | the transistor loop deck may pass 30 minutes a corner | the loop run is timed and printed (loop_run_min, bench_run_min) | loop bench at tt | see below |
| DR-9 | the model's 20% is spent before the steps | not built (model, step decks) | loop: model_phase_step and model_freq_step | not yet run |
| DR-10 | buffer on the reference input only | pfd: identical input buffers on refin and divin; phase error measured at the flip-flop clock pins | pfd bench: offset_ps at zero skew; loop bench measures at the flip-flop clocks | see below |
| DR-11 | tuning narrows at the slow corner | gm_int and pump compliance sized for the range; osc bench prints each band's half-range | osc bench at every corner | see below |
