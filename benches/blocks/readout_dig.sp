readout block bench: a synthetic ring of 13 phases at frequency fring

* conditions
.param fring=512k tclk=488.28125n td='1/(26*fring)'
* maximum time step: 1 ns is what ngspice takes without one here (the smaller of the print step and a fiftieth
* of the run); a run that stops on a too small time step may be tried again with a smaller one
.param tmax=1n

* supply and control
Vdd vdd 0 {vdd}
Vclk clksrc 0 pulse(0 {vdd} {tclk/2} 200p 200p {tclk/2-200p} {tclk})
Rclk clksrc clk 200
Vrst rstsrc 0 pwl(0 0 1u 0 1.0002u {vdd})
Rrst rstsrc rst_n 1k

* ring phases, edges in ring order one stage delay apart
Vp0 ps0 0 pulse(0 {vdd} {0.3u+0*td} 1n 1n {13*td-1n} {26*td})
Rp0 ps0 p0 2k
Vp1 ps1 0 pulse(0 {vdd} {0.3u+1*td} 1n 1n {13*td-1n} {26*td})
Rp1 ps1 p1 2k
Vp2 ps2 0 pulse(0 {vdd} {0.3u+2*td} 1n 1n {13*td-1n} {26*td})
Rp2 ps2 p2 2k
Vp3 ps3 0 pulse(0 {vdd} {0.3u+3*td} 1n 1n {13*td-1n} {26*td})
Rp3 ps3 p3 2k
Vp4 ps4 0 pulse(0 {vdd} {0.3u+4*td} 1n 1n {13*td-1n} {26*td})
Rp4 ps4 p4 2k
Vp5 ps5 0 pulse(0 {vdd} {0.3u+5*td} 1n 1n {13*td-1n} {26*td})
Rp5 ps5 p5 2k
Vp6 ps6 0 pulse(0 {vdd} {0.3u+6*td} 1n 1n {13*td-1n} {26*td})
Rp6 ps6 p6 2k
Vp7 ps7 0 pulse(0 {vdd} {0.3u+7*td} 1n 1n {13*td-1n} {26*td})
Rp7 ps7 p7 2k
Vp8 ps8 0 pulse(0 {vdd} {0.3u+8*td} 1n 1n {13*td-1n} {26*td})
Rp8 ps8 p8 2k
Vp9 ps9 0 pulse(0 {vdd} {0.3u+9*td} 1n 1n {13*td-1n} {26*td})
Rp9 ps9 p9 2k
Vp10 ps10 0 pulse(0 {vdd} {0.3u+10*td} 1n 1n {13*td-1n} {26*td})
Rp10 ps10 p10 2k
Vp11 ps11 0 pulse(0 {vdd} {0.3u+11*td} 1n 1n {13*td-1n} {26*td})
Rp11 ps11 p11 2k
Vp12 ps12 0 pulse(0 {vdd} {0.3u+12*td} 1n 1n {13*td-1n} {26*td})
Rp12 ps12 p12 2k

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

.tran 1n 40u 0 {tmax}
.meas tran code_mean avg par('(v(d0)+v(d1)+v(d2)+v(d3)+v(d4)+v(d5)+v(d6)+v(d7)+v(d8)+v(d9)+v(d10)+v(d11)+v(d12))/vdd') from=8.8125u to=39.8125u
.meas tran idd_avg avg i(Vdd) from=8.8125u to=39.8125u
.end
