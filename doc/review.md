# Review table

The project's own record of the design review of the plan: each finding, the test or run that shows
its fix holds, and the result so far. A result names the run that made it and says schematic, model
or extracted layout. "Not yet run" means the part that the test needs is not built; such parts are on
signoff/pending.

## First review (eleven findings)

| id | finding | fix built | test or run | result so far |
|---|---|---|---|---|
| DR-1 | band search ends on the faster neighbour | band plan only (cells/ring.spice: binary MIM bank, largest adjacent step 10.3% by the ring's own development runs); the search is logic, not built | osc bench prints each band's ends and half-range; model cold lock at every ratio and corner; logic bench cases | osc (schematic, loop bench tuning step): smallest overlap 19.1% tt, 8.2% ss_hot, 25.4% ff_cold; smallest half-range 13.2% tt, 10.2% ss_hot, 15.4% ff_cold, below the ±15% the plan needs for the worst 8% placement at tt and ss_hot; model and logic: not yet run |
| DR-2 | a ratio change keeps a band that cannot reach | not built (sequencer) | model bring-up 15 -> 16 -> 15 at every corner | not yet run |
| DR-3 | lengthening the chain starts cell 4 mid-cycle | divout holds cell 4 in reset (rst4) while the chain is short and releases it on the end-of-count edge that loads e4 | divider bench with several switches at every corner (d_cosim) | not yet run (divider bench not built) |
| DR-4 | loss-of-reference flip-flop races the aligned edges | not built (logic) | logic bench: edges swept through each other in lock | not yet run |
| DR-5 | loss of reference flagged too late | not built (logic) | model lor_flag at every corner | not yet run |
| DR-6 | the lock window sees only a slow oscillator | pfd: late is a level captured at the end of each comparison: was the up-or-dn pulse still high 1.5 ns after it rose (either sign) | pfd bench: late_pos, late_neg at +-3 ns, late_small at +-0.5 ns | pfd bench (schematic): late_pos = late_neg = 1 and late_small = 0 at tt, ss_hot and ff_cold; the logic's use of it is not built |
| DR-7 | bandwidth centred too high | default codes 2 and 2: 30 uA proportional, 15 uA integral (loop deck ties) | model bandwidth and phase margin at every corner | model not built. Behavioural loop (ideal blocks, bench/behavioural): crossover 1.16 MHz, PM 68.4°, closed loop 1.68 MHz at the planned gains; the ring's measured 5.1 MHz/µA (not 6.5) puts K_vP and K_vI about 22% lower, inside the plan's x0.61..x1.6 |
| DR-8 | the transistor loop deck may pass 30 minutes a corner | the loop run is timed and printed (loop_run_min, bench_run_min); cells written with few instances; bypass and a 25 ps step | loop bench at each corner | loop bench (schematic): 2.5 µs of loop in 9.1 min at tt (a 0.5 µs run about 1.8 min), 8.7 min at ss_hot; the whole bench 12.4 and 12.3 min, under 20; one deck holds |
| DR-9 | the model's 20% is spent before the steps | not built (model, step decks) | loop: model_phase_step and model_freq_step | not yet run |
| DR-10 | buffer on the reference input only | pfd: identical input buffers on refin and divin; phase error measured at the flip-flop clock pins | pfd bench: offset_ps at zero skew; loop bench measures at the flip-flop clocks | pfd bench (schematic): offset 6.9 ps tt, 8.98 ps ss_hot, 5.83 ps ff_cold; loop lock error 54.5 ps tt, 94.1 ps ss_hot |
| DR-11 | tuning narrows at the slow corner | imin made 80% Vgs/R (flat over temperature), gm_int 44 µA/V; osc bench prints each band's half-range | osc bench at every corner | not met yet: smallest half-range 13.2% tt, 10.2% ss_hot, 15.4% ff_cold (schematic, loop bench tuning step); the ring's sublinear tuning (f about I^0.8) is the cause, see docs/design-notes.md |

## Second review (five cases, found by reading the plan)

Each case held for the plan as written. The rule that each part must keep is stated here and in the
pending row of the part that is not built yet.

| case | where | rule the design keeps | status |
|---|---|---|---|
| a large ratio increase (10 to 20 while locked) trips loss of reference with a good reference: the divided clock halves, the toggle seems not to advance, the band freezes on the old band and the loop never locks | logic: loss of reference, ratio, sequencer | the sequencer enters PRESET and has loss of reference disarmed (acknowledged across the domains) before the new ratio is handed to the divider; it re-arms only after the search | not built (logic); pending row ratio_jump_lor |
| drift after calibration (calibrated cold, then hot while locked) walks vint to a rail; loss of lock returns to ACQUIRE with the same band, which has no way out | logic: sequencer, band search, lock; ring, bias | ACQUIRE has a time-out that goes to PRESET and SEARCH; the ring's drift over temperature and supply is budgeted inside the band's remaining range and benched with a band chosen at one temperature end and run at the other | not built (logic, drift bench); pending row drift_reacquire |
| a ratio written during SEARCH or HOLDOVER does not start a new search, so the search finishes on bands for the old target and ends in a false CAL_FAIL, or holdover returns with the old band | logic: sequencer, ratio | a pending-ratio flag is kept in every state; a new ratio is applied only on entry to PRESET and always followed by a full search, after HOLDOVER too | not built (logic); pending row ratio_write_search |
| loss of reference during start-up or band search is never flagged (the detector is armed only in ACQUIRE and LOCKED) and a count that ran through the gap keeps a wrong bit | logic: loss of reference | the detector is armed from PRESET on, clocked from an earlier divider tap during the trials with a limit per trial band of one to four reference periods, and the search restarts when the reference returns | not built (logic); pending row lor_during_search |
| late as a short pulse (late AND up) is missed by a reference-clocked lock detector for one sign of error | pfd late; logic: lock | late is a level captured once per comparison (at the end of each up-or-dn pulse: was it still high 1.5 ns after it rose) and held until the next; the logic samples it on the falling reference edge | pfd built that way; the pfd bench prints late_pos and late_neg (±3 ns) and late_small (±0.5 ns) at every corner; the logic's sampling is not built (pending row logic) |
