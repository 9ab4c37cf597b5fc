# C bring-up

`mallard.c` brings the PLL up from the host's register bus. It is C99 and needs nothing from the C library
beyond `stdint.h` and `stddef.h`. The integrator supplies three functions in a `mallard_platform`: a
register read, a register write that returns nonzero when the bus answered with `pslverr`, and a delay in
microseconds. Every wait in the driver polls at `poll_us` and gives up after a fixed number of polls, so a
call always returns, with `MALLARD_OK` or with the error code of the step that ran out.

A typical start at 600 MHz looks like this:

```c
mallard_device pll;
mallard_error error = mallard_init(&pll, &board_platform);
if (error == MALLARD_OK)
    error = mallard_bringup(&pll, 15);
if (error != MALLARD_OK)
    board_log(mallard_error_name(error));
```

`mallard_bringup` runs `mallard_reset` (enable off until the sequencer reads OFF, then enable on),
`mallard_set_ratio`, `mallard_start` and `mallard_wait_lock`. A ratio change in service goes through
`mallard_change_ratio`, which waits for the new ratio to be taken in PRESET, for the old lock to go and
for the new one after the band search. After an interrupt with STATUS.lor set, `mallard_recover_reference`
waits for the reference to come back (STATUS2.lor clear), then for lock, and clears the sticky flags.
STATUS.locked reads 0 from the moment the register block sees the live flag (within 4 reference periods
of the first missing edge, plus two pclk cycles) until the loop has locked again, so a host that polls
STATUS.locked alone stops trusting the clock as soon as the ring runs open-loop.

`mallard_read_tuning` reads the ring's current range (0 slow, 1 nominal, 2 fast) and band in use from
BAND. `mallard_set_manual` writes a range and band to BAND, sets CTRL.manual, starts and waits for lock,
then checks that the pair in use is the one written. Range 3 fits the register's field, so the driver
passes it on and the IP refuses it: the call then returns `MALLARD_ERR_RANGE_INVALID` and leaves CTRL
alone. `mallard_set_automatic` clears CTRL.manual and runs a full search to lock.

| code | meaning |
|---|---|
| `MALLARD_ERR_ARGUMENT` | null device or platform, a missing platform function, or a value wider than its register |
| `MALLARD_ERR_BUS` | `pslverr` on a write the IP must accept |
| `MALLARD_ERR_RATIO_INVALID` | the IP refused the ratio (outside 10..20) with `pslverr` and ratio_err; ratio_err is left set |
| `MALLARD_ERR_RATIO_IGNORED` | an invalid ratio was accepted, or a refused one changed the ratio in use |
| `MALLARD_ERR_OFF_TIMEOUT` | STATE did not read OFF after enable was cleared |
| `MALLARD_ERR_START_TIMEOUT` | STATE stayed OFF after enable, or a start was not followed by a search (enable off) |
| `MALLARD_ERR_CAL_FAIL` | the band search found no band for the ratio |
| `MALLARD_ERR_LOCK_TIMEOUT` | no lock within `lock_us` |
| `MALLARD_ERR_RATIO_TIMEOUT` | the pending ratio was not taken within `ratio_us` |
| `MALLARD_ERR_RATIO_MISMATCH` | the ratio in use is not the one written |
| `MALLARD_ERR_LOR_TIMEOUT` | a loss of reference was expected and not flagged within `lor_us`, or STATUS.locked stayed set beside the live flag |
| `MALLARD_ERR_REF_TIMEOUT` | the reference did not come back within `reference_us` |
| `MALLARD_ERR_RELOCK_TIMEOUT` | the reference came back but lock did not return within `relock_us` |
| `MALLARD_ERR_CLEAR` | the sticky flags did not clear |
| `MALLARD_ERR_RANGE_INVALID` | the IP refused range 3 with `pslverr`, and the pair in use did not move |
| `MALLARD_ERR_RANGE_IGNORED` | range 3 was accepted, or a refused write moved the pair in use |
| `MALLARD_ERR_TUNING_MISMATCH` | lock came on another range or band than the one written |

The default time-outs are in `mallard.h`. The lock time-out (100 µs) covers two full band searches and
their ACQUIRE time-outs, and the reference time-out (1 ms) is only a bound on a wait for the board.

## On the model

`host/model_platform.cpp` binds the platform to the loop model: a register access is a two-cycle bus
transfer at 50 MHz in model time, and a delay runs the model. `host/bringup.cpp` runs the whole sequence
against a model at given parameters (reset, ratio 21 refused, ratio 15, search and lock, the range and
band read and written back in manual mode to lock again, range 3 refused, a search back in automatic
mode, 15 to 16 to 15 with lock each time, the reference stopped for 3 µs and recovered) and counts the steps that fail:
`mallard::bringup_failures(params)` gives the model bench's `bringup_failures`. `make test` runs the
driver's own tests against a register-file stand-in and prints the sequence on `nominal()`.
