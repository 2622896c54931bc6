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
.ci/run on a clean clone described in doc/verification.rst, CPU budget of CI. "make verify" is runs/verify.txt and
"make linearity" is runs/linearity.txt. Every run of both records read netlist 2cea16ba6e14, the present circuit
with the DAC array extracted and every other block schematic.

| Row | Limit | Worst | Corner | From | Run | Status |
|---|---|---|---|---|---|---|
| dac_unit_sigma_extracted | at most 2% | 0.76% | tt | extracted array, bias copied in the bench | CI, signoff/dac.toml | met |
| dac_unit_sigma | at most 2% | 1.11% | ss_cold | schematic | CI | met |
| pm_differential | at least 55 deg | 79.3 deg | tt, input open | schematic | CI | met |
| pm_common_mode | at least 55 deg | 71.5 deg | ff_hot, input open | schematic | CI | met |
| pm_input_cm | at least 55 deg | 59.9 deg | ff_hot, input open | schematic | CI | met |
| transfer | at most 2% FS | 0.38% FS | ff_hot, -0.4 FS (+0.4 FS: 0.11 tt, 0.03 ss_cold, 0.37 ff_hot; zero input: 0.00 tt, 0.01 ss_cold, 0.00 ff_hot; -0.4 FS: 0.12 tt, 0.02 ss_cold) | extracted array | make verify | open: tool (CI finishes tt at zero input only) |
| single_toggle | at most 1 | 1 | all nine transfer runs | extracted array | make verify; CI at tt and zero input | open: tool |
| supply_current | at most 50 uA | 36.07 uA | tt, zero input | extracted array | CI | met |
| linearity | at most 1% FS | 0.0009% FS | tt, five levels from -0.4 to +0.4 FS, 128 samples each | extracted array | make linearity | open: tool (in CI each level stops after 300 time points) |
| startup | at most 10 us | 9.91 us | ss_cold, continued once from a checkpoint after a NaN stop (8.93 tt, 8.93 ff_hot); 9.45, 9.93 and 6.03 us with reset released 1 us after the ramp | extracted array | make verify | open: tool |
| startup_single_toggle | at most 1 | 1 | every corner, reset released at the end of the supply ramp and 1 us later | extracted array | make verify | open: tool (CI's start-up run stops 0.67 to 1.06 us after power-up) |
| offset_trimmed | within 0.5% FS | +0.071% FS, trim code +7 against the -33 nA bench offset | ss_cold, its trimmed run continued once from a checkpoint after a NaN stop (+0.053% tt with code -7, -0.039% ff_hot with code -6) | extracted array | make verify | open: tool |
| offset_untrimmed (reported) | none | 0.000% FS at tt and ff_hot (corner models carry no mismatch) | | extracted array at 1.2 V and 27 C | make verify | open: tool |
| sndr | at least 48 dB | 59.9 dB | ff_hot (61.3 tt, 60.8 ss_cold) | model | CI | met |
| sndr_stretch | at least 54 dB | 59.9 dB | ff_hot | model | CI | met (stretch) |
| model_agreement | at most 1% FS | 0.006% FS | ss_cold (0.004 tt, 0.003 ff_hot), model against the +0.4 FS transfer run of the same corner | model, extracted array | make verify | open: tool |
| sar_bench, sar_reset | 0, 0 | 0, 0 | | logic and model in Icarus | CI | met |
| flow_violations | 0 | 0 | | routed trim_sar | CI | met |
| setup_slack, hold_slack | at least 0 ns | 383.75 ns, 0.113 ns | slow, fast | routed trim_sar, 5% derate | CI | met |

The transfer, trimmed-offset and agreement figures are charge-corrected means over 8 samples. The correction
takes into account that part of each sample's charge reaches the integrator only in the next sample (doc/verification.rst, Charge still on its way), and
the errors that remain are mostly the unit current's own: the runs' unit-cell replicas carry 250.6, 249.8 and 252.3 nA
at tt, ss_cold and ff_hot.

doc/verification.rst tells how each figure was made: the whole-modulator runs of make verify and their
step check, the linearity, mismatch and overload runs, the benches and their measurements, the planted faults
and the CPU time of CI. doc/datasheet.md is the user guide, with the input range, the trim procedure, the error
budget of the trimmed offset, the power and the area. doc/failures.rst keeps each design failure with its cause
and fix, doc/crossings.rst the block benches at the crossings of the ranges, and doc/mismatch.rst the mismatch
samples.

## Ports

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | mixer current; positive current flows into inp and out of inn; the mixer's two 100 kOhm resistors return to a floating common node, so it carries no DC common-mode current |
| clk | in | 2.048 MHz sample clock |
| rst_n | in | reset, active low; sets the overload override, shorts the integrator and presets the ring; hold low while the supply ramps |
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
| ring.spice | 13 current-starved inverters with weak long-channel phase buffers and reset preset switches |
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

Reset sets the override as well. While rst_n is low, switches in the integrator short inp to inn and vop to von,
and switches in the ring hold its even stage outputs low and its odd ones high. The integrator then holds no
charge, and every ring stage but stage 0 agrees with its input, so at release one wavefront leaves stage 0 as soon
as the ring has current. This holds however late the bias comes up after a power-up, as long as rst_n is held low
while the supply ramps. Released at the end of the ramp, the first sample reads the preset's 7 marks, the second
reads 0 while the ring waits for its current, and the code rings for about ten samples before it settles
(doc/failures.rst, Several wavefronts after power-up). The override clears at the first launch edge after
release, since the edge counters are reset too, and sets again only after a sample in which p0 both rose and fell.

make overload, which measures the recovery from an overload, has run on the present circuit (its step at ss_cold in
segments, by make overload_runs): near full scale the override holds code 13 to the end of each power-up and step
run, so recovery from an overload is open (signoff/pending, overload_recovery).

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
| make verify | every whole-modulator bench but linearity run to completion at tt, ss_cold and ff_hot, side by side with one core each (VERIFY_JOBS, all cores by default); a transfer or start-up run that stops on "timestep too small" goes on from checkpoints; ARGS="--only NAME" runs some and keeps the rows of the others; recorded in runs/verify.txt |
| make linearity | the five linearity levels at tt in segments, side by side with one core each, each continued from its committed checkpoint in runs/linearity/ where one matches the present netlist, recorded in runs/linearity.txt |
| make layout | the DAC array, drawn by layout/dac.tcl into build/layout/dac.gds (doc/dac_layout.png is made by make picture) |
| make blocks | every block bench at one corner (CORNER=tt by default) |
| make overload | power-up at +0.9 FS and a step from +1.2 to +0.9 FS at ss_cold and ff_hot, the unit-current ends at ff_hot, the model's maximum stable input at each corner and a transistor run at tt just below it, side by side; a run that stops on "timestep too small" goes on from checkpoints; recorded in runs/overload.txt |
| make overload_runs | make overload's power-up and step runs at OVERLOAD_CORNER (ss_cold by default; OVERLOAD_RUNS names some of them) in segments, side by side, each continued from its committed checkpoint in runs/overload/; make overload measures a complete one from its table |
| make mismatch | 30 fixed-seed mismatch samples at each corner of the OTA offset and gain and of the untrimmed offset (runs/mismatch.txt), then the trimmed offset of five samples through the whole modulator at tt (runs/mismatch_trimmed.txt); doc/mismatch.rst |
| make offset_spread | 200 fixed-seed dies at each corner, their untrimmed and OTA offsets drawn with the sigmas of make mismatch, through the model's trim search and the model with the mixer attached; recorded in runs/offset_spread.txt (doc/datasheet.md, Trim procedure) |
| make crossings | the block benches at the crossings of the ranges (ss at -20 C and 1.32 V, ff at 85 C and 1.08 V, MOS against passives at 27 C and 1.2 V), each bench's corners side by side, recorded in runs/crossings/BENCH.txt and doc/crossings.rst |

## Layout, logic and model

The DAC array and its sinks are drawn by layout/dac.tcl from the kit's Magic generators: each unit is split into
two halves mirrored about the array's centre, the sinks are split and interleaved about the same centre, every
row ends in a dummy, and the array measures 71.4 x 60.2 um (4,300 um2). It is clean in the kit's KLayout DRC and
matches in LVS, and the madder configuration simulates its extracted netlist.

rtl/trim_sar.sv searches the trim code with the input open. It starts on a start input only, keeps its code
through a modulator reset, waits 32 samples, decides five bits on sums of 128 codes after 16 discarded, and then
compares s-1, s and s+1 over sums of 256. It routes to 8,417 um2 of cells in a 200 x 200 um die. The trim bench takes its code from one
run of this search in Icarus around the model, whose parameters are extracted at the corner's process with 1.2 V
and 27 C, and whose input offset is the circuit's own untrimmed offset plus the bench's known offset. At tt the search returns -7 against the +37 nA bench offset (make verify).

## Reference

The ring-oscillator quantizer with XOR edge detection, its first-order shaping and the inherent data-weighted
averaging of the DAC follow *Low Power Current Mode Delta-Sigma ADC using a Ring Oscillator based Quantizer*
(master's thesis, Royal Institute of Technology, 2012), Chapter 2 and Section 3.4.
