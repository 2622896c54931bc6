madder input offset at DC: the feedback path with its inputs held at the common-mode reference

* conditions
.param m0=0 m1=0 m2=0 m3=0 m4=0 m5=0 m6=0 m7=0 m8=0 m9=0 m10=0 m11=0 m12=0
.param tr0=0 tr1=0 tr2=0 tr3=0 tr4=0

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Rref vdd iref 1g

* unit-current pins low, trim code from tr0..tr4
Riu0 iu0 0 1k
Riu1 iu1 0 1k
Riu2 iu2 0 1k
Riu3 iu3 0 1k
Vtr0 tr0 0 {tr0*vdd}
Vtr1 tr1 0 {tr1*vdd}
Vtr2 tr2 0 {tr2*vdd}
Vtr3 tr3 0 {tr3*vdd}
Vtr4 tr4 0 {tr4*vdd}

* marks m0..m12 and their complements

Vd0 d0 0 {m0*vdd}
Vdn0 dn0 0 {(1-m0)*vdd}
Vd1 d1 0 {m1*vdd}
Vdn1 dn1 0 {(1-m1)*vdd}
Vd2 d2 0 {m2*vdd}
Vdn2 dn2 0 {(1-m2)*vdd}
Vd3 d3 0 {m3*vdd}
Vdn3 dn3 0 {(1-m3)*vdd}
Vd4 d4 0 {m4*vdd}
Vdn4 dn4 0 {(1-m4)*vdd}
Vd5 d5 0 {m5*vdd}
Vdn5 dn5 0 {(1-m5)*vdd}
Vd6 d6 0 {m6*vdd}
Vdn6 dn6 0 {(1-m6)*vdd}
Vd7 d7 0 {m7*vdd}
Vdn7 dn7 0 {(1-m7)*vdd}
Vd8 d8 0 {m8*vdd}
Vdn8 dn8 0 {(1-m8)*vdd}
Vd9 d9 0 {m9*vdd}
Vdn9 dn9 0 {(1-m9)*vdd}
Vd10 d10 0 {m10*vdd}
Vdn10 dn10 0 {(1-m10)*vdd}
Vd11 d11 0 {m11*vdd}
Vdn11 dn11 0 {(1-m11)*vdd}
Vd12 d12 0 {m12*vdd}
Vdn12 dn12 0 {(1-m12)*vdd}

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
.op
.end
