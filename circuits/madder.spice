* madder

.subckt madder vdd vss inp inn clk rst_n iref iu0 iu1 iu2 iu3 tr0 tr1 tr2 tr3 tr4 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12

* bias and references
Xbias vdd vss iref iu0 iu1 iu2 iu3 vcmi vcmo vbp vbpc vbn vbnc vbu vbuc vbt bias

* loop filter
Xint vdd vss inp inn vop von vcmo vbp vbpc vbn vbnc rst_n integrator

* quantizer
Xgm vdd vss vop von ictl vbn gm
Xring vdd vss ictl rst_n p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 ring
Xread vdd vss clk rst_n p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 readout

* feedback and trim
Xdac vdd vss inp inn vbu vbuc vsink d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dac
Xtrim vdd vss inp inn vbt tr0 tr1 tr2 tr3 tr4 trim
Xicm vdd vss inp inn vcmi vbp vbpc vsink icm

.ends madder
