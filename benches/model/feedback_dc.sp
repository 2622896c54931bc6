* feedback_dc: DAC unit currents, unit-current codes, trim weights and untrimmed offset at DC

* The model bench appends the control block that steps the marks and pins with alter.

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Rref vdd iref 1g

* unit-current and trim pins
Viu0 iu0 0 0
Viu1 iu1 0 0
Viu2 iu2 0 0
Viu3 iu3 0 0
Vtr0 tr0 0 0
Vtr1 tr1 0 0
Vtr2 tr2 0 0
Vtr3 tr3 0 0
Vtr4 tr4 0 0

* marks and their complements
Vd0 d0 0 0
Vdn0 dn0 0 {vdd}
Vd1 d1 0 0
Vdn1 dn1 0 {vdd}
Vd2 d2 0 0
Vdn2 dn2 0 {vdd}
Vd3 d3 0 0
Vdn3 dn3 0 {vdd}
Vd4 d4 0 0
Vdn4 dn4 0 {vdd}
Vd5 d5 0 0
Vdn5 dn5 0 {vdd}
Vd6 d6 0 0
Vdn6 dn6 0 {vdd}
Vd7 d7 0 0
Vdn7 dn7 0 {vdd}
Vd8 d8 0 0
Vdn8 dn8 0 {vdd}
Vd9 d9 0 0
Vdn9 dn9 0 {vdd}
Vd10 d10 0 0
Vdn10 dn10 0 {vdd}
Vd11 d11 0 0
Vdn11 dn11 0 {vdd}
Vd12 d12 0 0
Vdn12 dn12 0 {vdd}

* bias, feedback, trim and the input common-mode servo
Xbias vdd 0 iref iu0 iu1 iu2 iu3 vcmi vcmo vbp vbpc vbn vbnc vbu vbuc vbt bias
Xdac vdd 0 inp inn vbu vbuc vsink d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dac
Xtrim vdd 0 inp inn vbt tr0 tr1 tr2 tr3 tr4 trim
Xicm vdd 0 inp inn vcmi vbp vbpc vsink icm

* inputs held where the integrator holds them, with their currents sensed
Einp heldp 0 vcmi 0 1
Vinp inp heldp 0
Einn heldn 0 vcmi 0 1
Vinn inn heldn 0

* integrating capacitor, read by a small-signal current
Vcap capin 0 dc 0 ac 1
XCint capin 0 cap_cmim w=82u l=82u
.end
