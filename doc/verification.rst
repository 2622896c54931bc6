Verification
============

This guide describes how the figures of the README's Results table were made: the whole-modulator runs
outside CI, the linearity runs, the mismatch runs, the overload runs, the benches and their measurements,
the planted faults and the CPU time that CI takes. Every figure names its run and says whether it comes
from the model, the schematic or the schematic with the DAC array extracted.

Whole-modulator runs
--------------------

ngspice with the kit's OSDI PSP gives valid whole-modulator runs only with first-order gear and reltol = 1e-4, the
configuration's option set. Second-order gear stops with "timestep too small" after a NaN in PSP or flips flip-flop
states in mid-period, and every looser first-order set stopped on a NaN at some corner (doc/failures.rst). On the
present circuit a run costs 300 to 450 CPU-s for each simulated microsecond after reset release, the most at the
highest codes, and less while the ring is held in reset. A transfer run is 1 us of reset, 10 samples of lock and
settling guard, 8 measured and 0.3 of a period after the window, 10.16 us in all; make verify's +0.4 FS runs of the
present circuit took 2,518 to 3,825 CPU-s, and a start-up run (14 us) 3,888 to 3,952 CPU-s when it did not stop.
CI runs one of them to completion, the transfer run at tt and zero input, which gives supply_current and shows the
whole circuit working. Every other whole-modulator run in CI stops after 300 time points (0.488 us into the 1 us
reset for transfer, 0.67 to 1.06 us after power-up for start-up), fails its
measurement with that reason, and stands in signoff/pending.

make verify
~~~~~~~~~~~

``make verify`` runs the whole-modulator benches to completion with signoff/long/madder.toml, side by side with one
core and one folder each, the longest first, and writes runs/verify.txt: each run's plain mean, correction,
corrected mean, error, toggles, supply current, unit current, late changes, the hashes of the model header and
netlist that it read, and its CPU and wall time. It also fits each run's balance code, the code at which vop - von
would stand still, from the run's own per-sample steps of vop - von (scripts/codes.py, balance_point).

A transfer or start-up run that stops on "timestep too small" goes on from a checkpoint, as the make overload runs
do. The stopped run is run again to its stop with every named node saved, the node voltages at the quietest instant
of its last whole clock interval are the checkpoint, and the next piece starts there under the same options, at most
three times a run. The transfer deck's clock runs through reset, so for a run that stops within the first clock
interval after release the last whole interval lies inside reset; a continuation from there keeps the reset source
and releases reset at the deck's own release time, and one from inside the start-up deck's supply ramp is refused.
The trim bench continues its trimmed run in the same way. The record names each piece with where it began, and the
figures are measured on the pieces joined at their checkpoints. ``make verify ARGS="--only NAME"`` runs some of the runs and keeps the other rows of the record as
they were, each marked with the date of the record that measured it.

The runs of the present circuit (runs/verify.txt, netlist 2cea16ba6e14) were made eight at a time on the 8-core
machine, which two CI runs shared for most of their time; the ss_cold zero-input and trim runs and the step check
were made later, beside about twenty other runs. The start-up run at ss_cold stopped on a NaN at
3.9919 us (node iref) and went on from the checkpoint at 3.2847 us; its run, its rerun with every node saved and
the piece after the checkpoint took 5,178 CPU-s in all. The transfer run at ss_cold and zero input stopped on a NaN
at 1.0479 us (node iref), 48 ns after release, and went on from the checkpoint at 0.5804 us, inside reset, with
reset released at 1 us; the piece ran to the end, and the run, its rerun and the piece took 2,728 CPU-s in all.
At tt the trim search found code -7 against the +37 nA bench offset and the
trimmed run reads 6.5034 (+0.053% FS, 3,838 CPU-s), at ss_cold code +7 against -33 nA and 6.5046 (+0.071% FS), and
at ff_hot code -6 against +29 nA and 6.4975 (-0.039% FS, 3,826 CPU-s), with untrimmed offsets of 0.000% FS. The
ss_cold trimmed run stopped on a NaN at 5.598 us and went on from the checkpoint at 5.2475 us; the bench, with its
rerun and the piece, took 4,617 CPU-s.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Plain mean
     - Correction
     - Corrected mean
     - Error
     - Balance code
     - Toggles
     - Supply
     - Unit current
     - Late changes
     - CPU-s
   * - transfer +0.4 FS
     - tt
     - 9.2500
     - -0.1572
     - 9.0928
     - 0.112% FS
     - 9.0929
     - 1
     - 37.36 uA
     - 250.64 nA
     - 0
     - 3,628
   * - transfer +0.4 FS
     - ss_cold
     - 9.0000
     - +0.1019
     - 9.1019
     - 0.029% FS
     - 9.1019
     - 1
     - 35.17 uA
     - 249.79 nA
     - 0
     - 3,825
   * - transfer +0.4 FS
     - ff_hot
     - 9.1250
     - -0.0490
     - 9.0760
     - 0.369% FS
     - 9.0762
     - 1
     - 42.44 uA
     - 252.25 nA
     - 0
     - 3,646
   * - transfer +0.0 FS
     - tt
     - 6.5000
     - +0.0002
     - 6.5002
     - 0.004% FS
     - 6.5003
     - 1
     - 36.07 uA
     - 250.64 nA
     - 0
     - 3,163
   * - transfer +0.0 FS
     - ss_cold
     - 6.3750
     - +0.1254
     - 6.5004
     - 0.007% FS
     - 6.5002
     - 1
     - 34.13 uA
     - 249.79 nA
     - 0
     - 2,728
   * - transfer +0.0 FS
     - ff_hot
     - 6.3750
     - +0.1253
     - 6.5003
     - 0.004% FS
     - 6.5002
     - 1
     - 40.65 uA
     - 252.25 nA
     - 0
     - 3,251
   * - transfer -0.4 FS
     - tt
     - 3.7500
     - +0.1576
     - 3.9076
     - 0.116% FS
     - 3.9074
     - 1
     - 33.86 uA
     - 250.64 nA
     - 0
     - 2,520
   * - transfer -0.4 FS
     - ss_cold
     - 3.7500
     - +0.1486
     - 3.8986
     - 0.022% FS
     - 3.8989
     - 1
     - 32.42 uA
     - 249.79 nA
     - 0
     - 2,773
   * - transfer -0.4 FS
     - ff_hot
     - 3.8750
     - +0.0497
     - 3.9247
     - 0.379% FS
     - 3.9244
     - 1
     - 37.87 uA
     - 252.25 nA
     - 0
     - 2,518

The start-up runs power the modulator up over 1 us and release reset at the end of the ramp, or 1 us later in the
runs named late. The settling instant is counted from the start of the ramp.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Reset released
     - Settled
     - Toggles
     - CPU-s
   * - startup_tt
     - tt
     - 1u
     - 8.93 us
     - 1
     - 3,909
   * - startup_ss_cold
     - ss_cold
     - 1u
     - 9.91 us
     - 1
     - 5,178 (continued)
   * - startup_ff_hot
     - ff_hot
     - 1u
     - 8.93 us
     - 1
     - 3,952
   * - startup_late_tt
     - tt
     - 2u
     - 9.45 us
     - 1
     - 3,899
   * - startup_late_ss_cold
     - ss_cold
     - 2u
     - 9.93 us
     - 1
     - 3,888
   * - startup_late_ff_hot
     - ff_hot
     - 2u
     - 6.03 us
     - 1
     - 3,891

The model runs (CI's model bench, run by make verify with the same block benches) give an SNDR of 61.3, 60.8 and
59.9 dB and +0.4 FS means of 9.0930, 9.1023 and 9.0762 at tt, ss_cold and ff_hot, 0.004, 0.006 and 0.003% FS from
the +0.4 FS transfer runs above (496, 532 and 411 CPU-s).

Step check
~~~~~~~~~~

The step check compares the configuration's run at tt and +0.4 FS with a run whose maximum step is halved (8 to
4 ns) and one whose reltol is divided by 10, over 12 samples after 10, on late changes, toggles, the supply current
(1%) and the window's mean vop - von (3 mV), and the configuration's run over 8 and 32 samples (0.01 code).

On the present circuit (runs/verify.txt, netlist 2cea16ba6e14) the run with the halved step matches the
configuration's run in every figure: no late change, toggles 1 and 1, supply 37.348 uA in both, mean vop - von
20.322 against 20.321 mV, and corrected means of 9.0928 in both (3,212 CPU-s, against 6,460 for the configuration's
run of 32 samples). The run with reltol divided by 10 (11,662 CPU-s) fails the check: it has no late change,
toggles 1 and 1 and a supply of 37.360 against 37.348 uA, and the same plain mean (9.0833), but its mean vop - von
over the 12 samples is 23.778 mV against 20.321 mV, 3.5 mV apart where 3 mV is allowed. Its corrected mean agrees
(9.0929 against 9.0928, balance codes 9.0928 and 9.0929), so the tighter tolerance moved vop - von within its
samples, not the loop's mean; the row stays open (signoff/pending, step_check). The configuration's corrected mean
over 8 samples (9.0927) agrees with the one over 32 (9.0929) within 0.0002 code, inside the 0.01 code that the check
allows.

Charge still on its way
~~~~~~~~~~~~~~~~~~~~~~~

Part of each sample's charge shows in vop - von only after the next launch edge, because the single-stage
integrator has a right-half-plane zero at gm/Cint, near 1.1 MHz (Integrator lag, below). A least-squares fit of
each run's per-sample steps of vop - von finds 0.52, 0.55 and 0.49 of a sample's charge in its own step and 0.35,
0.34 and 0.37 in the next at tt, ss_cold and ff_hot, with rms residuals of 0.0006 to 0.0018 code. A correction that
assumed all of it on Cint was good only to about 0.06 code over 8 samples (doc/failures.rst). The correction now
takes the charge still on its way into account (scripts/codes.py, lagged_correction), with the shares fitted over
every sample of the run from the third after release; a run whose steps do not fit, or whose codes vary too little
to fit them, is refused.

Integrator lag
~~~~~~~~~~~~~~

The integrator_step block bench (benches/blocks/integrator_step.sp, post scripts/integrator_step.py) measures
where those shares come from. It holds the integrator with its neighbours: the bias block, the DAC switched by the
readout from phases held through 2 kOhm, the icm servo, the trim, the gm block on vop and von with the ring's
control diode on ictl, and a mixer of its current with 100 kOhm rhigh and 2 pF cap_cmim on each side. The mixer's
current balances code 6. Phases 0 to 5 toggle in every period and phase 6 once, so DAC cell 6 moves to inn for
one clock period. The post script reads vop - von at each launch edge, as the balance fit does, and gives the share
of that cell's charge in the step of its own sample and of each later one. It also measures the wrong-way
excursion after the edge and the time until the slope holds 90% of its new value, and fits the response as an
integrator behind g (1 + s d tau) / (1 + s tau): a share d of the current reaches vop - von at once and the rest
through a lag tau, and a negative d is a right-half-plane zero at 1/(-d tau).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_low
   * - Share in its own sample (share_now)
     - 0.527
     - 0.567
     - 0.471
     - 0.464
   * - Share in the next sample (share_later)
     - 0.359
     - 0.358
     - 0.344
     - 0.348
   * - Share in the two samples after
     - -0.0003
     - -0.0002
     - -0.0005
     - -0.0007
   * - Wrong-way excursion of vop - von
     - 3.31 mV
     - 2.94 mV
     - 3.69 mV
     - 3.71 mV
   * - Time to 90% of the new slope
     - 189 ns
     - 183 ns
     - 190 ns
     - 194 ns
   * - Gain g, the new slope over 2 Iu / Cint
     - 0.887
     - 0.926
     - 0.817
     - 0.814
   * - Lag tau (pole)
     - 52.0 ns (3.06 MHz)
     - 50.4 ns (3.16 MHz)
     - 51.9 ns (3.07 MHz)
     - 52.9 ns (3.01 MHz)
   * - Direct share d
     - -2.78
     - -2.72
     - -2.95
     - -2.94
   * - Zero of the fit
     - 1.10 MHz
     - 1.16 MHz
     - 1.04 MHz
     - 1.02 MHz
   * - gm/(2 pi Cint), gm from the virtual grounds
     - 1.14 MHz
     - 1.20 MHz
     - 1.08 MHz
     - 1.06 MHz
   * - OTA gm from the virtual grounds' step
     - 72.5 uS
     - 84.0 uS
     - 61.9 uS
     - 60.9 uS
   * - Step of inp - inn
     - -6.10 mV
     - -5.48 mV
     - -6.60 mV
     - -6.67 mV
   * - rms residual of the fit
     - 4.5 uV
     - 3.3 uV
     - 5.9 uV
     - 5.7 uV
   * - CPU-s
     - 390
     - 523
     - 381
     - 356

The figures are from the schematic: ``signoff sim signoff/madder.toml integrator_step --corner CORNER --schematic``,
and at ff_hot_low (ff, 85 C, 1.08 V) ``signoff sim signoff/crossings/madder.toml integrator_step --corner
ff_hot_low --schematic``. The bench's shares agree with the balance fits of the whole-modulator runs (0.52 and
0.35, 0.55 and 0.34, 0.49 and 0.37) within 0.03, and the fit's own shares with the bench's within 0.002.

The zero is the OTA's own. While a current flows through Cint the OTA must carry it at its output, so its inputs
stand at that current over gm, and the output, tied to the input by Cint, first moves the same way: the
virtual grounds step by 5.5 to 6.7 mV and settle without overshoot, so the OTA does not slew (its tail carries 5
uA against the cell's 0.25 uA). The fitted zero lies within 4% of gm/Cint with gm read from that step, and it
stays at 1.10 MHz when the mixer's resistance is doubled (tt, mixer_length=68u, 379 CPU-s), while the pole, the
input and output nodes charging through 1/gm, moves from 3.06 to 2.89 MHz. Together they delay the ramp by
1/z + 1/p, 189 to 210 ns, which is the share that lands in the next sample.

The shares add up to g, not 1, because the virtual ground is about 1/gm (14 kOhm at tt) against the mixer's 100
kOhm: 11% of the cell's current at tt and 19% at ff_hot flow through the mixer's resistance rather than Cint. The
mixer's own current divides in the same ratio, so the mean code does not change, but the loop gain is g times its
nominal value. With the mixer's resistance doubled g rises to 0.938 (0.940 expected from gm R / (1 + gm R)), with
shares 0.552 and 0.386. model/madder.sv integrates each sample's whole charge at once and takes neither the lag nor
g yet.

Quantizer and model
~~~~~~~~~~~~~~~~~~~

The model (model/madder.sv, parameters from block benches at each corner) gives the SNDR rows in CI. The
quantizer's figures below come from ``signoff sim signoff/madder.toml gm_ring --corner CORNER`` (schematic) and from
the model bench (CI, with the DAC array extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - Balanced ring
     - Ring at the whole gm current
     - Loop coefficient, gm_ring
     - Loop coefficient, model
     - SNDR, model
   * - tt
     - 639 kHz
     - 1.37 MHz
     - 0.78
     - 0.77
     - 61.3 dB
   * - ss_cold
     - 684 kHz
     - 1.47 MHz
     - 0.88
     - 0.80
     - 60.8 dB
   * - ff_hot
     - 584 kHz
     - 1.22 MHz
     - 0.67
     - 0.73
     - 59.9 dB

At the ends of the unit-current adjustment the model gives 61.5, 60.3 and 59.0 dB (u = -8) and 61.7, 61.5 and
60.9 dB (u = +7) at tt, ss_cold and ff_hot (CI). A single 16,384-sample tone run of the model moves by about 1 dB
with changes as small as 6e-5 in the ring frequencies (doc/failures.rst, Trim bench time-out in CI).

Linearity
---------

``make linearity`` runs the linearity bench's five levels (-0.4, -0.2, 0, +0.2 and +0.4 FS, each 1 us of reset, 10
samples of lock and settling guard and 128 measured, 68.75 us in all) at tt on the present circuit, with the DAC
array extracted and the configuration's option set, side by side with one core each, the +0.4 FS level first
(signoff/long/madder.toml, bench linearity_runs). A level costs about 210 CPU-s for each simulated microsecond at
-0.4 FS and about 320 at +0.4 FS, up to six hours a level, so each level runs in segments of 8 samples, which a
later invocation can continue (scripts/linearity_runs.py, scripts/checkpoint.py):

- A segment saves every named node (985 of them). When it ends, the checkpoint is the accepted time point of its
  last clock interval, inside the clock's high plateau or the low plateau before the sample instant, at which the
  ring's stages, its taps and the phases are farthest from mid-supply.
- The next segment starts from those node voltages with .ic (the models' internal nodes, named with #, are left to
  the operating point), with the clock in the same phase, reset released, the input at its level and the Cint
  replica's charging source off, since its charge is in the checkpoint. A segment that stops is tried again from
  the same checkpoint with a 7.9 ns and then a 4 ns maximum step, both tighter settings. When every try stops at
  the same point, the configuration's try is kept up to the quietest instant of its last whole clock interval
  before the stop, and the level goes on from a checkpoint there; every try is recorded.
- The checkpoint, one line for each segment (its span, CPU and wall time, maximum step, netlist and header
  hashes) and each segment's sampled records go to runs/linearity/ as text, with their generator named. The
  records are the code and the override at each sample instant, vop - von at each launch edge, and for each part
  of a clock interval inside a segment the integrals of the supply current, the unit-cell replica's current and
  vop - von, each phase's crossings, and the mark or override changes more than 5 ns after the interval's launch
  edge (scripts/samples.py). A later ``make linearity`` goes on from the checkpoints whose netlist hash matches the
  present circuit; those of another circuit are void, and their levels start again from power-up.
- scripts/linearity_report.py sums the records into the transfer post's figures, with the same refusals
  (tests/test_samples.py checks that a synthetic run cut into segments gives the figures of the run in one piece),
  and writes runs/linearity.txt: each level's plain mean, correction, corrected mean, late changes, how it was
  made and its CPU time, and inl_pct once all five levels are complete. scripts/plots.py then draws
  doc/transfer_curve.png from that record.

Continuation check (runs/linearity.txt): the -0.4 FS level run in one piece to 9.3848 us and continued once at
5.3097 us give identical codes in all 16 samples, with vop - von 0.17 uV apart at the end (1,726 CPU-s).

Results (runs/linearity.txt, netlist 2cea16ba6e14, schematic with the DAC array extracted, all five levels run to
completion, each in 18 segments continued from checkpoints):

.. list-table::
   :header-rows: 1

   * - Level
     - Plain mean
     - Correction
     - Corrected mean
     - Error
     - Late changes
     - Toggles
     - CPU-s
     - CPU-s per us
   * - -0.4 FS
     - 3.9062
     - +0.0014
     - 3.9077
     - 0.118% FS
     - 0
     - 1
     - 14,187
     - 206
   * - -0.2 FS
     - 5.2031
     - +0.0007
     - 5.2039
     - 0.059% FS
     - 0
     - 1
     - 16,543
     - 241
   * - 0 FS
     - 6.4922
     - +0.0080
     - 6.5002
     - 0.003% FS
     - 0
     - 1
     - 17,879
     - 260
   * - +0.2 FS
     - 7.8047
     - -0.0082
     - 7.7965
     - 0.054% FS
     - 0
     - 1
     - 20,038
     - 291
   * - +0.4 FS
     - 9.0938
     - -0.0008
     - 9.0929
     - 0.109% FS
     - 0
     - 1
     - 22,304
     - 324

The straight-line deviation of the five corrected means, inl_pct, is 0.0009% FS against at most 1% FS, 90,951 CPU-s
in all. The errors against the ideal codes are a gain error, mostly the unit current's own (250.64 nA in the
unit-cell replica against 250 nA), and the straight line takes it out. At +0.4 and -0.4 FS the corrected means
agree with make verify's 8-sample transfer runs at tt (9.0928 and 3.9076) within 0.0002 code. The linearity row
stays in signoff/pending with a 'tool:' reason, because in CI each level stops on its time-point budget.

Mismatch
--------

``make mismatch`` (schematic, 30 samples at each corner) gives an OTA input offset sigma of 0.218 mV at tt, 0.217 mV
at ss_cold and 0.219 mV at ff_hot, within the corrected budget of 0.25 mV, and a lowest OTA gain of 65.2 dB at
ff_hot against at least 52 dB (ota_dc part of the target, run on the present OTA). The untrimmed offset has a sigma
of 6.7, 7.5 and 5.9 nA and lies between -13.5 and +17.1 nA in all 90 samples, well inside the trim range.
doc/mismatch.rst has the tables. Five fixed-seed mismatch samples through the whole modulator at tt, each trimmed
with the code that the model's search finds for its own untrimmed offset, read -0.039 to +0.080% FS, all within
0.5% FS (runs/mismatch_trimmed.txt, netlist 2cea16ba6e14, DAC array extracted, 17,901 CPU-s). Their offset deck
holds the ring's stage outputs at the transfer deck's start levels and reads each DC point at time 0 of a 1 ns
transient; with the ring free the points fell back to ngspice's transient operating point and took 6 to more than
90 CPU-minutes each (doc/failures.rst, Operating point of the whole-modulator offset deck).

Overload
--------
make overload (runs/overload.txt) has run on the present circuit (netlist 2cea16ba6e14, DAC array extracted, every
other block schematic), its step at ss_cold in six segments by make overload_runs (below). At
ff_hot and zero input, u = -8 gives a unit current of 189.85 nA and a corrected mean of 6.5004 (0.006% FS, 2,576
CPU-s), and u = +7 gives 306.26 nA and 6.5002 (0.003% FS, 2,590 CPU-s), each with one toggle at most and no late
change. The model's maximum stable input is +0.94, +0.92 and +0.96 FS at tt, ss_cold and ff_hot (doc/datasheet.md,
Input range and overload).

The transistor runs near full scale do not recover. Powered up at +0.9 FS, the override sets at sample 15 at
ff_hot and at sample 10 at ss_cold and holds to the end of the run (sample 29), with a phase toggling twice in 5
and 10 samples; vop - von peaks at 795 and 508 mV and falls by 16.5 and 12.7 mV a sample at the end (4,773 CPU-s;
6,665 CPU-s at ss_cold, which went on once from a checkpoint after a NaN stop at 5.45 us). After the step from
+1.2 to +0.9 FS the override holds from sample 12 at ff_hot and sample 11 at ss_cold to the end (sample 45), vop -
von falling by 16.4 and 12.7 mV a sample from 795 and 727 mV (8,003 CPU-s; 10,963 CPU-s at ss_cold, whose second
segment stopped on "timestep too small" at every maximum step and went on from a quiet instant before the stop). In each run the override follows p0's edges two samples later, as designed, and no
state changes in mid-period. The transistor check of the maximum stable input, +0.92 FS at tt from reset release,
is refused by its own measurement: the override is set at 4.03 us, 5 samples before the window (7,729 CPU-s). This
is the fault of doc/failures.rst, Slow recovery from overload, which stays open in signoff/pending
(overload_recovery).

A power-up or step run that needs longer than one sitting (the step at ss_cold takes about 24 us of transient)
runs with ``make overload_runs OVERLOAD_CORNER=corner`` (scripts/overload_runs.py) in segments of 8 samples, as
make linearity's levels do: each segment's checkpoint and sampled records (scripts/samples.py, with p0's edges and
the extremes of vop - von) go to runs/overload/, the next invocation goes on from the checkpoint whose netlist
hash matches, and make overload measures the complete run from its table (overload.table_measure), which gives
the figures of the run in one piece (tests/test_overload.py).

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Kind
     - Prints
     - Rows
   * - transfer
     - deck benches/transfer.sp, post scripts/transfer.py
     - code_plain, code_correction, code_mean, error_pct, toggles_max, idd_ua, unit_na, cint_pf, share_now, share_later, late_changes
     - transfer, single_toggle, supply_current
   * - linearity
     - command scripts/linearity.py
     - inl_pct
     - linearity
   * - linearity_runs (signoff/long/madder.toml only)
     - command scripts/linearity_runs.py, then scripts/linearity_report.py
     - runs/linearity.txt
     - linearity, outside CI
   * - overload_runs (signoff/long/madder.toml only)
     - command scripts/overload_runs.py, then scripts/overload.py --report
     - runs/overload/, runs/overload.txt
     - overload records, outside CI
   * - dacunit
     - deck benches/dacunit.sp
     - iunit_na
     - dac_unit_sigma
   * - loops
     - deck benches/loops.sp
     - pm_dm_deg, pm_cm_deg, pm_icm_deg, ota_gain_db
     - pm_differential, pm_common_mode, pm_input_cm
   * - startup
     - deck benches/startup.sp, post scripts/startup.py
     - settle_us, toggles_max
     - startup, startup_single_toggle
   * - trim
     - command scripts/trim.py
     - untrimmed_pct, trim_code, code_plain, code_correction, offset_pct
     - offset_trimmed, offset_untrimmed
   * - model
     - command scripts/model.py
     - sndr_db, lambda, code_mean_model, sndr and lambda at u = -8 and +7
     - sndr, sndr_stretch
   * - agreement
     - command scripts/agreement.py
     - code_mean_transistor, code_mean_model, agreement_pct
     - model_agreement
   * - sar
     - command scripts/sar.py
     - failures, reset_unknowns
     - sar_bench, sar_reset
   * - flow
     - command flow/flow.py
     - violations, setup_slack_ns, hold_slack_ns, area_um2
     - flow_violations, setup_slack, hold_slack
   * - dacunit (signoff/dac.toml)
     - deck benches/dacunit_array.sp on the extracted array
     - iunit_na
     - dac_unit_sigma_extracted

Whole-modulator decks release reset at 1 us, wait 10 samples and measure 8 (128 for linearity), and end one
period after the window. The post script samples d0..d12 three quarters of a clock period after each rising clock
edge and adds the charge that the window left behind to the mean: the change of vop - von over the window, in
codes of 2 Iu Ts / Cint, less the share of the last sample's charge still on its way, divided by the share of a
sample's charge that reaches vop - von. The shares come from a fit of the run's own per-sample steps of vop - von.
It reads Cint from a replica capacitor in the bench and the unit current from a replica unit cell on the DAC's own
bias, averaged over the window (both cancel out of the correction, and a replica far from its code refuses the
run). It refuses the run when the correction exceeds 2 codes (0.5 in the trim bench), when the steps of vop - von do
not fit the shares, when the override is set in the window or the 8 samples before it, when the loop has not
settled, when any mark or the override changes more than 5 ns after a clock edge, or when the time-point budget
ended the run. The start-up bench refuses late changes the same way. Toggles are counted on p0..p12 in every
sample from reset release, in the transfer runs and in the power-up run alike. The trim bench adds a known offset current at the input (+37 nA at tt, -33 nA at ss_cold, +29 nA at
ff_hot), so that a reversed or dead trim would show.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Patch
     - Caught by
   * - tests/faults/cmfb_bypass_dropped.patch (CMFB sense bypass capacitors left out)
     - pm_common_mode: 50.1 deg at tt, 47.8 deg at ss_cold and 38.1 deg at ff_hot (worst mixer case each, schematic, ``signoff sim`` of loops on a patched copy, 306 CPU-s for the six runs)
   * - tests/faults/gm_degeneration_short.patch (the gm degeneration drawn 3.73 um for 37.3 um)
     - sndr: the model gives 39.9 dB at ss_cold, and at most 60.9 dB at the other corners (CI, whose faults check took 345 s for all three faults)
   * - tests/faults/trim_sar_sign_reversed.patch (a trial bit kept above midscale)
     - sar_bench, 17 failing cases
   * - tests/faults/dac_vbu_strap_off_by_one.patch (a unit half's gate strap missing)
     - LVS of the DAC array
   * - tests/faults/ring_load_transposed.patch (a ring stage load of 6.4 um for 4.6 um)
     - not entered: on an earlier circuit it moved the model's SNDR too little for the sndr row to catch, and it has not been measured on the present one

CPU budget of CI
----------------

CI finishes one whole-modulator run, the transfer run at tt and zero input, and stops every other one after 300
time points. The rest of its time goes to the model's block runs (the model bench at three
corners, the trim bench's extraction at three corners, and the gm fault's model bench at three corners), the loops
bench (about 50 CPU-s a run, twelve runs with the CMFB fault's), dacunit, the logic and its flow, and the DAC
array's DRC, LVS and extraction. The unit tests and the two configurations run side by side.

The CI run recorded here is .ci/run on a clean clone of revision 461feae, with an empty HOME, no ../shared beside
it, CI=true and nice -5, on the 8-core machine with nothing else running. The commits after it changed only the
README's reset paragraph and this record.

.. list-table::
   :header-rows: 1

   * - Part
     - Time
   * - whole run
     - 3,240 s wall (54.0 minutes), 9,793 CPU-s (9,726 user, 67 system), exit 0
   * - pytest
     - 434 passed in 108 s
   * - signoff/dac.toml
     - SIGNOFF PASS
   * - signoff/madder.toml rows
     - 2,972 s, 11 of 18 items met, every failing item on the pending list
   * - the transfer run at tt and zero input
     - code mean 6.5002, supply 36.07 uA, one toggle at most, no late change
   * - signoff/madder.toml faults
     - 256 s, 3 of 3 caught
   * - verdict
     - SIGNOFF OPEN

On a 2-core machine those 9,793 CPU-s come to about 82 minutes if both cores are kept busy, inside the 120-minute
limit. The one finished transfer run sets the length of CI: the rows take as long as it does, and the faults
follow, so on 2 cores the transfer run holds one core for most of the rows' 50 minutes while the other runs the
unit tests, the DAC configuration and the model's block runs. The run of fca38d9, the same circuit and benches with
earlier scripts, took 10,398 CPU-s while other runs shared the machine, about 87 minutes on 2 cores.
