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

Every figure below is from the schematic (no layout is extracted yet) and was made by `make test` (`signoff run
signoff/madder.toml`) on this revision, unless the row says otherwise. The last line of that run is SIGNOFF OPEN:
every failing row is listed in signoff/pending, and nothing is signed off.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| dac_unit_sigma | at most 2% | 0.98% | ss_cold, 30 mismatch samples (0.88% tt, 0.78% ff_hot) | met |
| pm_differential | at least 55 deg | 83.5 deg | tt, input open | met |
| pm_common_mode | at least 55 deg | 94.9 deg | ff_hot, mixer attached | met |
| pm_input_cm | at least 55 deg | 109.8 deg | ff_hot, mixer attached | met |
| transfer | at most 2% FS | none | every corner | open: the transient stops (see below) |
| single_toggle | at most 1 | none | every corner | open: the transient stops |
| supply_current | at most 50 uA | none | tt | open: the transient stops |
| linearity | at most 1% FS | none | tt | open: the transient stops |
| startup | at most 10 us | none | every corner | open: not settled at the end of the 14 us run at tt and ff_hot; the transient stops at ss_cold |
| offset_trimmed | within 0.5% FS | none | every corner | open: the transient stops, no layout, no search yet |
| offset_untrimmed (stretch) | reported | none | every corner | not measured |
| sndr, sndr_stretch, model_agreement | 48 dB, 54 dB, 1% FS | none | | open: no model yet |
| sar_bench, sar_reset | 0 | none | | open: no search logic yet |
| flow_violations, setup_slack, hold_slack | 0, 0 ns, 0 ns | none | | open: no flow yet |

The whole-modulator transients stop with "timestep too small" in ngspice with the second-order gear method,
which CI uses, at times between 3 and 33 us. With first-order gear they complete, at about four times the CPU
time, which does not fit CI. A first-order run outside CI shows the loop working: the transfer deck at tt with
32 measured samples in place of 128 (`signoff sim signoff/madder.toml transfer --corner tt --at level=0,0.4 --at
samples=32` with the configuration's options set to method=gear maxord=1, schematic) gave a mean code of 6.500
at zero input and 9.094 at +0.4 FS (ideal 9.1, an error of 0.10% FS), at most one toggle of any phase in a
sample, and a supply current of 32.0 uA at zero input and 33.4 uA at +0.4 FS. Each of these runs took about 50
CPU minutes for 34 us of transient, on a machine running 8 to 12 simulations at once. The design failure notes in doc/failures.rst list what was tried.

The planted fault (tests/faults/cmfb_bypass_dropped.patch, the CMFB bypass capacitors left out) is caught by
pm_common_mode, which falls to 50.2 deg at ss_cold with the mixer attached.

The loops bench also prints ota_gain_db, the OTA's gain loaded by the bench's 10 MOhm DC hold, which is a lower
bound of the OTA's own DC gain: 48.5 dB at ff_hot, 51.0 dB at tt (signoff run). The ota_dc block bench
(`signoff sim signoff/madder.toml ota_dc` at each corner) gives the unloaded gain: 57.2 dB at tt, 60.1 dB at
ss_cold and 53.5 dB at ff_hot.

## Ports

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | mixer current; positive current flows into inp and out of inn |
| clk | in | 2.048 MHz sample clock |
| rst_n | in | reset, active low; sets the overload override |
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
| ota.spice | folded-cascode OTA with PMOS inputs and resistive-averaging common-mode feedback |
| integrator.spice | the OTA and two 10 pF cap_cmim integrating capacitors (parent level) |
| gm.spice | NMOS pair with split 1 uA tails and rppd degeneration, one drain mirrored into ictl |
| ring.spice | 13 current-starved inverters with weak long-channel phase buffers |
| readout.spice | sg13g2 standard cells: phase and hold flip-flops, XOR marks, overload override |
| dac.spice | 13 cascoded PMOS unit cells with steering switches, two NMOS sinks |
| trim.spice | binary-weighted 5 nA PMOS sources steered into inp, inn or a dump |
| icm.spice | input common-mode servo with two PMOS pairs driving the sink gate vsink |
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
in which p0 shows no edge. Reset sets the override as well, so during reset the integrator winds towards the
stopped ring, never towards overspeed. An input above full scale therefore reads 13.

## Use

You need the IHP SG13G2 PDK under PDK_ROOT, ngspice 45 and signoff, the sign-off command that judges the
project. Only a last line of SIGNOFF PASS from signoff is signed off. SIGNOFF OPEN means that every failing item
is listed in signoff/pending.

Set up and run the tests:

```
python3 -m pip install -r requirements.txt
make test
```

`make test` runs the unit tests of the measurement scripts, then `signoff run` on each configuration in signoff/,
then prints signoff/pending. Other targets:

| Target | What it runs |
|---|---|
| make sim | the whole modulator at the typical corner, zero input and +0.4 FS, printing the mean codes (at present the transient stops, see Results) |
| make blocks | every block bench at one corner (CORNER=tt by default) |
| make overload | power-up at +0.9 FS, a step from +1.2 to +0.9 FS at ss_cold and ff_hot, and the unit-current extremes at ff_hot, recorded in runs/overload.txt |

## Benches

| Bench | Kind | Prints | Rows |
|---|---|---|---|
| transfer | deck benches/transfer.sp, post scripts/transfer.py | code_mean, error_pct, toggles_max, idd_ua | transfer, single_toggle, supply_current |
| linearity | command scripts/linearity.py | inl_pct | linearity |
| dacunit | deck benches/dacunit.sp | iunit_na | dac_unit_sigma |
| loops | deck benches/loops.sp | pm_dm_deg, pm_cm_deg, pm_icm_deg, ota_gain_db | pm_differential, pm_common_mode, pm_input_cm |
| startup | deck benches/startup.sp, post scripts/startup.py | settle_us | startup |
| trim | command scripts/trim.py | untrimmed_pct, trim_code, offset_pct | offset_trimmed, offset_untrimmed |

Whole-modulator decks release reset at 1 us, wait 32 samples and measure 128 (256 for the trimmed offset). The
post script samples d0..d12 three quarters of a clock period after each edge and counts the crossings of every
phase between clock edges. The trim bench adds a known offset current at the input (+37 nA at tt, -52 nA at
ss_cold, +61 nA at ff_hot), so that a reversed or dead trim would show.

## Reference

The ring-oscillator quantizer with XOR edge detection, its first-order shaping and the inherent data-weighted
averaging of the DAC follow *Low Power Current Mode Delta-Sigma ADC using a Ring Oscillator based Quantizer*
(master's thesis, Royal Institute of Technology, 2012), Chapter 2 and Section 3.4.
