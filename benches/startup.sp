madder start-up: supply and reference ramp, reset release, settling at zero input
.include ../circuits/integrator.spice
.include ../circuits/madder.spice

* conditions
.param tclk=488.28125n ramp=1u release=1u tstop=14u
* maximum step, checked by halving
.param tmax=8n
* time-point budget
* A finished run costs about 50 CPU-minutes, so CI stops it after about one, and make verify sets a budget that no
* run reaches.
.param points=300
.csparam points={points}

* supply and reference ramp together
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Iref vdd iref pwl(0 0 {ramp} 1u)
Rref vdd iref 1g

* clock from reset release, reset through a source impedance
Vclk clksrc 0 pulse(0 {vdd} {release+tclk/2} 200p 200p {tclk/2-200p} {tclk})
Rclk clksrc clk 200
Vrst rstsrc 0 pwl(0 0 {release} 0 {release+200p} {vdd})
Rrst rstsrc rst_n 1k

* unit-current and trim pins low
Riu0 iu0 0 1k
Riu1 iu1 0 1k
Riu2 iu2 0 1k
Riu3 iu3 0 1k
Rtr0 tr0 0 1k
Rtr1 tr1 0 1k
Rtr2 tr2 0 1k
Rtr3 tr3 0 1k
Rtr4 tr4 0 1k

* mixer with no input current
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

* marks, override, phases and common modes for the post script
.tran 0.5n {tstop} 0 {tmax}

.meas tran planned_stop param='tstop'
.meas tran point_budget param='points'
.save v(clk) v(rst_n) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(inp) v(inn) v(xdut.vop) v(xdut.von) v(xdut.vcmi) v(xdut.vcmo) v(xdut.xread.override) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7) v(xdut.p8) v(xdut.p9) v(xdut.p10) v(xdut.p11) v(xdut.p12)
.control
stop after $&points
run
set filetype=binary
write startup.raw v(clk) v(rst_n) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(inp) v(inn) v(xdut.vop) v(xdut.von) v(xdut.vcmi) v(xdut.vcmo) v(xdut.xread.override) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7) v(xdut.p8) v(xdut.p9) v(xdut.p10) v(xdut.p11) v(xdut.p12)
quit
.endc
.end
