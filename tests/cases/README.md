# Test inputs of tests/test_meas.cpp

Files in the ngspice `wrdata` layout (`set wr_singlescale`, `set wr_vecnames`: a line of column names,
first `time`, then rows of numbers). The layout has no comment syntax, so they are described here.
All are hand-written for the measurement tests; none comes from a simulation.

| file | content | expected |
|---|---|---|
| edges.txt | v(a): ramp 0 -> 1.8 V over 1.0..2.0 ns, fall 1.8 -> 0 V over 3.0..3.5 ns, then a rise with a dip at 5.5..5.7 ns (0.9 V crossed up at 5.45, down at 5.55, up at 5.65 ns); non-uniform steps | rising at 0.9 V: 1.5, 5.45, 5.65 ns; falling: 3.25, 5.55 ns; with 0.4 V hysteresis rising 1.5, 5.65 ns and falling 3.25 ns; rising at 0.45 V: 1.25 ns first |
| empty.txt | nothing | error: empty file |
| header_only.txt | a header, no rows | error: no data rows |
| garbled.txt | line 4 has `1.8000O000e+00` (letter O) | error naming garbled.txt:4 |
| short_row.txt | line 4 has 2 fields, header 3 | error naming short_row.txt:4 |
| nan.txt | line 3 has `nan` | error naming nan.txt:3 |
| backwards.txt | time falls at line 4 | error naming backwards.txt:4 |
| no_header.txt | rows without the header line | error: header expected |

The phase, frequency, power and spur tests write their longer waveforms at run time into a temporary
directory (`test_meas.XXXXXX` under `$TMPDIR` or /tmp), with the same layout, and remove it afterwards.

tests/test_divcount.cpp builds its clock edges in memory and writes its divider waveforms (input clock,
divclk, gate, supply) at run time into `test_divcount.XXXXXX` in the same way; it keeps no file here.

tests/test_plots.py writes small run folders (the osc bench's tuning table and log, the loop bench's phase
series, waveforms and log, the model bench's phase noise table) at run time into `test_plots.*` under
`$TMPDIR` or /tmp, and removes them afterwards. It keeps no file here either.

## Flow reports (tests/test_flowreport.cpp)

The per-corner slack report has the layout that flow/final_corners.tcl writes (`corner NAME`, then
`worst slack max X` and `worst slack min X`). The route files are flat metrics JSON with the detailed
router's `detailedroute__route__drc_errors`. All are hand-written. The fixtures `flow_6_corner_slack.rpt`
and `flow_5_2_route.json` in tests/fixtures are excerpts of a real run of flow/run.sh.

| file | content | expected |
|---|---|---|
| flow_slack.rpt | slow 1.25 / 0.30 ns, fast 4.10 / 0.05 ns (setup / hold) | setup 1.25 (slow), hold 0.05 (fast) |
| flow_slack_fast_first.rpt | fast listed first: fast -0.40 / 0.20, slow 3.00 / 0.02 | setup -0.40 (fast), hold 0.02 (slow) |
| flow_slack_no_fast.rpt | slow only | error: corner fast is missing |
| flow_slack_no_min.rpt | fast has no min line | error: fast has no hold slack |
| flow_slack_garbled.rpt | line 3 has `0.3O00` (letter O) | error naming flow_slack_garbled.rpt:3 |
| flow_slack_unconstrained.rpt | fast setup slack 1e+30 | error: no constrained path |
| flow_slack_empty.rpt | nothing | error: no corner |
| flow_route_seven.json | drc_errors 7 among other keys | 7 |
| flow_route_garbled.json | drc_errors `7x` | error: garbled violation count |
| flow_route_missing.json | no drc_errors key | error |
| flow_route_empty.json | nothing | error: empty file |

## Phase-noise tables (tests/test_jitter.cpp)

The layout of `phase_noise.txt` from the model bench: a header line starting with `freq_hz`, then one
row per offset frequency with L(f) in dBc/Hz, single sideband. Hand-written, none from a simulation.

| file | content | expected |
|---|---|---|
| pn_flat.txt | total -100 dBc/Hz, ring -101 dBc/Hz, 1 kHz..100 MHz a decade apart | 12.579 ps at 800 MHz; ring 10^-0.05 of it |
| pn_slope.txt | -60 dBc/Hz at 1 kHz, falling 20 dB a decade to 100 MHz | 2.8128 ps at 800 MHz, twice that at 400 MHz |
| pn_narrow.txt | rows up to 10 MHz only | error: does not cover 10 kHz..20 MHz |
| pn_backwards.txt | frequency falls at line 4 | error naming pn_backwards.txt:4 |
| pn_nan.txt | line 3 has `nan` | error naming pn_nan.txt:3 |
| pn_garbled.txt | line 3 has `-1OO` (letters O) | error naming pn_garbled.txt:3 |
| pn_short_row.txt | line 3 has one field, header two | error naming pn_short_row.txt:3 |
| pn_empty.txt | nothing | error: empty file |

A missing column is asked of pn_slope.txt (`ring`), and a missing file (`pn_missing.txt`) must fail too.
