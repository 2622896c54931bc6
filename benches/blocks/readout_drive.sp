readout drive: make-before-break of one DAC cell's switch gates

* conditions
.param tclk=488.28125n

* supply, clock and reset through source impedances
Vdd vdd 0 {vdd}
Vclk clksrc 0 pulse(0 {vdd} {tclk/2} 200p 200p {tclk/2-200p} {tclk})
Rclk clksrc clk 200
Vrst rstsrc 0 pwl(0 0 0.3u 0 0.3002u {vdd})
Rrst rstsrc rst_n 1k

* phases held, p3 rises once so that mark 3 rises and falls on the next two clock edges
Vlow plow 0 0
Vp3 ps3 0 pwl(0 0 0.9u 0 0.901u {vdd})
Rp3 ps3 p3 2k
Rp0 plow p0 2k
Rp1 plow p1 2k
Rp2 plow p2 2k
Rp4 plow p4 2k
Rp5 plow p5 2k
Rp6 plow p6 2k
Rp7 plow p7 2k
Rp8 plow p8 2k
Rp9 plow p9 2k
Rp10 plow p10 2k
Rp11 plow p11 2k
Rp12 plow p12 2k

* readout and the DAC switch load
Xread vdd 0 clk rst_n p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 readout
Cd0 d0 0 4f
Cdn0 dn0 0 4f
Cd1 d1 0 4f
Cdn1 dn1 0 4f
Cd2 d2 0 4f
Cdn2 dn2 0 4f
Cd3 d3 0 4f
Cdn3 dn3 0 4f
Cd4 d4 0 4f
Cdn4 dn4 0 4f
Cd5 d5 0 4f
Cdn5 dn5 0 4f
Cd6 d6 0 4f
Cdn6 dn6 0 4f
Cd7 d7 0 4f
Cdn7 dn7 0 4f
Cd8 d8 0 4f
Cdn8 dn8 0 4f
Cd9 d9 0 4f
Cdn9 dn9 0 4f
Cd10 d10 0 4f
Cdn10 dn10 0 4f
Cd11 d11 0 4f
Cdn11 dn11 0 4f
Cd12 d12 0 4f
Cdn12 dn12 0 4f

.tran 1n 2u 0 4n

* the gate that falls turns its PMOS switch on, so it must cross first: positive is make-before-break
* the override falls at the first clock edge after reset, mark 3 rises at the third and falls at the fourth
.meas tran t_dn_fall when v(dn3)='vdd/2' fall=1
.meas tran t_d_rise when v(d3)='vdd/2' rise=1
.meas tran t_d_fall when v(d3)='vdd/2' fall=2
.meas tran t_dn_rise when v(dn3)='vdd/2' rise=2
.meas tran overlap_rise_ps param='(t_d_rise - t_dn_fall)*1e12'
.meas tran overlap_fall_ps param='(t_dn_rise - t_d_fall)*1e12'
.end
