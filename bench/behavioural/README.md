# bench/behavioural: ideal closed loop (development aid)

`loop_behav.sp` is the mallard-clock loop at 800 MHz (N = 20, 40 MHz reference) built from ideal
blocks: a tri-state PFD of two behavioural set/reset latches with a 200 ps reset delay, matched ideal
pumps (15 uA integral into C1 = 20 pF, 30 uA proportional into 4.7 kOhm || 3.2 pF to vcm = 0.9 V), and a
VCO f = f0 + 0.25 GHz/V (vint - 0.9) + 1.0 GHz/V (vprop - vcm) whose square output and /20 divided clock
come from one phase integrator. It is a development aid that fixes the loop's expected settling and
response before the transistor loop runs. It is not the product, uses no kit device, and is not a
sign-off bench.

One run does two cases, f0 = 800 MHz and f0 = 795 MHz (VCO preset 0.6% slow). Each starts with the
divided clock 1 ns late, takes a 0.5 ns reference phase step at 10 us (reference edges earlier) and a
+0.5% reference frequency step at 20 us, and stops at 30 us. The `.control` section measures the phase
error t(div) - t(ref) at every reference edge from the phase crossings, prints the peak error and the
time until |err| stays below 100 ps and 10 ps for each segment, and writes `err_f0_<f0>` (edge time,
error) into the folder it runs in:

    cd /some/scratch/folder && ngspice -b /path/to/bench/behavioural/loop_behav.sp

Time step: 20 ps maximum; edges are smoothed (~45 ps ref/div, 30 ps latch time constant) so a 20 ps
step resolves them. The same run at a 5 ps step moves the errors by < 0.2 ps.

Run time (one ngspice thread, this machine): about 3.5 min for both cases, of which each 30 us
transient takes 75-85 s (1.5 million time points) and the per-edge measurement the rest.
