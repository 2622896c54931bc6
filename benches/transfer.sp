madder transfer: mean code, toggles and supply current at a DC input level
.include ../circuits/integrator.spice
.include ../circuits/madder.spice

* conditions
.param level=0 offset=0 settle=10 samples=8 tr0=0 tr1=0 tr2=0 tr3=0 tr4=0 iu0=0 iu1=0 iu2=0 iu3=0
* The run ends 0.3 of a period after the window's last launch edge, where the correction reads vop - von.
.param tclk=488.28125n release=1u tstop='release+(settle+samples+0.75)*tclk'
* an overdrive holds the input past level until step_at, for the overload runs
.param overdrive=0 step_at='release+(settle-12)*tclk'
* maximum step and relative tolerance, checked by the step check; reltol=0 keeps the configuration's
.param tmax=8n reltol=0
.csparam reltol={reltol}

* time-point budget
* CI runs the supply-current case (zero input at 1.2 V) to completion and stops every other run after about a
* CPU-minute, because a finished run costs 30 to 60 CPU-minutes. make verify sets a budget no run reaches.
.param points={abs(level) < 1e-9 ? (abs(vdd - 1.2) < 1e-9 ? 999999 : 300) : 300}
.csparam points={points}

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Rref vdd iref 1g

* clock and reset through source impedances
Vclk clksrc 0 pulse(0 {vdd} {tclk/2} 200p 200p {tclk/2-200p} {tclk})
Rclk clksrc clk 200
Vrst rstsrc 0 pwl(0 0 {release} 0 {release+200p} {vdd})
Rrst rstsrc rst_n 1k

* unit-current code from iu0..iu3, trim code from tr0..tr4
Viu0 ius0 0 {iu0*vdd}
Riu0 ius0 iu0 1k
Viu1 ius1 0 {iu1*vdd}
Riu1 ius1 iu1 1k
Viu2 ius2 0 {iu2*vdd}
Riu2 ius2 iu2 1k
Viu3 ius3 0 {iu3*vdd}
Riu3 ius3 iu3 1k
Vtr0 trs0 0 {tr0*vdd}
Rtr0 trs0 tr0 1k
Vtr1 trs1 0 {tr1*vdd}
Rtr1 trs1 tr1 1k
Vtr2 trs2 0 {tr2*vdd}
Rtr2 trs2 tr2 1k
Vtr3 trs3 0 {tr3*vdd}
Rtr3 trs3 tr3 1k
Vtr4 trs4 0 {tr4*vdd}
Rtr4 trs4 tr4 1k

* mixer: half the differential current into inp and out of inn, 100 kOhm and 2 pF per side
* offset is a known differential current that the trim bench adds
Iin inn inp pwl(0 {(level+overdrive)*1.625u+offset/2} {step_at} {(level+overdrive)*1.625u+offset/2} {step_at+1n} {level*1.625u+offset/2})
Rmixp inp mix 100k
Rmixn inn mix 100k
Cmixp inp 0 2p
Cmixn inn 0 2p

* modulator, its marks loaded as by the next stage
Xdut vdd 0 inp inn clk rst_n iref iu0 iu1 iu2 iu3 tr0 tr1 tr2 tr3 tr4 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 madder

Cd0 d0 0 5f
Cdn0 dn0 0 5f
Cd1 d1 0 5f
Cdn1 dn1 0 5f
Cd2 d2 0 5f
Cdn2 dn2 0 5f
Cd3 d3 0 5f
Cdn3 dn3 0 5f
Cd4 d4 0 5f
Cdn4 dn4 0 5f
Cd5 d5 0 5f
Cdn5 dn5 0 5f
Cd6 d6 0 5f
Cdn6 dn6 0 5f
Cd7 d7 0 5f
Cdn7 dn7 0 5f
Cd8 d8 0 5f
Cdn8 dn8 0 5f
Cd9 d9 0 5f
Cdn9 dn9 0 5f
Cd10 d10 0 5f
Cdn10 dn10 0 5f
Cd11 d11 0 5f
Cdn11 dn11 0 5f
Cd12 d12 0 5f
Cdn12 dn12 0 5f

* integrating capacitor replica, charged with 100 fC, read for the charge correction
XCref cref 0 cap_cmim w=82u l=82u
Icref 0 cref pwl(0 0 1n 1u 100n 1u 101n 0)

* unit-cell replica on the DAC's own bias, its current read for the charge correction
* The drain is held at the virtual grounds' 0.35 V and the switch is on.
XMura urs xdut.vbu vdd vdd sg13_lv_pmos w=1u l=8u
XMurb urs xdut.vbu vdd vdd sg13_lv_pmos w=1u l=8u
XMurc urk xdut.vbuc urs vdd sg13_lv_pmos w=1u l=0.5u
XMurs urd 0 urk vdd sg13_lv_pmos w=0.3u l=0.13u
Vur urd 0 0.35

* marks, phases, integrator outputs, override and supply current for the post script
.tran 0.5n {tstop} 0 {tmax}

* ring levels of its reset state, which its preset switches also hold
.ic v(xdut.xring.s0)=0 v(xdut.xring.s1)={vdd} v(xdut.xring.s2)=0 v(xdut.xring.s3)={vdd} v(xdut.xring.s4)=0 v(xdut.xring.s5)={vdd} v(xdut.xring.s6)=0 v(xdut.xring.s7)={vdd} v(xdut.xring.s8)=0 v(xdut.xring.s9)={vdd} v(xdut.xring.s10)=0 v(xdut.xring.s11)={vdd} v(xdut.xring.s12)=0
.save v(clk) v(rst_n) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7) v(xdut.p8) v(xdut.p9) v(xdut.p10) v(xdut.p11) v(xdut.p12) v(xdut.vop) v(xdut.von) v(xdut.xread.override) i(vdd) v(cref) i(vur)
.meas tran input_level param='level'
.meas tran settle_samples param='settle'
.meas tran measured_samples param='samples'
.meas tran iu_code param='iu0+2*iu1+4*iu2-8*iu3'
.meas tran planned_stop param='tstop'
.meas tran point_budget param='points'
.meas tran reltol_set param='reltol'
.meas tran step_limit param='tmax'
.control
if $&reltol > 0
  option reltol=$&reltol
end
stop after $&points
run
set filetype=binary
write transfer.raw v(clk) v(rst_n) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7) v(xdut.p8) v(xdut.p9) v(xdut.p10) v(xdut.p11) v(xdut.p12) v(xdut.vop) v(xdut.von) v(xdut.xread.override) i(vdd) v(cref) i(vur)
quit
.endc
.end
