madder untrimmed input offset at DC on the whole modulator: the marks forced, the inputs held at vcmi
.include ../circuits/integrator.spice
.include ../circuits/madder.spice

* The modulator is the deck's first instance, as in the transfer deck, so that a mismatch sample draws the same
* devices in the same order in both decks, and a trim run can take this deck's offset as its own sample's.
* The marks are forced at the modulator's d and dn pins, over the readout's own drivers, which only a DC
* measurement may do; the trim bench appends the control block that steps them through the 13 rotations.

* conditions
.param m0=0 m1=0 m2=0 m3=0 m4=0 m5=0 m6=0 m7=0 m8=0 m9=0 m10=0 m11=0 m12=0

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Rref vdd iref 1g

* modulator, clock low and reset released, unit-current and trim pins low
Xdut vdd 0 inp inn clk rst_n iref iu0 iu1 iu2 iu3 tr0 tr1 tr2 tr3 tr4 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 madder
Rclk clk 0 200
Vrst rstsrc 0 {vdd}
Rrst rstsrc rst_n 1k
Riu0 iu0 0 1k
Riu1 iu1 0 1k
Riu2 iu2 0 1k
Riu3 iu3 0 1k
Rtr0 tr0 0 1k
Rtr1 tr1 0 1k
Rtr2 tr2 0 1k
Rtr3 tr3 0 1k
Rtr4 tr4 0 1k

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

* The ring's stage outputs are held at the transfer deck's start levels through each operating point, which the
* trim bench reads at time 0 of a 1 ns transient. With the ring free, ngspice finds the operating point only by its
* transient fallback, at up to 90 CPU-minutes a point. The ring has no DC path to the inputs: held in the opposite
* levels, the differential input current moved by 0.03 pA at tt.
.ic v(xdut.xring.s0)=0 v(xdut.xring.s1)={vdd} v(xdut.xring.s2)=0 v(xdut.xring.s3)={vdd} v(xdut.xring.s4)=0 v(xdut.xring.s5)={vdd} v(xdut.xring.s6)=0 v(xdut.xring.s7)={vdd} v(xdut.xring.s8)=0 v(xdut.xring.s9)={vdd} v(xdut.xring.s10)=0 v(xdut.xring.s11)={vdd} v(xdut.xring.s12)=0

* inputs held where the integrator holds them, with their currents sensed
Einp heldp 0 xdut.vcmi 0 1
Vinp inp heldp 0
Einn heldn 0 xdut.vcmi 0 1
Vinn inn heldn 0
.end
