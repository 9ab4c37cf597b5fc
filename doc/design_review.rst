Design review
=============

The plan was reviewed three times, the first closed loop once, one later change of the band search
once, the loop bench's change to two runs once, the landed project with the drawn ring once,
revision 3 of the plan once, the landed current range and range search once, and revision 4 once. The last table holds faults found in the landed IP outside a review. Each row below is one fault that a review showed with a concrete case, what was done about it, and
the run or test that covers it now.
A result names its run and says whether it is schematic or model; unless another run is named, it
comes from the clean-clone CI run at commit 3fdb687 (20 Dec), or for rows on blocks not changed since, from the run at 74ceb62, which gave the same figures. The loop bench's rows of the two-run change and the oscillator's supply rows name their own runs; the clean-clone CI run at 3d6ec59 (21 Dec) repeated the lock, settling, spur and power figures exactly and the others within a few percent (its figures are in the README). Rows whose part is not built yet say
so, and the part stands in ``signoff/pending``.

The reviews of the first closed loop and of revision 2 gave each finding its severity. The first review
and the second review of the plan gave none, so theirs are assigned here: high where the IP would fail a
row of the specification or hang, medium where a row would pass with no margin or on a transient.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 18 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - DR-1
     - the search keeps the slowest band still faster than the target, up to a whole step off, so vint rails or CAL_FAIL is false
     - high
     - final step counts bands c and c+1 over 64 cycles and keeps the nearer; CAL_FAIL judged on that count (more than 4 off 64); band steps at most 11%, half-range at least 17%
     - model cold lock at N = 10..20; logic bench cold starts and calibration failure; osc step and half-range rows
     - model: cold lock 14.5 µs at tt at every ratio; at ss_hot N = 18 to 20 (drawn ring) and at ff_cold N = 10 to 12 end in CAL_FAIL, because the end bands at vint = vcm miss the 4-count limit (ER-1, ER-2); logic bench: cold starts at N = 10, 15, 16, 20 and both calibration failures pass
   * - DR-2
     - locked at 15, a write of 16 keeps a band that may not reach
     - high
     - a ratio accepted in any state after BIAS goes through PRESET and a full search
     - logic bench ratio writes in every state; C bring-up 15 -> 16 -> 15 against the model
     - met: logic bench ratio writes in every state, 10 <-> 20 and 15 <-> 16, each followed by a search and lock; C bring-up 15 -> 16 -> 15 against the model, bringup_failures 0 at every corner
   * - DR-3
     - 15 -> 16 starts cell 4 mid-cycle, giving a short divided period
     - high
     - divout holds cell 4 in reset while the chain is short and releases it on the end-of-count edge that loads e4
     - divider bench through d_cosim, eight switches landing at each phase of cell 4, every corner
     - met: bad_periods 0 and min_pulse_pct 73.5..73.7 at tt, ss_hot, ff_cold and both crossings (divider bench, schematic)
   * - DR-4
     - a loss-of-reference flop set by ref and cleared by div races the aligned edges in lock
     - high
     - the reference toggles a flop and a Gray count, sampled by two flops in the divtap domain
     - logic bench edge sweep at N = 20 and 10
     - met in the logic bench (no false loss of reference while the edges are swept ±800 ps at N = 20 and 10); the logic's own SystemVerilog sweep showed 5 false flags at N = 15, which came from its ideal loop (a one-cycle divtap pulse when its count snapped), and shows none since that testbench was mended
   * - DR-5
     - loss of reference flagged after 3.8 to 5.1 periods
     - medium
     - detector on divtap watching both reference edges, limit from the measured rate
     - model lor_ref_periods at every corner; logic bench loss-of-reference cases
     - model: 3.21 / 3.17 / 2.33 periods at tt / ss_hot / ff_cold, no band move (2.58 / 2.54 / 1.96 before the comparison moved from the falling to the next rising divtap edge for the flow's slow-corner timing); where N = 20 or 10 does not lock, the case starts from the nearest ratio that does (N = 17 at ss_hot, N = 13 at ff_cold); logic bench (model at its tt fit): 0.92 to 3.05 periods in every state (clean-clone CI run at 9217731)
   * - DR-6
     - a loop 2% fast is reported locked because late only sees a slow oscillator
     - high
     - late is a level per comparison for either sign; a count mismatch also drops lock
     - pfd bench late_pos and late_neg; logic bench loop held 2% off at N = 20 and 10
     - pfd bench: late 1 / 1 / 0 at +3 / -3 / ±0.5 ns at every corner; logic bench: met: the loop held 2% fast or slow at N = 20 and 10 never reports lock and raises loss of lock
   * - DR-7
     - bandwidth 2.35 MHz at the first plan's codes, over 3 MHz at +26% gain
     - medium
     - default codes from the measured gain
     - model bandwidth and phase margin at every corner
     - model at codes 3 and 4 with C1 at 33.4 pF: 2.19 / 2.22 / 1.69 MHz and 65.5 / 66.2 / 59.4° at tt / ss_hot / ff_cold (drawn ring extracted); met
   * - DR-8
     - the transistor loop deck may pass 30 minutes a corner
     - medium
     - the loop runs until settled in chunks; the step decks run outside CI
     - loop bench run times at every corner
     - not met: 52.2 / 37.7 / 47.7 min at tt / ss_hot / ff_cold in CI with the drawn ring and the larger C1; the bench limit is now 90 min; the step decks run outside CI
   * - DR-9
     - the model's 20% is spent before the steps
     - medium
     - step only after 20 quiet cycles, model re-seeded from the transistor state, 40 cycles compared
     - make loop-steps (outside CI)
     - not met: 32.6% (phase) and 24.0% (frequency) at tt, loop branch cells, the deck not quiet before the step (30 ps against 10); a second run with the model seeded at the loop's equilibrium was stopped by the bench's time limit before the steps ended
   * - DR-10
     - a buffer on the reference input only gives 150..300 ps of offset
     - medium
     - identical input buffers; phase error taken at the flip-flop clock pins
     - pfd bench zero-skew charge and static offset; loop static offset
     - pfd bench: static offset 4.0..14.4 ps at 0.9 V, at most 30.2 ps at the window edges, every corner and crossing; loop: 45.8 / -20.9 / 40.4 ps at tt / ss_hot / ff_cold on the drawn ring (the 40 ps plan missed at tt and ff_cold)
   * - DR-11
     - tuning narrows to ±9.5% at the slow corner
     - high
     - threshold-referenced imin, gm_int through mirrors over a wider span
     - osc half-range rows at every corner and both temperature ends
     - met: smallest half-range 28.0% at ss_hot and 22.5% at ss_hot -40 °C, largest step 10.3% (osc, drawn ring extracted)

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 24 6 22 14 22

   * - case
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - ratio_jump_lor
     - 10 -> 20 while locked trips loss of reference on a good reference and freezes the old band
     - high
     - the detector's limit for the new ratio is acknowledged before the ratio moves; a ratio move never lowers the rate bound
     - logic bench ratio_jump_lor cases
     - met: logic bench, four ratio_jump_lor cases
   * - drift_reacquire
     - drift after calibration walks vint to a rail, and ACQUIRE has no way out
     - high
     - ACQUIRE time-out to PRESET and SEARCH, vint window detector, ring drift at most ±4% (temperature) and ±3% (supply)
     - logic bench drift ramps +19%, -16%, ±4%; osc drift rows
     - logic bench: +19%, -16% and ±4% drift ramps at N = 20 and 10 all end locked; osc drift rows met at every corner and temperature and supply end (drawn ring extracted)
   * - ratio_write_search
     - a ratio written during SEARCH or HOLDOVER finishes the search on the old target
     - medium
     - pending flag in every state, taken on entry to PRESET, always followed by a full search
     - logic bench ratio_write_search cases
     - met: logic bench ratio_write_search cases
   * - lor_during_search
     - loss of reference during start-up or search is never flagged
     - high
     - the detector is armed at the end of BIAS and watches divtap
     - logic bench loss-of-reference cases at BIAS end, PRESET, every trial and each band switch
     - met: logic bench loss-of-reference cases at the end of BIAS, PRESET, each trial and each band switch, CLOSE, ACQUIRE, LOCKED and HOLDOVER
   * - late pulse
     - late as a short pulse is missed for one sign of error
     - medium
     - late is a level captured once per comparison, sampled on the falling reference edge
     - pfd bench late figures; logic bench loop held 2% off
     - met: pfd bench at every corner; logic bench (loop held 2% fast or slow) met

Review of the first closed loop
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 18 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - LR-1
     - ss_hot still falling at 2.5 µs, so lock_corners passed on a transient
     - high
     - the loop bench runs until the mean of the last 10 cycles is within 5 ps of the 10 before, and fails at its cap
     - loop bench settle_drift_ps, settled_us at every corner
     - met: settled at 2.39 / 1.47 / 1.89 µs with a last drift of 3.3 / 1.3 / 3.5 ps at tt / ss_hot / ff_cold; lock error 62.2 / 28.3 / 67.1 ps (drawn ring extracted)
   * - LR-2
     - bandwidth 1.31 MHz on the measured gain, near the 1 MHz floor
     - high
     - default codes chosen from the fitted gain
     - model bw_mhz, pm_deg at every corner
     - model: see DR-7; codes 3 and 4 chosen from the fitted gain
   * - LR-3
     - +19% over temperature at a fixed band against ±12% of tuning
     - high
     - threshold-referenced ictl (Vgs/R imin, no PTAT offsets)
     - osc drift rows at -40 and 125 °C at every process
     - met: -3.0..0% against 27 °C at every point (osc, drawn ring extracted)
   * - LR-4
     - half-range 13.2% tt, 10.2% ss_hot
     - high
     - gm_int span raised through mirrors
     - osc half-range rows
     - met: at least 22.5% everywhere (osc, drawn ring extracted)
   * - LR-5
     - no headroom for the drawn ring
     - medium
     - wiring from the ring's layout plan (9 to 12 fF a node), then the ring drawn and extracted
     - osc_band0_top at ss_hot; ring_band_high on the extraction (signoff/ring.toml, its own deck bench/osc_top.sp: band 0's low end and top run as in the osc bench, and band 1's top to confirm the order)
     - not met: 840 MHz at ss_hot against 1000 (osc, drawn ring extracted; 922 MHz on the schematic with the plan's wiring); ring_band_high met: 1064.57 / 840.23 / 1367.41 MHz, the same as the osc bench's fmax in the CI run at 3fdb687 (ring.toml, drawn ring extracted); attempts in the design notes
   * - LR-6
     - lowest band 411 MHz at ff_cold
     - medium
     - smaller band unit, threshold-referenced imin
     - band_low and osc_bottom
     - band_low met (390 MHz at ff_cold, drawn ring extracted); osc_bottom (360 MHz) not met
   * - LR-7
     - divout's register outputs float beside VCO-rate nodes
     - medium
     - weak keepers on every register latch node
     - divider bench at every corner
     - met on the schematic (divider bench at every corner and both crossings); the coupling half needs the divider's layout, which is not drawn
   * - LR-8
     - numerical accuracy of the loop deck unproven
     - medium
     - make loop-accuracy reruns the last 0.5 µs finer
     - one recorded run
     - not met: the finer rerun moved the lock error by 648.5 ps at tt (loop branch cells); the ring runs 0.6% off under the finer settings and re-locks
   * - LR-9
     - reset pulse 151 ps at ff_cold; dead zone unmeasured
     - medium
     - pfd bench dead-zone sweep ±100 ps in 10 ps steps
     - pfd rows deadzone_monotonic, deadzone_slope, reset_pulse
     - met: monotonic at every corner and crossing, slope error at most 8.1%, reset 157.7..257.4 ps
   * - LR-10
     - static offset 40..55 ps from the pump's zero-skew charge
     - medium
     - dummy node vx held at out by unity-gain buffers, dummies the size of the switches, dn one stage after dnb
     - pfd static offset rows; loop static_offset_ps
     - pfd bench: met (above); loop: as DR-10

Review of revision 2
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 18 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - RV-1
     - the loss-of-reference limit is stale at a band switch
     - medium
     - before each band move the rate bound is scaled for the faster band and acknowledged
     - logic bench loss of reference at each trial's band switch
     - met: logic bench, reference stopped at each trial's band switch
   * - RV-2
     - a railed vint hides from the lock detector
     - high
     - vint window detector (vwin) into loss of lock and a new search
     - vwin rows; logic bench vint at each compliance edge
     - vwin: trips 0.461..0.509 V and 0.480..0.536 V below VDD at every corner and crossing; logic bench met: vint driven to each compliance edge while locked gives loss of lock and a new search
   * - RV-3
     - a ratio moved after the falling divclk edge mixes old and new bits
     - medium
     - the div domain moves the ratio only on a rising divclk edge
     - divider bench; logic bench checks every ratio move happens with divclk high
     - divider bench met at every corner; logic bench met (every ratio move seen with divclk high); the logic fault (ratio on the falling edge) is caught
   * - RV-4
     - no drift room at the 400 MHz end
     - high
     - end bands carry the drift budget outward
     - osc_bottom, band_low at every corner and temperature end
     - band_low met; osc_bottom not met (390 MHz at ff_cold against 360, drawn ring extracted)
   * - RV-5
     - the drift budget left out the supply
     - medium
     - half-range at least 17%, steps at most 11%, drift ±4% (temperature) and ±3% (supply)
     - osc rows; osc_drift_vdd at every corner, each run stepping its supply through 1.71, 1.8 and 1.89 V; osc_drift_vdd_cold and _hot at the temperature crossings
     - met at the corners: -2.35% tt, -1.23% ss_hot, -2.73% ff_cold (osc, drawn ring extracted, clean-clone CI run at 3d6ec59); open at -40 °C: -3.23% (tt) and -3.53% (ss), 1.71 against 1.8 V, after three attempts (the third met it in the osc bench and was reverted because it broke the loop bench's in-lock start at tt)

Review of the end-band search change
------------------------------------

The cold starts that ended in CAL_FAIL at the bank's ends (ss_hot N = 19 and 20, ff_cold N = 10 to 12)
led to a proposed change of the band search: an end band whose count lies beyond the 4-count limit in
its own direction is kept, and ACQUIRE decides. It was built on a branch and, at the same time, reviewed
on paper against the specification, the plan and the drawn ring's band table. On the branch the model
(drawn ring extracted, other blocks schematic) locked every N from 10 to 20 at tt (14.30 µs) and at
ss_hot (14.62 µs, N = 20 locked 49 mV below the vhi trip, about 2.7% of tuning), and two new logic bench
cases that miss on the present search passed; the ff_cold runs stopped at the bench's time limit. The
review showed that it could not reach N = 10 at ff_cold, would leave the end-band locks with a few
percent of drift room, and opens an endless search loop, so the change was not merged and the search
keeps the 4-count rule. cold_lock stands in ``signoff/pending``, and the fix is the ring's range at the
window trips (ER-1, ER-2).

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 18 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - ER-1
     - ss_hot N = 20 on band 0 locks at about 1.14 V, with 1.8 to 4.7% of tuning left before the vhi trip against a drift budget of 9%; ff_cold N = 11 on band 15 has 3.2% before the vlo trip
     - high
     - change not adopted; the end bands need about 917 MHz (band 0, ss_hot) and 343 MHz (band 15, ff_cold) at the compliance edges, so that the trips leave the drift budget, and the band plan states its end targets at the trips
     - osc bench band ends; model cold lock at every corner
     - open: band 0 reaches 856 MHz and band 15 398 MHz on the drawn ring (osc_band0_top, osc_bottom and cold_lock in the pending list)
   * - ER-2
     - ff_cold N = 10: 400 MHz lies 3.3 to 6.4% below band 15 at the vlo trip, so even an end-band lock rails vint and ends in CAL_FAIL after about 56 µs
     - high
     - as ER-1 (the ring, not the search)
     - model cold start at ff_cold N = 10
     - open (cold_lock); band_low is met at 398 MHz against 400 with 0.5% of margin
   * - ER-3
     - with the change, a final vint a few millivolts above the vhi trip lets LOCKED come first, then vint_rail starts a new search that keeps band 0 again, every 13 µs, never reaching CAL_FAIL (the retry count clears in LOCKED)
     - high
     - change not adopted; should an end-band path come back, the retry count must survive a vint_rail search and LOCKED must need vint inside an inner window
     - logic bench case asserting vint_rail after each LOCKED, bounded time to CAL_FAIL
     - not built (change not adopted)
   * - ER-4
     - the loss-of-reference limit is set from the divided rate at vcm; an end-band lock at ff_cold N = 11 moves that rate from 1.19 to 1.00, so a limit sized for 4 periods flags after 4.75
     - medium
     - change not adopted; under the 4-count rule the rate moves by at most 7.8%
     - model loss of reference from a lock at every corner
     - met under the 4-count rule: lor_flag at most 3.04 periods at every corner (model)
   * - ER-5
     - an out-of-reach end-band target takes about 56 to 60 µs to CAL_FAIL with the change, against about 11 µs
     - low
     - change not adopted
     - model calfail_flag
     - met under the 4-count rule (calfail_flag 1 at every corner)
   * - ER-6
     - BAND reads back c in one CAL_FAIL route and c + 1 in the other
     - low
     - change not adopted; the one route left reads c + 1, as the logic description says
     - logic bench calibration failure cases
     - met: one route

Review of the loop bench as two runs
------------------------------------

The whole transistor loop settled from its 1.2 ns start in 1.5 to 2.4 µs of loop, 38 to 52 minutes a
corner under CI load, so CI took 57 minutes. The specification lets two runs serve in its place where the
settling would take over 30 minutes a corner: a settling run with the oscillator and divider behavioural,
fitted at that corner, and ten or more reference cycles on transistors alone, started in lock. The plan of
that change (preset, fits of the preset band and the divider, a settling run with XSPICE ``d_osc`` and
``d_fdiv`` behind the transistor detector, pumps, filter, bias and window detector, then the transistor
loop from the settled state) was reviewed on paper by a reviewer who had no part in it, while the bench
was being built. TR-1 to TR-9 are that review's findings; the results come from the loop bench runs on
the loop2 branch (21 Dec, drawn ring extracted, other blocks schematic), unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 18 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - TR-1
     - the settled vint comes from the fitted curve, so a fit error of 0.1% at that vint ramps the transistor run's phase error by about 25 ps a cycle (0.2% peaks near 107 ps)
     - high
     - up to four open-loop transistor pre-runs from the settled state, with the detector held in reset, move vint through the mean offset of all pre-runs so far, until the ring is within 0.25 MHz of the fitted frequency
     - in-lock pre-run lines of the loop bench at every corner
     - partly met: the ring started 0.57 / 0.07 / 0.24 MHz from the fitted frequency at tt / ss_hot / ff_cold (the review asked for 0.04 MHz); the ring's frequency is not smooth in vint below 1 MHz in the deck, which limits the trim (design notes, "Loop bench as two runs")
   * - TR-2
     - a lock figure from ten cycles that start at the settled mean is partly set by construction and can't see a microsecond tail
     - high
     - lock_err_ps was the largest error of all 20 transistor cycles, from their first; the settling run must settle by the unchanged rule before the transistor run starts. Since the range legs and the bank's paths the hand-off's start transient reached 185 ps at tt about ten cycles in (design notes, "Loop bench as two runs"), so the transistor run is now 60 cycles long, the lock error is taken over its last 10 (the row's own definition, 1.25 µs after the start, so not set by construction), and the largest error from the start and the last two windows' drift are printed beside it
     - lock_typical, lock_corners; lock_err_from_start_ps, lock_drift_ps
     - met: 72.5 / 34.9 / 54.4 ps over the last 10 of 60 cycles at tt / ss_hot / ff_cold against 100, the largest error from the start the same; the last two 10-cycle means differ by 46.9 / 25.4 / 32.3 ps, because the error wanders by about ±50 ps over a microsecond (transistor run, clean-clone CI run at 588810c)
   * - TR-3
     - the detector and pump states at the transistor run's start: UP held high until the first aligned edge would push vprop by about 0.14 V
     - high
     - as before the change: en_pump is low at the operating point and the detector stays reset until the driver's enable, placed by the first-count alignment, so no pump acts before the first aligned comparison
     - first-count alignment lines (detector on about 1 ns before the first whole count ends)
     - met at every corner
   * - TR-4
     - in lock the error spreads about 1 ps, so a pump-charge slope over ten cycles is noise
     - medium
     - the sign comes from vint's step per comparison against the phase error; it fails unless the errors spread at least 20 ps and the slope lies at least 4 standard errors from zero, and its ratio to the settling run's slope must be 0.5 to 2; where it can't decide, a 50 ps reference delay and six more cycles follow
     - correction_ok at every corner; tests/test_balance.cpp (a factor of 2, a swapped sign, a flat or noisy series, missing input)
     - met: spread 79.9 / 49.4 / 102.5 ps, ratio 1.032 / 0.915 / 1.007 (clean-clone CI run at 3d6ec59); the probe was not needed at any corner
   * - TR-5
     - adjacent 0.1 µs windows pass whenever the drift is below 50 ps/µs, so an overshooting tail passes near its turning point up to about 40 ps from its final value
     - medium
     - none yet: the settling rule is unchanged from the transistor bench
     - settling run lines
     - open; the transistor run's 20 cycles carry any remaining tail into lock_err_ps
   * - TR-6
     - dac_bridge has no delay parameter, and XSPICE's default 1 ns delays and ramps would move divclk by about 1 ns
     - medium
     - the fitted divider delay is d_fdiv's rise and fall delay, d_osc's delays are 1 ps, and the bridge's ramp is set from divclk's fitted 20-80% edges
     - divider fit lines (533 / 713 / 411 ps)
     - met; the driver fails a run on ngspice's 'unrecognized parameter' line, as on its error lines
   * - TR-7
     - d_osc applies each control value back to its previous edge, so each proportional kick is over-credited by up to about 5%
     - low
     - none: the transistor run and the step decks are transistors
     - none
     - accepted (settling run only)
   * - TR-8
     - the model's step comparison may never run, and a 0.1% hand-off error alone is about the 20% budget of the frequency step
     - medium
     - the step decks start from the same in-lock transistor start, after the TR-1 trim; they stay outside CI (about 70 CPU-minutes a corner)
     - make loop-steps at tt
     - open: 11.10% (phase) and 24.97% (frequency) at tt, both invalid because the error strayed 39.2 ps before the step against the 10 ps quiet limit
   * - TR-9
     - ten cycles give 4 MHz bins, and a rectangular window leaks the carrier to about -34 dBc at the sideband
     - medium
     - the spur is taken over the 20 in-lock reference periods, a whole number of them, with a Hann window, and power over the same cycles
     - ref_spur, power
     - met: spur -60.8 dBc at ss_hot, power 2.80 mW at tt

Review of the drawn ring, the logic and the model
-------------------------------------------------

This review read the landed project (netlists, benches, logic, design notes) and the decks and progress
records of a clean-clone CI run. Revision 3 of the plan carries its fixes. BR-1, BR-2 and BR-5 are
answered here; BR-3 and BR-4 (the steps in CI and the static offset) stand in ``signoff/pending`` until
their parts are built.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 18 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - BR-2
     - b0's two MIMs in series leave a middle node with no DC path and an off switch leaves its plate to junction leakage; with rshunt = 1 GΩ as the only path the ring's gain drooped with a 4 µs time constant and its frequency crept 1.2 MHz/µs in the loop deck
     - high
     - an off switch rests at a replica level (vw1..vw3, 12 to 17 nA per fF of plate at tt), so it sinks a small current from its plate and clamps it near vss; b0's middle nodes get their own device on vw2; b0's squares 1.395 µm; every deck reaches its operating point with rshunt at 1 TΩ or without it
     - project row osc_band_switch (bench osc_switch): band 7 to 8 and back, 64 periods from 0.25 µs after each switch against 64 from 2 µs after, every corner; ring.toml (DRC, LVS, ring_band_high, the layout fault); development decks for the plates' R·C
     - met: 7 to 8 / 8 to 7 moved -0.0015 / +0.0025% at tt, -0.0125 / -0.0025% at ss_hot and -0.0152 / +0.0011% at ff_cold (osc_switch, clean-clone CI run at 588810c); ring.toml ended SIGNOFF PASS in the same run (DRC, LVS with 115 devices, ring_band_high 921.3 MHz at ss_hot, the layout fault caught by LVS). The paths' power-equivalent R·C is 8.8 to 42.7 ns and ω R C at 400 MHz 22 to 107 (development decks). Two departures are kept and written in the design notes: the plates swing 0.09 to 0.17 V below vss, where the switch's channel clamps them, and at the top of the swing the plain V/I of the b3 path gives 72 ns at ss_hot. The unchanged ring with rshunt at 1 TΩ also meets the row, because its plates then keep their operating-point charge, so the row alone does not tell the paths from their absence
   * - BR-5
     - CI had no room for what is still to come: 32 to 33 minutes before the range's fits, the steps, the flow, the jitter estimate and two faults that rerun their rows; the osc bench and the model's ring fits both sweep every band
     - medium
     - the idle pumps left the oscillator assembly (a third of every time step of the osc bench, the model's ring fits and the loop's preset points); the osc bench dropped the loop gains, which the model fits; each osc point is a short transient from its own operating point
     - CI time on a clean clone in the README
     - time met, CPU not: the clean-clone CI run at 901e008 took 35.1 minutes on 8 cores and 245 core-minutes against about 188 before (README), after the model's deck store cut the pump fault's reruns from about 6 minutes to 81 s and the band switch row moved first; the ranges' osc sweeps (about 53 CPU-minutes for seven runs against 24), the band switch bench (about 30) and the 60-cycle transistor run cost more than the duplicates removed saved, so the CPU budget stays open for the step that brings the steps into CI and sets 200 core-minutes; with the range search the clean-clone run at fab1b46, alone on the machine, took 32.3 minutes and 234 core-minutes
   * - BR-1
     - the search cannot reach the ends of the range at the slow and fast corners: in the nominal range band 0 runs 686.8 MHz at vcm at ss_hot and band 15 524.5 MHz at ff_cold, so ss_hot N = 18..20 and ff_cold N = 10..12 ended in CAL_FAIL
     - high
     - the ring's current range (bias legs, range[1:0]) is calibrated with the band: when the kept band is band 0 more than 2 counts under 64 or band 15 more than 2 over and a range remains that way, the range moves one step with the pumps off and the search runs again, never back within one calibration; trials count 16 cycles so that two searches fit in 20 µs; the model fits the ring in every range at every corner
     - model bench cold_lock and lock_room at every corner, N = 10..20; logic bench cases for each range move, CAL_FAIL with no range left, loss of reference at a move and in the second search, a ratio write in the second search, a calibration from a range left by the last, manual {range, band}
     - met (model, drawn ring extracted, clean-clone CI run at 1ab4119; the range-logic branch at ec6427a gave the same): every N locks at every corner; worst 12.38 µs at tt (no move), 18.78 µs at ss_hot (N = 17..20 move to the fast range), 16.54 µs at ff_cold (N = 10..12 move to the slow range); lock room at least 20.5 / 13.4 / 22.9%; logic bench 104 cases, 0 failures

Review of revision 3
--------------------

This review read only the specification and revision 3 of the plan. RV3-3, RV3-4 and RV3-5 are answered
here; RV3-1 and RV3-2 belong to the steps in CI, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 18 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - RV3-3
     - the plan's loop table was stale: R 4.7 kOhm, C1 20 pF, C2 3.2 pF and codes 3/3 give 48.5° by the plan's own formula, against the as-built C1 33.3 pF, C2 2.4 pF and codes 3/4
     - high
     - the plan's table restated as built; the bandwidth and phase-margin rows are computed at the range and band that the search keeps for 800 MHz in a cold start at N = 20
     - model bandwidth and phase_margin at every corner
     - met (model, clean-clone CI run at 1ab4119): range 1 band 0 at tt, 2.29 MHz and 65.2°; range 2 band 0 at ss_hot, 2.13 MHz and 67.0°; range 1 band 5 at ff_cold, 1.80 MHz and 60.7°
   * - RV3-4
     - an end band kept at 60 counts can be a true 59.01: vint must add 8.5%, plus 9% of drift room, against a 15..17% floor
     - medium
     - the range moves at a miss of more than 2 counts, CAL_FAIL stays at 4; project row lock_room, the frequency room from the locked vint to the nearer window trip on the kept range and band, at least 9%
     - model lock_room at every corner, N = 10..20
     - met (model, clean-clone CI run at 1ab4119): worst 20.5% at tt, 13.4% at ss_hot (N = 20, fast range band 0, towards vhi) and 22.9% at ff_cold
   * - RV3-5
     - the window's trips are ratiometric, so at 1.71 V their room to the pump's compliance is tens of mV, the size of a comparator's offset; a sample whose offset puts a trip past the compliance edge lets the pump's currents part before vint_rail asserts
     - medium
     - none needed in the cell: the project rows vwin_low_trip_mismatch and vwin_high_trip_mismatch hold both trips in every one of 10 mismatch samples at 1.71 and 1.89 V
     - vwin bench, 10 samples at tt, vdd 1.71 and 1.89 V (schematic)
     - met: at 1.71 V the vlo trip spans 0.440..0.473 V (bound 0.42) and VDD minus the vhi trip 0.484..0.508 V (bound 0.47), at 1.89 V 0.489..0.521 and 0.534..0.558 V (clean-clone CI run at 588810c); with a spread of about 8 mV, a 3-sigma estimate of the high margin at 1.71 V (about 0.465 V) falls under its bound, so a larger sample count could find a miss

Review of the current range and the range search
------------------------------------------------

This review read the landed project at a047d7b (circuits, benches, logic, design notes), the decks,
phase series and waveforms of a clean-clone CI run at each corner, a run of the main job from a fresh
clone, a free-running run of the model's ISF deck at four numerical settings, and the model at each
corner's fitted parameters. Revision 4 of the plan carries its fixes. CR-7 (the jitter) belongs to the
noise plan and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 18 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - CR-1
     - the transistor loop's wander is the simulator's device bypass, and the lock rows count it: in-lock error ±55 ps at tt with its spread growing 20.7, 31.7, 36.5 ps rms over the run's thirds, output ±0.5 MHz from one reference cycle to the next
     - high
     - no deck of the loop bench or the divider bench uses bypass; the pre-run's operating point comes from a one-step deck with bypass that resolves no timing; the in-lock run starts from every node of the last pre-run, so it no longer repeats an operating point's start; 40 in-lock cycles, 20 to settle and 20 measured
     - project rows loop_settled_spread (≤ 10 ps rms over the last 20 cycles) and loop_vint_drift (±20 µV a cycle), loop bench at every corner; the ISF deck at four settings (design notes, "Loop bench without bypass, settled, at the calibrated band"); divider bench with and without bypass
     - met (loop branch at cf246a9, 22 Dec, drawn ring extracted): spread 0.92 / 1.06 / 1.82 ps, drift -1.79 / -0.90 / -1.73 µV a cycle, lock error 12.28 / 7.68 / 12.97 ps (tt / ss_hot / ff_cold). ISF deck: edges wander 1.63 ps without and 19.00 ps with bypass at 6.25 ps. Divider: every period's count the same, edges within 0.3 ps. The accuracy rerun is unmet (88.7 ps against 10 ps, ``loop_accuracy`` in ``signoff/pending``)
   * - CR-2
     - the model's deck store is a cache that the pump fault's reruns read, so the fault simulated only the decks that hold the pumps
     - high
     - no store: a deck of the same text runs once within one process, and nothing outlives it; the pump fault reruns the model bench whole; the search points of a range fitted only there count over shorter windows, a range fitted in full runs as four decks, and four decks run at a time
     - clean-clone CI with the fault rerunning the bench whole, its time and core-minutes in the README
     - every model figure the same to the last digit at the three corners (model branch at 28c9a9a against dd59ed5); the fault caught in the clean-clone run at bd4a248, whose faults phase took 15.8 minutes (CI time not met, RV4-3)
   * - CR-3
     - the loop bench holds the nominal range at every corner and band 1 at tt, while the search keeps range 1 band 0, range 2 band 0 and range 1 band 5; at ss_hot it locked 30 mV under the upper window trip
     - medium
     - the bench picks range and band from its own band runs by the search's rule (count at vcm, nearest band within 4 counts, the range moved one step at an end band more than 2 counts off), and runs the nearest band with the miss printed where the rule finds none
     - loop bench at every corner: range, band and their count printed, the lock, spur and power rows there
     - met (loop branch at cf246a9): range 1 band 0 at tt (63.22 counts), range 2 band 0 at ss_hot (60.60), range 1 band 5 at ff_cold (63.23); spur -67.9 / -70.7 / -65.2 dBc, power 2.77 / 2.60 / 3.30 mW
   * - CR-4
     - with Debian's python3 first in PATH, ``.ci/run`` stops at ``pip install gdstk`` with "externally-managed-environment"
     - medium
     - gdstk and matplotlib in ``build/venv`` (``make venv``), python3-venv from apt where the system's python3 lacks ensurepip
     - ``.ci/run`` and ``make lock`` on clean clones with Debian's python3 first in PATH
     - met: ``make lock`` exited 0 after 31.5 minutes with lock_typical met (09bae76, 22 Dec); the clean-clone run at bd4a248 built the layout and the plots' test from ``build/venv``, and its divider runs could not start because all of /usr/bin first in PATH put Debian's Icarus 12 ahead of the one ngspice's d_cosim loads, so the Makefile now takes the iverilog beside ngspice
   * - CR-5
     - STATUS reads 0x15 (locked beside lor) 5 µs after the reference stops, with the ring 1.2 to 2% off 800 MHz
     - medium
     - STATUS.locked is masked from the live flag until the reference domain has counted a new flag, so a stale lock never shows; STATE reads HOLDOVER meanwhile; irq and the C driver follow
     - logic bench cases ``lor_status_locked`` and ``lor_status_acquire_end`` (10 stops over the end of ACQUIRE) and the locked check in every loss-of-reference case; smoke test at pclk half-periods from 7.3 to 500 ns
     - met (logic branch at 33b8c9d, 22 Dec): 106 cases, 0 failures; 7 fail on the old registers; smoke test 0 failures, 15 on the old registers
   * - CR-6
     - isf_linearity_pct read -16.02 at tt (one 2q kick against the 1q train), the design notes said 0.12%, and nothing held it
     - medium
     - a 6 fC train at the 3 fC train's 40 phases; the largest difference as a share of the 3 fC impulse sensitivity's rms; project row isf_linearity, at most 5%, at tt
     - model bench at tt
     - missed (model branch at 28c9a9a): 56.80%, every difference of one sign; 1.5 against 3 fC reads 22.67%, so the 3 fC kicks are too large, and the 3 fC train repeated reads 8.25%, the deck's own floor; in ``signoff/pending``

Review of revision 4
--------------------

This review read the specification, revision 4 and the cells as built. RV4-3 and RV4-4 are answered
here; RV4-1, RV4-2 and RV4-5 belong to the noise plan, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 18 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - RV4-3
     - without bypass and without the store, CI takes 36 to 63 minutes and 265 to 280 core-minutes
     - medium
     - the settling run keeps its 50 ps step; the start transient removed, so the in-lock run is 40 cycles instead of 60; the model bench cheaper and four decks at a time
     - clean-clone CI time and core-minutes in the README
     - not met: the clean-clone run at bd4a248 took 69.6 minutes and 482 core-minutes on 8 cores; the loop bench takes 31 to 33 CPU-minutes a corner without bypass (in-lock run 14 to 19, pre-runs 5 to 9), and the pump fault's whole model rerun adds 15.8 minutes at the end
   * - RV4-4
     - at ss_hot band 0 of the fast range runs 755.4 MHz at vcm against the search's 750, so the bench's rule may find no band
     - medium
     - the bench runs the nearest band and prints the miss where its rule finds none; the 765 MHz margin comes with the ring's redesign
     - loop bench at ss_hot
     - the rule found range 2 band 0 at 757.46 MHz (60.60 counts) in the bench's own assembly (loop branch at cf246a9), 0.6 counts inside the window; the margin stays for the noise plan

Faults found after landing
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 18 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - MM-1
     - ss_hot, N = 20: mismatch spreads band 0 of the fast range 2.7% rms; slow dice end in CAL_FAIL
     - high
     - the last band towards the target is kept within 8 counts
     - osc_band0_vcm_mismatch, cold_lock_slow_ring
     - samples 718.1 MHz and up; locks in 18.9 µs (model)
   * - RD-1
     - ss_hot, N = 20, reference at 37.5 or 62.5% duty: false loss of reference in the search, no lock
     - high
     - the limit covers divtap's short period
     - cold_lor_duty, cold_lock_duty
     - no flag; locks within 19.1 µs (model)
   * - RD-2
     - ss_hot, N = 20: a stop just after the move to the fast range flagged up to 4.15 periods after the first missing edge
     - medium
     - once a move lands, the bound drops to the new setting's own
     - lor_range_move_late
     - worst 3.55 periods (model)
   * - RD-3
     - ss_hot, N = 20: ring dips after the fast-range move; stop flagged at 4.63 periods
     - medium
     - bound before a move: larger of old and new; lower limit sent with the move
     - lor_range_move_late, lor_range_move_slow_ring_late
     - 3.55; slow ring 3.73 (model)
