# madder datasheet

madder is a current-input continuous-time delta-sigma modulator for the baseband of a sub-GHz receiver, on IHP
SG13G2. A passive mixer's differential current flows straight into the virtual grounds of a fully differential
integrator. A transconductor turns the integrator's output into the control current of a 13-stage ring
oscillator, the readout samples the ring's phases at 2.048 MHz, and the phases that toggled in a sample steer as
many cells of a 13-cell current DAC back into the integrator. The number of toggled phases (0 to 13) is the
output code. The ring adds a second order of noise shaping, and because the toggled phases rotate around the
ring, the DAC cells rotate too, which averages their mismatch without any logic.

```
 inp, inn ──► integrator (OTA, 2 x 10 pF) ──► gm ──ictl──► ring (13 stages) ──p0..p12──► readout ──► d0..d12
      ▲            ▲                                                                        │
      │            └── icm servo (input common mode)                                        │
      └───────────── dac (13 x 250 nA cells, 2 sinks) ◄──────────────────────────────────────┘
                     trim (5 bits, 5 nA steps) ◄── tr0..tr4        bias ◄── iref, iu0..iu3
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | mixer current, positive into inp and out of inn; both inputs sit at 0.35 V |
| clk | in | 2.048 MHz sample clock, rising edge |
| rst_n | in | reset, active low; holds every mark high, shorts the integrator and holds the ring in its start state while low; hold it low while the supply ramps |
| iref | in | 1 uA reference current into the pin |
| iu0..iu3 | in | unit-current adjustment u, two's complement, Iu = 250 nA x (32 + u)/32 |
| tr0..tr4 | in | offset trim s, two's complement, adds s x 5 nA of differential current (-80 to +75 nA) |
| d0..d12 | out | marks; the code is the number of marks high |
| dn0..dn12 | out | complements of the marks, for the DAC switches |
| vdd, vss | supply | 1.2 V nominal |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| Sample rate | 2.048 MHz |
| Signal band | 50 kHz |
| Full scale | +-3.25 uA differential (I(inp) - I(inn)) |
| Mixer source | 100 kOhm and 2 pF on each input, the resistors returning to a floating common node (no DC common-mode current) |

A zero input gives a mean code of 6.5. Each code is 500 nA of feedback, 15.4% of full scale. Positive input
current raises the code.

## Power-up and reset

Hold rst_n low while the supply ramps, and release it at the end of the ramp or later. While rst_n is low the
override holds every mark high, switches short the integrator's inputs to each other and its outputs to each other,
and the ring's even stage outputs are held low and its odd ones high. At release the integrator holds no charge,
and one wavefront leaves ring stage 0 as soon as the ring has current. After a 1 us ramp the ring's current comes
up 0.7 to 1.0 us after the end of the ramp (its first phase edge at 1.73 to 2.00 us in the power-up runs of make
verify), and the ring waits for it without losing its single wavefront, so no phase toggles twice in a sample. With
rst_n released at the end of the ramp the loop settles within 9.91 us of power-up (ss_cold, Characteristics).

## Input range and overload

The input range shown on transistors of the present circuit is +-0.4 FS (make verify). In steady state the model
converts positive inputs up to +0.94 FS at tt, +0.92 FS at ss_cold and +0.96 FS at ff_hot with no phase toggling
twice in a sample: the highest level of a 0.01 FS grid up to which no double toggle shows in 256 samples after 1024
(make overload, model_stable runs in runs/overload.txt, model parameters from the block benches of netlist
2cea16ba6e14). Above that the ring's ripple about its mean reaches fs/2, a phase toggles twice now and then, and
the override holds every mark high for stretches of samples: at +1.0 FS it holds 97% of the samples at tt, all of
them at ss_cold and 87% at ff_hot. Since the marks that the override forces also drive the DAC, the loop keeps its
charge balance, and the mean code still follows the input (model: 12.99, 13.00 and 12.94 at +1.0 FS against 13.0);
at +1.2 FS the output reads 13 in every sample. After an overload the override holds code 13 until the ring falls
below fs/2, and the integrator unwinds only by the gap between full scale and the input, so recovery is slow near
full scale. On transistors (make overload, runs/overload.txt, netlist 2cea16ba6e14, DAC array extracted) the loop
does not reach that steady state from a power-up near full scale: powered up at +0.9 FS it overshoots past fs/2
and the override holds code 13 from sample 15 at ff_hot and sample 10 at ss_cold to the end of the run (sample 29),
vop - von unwinding 16.5 and 12.7 mV a sample; after a step from +1.2 to +0.9 FS it holds from sample 12 at ff_hot
and sample 11 at ss_cold to the end (sample 45); and started at +0.92 FS at tt the override sets 5 samples before the
measured window.
Inputs above +0.4 FS are outside the range shown, and recovery from an overload is open (signoff/pending,
overload_recovery).

## Characteristics

Every figure names its corner, whether it comes from the model, the schematic or the extracted DAC array, and
the run that made it. Runs named "CI" are `signoff run signoff/madder.toml` on the revision of this datasheet, and
"make verify" and "make linearity" are runs/verify.txt and runs/linearity.txt of the same revision, whose runs all
read netlist 2cea16ba6e14, the present circuit.
The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, resistors and capacitors wcs) and ff_hot (ff, 1.32 V,
85 C, bcs).

| Characteristic | Limit | tt | ss_cold | ff_hot | From | Run |
|---|---|---|---|---|---|---|
| SNDR, -12 dBFS at 10 kHz, 50 kHz band | at least 48 dB | 61.3 dB | 60.8 dB | 59.9 dB | model | CI, model bench |
| SNDR at u = -8 | reported | 61.5 dB | 60.3 dB | 59.0 dB | model | same |
| SNDR at u = +7 | reported | 61.7 dB | 61.5 dB | 60.9 dB | model | same |
| Loop coefficient (model fit) | 0.45 to 1.3 | 0.77 | 0.80 | 0.73 | model parameters from block benches | same |
| Loop coefficient (gm_ring slope) | 0.45 to 1.3 | 0.78 | 0.88 | 0.67 | schematic | `signoff sim signoff/madder.toml gm_ring` |
| Ring frequency at balance | about 640 kHz | 639 kHz | 684 kHz | 584 kHz | schematic | gm_ring |
| Ring frequency, whole gm current | above fs/2 = 1.024 MHz | 1.37 MHz | 1.47 MHz | 1.22 MHz | schematic | gm_ring |
| DAC unit sigma, 30 samples | at most 2% | 0.76% | | | extracted array | CI, signoff/dac.toml |
| DAC unit sigma, 30 samples | at most 2% | | 1.11% | | schematic | CI |
| Make-before-break lead of the DAC switch gates, rising and falling mark | positive | 150 and 209 ps | 249 and 351 ps | 100 and 137 ps | schematic | `signoff sim signoff/madder.toml readout_drive` |
| Net excess charge of one cell over a rise and a fall, through the readout drive | error below 0.05% FS | -0.008 fC (0.013% FS) | -0.023 fC (0.038% FS) | -0.004 fC (0.007% FS) | extracted array, readout schematic | `signoff sim signoff/madder.toml dac_drive` |
| Share of one DAC cell's charge in vop - von in its own sample and the next | reported | 0.527 and 0.359 | 0.567 and 0.358 | 0.471 and 0.344 | schematic | `signoff sim signoff/madder.toml integrator_step` |
| Wrong-way excursion of vop - von after a one-code step, and time to 90% of the new slope | reported | 3.31 mV, 189 ns | 2.94 mV, 183 ns | 3.69 mV, 190 ns | schematic | integrator_step |
| Start-up, power-up to a settled loop at zero input | at most 10 us | 8.93 us | 9.91 us (continued once from a checkpoint after a NaN stop) | 8.93 us | whole modulator, DAC extracted | make verify, startup |
| Most toggles of a phase in one sample from reset release after power-up, reset released at the end of the ramp and 1 us later | at most 1 | 1 and 1 | 1 and 1 | 1 and 1 | whole modulator, DAC extracted | make verify, startup |
| Mean-code error at +0.4 FS, corrected mean of 8 samples | at most 2% FS | 0.11% FS | 0.03% FS | 0.37% FS | whole modulator, DAC extracted | make verify, transfer |
| Mean-code error at zero input, corrected mean of 8 samples | at most 2% FS | 0.00% FS | 0.01% FS (continued once from a checkpoint after a NaN stop) | 0.00% FS | whole modulator, DAC extracted | make verify, transfer |
| Mean-code error at -0.4 FS, corrected mean of 8 samples | at most 2% FS | 0.12% FS | 0.02% FS | 0.38% FS | whole modulator, DAC extracted | make verify, transfer |
| Straight-line deviation (inl_pct) of the corrected means at -0.4, -0.2, 0, +0.2 and +0.4 FS, 128 samples each | at most 1% FS | 0.0009% FS | | | whole modulator, DAC extracted | make linearity |
| Corrected mean codes at -0.4, -0.2, 0, +0.2 and +0.4 FS | reported | 3.9077, 5.2039, 6.5002, 7.7965 and 9.0929 (ideal 3.9, 5.2, 6.5, 7.8 and 9.1) | | | whole modulator, DAC extracted | make linearity |
| Trimmed offset, search at 1.2 V and 27 C, known bench offset | within 0.5% FS | +0.053% FS (code -7) | +0.071% FS (code +7; continued once from a checkpoint after a NaN stop) | -0.039% FS (code -6) | whole modulator, DAC extracted | make verify, trim |
| Model against the transistors at +0.4 FS | at most 1% FS | 0.004% FS | 0.006% FS | 0.003% FS | model and whole modulator | make verify, model and transfer |
| Supply current at zero input | at most 50 uA | 36.07 uA | 34.13 uA | 40.65 uA | whole modulator, DAC extracted | CI at tt, make verify |
| OTA input offset, sigma of 30 samples | at most 0.25 mV | 0.218 mV | 0.217 mV | 0.219 mV | schematic | make mismatch |

The transfer, linearity, start-up and trimmed-offset rows come from whole-modulator transistor runs, which cannot
finish inside CI except the one at tt and zero input (doc/verification.rst, Whole-modulator runs). Their figures outside
CI are in the README and in doc/verification.rst with the run and CPU time of each. Some of each sample's charge shows
in vop - von only after the next clock edge (about 0.35 of it, from the integrator's right-half-plane zero near
1.1 MHz), and the corrected mean takes that into account with shares fitted from each run's own integrator steps. The mean-code errors that remain are mostly the
unit current's own (250.6, 249.8 and 252.3 nA at tt, ss_cold and ff_hot). The thermal noise of the clocked circuit
is an estimate from .noise, which the model adds at its input.

![Ring frequency against control current](ring_curve.png)

![Model spectrum](model_spectrum.png)

The spectrum is the model's at ff_hot, the worst corner (59.9 dB, make verify's model run, which CI repeats to the
same figure).

![Transfer at tt, make linearity](transfer_curve.png)

The transfer curve is make linearity's at tt (runs/linearity.txt, netlist 2cea16ba6e14, schematic with the DAC
array extracted): the corrected means of 128 samples at each of the five levels, and their distance from the
best straight line, the largest of which is the inl_pct of 0.0009% FS.

## Power

The supply current is held at 50 uA at tt and 1.2 V. The budget is 37 uA: bias 6, OTA with its common-mode
feedback 13.5, input common-mode servo 3.5, gm 4, ring 3, readout 4, DAC and trim 3.5. At tt the block benches
measure 13.1 uA in the OTA (ota_dc), 3.3 uA in the servo (icm_dc), 3.9 uA in the gm and 3.1 uA in the ring
(gm_ring), all schematic. The whole modulator draws 36.07 uA at tt and zero input (CI, DAC extracted).

## Trim procedure

The untrimmed offset comes mostly from the two 1.625 uA sinks and the OTA offset. It is trimmed once, at 1.2 V and
27 C, by the successive-approximation search in rtl/trim_sar.sv:

1. Leave the input open (no mixer current).
2. Set the unit-current code iu0..iu3 first, because the search result depends on Iu.
3. Reset the modulator and then assert start for one clock.
4. Wait until done is asserted. The search waits 32 samples, decides five bits on sums of 128 codes after 16
   discarded, and then compares s - 1, s and s + 1 over sums of 256 codes.
5. Read tr0..tr4 and keep them. A modulator reset does not clear them.

The search can't see the OTA offset's current through the mixer, which flows only with the mixer attached. In the
error budget of the trimmed offset, systematic terms add and random terms, which vary from die to die, enter at
3 sigma:

| Term | Kind | Budget |
|---|---|---|
| Search residue. Half of the 5 nA step would be 0.077% FS, but the search's last comparison resolves one count in a sum of 256 codes (about 1.95 nA), and in the model's draws it leaves more than half a step in 15 to 26 of 200 dies a corner, at most 4.23 nA | random, worst of 600 draws | 0.130% FS |
| OTA input offset, 3 sigma of 0.219 mV (make mismatch), Vos/100 kOhm through the mixer | random, 3 sigma | 0.202% FS |
| Ring-centre shift through the OTA gain (at least 52 dB at ff_hot) and the mixer | systematic | 0.063% FS |
| Offset drift from 1.2 V and 27 C to any corner | systematic | 0.15% FS |
| Sum, every term at its bound | | 0.545% FS against 0.5% FS |
| Sum, the two random terms as a root sum of squares (0.240% FS) | | 0.453% FS |

The sum of the bounds exceeds the specification's 0.5% FS, so the budget does not show the trimmed offset met on
every die. The model's own search over drawn dies does: make offset_spread (runs/offset_spread.txt, model,
parameters from the block benches of netlist 2cea16ba6e14) draws 200 fixed-seed dies at each corner, the untrimmed
offset with the sigma of make mismatch (6.72, 7.52 and 5.88 nA) and the OTA offset with its own (0.218, 0.217 and
0.219 mV), runs rtl/trim_sar.sv around the model with the input open, and converts with the found code and the mixer
attached, at 1.2 V and 27 C and at the corner.

| Corner | Within 0.5% FS | Worst draw | Mean | Sigma | CPU-s |
|---|---|---|---|---|---|
| tt | 200 of 200 | -0.233% FS (draw 47, code -2) | +0.002% FS | 0.077% FS | 854 |
| ss_cold | 200 of 200 | +0.263% FS (draw 136, code +4) | +0.006% FS | 0.079% FS | 1,651 |
| ff_hot | 200 of 200 | +0.237% FS (draw 136, code +3) | -0.002% FS | 0.079% FS | 1,523 |

The model's drift from 1.2 V and 27 C to the corner is at most 0.0075% FS on any draw, far below the 0.15% FS of the
budget, but the drawn offsets are the same at both conditions, so the drift of the mismatch offset itself is not in
the draws. Five fixed-seed mismatch samples through the whole modulator at tt, each trimmed with the code that the
model's search finds for its own untrimmed offset (-8.5 to +12.2 nA), read -0.039 to +0.080% FS (make mismatch,
runs/mismatch_trimmed.txt, netlist 2cea16ba6e14, DAC array extracted); they show the trim working over mismatch and
are not a yield figure. The trim
bench's charge-corrected window can leave up to 0.005 code, 0.08% FS, on a measured offset; that
is a term of the measurement, not of the part, and stands apart from the budget. signoff/pending keeps the budget
open (offset_budget), and doc/failures.rst names the mend for the next circuit revision.

## Area

| Part | Area |
|---|---|
| DAC array with sinks and dummies, drawn (layout/dac.tcl) | 4,300 um2 (71.4 x 60.2 um) |
| Trim search, routed by the OpenROAD flow | 8,417 um2 of cells in a 200 x 200 um die |
| Integrating capacitors, 2 x 10 pF cap_cmim | about 13,400 um2 (82 x 82 um each), not drawn |
| Rest of the analog blocks and the readout | not drawn |

![DAC array](dac_layout.png)

## Plots

ring_curve.png and model_spectrum.png are generated by scripts/plots.py from the gm_ring outputs at the three
corners and from the model's tone codes, and transfer_curve.png by the same script from runs/linearity.txt. dac_layout.png is made by `make picture`.

The make-before-break figures come from the readout_drive bench, which runs the whole readout and makes mark 3
rise and fall once. Each figure is the time by which the gate that falls (turning its PMOS switch on) crosses
mid-supply before the gate that rises.
