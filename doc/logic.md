# Control logic

The logic brings the loop up, finds the oscillator's current range and band, watches lock and the
reference, and gives the host a small register bank. It is synthesisable SystemVerilog in `rtl/` (top `mallard_logic`), written
for the sky130_fd_sc_hd cells: every flop has an asynchronous reset, there are no latches, and nothing
in `rtl/` uses `initial` or delays.

It runs in four clock domains. The reference domain (refclk, 40 MHz) holds the sequencer, the band
search and the lock detector. The pclk domain holds the registers. The divclk domain holds the ratio
register that drives the divider and a Gray count of divided edges. The divtap domain holds the
loss-of-reference detector and a Gray count of divtap edges. `rst_n` is asserted asynchronously and
released by a two-flop synchroniser in each domain.

| file | contents |
|---|---|
| mallard_logic.sv | top, domain resets, crossings |
| sequencer.sv | state machine, band search, lock detector |
| retune.sv | range, band and ratio moves, divtap rate bound, detector limit |
| lor_detector.sv | loss-of-reference detector (divtap domain) |
| ratio_handoff.sv | ratio register in the divclk domain |
| registers.sv | APB-style register bank |
| bus_sync.sv, sync_level.sv, sync_fall.sv, reset_sync.sv, gray_counter.sv, gray_decode.sv | crossing cells |

## Ports

| port | dir | width | domain | meaning |
|---|---|---|---|---|
| rst_n | in | 1 | async | power-on reset, active low |
| pclk, psel, penable, pwrite, paddr[3:0], pwdata[7:0] | in | | pclk | register bus, two-cycle transfers |
| prdata[7:0], pready, pslverr | out | | pclk | read data, always ready, error response |
| refclk | in | 1 | | reference copy |
| divclk | in | 1 | | divided clock |
| divtap | in | 1 | | divider cell 3 output |
| late | in | 1 | async | detector pulse longer than its window, a level per comparison |
| vlo, vhi | in | 1 | async | vint window comparators |
| en_bias, preset, band[3:0], range[1:0], icp_int[2:0], icp_prop[2:0], vwin_en | out | | ref | analog controls; range is 0 slow, 1 nominal (reset), 2 fast and never 3 |
| en_pump | out | 1 | ref | detector and pumps on, also cleared directly by the loss-of-reference flag |
| ratio[4:0] | out | 5 | div | divide ratio, reset 20, moves only on a rising divclk edge |
| irq | out | 1 | pclk | STATUS.locked rising or a sticky flag set, held until cleared |

Note that divtap is cell 3's output, so its rate depends on the chain length. For N = 16..20 cell 3
feeds cell 4 and runs at two periods per divided period, of 8 and N - 8 VCO cycles (it rises 14 and 6
cycles before the divided edge). For N = 10..15 cell 3 is the last cell and divtap runs at the divided
rate, one period per reference period in lock, rising 6 cycles before the divided edge.

## Sequencer

| code | state | en_bias | preset | en_pump | leaves when |
|---|---|---|---|---|---|
| 0 | OFF | 0 | 1 | 0 | CTRL.enable is set |
| 1 | BIAS | 1 | 1 | 0 | after 80 reference cycles (2 µs), once the loss-of-reference detector is armed |
| 2 | PRESET | 1 | 1 | 0 | after at least 40 cycles, once the range, band and ratio have moved and the divtap rate was measured |
| 3 | SEARCH | 1 | 1 | 0 | a band is kept, or the kept band misses the target |
| 4 | CLOSE | 1 | 0 | 1 | after one cycle |
| 5 | ACQUIRE | 1 | 0 | 1 | 32 clean cycles, or the 800-cycle time-out |
| 6 | LOCKED | 1 | 0 | 1 | loss of lock |
| 7 | CAL_FAIL | 1 | 1 | 0 | CTRL.start, a new ratio or CTRL.enable cleared |
| 8 | HOLDOVER | 1 | kept | 0 | the loss-of-reference flag clears |

Clearing CTRL.enable goes to OFF from every state. CTRL.start and a valid RATIO write go to PRESET at
once from every state after BIAS, so a pending ratio is taken only on entry to PRESET and is always
followed by a full search. With CTRL.manual set PRESET loads the range and band from the BAND register
and skips the search.

Entry to PRESET moves the band to 8 (the search's first trial) in the range in use, and the ratio to the
pending value. The
sequencer keeps the ratio it took until the next valid write, because a loss of reference on the entry
cycle can end PRESET before its move reaches retune, and the entry after HOLDOVER must send it again. The
moves go through retune, which first sends the loss-of-reference detector a limit for the new setting
and waits for its acknowledgement (see below). PRESET then waits for one clean 32-cycle measurement of the
divtap rate before the search starts.

## Band search

The search is a successive approximation over the 4-bit band code, MSB first, in the range in use. Each
trial band settles for 4 reference cycles, then the divided edges are counted over 16 cycles. A count
above 16 means the band is faster than the target, so the bit is kept (a higher code is slower). After
four trials the code c is the slowest band still faster than the target, or 0. The final step counts
band c+1 over 64 cycles, then its neighbour on the target's side (c when c+1 counts 64 or less, c+2
when it counts more), each after a settle of 10 cycles (0.25 µs, the time at which the osc bench's band
switch row is measured), and keeps the one whose count is nearer 64, the faster on a tie. Band 15 is
counted alone when c = 15, and kept alone when c = 14 and band 15 counts more than 64. When no band
moves, the settle is skipped.

The trials are short so that two searches fit the cold lock's 20 µs. A trial decides one bit at a
resolution of 1/16, far coarser than what a band is still settling by after 0.1 µs. It reads a band up
to 1/16 faster than the target as not faster, which can leave c one band too fast, with c+1 itself
faster than the target. The second final count then goes to c+2, so the two counted bands always
bracket the target. The final counts keep their 64 cycles and their settle.

The kept band fails calibration when its 64-cycle count is more than 4 away from 64, that is from 5/64 =
7.8% off the target. With adjacent bands at most 11% apart the nearer of the two counted bands is within
5.4% of the target (3.4 counts), which reads as at most 4 counts once the window's rounding is added, so a band plan
that meets its step limit never fails. A kept band is then at most 7.8% off, which leaves 9.2% of the 17%
tuning half-range for temperature drift (4%), supply drift (3%) and margin (2%). A target that no band
reaches within its half-range is always flagged. COUNT holds the kept band's 64-cycle count. CAL_FAIL
keeps the pumps off and vint preset, and never claims lock. It moves no band, so the band output (and
BAND) keeps the last range and band counted, the final step's second band when it kept the first.

Note that every band is counted at vint = vcm, where the ring's curves are not centred: at ss_hot band 0
spans -24% to +29% about its vcm frequency. The end bands of the end ranges (band 0 of the fast range,
band 15 of the slow range) are therefore judged with a wider limit, described below.

## Current range

The ring's fixed current has three ranges (0 slow, 1 nominal, 2 fast), because no 4-bit bank within
its step limit spans both ends of the ratio range at the slow and fast corners. Every calibration
starts in the range in use, which is nominal after reset and otherwise the range the last calibration
kept, also through OFF. When the search keeps band 0 with a count under 62, or band 15 with a count over
66, and a range is left in that direction, the range moves one step that way and the search runs again
from its first trial. The 2-count threshold is tighter than CAL_FAIL's 4 counts, so that an end band is
never kept up to 8.5% off where the next range would centre the target. A range never moves back within
one calibration, so at most two more searches run. Every entry to PRESET starts a new calibration.

An end band that misses towards the target with no range left that way is kept up to 8 counts off
(12.5%), and a miss of more than 8 counts is CAL_FAIL. The ring's device mismatch spreads one band by
about 2.7% rms, so at ss_hot band 0 of the fast range, nominally 755 MHz at vcm against the 4-count edge
of 750 MHz for N = 20, would fail on many dice that reach 800 MHz well inside their tuning. From 8 counts
off the target is still inside the smallest tuning half-range (17%), and at ss_hot band 0 of the fast range runs 19.4%
faster at the upper window trip than at vcm (model fit), so it reaches 800 MHz from about 670 MHz at vcm. A ring that can't reach it rails vint or runs
out the ACQUIRE time-out, so the loop goes back to PRESET, and the second search ends in CAL_FAIL.

A range move keeps the pumps off and vint preset, goes through retune like a band move (the detector's
limit first), and moves the band to 8 with the range. The first trial after it settles for 20 cycles
(0.5 µs) instead of 4. The ring through each one-step range move, in the model's fits at tt, ss_hot
and ff_cold (band 8, vint = VDD / 2, one point a ring period), is within 1% of the new range's
frequency 2 to 130 ns after the move and within 0.3% after 160 ns. The range output moves only in PRESET and SEARCH,
like the band. In manual mode PRESET loads the
range and band written to BAND together.

The logic bench gives the time from the enable write to the first LOCKED read (polled every 0.2 µs)
around the model at nominal() (tt fit in all three ranges), with the ring's drift set so that the end
band of the nominal range misses by 4 counts or more where a range move is wanted.

| cold start | range, band kept | to LOCKED (µs) |
|---|---|---|
| N = 10, 15, 16, 20, no drift | nominal, 13, 5, 4, 0 | 11.3, 12.0, 12.0, 11.3 |
| N = 20, ring x0.938, one move to the fast range | fast, 2 | 18.7 |
| N = 10, ring x1.145, one move to the slow range | slow, 8 | 16.4 |

(logic bench of 23 Dec, logic of commit aa196bc, with the divider's divtap edges in the model.) The same cold starts with the
reference at 37.5% and at 62.5% duty, at every N from 10 to 20, with the ring as fitted and at 80% and
75% of it, lock with no loss-of-reference flag (66 cases).

## Lock and loss of lock

`late` is sampled on the falling reference edge, then resynchronised on the rising edge. The divided
edges are counted by a Gray counter in the divclk domain, whose first synchroniser flop also samples on
the falling reference edge. In lock the divided edge sits on the rising reference edge, so the count is
always read half a period away from it and goes up by exactly one each cycle.

ACQUIRE declares LOCKED after 32 consecutive cycles with late low, vint_rail low and the divided count
within one edge of the reference count. LOCKED drops back to ACQUIRE (sticky STATUS.lol) after 4
consecutive late cycles or when the divided count has slipped by two edges. vint_rail (vlo or vhi) for 4
consecutive cycles in LOCKED is loss of lock too, and starts a new search, unless CTRL.hold or CTRL.manual
is set, in which case the band is kept and the state goes to ACQUIRE.

ACQUIRE times out after 800 cycles (20 µs) and goes back to PRESET and a new search (the same band with
hold or manual set). A second time-out before LOCKED is reached ends in CAL_FAIL. STATUS2.search_retry is
set while the second attempt runs.

## Loss of reference

The reference advances a 2-bit Gray count on its rising edges and toggles a flop on its falling edges.
The detector samples these three bits on divtap's rising edge and compares each sample with the previous
one on the next rising edge. A run of `limit` divtap edges with no change sets the flag. No flop is set by
the reference and cleared by the divided clock, so aligned edges in lock only delay a change by one sample
and never lose one.

The flag clears en_pump directly (the reference domain has no clock once the reference stops). The band
holds because its register is in the reference domain. Once the reference returns, the sequencer enters
HOLDOVER. The flag clears after 8 changes that each came within the limit. From ACQUIRE or LOCKED the
sequencer returns to ACQUIRE with the held band, from CAL_FAIL to CAL_FAIL, and from PRESET, SEARCH or
CLOSE it restarts at PRESET.

STATUS.locked is the sequencer's LOCKED as the status snapshot carries it, and that snapshot stops with
the reference. Left alone, STATUS read 0x15 (locked beside lor) 5 µs after the reference stopped at
N = 20 in lock, while the open ring had drifted 1.2 to 2% off 800 MHz. So the register block masks
locked from the moment it sees the live flag, and STATE reads HOLDOVER meanwhile. The mask must outlast
the flag. When the reference returns, the flag can clear in pclk before the snapshot shows HOLDOVER,
and in its first two or three cycles back the sequencer still works on counts from before the gap,
where it can finish a lock count and enter LOCKED before it sees the flag. The reference domain
therefore counts the flags it has seen (two bits, carried in the snapshot), and the mask holds until
that count differs from its value when the mask was set. Every state the snapshot shows after that
comes from a sequencer that has seen the flag, so locked returns only with a new lock, at least 36
reference cycles after the return, and irq's lock event with it. A mask that cleared as soon as the
snapshot left LOCKED still let locked through at a pclk of 4 or 5 MHz in the smoke test, and a mask
on the live flag alone did so at 50 MHz. The count wraps after four flags. A reference that comes and
goes four times within one status transfer can leave it where it started, and locked then stays low
until the next flag. A flag takes at least five reference cycles to rise and clear, so at a pclk of
8 MHz or more a transfer (three pclk and three reference cycles) is shorter than four of them.

CLOSE lasts one reference cycle, so the reference domain can reach ACQUIRE before it sees the flag. The
detector therefore latches, as the flag rises, a level from the sequencer that is high in ACQUIRE and
LOCKED, and HOLDOVER keeps the band only when that bit is set and the state that saw the flag was ACQUIRE
or LOCKED.

The detector is armed as soon as BIAS has measured the running ring over its second half, and BIAS ends
only once the divtap domain has acknowledged the armed limit. Arming on the state change alone is not
enough, because the message to the divtap domain needs reference edges that a stopped reference no longer
gives.

The limit follows the divtap rate. Retune measures divtap edges per 32 reference cycles (S) whenever
nothing moves and keeps an upper bound r = S + 2 (in 1/32 of an edge per reference period), raised by a
quarter while the pumps run because the proportional path moves the ring within a period. Since both
reference edges are watched, the longest good gap is the longer clock phase, at most 5/8 of a period
in the datasheet's duty range. r gives the mean divtap period, but for N = 16..20 divtap's periods are
8 and N - 8 VCO cycles, so a run of k periods can be as short as k - 1 + 16/N mean ones. The limit adds
that shortfall, s = (1 - 16/N) rounded up in 1/256 (0 for N = 10..16, 16, 29, 41 and 52 for N = 17..20):

    limit = floor((5/8 * r / 32 * 256 + s) / 256) + 1 divtap edges.

A move has two bounds. The new setting's own is the old bound scaled by 2 for one range step towards
the fast range and 2.44 for two (the model's fits at the three corners give at most 1.81 for a step,
nominal against slow at ff_cold at vint = 0.4 V, and 1.50 at vcm, at ss_hot; fast against nominal at
most 1.32), by 1.11 per band step towards a faster band (the fits give at most 1.103), by a factor
below 1 for steps towards a slower band (the fits' smallest ratio of band b to band b + k over the three
corners and the vint window, less 3%: 1 for k = 1..3, 15/16 for 4 and 5, 14/16 for 6 and 7, 12/16 for
8..10, 11/16 for 11, 10/16 for 12..14 and 9/16 for 15), and by the divtap-per-VCO ratio of the new N
against the old one. Before the move the bound is the larger of the old one and the new setting's,
and the shortfall the larger of the old and the new N's; the limit that follows is acknowledged by the
divtap domain before the band, range or ratio moves. Once the move has landed, the bound drops to the
new setting's own: on the edge that moves the band and range, or for a ratio on the edge that takes the
divider's acknowledgement, with the shortfall of the new N. The limit is formed from the bound that
the edge leaves, so the lower limit leaves for the divtap domain on the edge of the move itself and
arrives three divtap edges later whether or not the reference runs on. A range step towards the slow
range is not counted as slower, because the ring runs faster than the new range for a while. Through a
range step towards the fast range the ring runs slower than the new range: the switch joins the fast
range's mirror gate, held at ground, to the bias mirror's gate, which gives up charge (at ss_hot it
falls from 0.628 to 0.559 V in 10 ns), and the model's fits (band 8, vint = VDD / 2) put the ring at
0.47 to 0.55 of the new range's frequency 7 to 13 ns after the move, within 1% after 65 to 130 ns. The
next clean block lowers the bound again.

For example, locked at N = 10 divtap runs at the reference rate, S is 32, r is 34 * 1.25 = 43 and the
limit is 1 edge: every divtap period contains at least one reference edge. At N = 20 S is 64 and the
limit is 2. In the search at ss_hot and N = 20, band 1 of the nominal range at vcm (about 593 MHz)
gives S of about 47: without the shortfall the limit would be 1 edge, and divtap's 8-cycle period
(13.5 ns) is shorter than a 62.5% reference phase (15.6 ns); with it the limit is 2.

For example, at ss_hot and N = 20 the search's move to the fast range leaves band 0 of the nominal
range (bound 53, limit 2 edges) for band 8 of the fast range, eight bands slower, whose own bound is
53 * 2 * 12/16 = 80 (limit 2): the bound is 80 before and after the move, and the next clean block
measures 39 (limit 1).

A ratio's lower limit waits for the divider's acknowledgement, which comes back through the reference
domain, because the divider runs the old ratio until its next end of count. A reference lost in the
few cycles after the move from 20 to 14 or 15 at PRESET entry is therefore flagged with the limit of
N = 20 while divtap already runs at N = 15 (up to 4.42 periods at tt, `signoff/pending`
lor_start_n14_n15).

The detector compares a run with the limit a divtap cycle ahead, and a comparison made with a lower
limit than the one now in force is not acted on: the limit sent before arming comes from a ring still
starting. Whether the limit rises is registered from the synchroniser's next value, on the edge that
loads it, so the limit stays off the flag's path.

## Ratio hand-off

A valid RATIO write (10..20) is carried to the reference domain with a sequence number and sets
STATUS.ratio_pending. An invalid value answers with pslverr, sets the sticky ratio_err and changes nothing
else. The ratio is taken on entry to PRESET. Retune arms the detector for it, then toggles a request to
`ratio_handoff`, which synchronises the request on divclk and moves `ratio` on a rising divclk edge,
right after the end of count, with the value that has been stable since before the request. Its
acknowledgement toggles back to the reference domain.

## Registers

| addr | name | access | bits |
|---|---|---|---|
| 0 | CTRL | rw | [0] enable, [1] start (write 1, reads 0), [2] manual, [3] hold, [4] clear sticky flags and the lock interrupt (write 1, reads 0) |
| 1 | RATIO | rw | [4:0] N, 10..20, reset 20; reads the ratio in use |
| 2 | BAND | rw | [3:0] band, [5:4] range; writes the manual pair (reset band 8, range 1), reads the pair in use; range 3 is refused with pslverr and changes nothing |
| 3 | ICP | rw | [2:0] integral code, [6:4] proportional code, reset 3 and 4 |
| 4 | STATUS | ro | [0] locked (0 from the live lor flag until the loop has locked again), [1] lol, [2] lor, [3] cal_fail, [4] cal_done, [5] busy, [6] ratio_err, [7] ratio_pending |
| 5 | STATE | ro | [3:0] state code; reads 8 (HOLDOVER) wherever STATUS.locked is held low for a loss of reference, even before the reference domain has a clock to enter HOLDOVER |
| 6 | COUNT | ro | kept band's 64-cycle count |
| 7 | STATUS2 | ro | [0] vint_rail (live), [1] lor (live), [2] search_retry |

lol, lor and ratio_err are sticky until CTRL.clear. A write to addresses 4..15, a RATIO outside 10..20
and a BAND write of range 3 answer with pslverr.
Reads of the reference-domain state lag by a few hundred nanoseconds, the time of one handshake.

## Clock-domain crossings

| from | to | signals | method |
|---|---|---|---|
| pclk | ref | enable, manual, hold, manual range and band, ICP codes, ratio and its sequence number, start count | held bundle, toggle handshake (`bus_sync`) |
| ref | pclk | state, range and band, count, ratio in use, flags, lol toggle, count of loss-of-reference flags seen | held bundle, toggle handshake |
| ref | divtap | detector armed and limit | held bundle, toggle handshake; retune waits for it before a move |
| ref | div | ratio | value held, request toggle, two flops on divclk, acknowledgement toggle back through two flops |
| div | ref | divided-edge count | 8-bit Gray count, first flop on the falling reference edge |
| divtap | ref | divtap-edge count | 8-bit Gray count, two flops |
| ref | divtap | reference edges | 2-bit Gray count and a falling-edge toggle, one flop on divtap rising, compared on the next rising edge |
| divtap | ref, pclk | loss-of-reference flag | two flops each; also gates en_pump directly |
| ref | divtap | band kept on a loss of reference | two flops on divtap rising, latched with the flag |
| divtap | ref | latched band-kept bit | two flops, changes only with the flag and is read a cycle after it |
| async | ref | late | first flop on the falling reference edge |
| async | ref, pclk | vlo, vhi | two flops each |
| async | all | rst_n | asynchronous assertion, synchronous release |

The divtap-domain sample has a whole divtap period to resolve (at least two fo2 periods, about 5.8 ns
at 1.4 GHz). An earlier version compared on the falling edge to save half a sample of latency at
N = 10..15, but that comparison missed setup by 2.9 ns at the slow Liberty corner in the stock flow.

## Checks

| check | command | result |
|---|---|---|
| Verilator lint, `-Wall` | `make rtl-lint` | clean; one waiver (unused handshake output, reason in the source) |
| Yosys read, proc, check, no latches | `make rtl-lint` | passes |
| Yosys generic `synth` | `yosys -p "read_slang rtl/*.sv --top mallard_logic; synth -top mallard_logic; stat"` | 3479 cells, 523 of them flops, no latches |
| Icarus reset test | `make reset-test` | reset_unknown = 0 |
| Logic bench, the logic around the loop model at nominal() | `signoff sim signoff/mallard.toml logic` | 175 cases, 0 failures (`signoff sim` of the logic bench, 23 Dec, logic of commit aa196bc) |
| Stock OpenROAD flow, sky130hd, slow and fast Liberty, 5% derate | `make flow` (bench `flow`) | no routing violation, worst setup slack +0.29 ns (slow), worst hold slack +0.08 ns (fast), routed and extracted logic with the lock mask, 36,481 µm² of cells at 40% utilisation on a die of 97,001 µm² (`FLOW_CORES=2 signoff sim signoff/mallard.toml flow` at 33b8c9d, 19.7 minutes with other simulations on the machine) |

The reset test holds `rst_n` low with every input at a legal level and the clocks running (refclk 40 MHz,
pclk 50 MHz, divclk and divtap from a counter on an 800 MHz clock), then releases it and reads every
address, and counts every output bit that was unknown at any check. With the reset of `ratio` removed from
a scratch copy of `ratio_handoff.sv` it printed reset_unknown = 5.

Two Icarus testbenches run the logic around an ideal loop written in SystemVerilog
(`tests/logic/loop_model.sv`: bands at 1100 MHz x 0.935^band, lock inside a 17% half-range reached by
pulling the VCO 2% until the divided edge is within one VCO cycle, the ring slowed by 145 MHz from the
first missing reference edge while the pumps run). The VCO's edges sit on an exact time line and its count
never jumps, because a jump gives divtap a pulse one VCO cycle long that the divider never makes. divtap
has the divider's edges (6 cycles before the divided edge, and 14 as well at N = 16..20). They are
development aids, not the logic bench.

    iverilog -g2012 -I tests/logic -s smoke_tb -o build/smoke.vvp rtl/*.sv tests/logic/loop_model.sv tests/logic/smoke_tb.sv
    iverilog -g2012 -I tests/logic -s lor_tb -o build/lor.vvp rtl/*.sv tests/logic/loop_model.sv tests/logic/lor_tb.sv

The sweep (`+lock`, `+search` and `+duty` run its three parts alone) stops the reference low after a
falling edge and measures the flag from the first missing rising edge. In lock it stops four times at
every N from 10 to 20 at four shifts of divtap: worst 3.89 periods (N = 10). During start-up and search it
stops at 60 points 137.5 ns apart from PRESET entry at N = 10, 15, 16 and 20: worst 3.87 periods (N = 10).
The whole run (all three parts in one simulation, Icarus run of 23 Dec on the logic that drops the bound
once a move has landed; the duty part run alone gives the same)
raised no flag on a running reference, including cold starts and 10 µs of lock at 37.5% and 62.5%
reference duty, and the band never moved while the reference was stopped. An earlier search-part run
(21 Dec, evenly spaced divtap) put its worst stop (3.93 periods, N = 10) in ACQUIRE, where the limit is
already one divtap edge, so it comes from the divtap phase at the stop rather than from a stale limit.

The smoke test covers cold starts at N = 10, 15, 16 and 20 (locked 10.6 to 11.3 µs after the enable
write, Icarus run of 22 Dec with the divider's divtap edges), ratio changes 20, 15, 16, 15 with every ratio move while divclk was high, a lost reference in lock,
vint railed in lock, pump codes, an invalid ratio, a ratio written during the search, a manual band, a loop
that never settles (two time-outs, then CAL_FAIL), a range move to the fast range at N = 20 and to the
slow one at N = 10 (locked 17.8 and 16.4 µs after the enable write), a manual range and band, a BAND
write of range 3 refused, and targets above and below every band in every range (CAL_FAIL). It also
stops the reference two and one edges before the sequencer enters LOCKED, on that edge and one edge
after it, each at a pclk of 50, 8, 5 and 4 MHz, and checks STATUS.locked on every pclk edge against the
live flag and the sequencer's own state from the stop to the new lock. Its ideal ring runs the slow and
fast ranges at 0.7 and 1.25 times the nominal one. It runs with `make logic-smoke`
and ends with smoke_failures = 0.
