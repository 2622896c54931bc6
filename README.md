# madder

madder is a current-input continuous-time delta-sigma modulator for the baseband of a sub-GHz narrowband
receiver, on IHP SG13G2. It takes a passive mixer's differential current directly into the virtual grounds of
a fully differential integrator, samples at 2.048 MHz and is specified for 48 dB SNDR in a 50 kHz band.

The quantizer is a 13-stage current-starved ring oscillator. A source-degenerated transconductor turns the
integrator output into the ring's control current, so the ring integrates frequency into phase. One flip-flop
samples each phase, a second holds the previous sample, and an XOR marks the phases that toggled. The number
of marks (0 to 13) is the code, and mark i steers cell i of a 13-cell current-steering DAC back into the
integrator. The ring adds one order of noise shaping to the first-order loop filter, and because the toggled
phases rotate around the ring, the DAC cells rotate too, which gives data-weighted averaging without logic.

```
 inp ──┬─────────────┐                ┌──────────┐  ictl  ┌──────────┐ p0..p12 ┌──────────┐
 inn ──┼─┬──────┐    ├─►│ integrator ├─►│    gm    ├───────►│   ring   ├────────►│ readout  │◄── clk, rst_n
       │ │      │    │  │ ota, 2 Cint│  └──────────┘        └──────────┘         └────┬─────┘
       │ │   ┌──┴────┴─┐└────────────┘                                                 │ d0..d12, dn0..dn12
       │ │   │   dac   │◄────────────────────────────────────────────────────────────────┘ (the output)
       │ │   │13 cells │◄── vsink ── icm (input common-mode servo) ◄── inp, inn, vcmi
       │ │   │2 sinks  │
       │ └───┤  trim   │◄── tr0..tr4
       └─────┴─────────┘          bias ◄── iref, iu0..iu3 (every bias voltage, vcmi, vcmo)
```

## Results

Only a last line of SIGNOFF PASS from `signoff run` is signed off. `make test` on this revision ends in SIGNOFF
OPEN: every row that fails is listed in signoff/pending, and nothing is signed off. "CI" in the table is the run of
.ci/run on a clean clone described under CPU budget of CI. "make verify" is runs/verify.txt, whose runs all read the
netlist with hash 655ccdd044e7 (the present circuit, with the DAC array extracted and every other block schematic);
its figures are measured from each run's raw file by the present post scripts.

| Row | Limit | Worst | Corner | From | Run | Status |
|---|---|---|---|---|---|---|
| dac_unit_sigma_extracted | at most 2% | 0.76% | tt | extracted array, bias copied in the bench | CI, signoff/dac.toml | met |
| dac_unit_sigma | at most 2% | 1.11% | ss_cold | schematic | CI | met |
| pm_differential | at least 55 deg | 79.3 deg | tt, input open | schematic | CI | met |
| pm_common_mode | at least 55 deg | 71.5 deg | ff_hot, input open | schematic | CI | met |
| pm_input_cm | at least 55 deg | 59.9 deg | ff_hot, input open | schematic | CI | met |
| transfer | at most 2% FS | 0.37% FS | ff_hot, -0.4 FS (+0.4 FS: 0.11 tt, 0.03 ss_cold, 0.37 ff_hot; zero input: 0.00 at each corner; -0.4 FS: 0.12 tt; the ss_cold -0.4 FS run stopped on a NaN at 9.92 us, and again at 4.16 us with a 7.9 ns step) | extracted array | make verify | open: tool (CI finishes tt at zero input only) |
| single_toggle | at most 1 | 1 | every finished run (eight of nine) | extracted array | make verify; CI at tt and zero input | open: tool |
| supply_current | at most 50 uA | 36.09 uA | tt, zero input | extracted array | CI (and make verify, 36.09 uA) | met |
| linearity | at most 1% FS | 0.0012% FS (inl_pct, the largest distance of the five corrected means from their straight line; 3.9076, 5.2038, 6.5002, 7.7965 and 9.0929 at -0.4, -0.2, 0, +0.2 and +0.4 FS) | tt | extracted array | make linearity (runs/linearity.txt, netlist 655ccdd044e7), all five levels run to completion in segments | open: tool (met outside CI; in CI each level stops after 300 time points) |
| startup | at most 10 us | 9.42 us | ss_cold (6.01 tt, 5.03 ff_hot) | extracted array | make verify | open: tool |
| offset_trimmed | within 0.5% FS | -0.100% FS, trim code -8 against the +37 nA bench offset | tt (+0.067% ss_cold with code +7, -0.040% ff_hot with code -6) | extracted array | make verify | open: tool |
| offset_untrimmed (reported) | none | 0.000% FS at each corner (corner models carry no mismatch) | | extracted array at 1.2 V and 27 C | make verify | open: tool |
| sndr | at least 48 dB | 59.7 dB | ff_hot (60.2 tt, 61.2 ss_cold) | model | CI | met |
| sndr_stretch | at least 54 dB | 59.7 dB | ff_hot | model | CI | met (stretch) |
| model_agreement | at most 1% FS | 0.004% FS | ss_cold (0.003 tt, 0.003 ff_hot), model against the +0.4 FS transfer run of the same corner | model, extracted array | make verify | open: tool |
| sar_bench, sar_reset | 0, 0 | 0, 0 | | logic and model in Icarus | CI | met |
| flow_violations | 0 | 0 | | routed trim_sar | CI | met |
| setup_slack, hold_slack | at least 0 ns | 383.75 ns, 0.113 ns | slow, fast | routed trim_sar, 5% derate | CI | met |

The transfer, trimmed-offset and agreement figures are charge-corrected means over 8 samples. The correction
takes into account that part of each sample's charge reaches the integrator only in the next sample (below), and
the corrected means over 8, 12 and 32 samples of one run agree within 0.0002 code. The errors that remain are
mostly the unit current's own: the runs' unit-cell replicas carry 250.6, 249.8 and 252.3 nA at tt, ss_cold and
ff_hot.

### Whole-modulator runs

ngspice with the kit's OSDI PSP gives valid whole-modulator runs only with first-order gear and reltol = 1e-4, the
configuration's option set. Second-order gear stops with "timestep too small" after a NaN in PSP or flips flip-flop
states in mid-period, and every looser first-order set stopped on a NaN at some corner (doc/failures.rst). On the
present circuit a run costs 300 to 450 CPU-s for each simulated microsecond, the most at the highest codes. A
transfer run is 1 us of reset, 10 samples of lock and settling guard, 8 measured and 0.3 of a period after the
window, 10.16 us in all; make verify's runs, made with three spare periods (11.25 us), took 56 to 85 CPU-minutes,
and a start-up run (14 us) 74 to 77. CI runs one of them to completion, the transfer run at tt and zero input,
which gives supply_current and shows the whole circuit working. Every other whole-modulator run in CI stops after 300 time points (about 70 CPU-s,
0.140 to 0.153 us into the 1 us reset for transfer, 0.86 to 1.04 us into the supply ramp for start-up), fails its
measurement with that reason, and stands in signoff/pending.

`make verify` runs the whole-modulator benches to completion with signoff/long/madder.toml, side by side with one
core and one folder each, the longest first, and writes runs/verify.txt: each run's plain mean, correction,
corrected mean, error, toggles, supply current, unit current, late changes, the hashes of the model header and
netlist that it read, and its CPU and wall time. It also fits each run's balance code, the code at which vop - von
would stand still, from the run's own per-sample steps of vop - von (scripts/codes.py, balance_point).

The runs of the present circuit (runs/verify.txt; seven or eight at a time on the 8-core machine, which the CI run
of revision 6b190f4 shared for 104 minutes; 98,950 CPU-s in all, the longest the reltol/10 step-check run at 15,734
CPU-s and 16,492 s wall):

| Run | Corner | Plain mean | Correction | Corrected mean | Error | Balance code | Toggles | Supply | Unit current | Late changes | CPU-s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| transfer +0.4 FS | tt | 9.0000 | +0.0932 | 9.0932 | 0.105% FS | 9.0929 | 1 | 37.34 uA | 250.64 nA | 0 | 4,870 |
| transfer +0.4 FS | ss_cold | 9.0000 | +0.1020 | 9.1020 | 0.031% FS | 9.1019 | 1 | 35.18 uA | 249.79 nA | 0 | 5,104 |
| transfer +0.4 FS | ff_hot | 9.1250 | -0.0490 | 9.0760 | 0.369% FS | 9.0761 | 1 | 42.43 uA | 252.25 nA | 0 | 4,882 |
| transfer +0.0 FS | tt | 6.5000 | +0.0002 | 6.5002 | 0.003% FS | 6.5001 | 1 | 36.09 uA | 250.64 nA | 0 | 3,886 |
| transfer +0.0 FS | ss_cold | 6.5000 | -0.0002 | 6.4998 | 0.002% FS | 6.5001 | 1 | 34.22 uA | 249.79 nA | 0 | 4,276 |
| transfer +0.0 FS | ff_hot | 6.3750 | +0.1251 | 6.5001 | 0.002% FS | 6.5001 | 1 | 40.64 uA | 252.25 nA | 0 | 3,941 |
| transfer -0.4 FS | tt | 4.0000 | -0.0925 | 3.9075 | 0.115% FS | 3.9076 | 1 | 33.97 uA | 250.64 nA | 0 | 3,397 |
| transfer -0.4 FS | ss_cold | failed: timestep too small at 9.92498 us, trouble with node iref | | | | | | | | | 3,174 |
| transfer -0.4 FS, 7.9 ns step | ss_cold | failed: timestep too small at 4.16455 us, trouble with node iref | | | | | | | | | 1,300 |
| transfer -0.4 FS | ff_hot | 3.8750 | +0.0493 | 3.9243 | 0.373% FS | 3.9244 | 1 | 37.82 uA | 252.25 nA | 0 | 3,382 |

| Run | Corner | Result | Late changes | CPU-s |
|---|---|---|---|---|
| step_reltol | tt | corrected mean 9.0926 over 12 samples (plain 9.2500), balance code 9.0929, mean vop - von 21.740 mV | 0 | 15,734 |
| step_configuration | tt | corrected mean 9.0930 over 12 samples (9.0932 over 8, 9.0930 over 32), balance code 9.0929 | 0 | 9,778 |
| step_tmax | tt | corrected mean 9.0931 over 12 samples, balance code 9.0930 | 0 | 5,571 |
| startup | tt | settled at 6.00 us | 0 | 4,633 |
| startup | ss_cold | settled at 9.42 us | 0 | 4,586 |
| startup | ff_hot | settled at 5.03 us | 0 | 4,449 |
| trim | tt | untrimmed +0.000% FS, code -8, corrected mean 6.4935 (-0.100% FS) | 0 | 4,877 |
| trim | ss_cold | untrimmed +0.000% FS, code +7, corrected mean 6.5044 (+0.067% FS) | 0 | 4,984 |
| trim | ff_hot | untrimmed +0.000% FS, code -6, corrected mean 6.4974 (-0.040% FS) | 0 | 4,772 |
| model | tt | SNDR 60.2 dB, +0.4 FS mean 9.0930, agreement 0.003% FS | | 472 |
| model | ss_cold | SNDR 61.2 dB, +0.4 FS mean 9.1023, agreement 0.004% FS | | 496 |
| model | ff_hot | SNDR 59.7 dB, +0.4 FS mean 9.0762, agreement 0.003% FS | | 384 |

The model runs are of the present model bench; the others were made before the model's ring measurement and the
transfer deck's end changed (neither touches the circuit or the measured window).

The step check compares the configuration's run at tt and +0.4 FS with a run whose maximum step is halved (8 to 4
ns) and one whose reltol is divided by 10, over 12 samples after 10. The run with the halved step matched the
configuration's run in every figure: no late change, toggles 1 and 1, supply 37.280 uA in both, mean vop - von
16.731 mV in both, and corrected means of 9.0931 and 9.0930. The run with reltol divided by 10 fails the check:
it has no late change, toggles 1 and 1 and a supply of 37.315 against 37.280 uA, but its mean vop - von over the
12 samples is 21.740 mV against 16.731 mV, 5.0 mV apart where 3 mV is allowed. Its code sequence differs (plain
mean 9.2500 against 9.1667), and the corrected means agree (9.0926 against 9.0930, balance codes 9.0929 in both),
so the smaller step moved the loop's sequence, not its mean; the check's window mean of vop - von follows the
sequence further than the 2 mV that the check's bound assumed. The row stays open. The configuration's run also
measures 32 samples, and its corrected mean over the short window (9.0932) agrees with the one over 32 samples (9.0930)
within 0.0002 code, inside the 0.01 code that the check allows.

Part of each sample's charge shows in vop - von only after the next launch edge, because the single-stage
integrator has a right-half-plane zero at gm/Cint, near 1.1 MHz (Integrator lag, below). A least-squares fit of
each run's per-sample steps of vop - von finds 0.52, 0.55 and 0.49 of a sample's charge in its own step and 0.35,
0.34 and 0.37 in the next at tt, ss_cold and ff_hot, with rms residuals of 0.0006 to 0.0018 code. A correction that
assumed all of it on Cint was good only to about 0.06 code over 8 samples (doc/failures.rst). The correction now
takes the charge still on its way into account (scripts/codes.py, lagged_correction), with the shares fitted over
every sample of the run from the third after release; a run whose steps do not fit, or whose codes vary too little
to fit them, is refused.

### Integrator lag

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

| Figure | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|
| Share in its own sample (share_now) | 0.527 | 0.567 | 0.471 | 0.464 |
| Share in the next sample (share_later) | 0.359 | 0.358 | 0.344 | 0.348 |
| Share in the two samples after | -0.0003 | -0.0002 | -0.0005 | -0.0007 |
| Wrong-way excursion of vop - von | 3.31 mV | 2.94 mV | 3.69 mV | 3.71 mV |
| Time to 90% of the new slope | 189 ns | 183 ns | 190 ns | 194 ns |
| Gain g, the new slope over 2 Iu / Cint | 0.887 | 0.926 | 0.817 | 0.814 |
| Lag tau (pole) | 52.0 ns (3.06 MHz) | 50.4 ns (3.16 MHz) | 51.9 ns (3.07 MHz) | 52.9 ns (3.01 MHz) |
| Direct share d | -2.78 | -2.72 | -2.95 | -2.94 |
| Zero of the fit | 1.10 MHz | 1.16 MHz | 1.04 MHz | 1.02 MHz |
| gm/(2 pi Cint), gm from the virtual grounds | 1.14 MHz | 1.20 MHz | 1.08 MHz | 1.06 MHz |
| OTA gm from the virtual grounds' step | 72.5 uS | 84.0 uS | 61.9 uS | 60.9 uS |
| Step of inp - inn | -6.10 mV | -5.48 mV | -6.60 mV | -6.67 mV |
| rms residual of the fit | 4.5 uV | 3.3 uV | 5.9 uV | 5.7 uV |
| CPU-s | 390 | 523 | 381 | 356 |

The figures are from the schematic: `signoff sim signoff/madder.toml integrator_step --corner CORNER --schematic`,
and at ff_hot_low (ff, 85 C, 1.08 V) `signoff sim signoff/crossings/madder.toml integrator_step --corner
ff_hot_low --schematic`. The bench's shares agree with the balance fits of the whole-modulator runs (0.52 and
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

The model (model/madder.sv, parameters from block benches at each corner) gives the SNDR rows in CI. The
quantizer's figures below come from `signoff sim signoff/madder.toml gm_ring --corner CORNER` (schematic) and from
the model bench (CI, with the DAC array extracted).

| Corner | Balanced ring | Ring at the whole gm current | Loop coefficient, gm_ring | Loop coefficient, model | SNDR, model |
|---|---|---|---|---|---|
| tt | 641 kHz | 1.38 MHz | 0.78 | 0.77 | 60.2 dB |
| ss_cold | 686 kHz | 1.47 MHz | 0.88 | 0.80 | 61.2 dB |
| ff_hot | 585 kHz | 1.23 MHz | 0.67 | 0.73 | 59.7 dB |

At the ends of the unit-current adjustment the model gives 61.9, 59.9 and 59.7 dB (u = -8) and 61.7, 61.2 and
61.5 dB (u = +7) at tt, ss_cold and ff_hot (CI). A single 16,384-sample tone run of the model moves by about 1 dB
with changes as small as 6e-5 in the ring frequencies (doc/failures.rst, Trim bench time-out in CI). doc/datasheet.md is the user guide, with the trim procedure, the error budget of the trimmed offset,
the power and the area.

### Linearity

`make linearity` runs the linearity bench's five levels (-0.4, -0.2, 0, +0.2 and +0.4 FS, each 1 us of reset, 10
samples of lock and settling guard and 128 measured, 68.75 us in all) at tt on the present circuit, with the DAC
array extracted and the configuration's option set, side by side with one core each, the +0.4 FS level first
(signoff/long/madder.toml, bench linearity_runs). A level costs about 190 CPU-s for each simulated microsecond at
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
  edge (scripts/samples.py). A later `make linearity` goes on from the checkpoints whose netlist hash matches the
  present circuit; those of another circuit are void, and their levels start again from power-up.
- scripts/linearity_report.py sums the records into the transfer post's figures, with the same refusals
  (tests/test_samples.py checks that a synthetic run cut into segments gives the figures of the run in one piece),
  and writes runs/linearity.txt: each level's plain mean, correction, corrected mean, late changes, how it was
  made and its CPU time, and inl_pct once all five levels are complete. scripts/plots.py then draws
  doc/transfer_curve.png from that record.

Continuation check (runs/linearity.txt): the first 16 samples of the -0.4 FS level were also run in one piece, to
9.3848 us (1,748 CPU-s). Against the segmented run, continued once at 5.1823 us, vop - von at the end differs by
0.11 uV, the largest difference of any node is 0.57 mV (an internal node of the readout's switch drive), and the codes
of all 16 samples are identical. The check's raw files stay in the build folder of the run that made it, so the
report carries its line over from the report before while the netlist is the same, and make linearity runs the
check again only when no report of the present netlist holds it.

Results (runs/linearity.txt, netlist 655ccdd044e7, schematic with the DAC array extracted, all five levels run to
completion, each in 18 segments continued from checkpoints):

| Level | Plain mean | Correction | Corrected mean | Error | Late changes | Toggles | CPU-s | Wall | CPU-s per us |
|---|---|---|---|---|---|---|---|---|---|
| -0.4 FS | 3.8984 | +0.0092 | 3.9076 | 0.117% FS | 0 | 1 | 13,173 | 13,556 s | 192 |
| -0.2 FS | 5.2109 | -0.0071 | 5.2038 | 0.059% FS | 0 | 1 | 14,841 | 15,210 s | 216 |
| 0 | 6.5000 | +0.0002 | 6.5002 | 0.003% FS | 0 | 1 | 17,776 | 18,164 s | 259 |
| +0.2 FS | 7.8047 | -0.0082 | 7.7965 | 0.054% FS | 0 | 1 | 19,701 | 20,073 s | 287 |
| +0.4 FS | 9.0938 | -0.0008 | 9.0929 | 0.109% FS | 0 | 1 | 22,000 | 22,384 s | 320 |

inl_pct, the largest distance of the five corrected means from their least-squares straight line, is 0.0012% FS
against at most 1% FS (doc/transfer_curve.png). The line has a slope of 6.4816 codes for full scale, 0.28% below
the ideal 6.5, and passes zero input at 6.5002; 0.26% of that gain error, which the errors from ideal above show,
is the unit current's own (250.64 nA at tt against 250 nA). The means at +0.4 and -0.4 FS agree with make verify's
8-sample transfer runs at tt (9.0932 and 3.9075) within 0.0003 code. The five runs took 87,491 CPU-s in all, in two
invocations of make linearity on the 8-core machine, the second going on from the first one's checkpoints; the figures are from the schematic with the DAC array extracted, not from an
extracted layout of the whole modulator.

The +0.4 FS level stopped on a NaN at 21.7767 us in its sixth segment, at the same instant with 8, 7.9 and 4 ns
maximum steps, and went on from a quiet instant before the stop (doc/failures.rst, A NaN stop in the +0.4 FS
linearity level); no other segment stopped. The linearity row stays in signoff/pending with a 'tool:' reason,
because in CI each level stops on its time-point budget.

### Mismatch

`make mismatch` (schematic, 30 samples at each corner) gives an OTA input offset sigma of 0.218 mV at tt, 0.217 mV
at ss_cold and 0.219 mV at ff_hot, within the corrected budget of 0.25 mV, and a lowest OTA gain of 65.2 dB at
ff_hot against at least 52 dB (ota_dc part of the target, run on the present OTA). The untrimmed offset has a sigma
of 6.7, 7.5 and 5.9 nA and lies between -13.5 and +17.1 nA in all 90 samples, well inside the trim range.
doc/mismatch.rst has the tables. Through the whole modulator at tt (DAC array extracted), five fixed-seed mismatch
samples, each trimmed with the code that the model's search finds for its own untrimmed offset (+4.0, -0.3, +6.2,
-9.1 and +2.5 nA, codes -1, 0, -1, +2 and 0), read trimmed offsets of -0.029, +0.077, +0.008, +0.128 and
+0.028% FS, all within 0.5% FS (make mismatch, runs/mismatch_trimmed.txt, netlist 655ccdd044e7, 24,941 CPU-s).

### CPU budget of CI

CI finishes one whole-modulator run, the transfer run at tt and zero input, and stops every other one after 300
time points at about 70 CPU-s each. The rest of its time goes to the model's block runs (the model bench at three
corners, the trim bench's extraction at three corners, and the gm fault's model bench at three corners), the loops
bench (about 50 CPU-s a run, twelve runs with the CMFB fault's), dacunit, the logic and its flow, and the DAC
array's DRC, LVS and extraction. The unit tests and the two configurations run side by side.

The CI run recorded here is .ci/run on a clean clone of revision 7877b27 (the same circuit, benches, CI scripts and
tests as this revision; the commit after it changed only this section), with an empty HOME, no ../shared beside it
and CI=true, on the 8-core machine with nothing else running:

| Part | Time |
|---|---|
| whole run | 3,598 s wall (59.97 minutes), 11,378 CPU-s (11,311 user, 67 system) |
| pytest | 286 passed in 99 s |
| signoff/dac.toml | SIGNOFF PASS, under a minute |
| signoff/madder.toml rows | 3,263 s, 11 of 17 items met, every failing item on the pending list |
| the transfer run at tt and zero input | 3,261 s wall, code mean 6.5002, supply 36.09 uA, one toggle at most, no late change |
| signoff/madder.toml faults | 325 s, 3 of 3 caught |
| verdict | SIGNOFF OPEN |

That is 1 s inside the hour that the CI of the 8-core machine is held to. The run before it, of revision 670e6f8
on the same circuit and CI with the five make linearity runs beside it, took 2,982 s wall and 6,748 CPU-s, 2,703 s
of them the transfer run at tt and zero input; the run of 2f2b61d, with one make verify run beside it, took 3,553 s
and 8,564 CPU-s. The machine of the recorded run was the slower one: its linearity segments too cost 15 to 25%
more CPU-s for each simulated microsecond than those of the earlier runs (runs/linearity.txt), and no file that
CI reads changed between 670e6f8 and 7877b27.

The one finished transfer run sets the length of CI: the rows take as long as it does, and the faults follow. On a
2-core machine the 6,748 to 11,378 CPU-s of the three recorded runs come to 56 to 95 minutes if both cores are kept
busy, inside the 120-minute limit, and the transfer run needs one of the two cores for its 45 to 54 minutes.

## Ports

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | mixer current; positive current flows into inp and out of inn |
| clk | in | 2.048 MHz sample clock |
| rst_n | in | reset, active low; sets the overload override and shorts the integrator |
| iref | in | 1 uA reference current into the pin |
| iu0..iu3 | in | unit-current adjustment u, two's complement, Iu = 250 nA (32 + u)/32 |
| tr0..tr4 | in | offset trim s, two's complement, adds s x 5 nA of differential input current |
| d0..d12, dn0..dn12 | out | marks and their complements; the code is the number of marks high |
| vdd, vss | supply | 1.08 to 1.32 V |

Full scale is +-3.25 uA of differential current (I(inp) - I(inn)), zero input gives a mean code of 6.5, and one
code is 15.4% of full scale.

## Blocks

Each leaf block is one hand-written SPICE subcircuit in circuits/, with the reason for each device size beside it.

| File | Block |
|---|---|
| bias.spice | cascoded mirrors from iref, the unit-current adjustment, vcmi and vcmo |
| ota.spice | folded-cascode OTA with PMOS inputs and follower-buffered resistive-averaging common-mode feedback |
| integrator.spice | the OTA, two 10 pF cap_cmim integrating capacitors and the reset switches (parent level) |
| gm.spice | NMOS pair with split 1 uA tails and rppd degeneration, one drain mirrored 1.6:1 into ictl |
| ring.spice | 13 current-starved inverters with weak long-channel phase buffers |
| readout.spice | sg13g2 standard cells: phase and hold flip-flops, XOR marks, overload override, make-before-break switch drive |
| dac.spice | 13 cascoded PMOS unit cells with steering switches, two NMOS sinks |
| trim.spice | binary-weighted 5 nA PMOS sources steered into inp, inn or a dump |
| icm.spice | input common-mode servo with two degenerated PMOS pairs driving the sink gate vsink |
| madder.spice | the whole modulator (parent level) |

The specification names rsil resistors. At 7 Ohm/sq the 16 MOhm sense resistors of the common-mode feedback
would need millions of squares and the 156 kOhm degeneration of the transconductor tens of thousands, so the
sense resistors are rhigh (1360 Ohm/sq), whose value only sets the OTA gain, and the degeneration is rppd
(260 Ohm/sq, 170 ppm/K), which sets the loop coefficient. rsil stays the choice for any low value. Estimated wire
loads are the kit's cparasitic capacitor and are marked as estimates.

## Overload and reset

When the integrator winds up past full scale the ring can pass fs/2, where a phase toggles twice in a sample and
reads as no toggle. The readout counts rising and falling edges of p0 between clock edges. When both occur in
one sample it sets an override that holds every mark high (code 13, the most negative feedback) until a sample
in which p0 shows no edge. An input above full scale therefore reads 13.

Reset sets the override as well, and while rst_n is low switches in the integrator short inp to inn and vop to
von. The integrator holds no charge, the ring runs near its balanced frequency, and at release the loop starts
from its middle code. The override clears at the first launch edge after release, since the edge counters are
reset too, and sets again only after a sample in which p0 both rose and fell (checked in every sample of the
three finished overload runs of make overload, runs/overload.txt).

make overload (netlist 655ccdd044e7, DAC array extracted) found the loop slow to leave an overload near full
scale: at ff_hot, powered up at +0.9 FS and after a step from +1.2 to +0.9 FS, the override held code 13 to the
end of both runs (18 and 31 samples) while vop - von unwound by 16.4 mV a sample, and at tt a start from reset at
+0.92 FS, below the model's maximum stable input of +0.93 FS (+0.95 at ff_hot), overshot into the same state. The
unit-current ends at ff_hot read 6.5001 (u = -8) and 6.4999 (u = +7) at zero input. At ss_cold the power-up run
finished after two continuations from checkpoints and ended the same way (override from sample 11 to the end,
unwinding 12.7 mV a sample, 15,239 CPU-s); the step run there stopped on NaNs three times and has no record.
doc/datasheet.md, Input range and overload, has the table; doc/failures.rst the cause.

## Use

You need the IHP SG13G2 PDK under PDK_ROOT, ngspice 45, Magic, KLayout, Icarus Verilog, the OpenROAD flow
scripts under FLOW_HOME and signoff, the sign-off command that judges the
project. Only a last line of SIGNOFF PASS from signoff is signed off. SIGNOFF OPEN means that every failing item
is listed in signoff/pending.

Set up and run the tests:

```
python3 -m pip install -r requirements.txt
make test
```

`make test` runs the unit tests of the measurement scripts and `signoff run` on each configuration in signoff/ side
by side, prints each log whole once all have ended (build/test/), fails if any of them failed, and then prints
signoff/pending. Other targets:

| Target | What it runs |
|---|---|
| make sim | the whole modulator at the typical corner, zero input and +0.4 FS, run to completion |
| make verify | every whole-modulator bench but linearity run to completion at tt, ss_cold and ff_hot, side by side with one core each (VERIFY_JOBS, all cores by default), recorded in runs/verify.txt |
| make linearity | the five linearity levels at tt in segments, side by side with one core each, each continued from its committed checkpoint in runs/linearity/ where one matches the present netlist, recorded in runs/linearity.txt |
| make layout | the DAC array, drawn by layout/dac.tcl into build/layout/dac.gds (doc/dac_layout.png is made by make picture) |
| make blocks | every block bench at one corner (CORNER=tt by default) |
| make overload | power-up at +0.9 FS and a step from +1.2 to +0.9 FS at ss_cold and ff_hot, the unit-current ends at ff_hot, the model's maximum stable input at each corner and a transistor run at tt just below it, side by side; a run that stops on "timestep too small" goes on from checkpoints; recorded in runs/overload.txt |
| make mismatch | 30 fixed-seed mismatch samples at each corner of the OTA offset and gain and of the untrimmed offset (runs/mismatch.txt), then the trimmed offset of five samples through the whole modulator at tt (runs/mismatch_trimmed.txt); doc/mismatch.rst |
| make crossings | the block benches at the crossings of the ranges (ss at -20 C and 1.32 V, ff at 85 C and 1.08 V, MOS against passives at 27 C and 1.2 V), each bench's corners side by side, recorded in runs/crossings/BENCH.txt and doc/crossings.rst |

## Benches

| Bench | Kind | Prints | Rows |
|---|---|---|---|
| transfer | deck benches/transfer.sp, post scripts/transfer.py | code_plain, code_correction, code_mean, error_pct, toggles_max, idd_ua, unit_na, cint_pf, share_now, share_later, late_changes | transfer, single_toggle, supply_current |
| linearity | command scripts/linearity.py | inl_pct | linearity |
| linearity_runs (signoff/long/madder.toml only) | command scripts/linearity_runs.py, then scripts/linearity_report.py | runs/linearity.txt | linearity, outside CI |
| dacunit | deck benches/dacunit.sp | iunit_na | dac_unit_sigma |
| loops | deck benches/loops.sp | pm_dm_deg, pm_cm_deg, pm_icm_deg, ota_gain_db | pm_differential, pm_common_mode, pm_input_cm |
| startup | deck benches/startup.sp, post scripts/startup.py | settle_us | startup |
| trim | command scripts/trim.py | untrimmed_pct, trim_code, code_plain, code_correction, offset_pct | offset_trimmed, offset_untrimmed |
| model | command scripts/model.py | sndr_db, lambda, code_mean_model, sndr and lambda at u = -8 and +7 | sndr, sndr_stretch |
| agreement | command scripts/agreement.py | code_mean_transistor, code_mean_model, agreement_pct | model_agreement |
| sar | command scripts/sar.py | failures, reset_unknowns | sar_bench, sar_reset |
| flow | command flow/flow.py | violations, setup_slack_ns, hold_slack_ns, area_um2 | flow_violations, setup_slack, hold_slack |
| dacunit (signoff/dac.toml) | deck benches/dacunit_array.sp on the extracted array | iunit_na | dac_unit_sigma_extracted |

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
ended the run. The start-up bench refuses late changes the same way. Toggles are counted from reset
release. The trim bench adds a known offset current at the input (+37 nA at tt, -33 nA at ss_cold, +29 nA at
ff_hot), so that a reversed or dead trim would show.

## Layout, logic and model

The DAC array and its sinks are drawn by layout/dac.tcl from the kit's Magic generators: each unit is split into
two halves mirrored about the array's centre, the sinks are split and interleaved about the same centre, every
row ends in a dummy, and the array measures 71.4 x 60.2 um (4,300 um2). It is clean in the kit's KLayout DRC and
matches in LVS, and the madder configuration simulates its extracted netlist.

rtl/trim_sar.sv searches the trim code with the input open. It starts on a start input only, keeps its code
through a modulator reset, waits 32 samples, decides five bits on sums of 128 codes after 16 discarded, and then
compares s-1, s and s+1 over sums of 256. It routes to 8,417 um2 of cells in a 200 x 200 um die. The trim bench takes its code from one
run of this search in Icarus around the model, whose parameters are extracted at the corner's process with 1.2 V
and 27 C, and whose input offset is the circuit's own untrimmed offset plus the bench's known offset. At tt the search returns -8 against the +37 nA bench offset (make verify).

## Planted faults

| Patch | Caught by |
|---|---|
| tests/faults/cmfb_bypass_dropped.patch (CMFB sense bypass capacitors left out) | pm_common_mode: 50.1 deg at tt, 47.8 deg at ss_cold and 38.1 deg at ff_hot (worst mixer case each, schematic, `signoff sim` of loops on a patched copy, 306 CPU-s for the six runs) |
| tests/faults/gm_degeneration_short.patch (the gm degeneration drawn 3.73 um for 37.3 um) | sndr: the model gives 39.9 dB at ss_cold, and at most 60.9 dB at the other corners (CI, whose faults check took 345 s for all three faults) |
| tests/faults/trim_sar_sign_reversed.patch (a trial bit kept above midscale) | sar_bench, 17 failing cases |
| tests/faults/dac_vbu_strap_off_by_one.patch (a unit half's gate strap missing) | LVS of the DAC array |
| tests/faults/ring_load_transposed.patch (a ring stage load of 6.4 um for 4.6 um) | not entered: on an earlier circuit it moved the model's SNDR too little for the sndr row to catch, and it has not been measured on the present one |

## Reference

The ring-oscillator quantizer with XOR edge detection, its first-order shaping and the inherent data-weighted
averaging of the DAC follow *Low Power Current Mode Delta-Sigma ADC using a Ring Oscillator based Quantizer*
(master's thesis, Royal Institute of Technology, 2012), Chapter 2 and Section 3.4.
