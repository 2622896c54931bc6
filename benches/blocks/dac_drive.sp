dac drive: charge per switching event of one DAC cell through the readout drive

* conditions
.param tclk=488.28125n tfirst=50n
.csparam tclk={tclk}
.csparam tfirst={tfirst}

* supply, clock and reset through source impedances
Vdd vdd 0 {vdd}
Vclk clksrc 0 pulse(0 {vdd} {tfirst} 200p 200p {tclk/2-200p} {tclk})
Rclk clksrc clk 200
Vrst rstsrc 0 pwl(0 0 20n 0 20.2n {vdd})
Rrst rstsrc rst_n 1k

* reference with its output resistance
Iref vdd iref 1u
XRref iref 0 0 rhigh w=0.5u l=1000u b=33 $ about 100 MOhm
Xbias vdd 0 iref 0 0 0 0 vcmi vcmo vbp vbpc vbn vbnc vbu vbuc vbt bias

* sink gate from a replica half sink, as the icm servo makes it
Isink vdd vsink 0.8125u
XMsink vsink vsink 0 0 sg13_lv_nmos w=4u l=30u $ replica of one sink half

* integrator inputs held at 0.35 V
Vinp inp 0 0.35
Vinn inn 0 0.35

* phases held, p3 rises once so that mark 3 rises on the second clock edge and falls on the third
Vlow plow 0 0
Vp3 ps3 0 pwl(0 0 300n 0 301n {vdd})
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

* readout driving the DAC switches
Xread vdd 0 clk rst_n p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 readout
Xdac vdd 0 inp inn vbu vbuc vsink d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dac

.options noinit
.control
* The override falls at the first clock edge and sends every cell to inp; mark 3 then moves cell 3
* to inn at the second edge and back at the third.
* Cap the step at 50 ps, not 5 ps: a 5 ps cap over the whole microsecond costs over an hour a corner,
* and the truncation error already cuts the steps finer on the edges (25 ps moved each q by under 8% at tt).
tran 1p 1.05u 0 50p
let idiff = i(Vinp) - i(Vinn)

* rising mark, window 3 ns before to 20 ns after the clock edge
let t0 = tclk + tfirst - 3n
let t0b = t0 + 2n
let t1 = t0 + 23n
let t1a = t1 - 2n
meas tran ia avg idiff from=$&t0 to=$&t0b
meas tran ib avg idiff from=$&t1a to=$&t1
let half = (ia + ib)/2
meas tran tmid when idiff=$&half fall=last from=$&t0 to=$&t1
meas tran qsum integ idiff from=$&t0 to=$&t1
let qr = (qsum - ia*(tmid - t0) - ib*(t1 - tmid))*1e15
let iur = (ia - ib)*1e9/2

* falling mark, same window at the next edge
let t2 = t0 + tclk
let t2b = t2 + 2n
let t3 = t2 + 23n
let t3a = t3 - 2n
meas tran ic avg idiff from=$&t2 to=$&t2b
meas tran id avg idiff from=$&t3a to=$&t3
let half = (ic + id)/2
meas tran tmid2 when idiff=$&half rise=last from=$&t2 to=$&t3
meas tran qsum2 integ idiff from=$&t2 to=$&t3
let qf = (qsum2 - ic*(tmid2 - t2) - id*(t3 - tmid2))*1e15
let iuf = (id - ic)*1e9/2

let qev = (abs(qr) + abs(qf))/2
let qnet = (qr + qf)/2
let iu = (iur + iuf)/2
echo q_rise_fc = $&qr
echo q_fall_fc = $&qf
echo q_event_fc = $&qev
echo q_net_fc = $&qnet
echo iunit_na = $&iu
.endc
.end
