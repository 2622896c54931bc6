* ring_curve: ictl and ring frequency against the integrator output

* The model bench appends the source vdiff and the analysis, a DC sweep or a transient in steps.

* supplies and bias
Vdd vdd 0 {vdd}
Vgm vddg 0 {vdd}
Vring vddr 0 {vdd}
Iref vdd iref 1u
Rref vdd iref 1g
Xbias vdd 0 iref 0 0 0 0 vcmi vcmo vbp vbpc vbn vbnc vbu vbuc vbt bias

* differential drive about 0.60 V through the integrator's output impedance
Ep vpsrc 0 vol='0.6 + 0.5*v(vdiff)'
En vnsrc 0 vol='0.6 - 0.5*v(vdiff)'
Rp vpsrc vop 10k
Rn vnsrc von 10k

* gm into the ring
Xgm vddg 0 vop von nout vbn gm
Vsense nout ictl 0
Xring vddr 0 ictl rst_n p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 ring

* flip-flop D inputs as gate loads
XLn0 0 p0 0 0 sg13_lv_nmos w=0.42u l=0.13u
XLp0 vdd p0 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XLn1 0 p1 0 0 sg13_lv_nmos w=0.42u l=0.13u
XLp1 vdd p1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XLn2 0 p2 0 0 sg13_lv_nmos w=0.42u l=0.13u
XLp2 vdd p2 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XLn3 0 p3 0 0 sg13_lv_nmos w=0.42u l=0.13u
XLp3 vdd p3 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XLn4 0 p4 0 0 sg13_lv_nmos w=0.42u l=0.13u
XLp4 vdd p4 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XLn5 0 p5 0 0 sg13_lv_nmos w=0.42u l=0.13u
XLp5 vdd p5 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XLn6 0 p6 0 0 sg13_lv_nmos w=0.42u l=0.13u
XLp6 vdd p6 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XLn7 0 p7 0 0 sg13_lv_nmos w=0.42u l=0.13u
XLp7 vdd p7 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XLn8 0 p8 0 0 sg13_lv_nmos w=0.42u l=0.13u
XLp8 vdd p8 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XLn9 0 p9 0 0 sg13_lv_nmos w=0.42u l=0.13u
XLp9 vdd p9 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XLn10 0 p10 0 0 sg13_lv_nmos w=0.42u l=0.13u
XLp10 vdd p10 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XLn11 0 p11 0 0 sg13_lv_nmos w=0.42u l=0.13u
XLp11 vdd p11 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XLn12 0 p12 0 0 sg13_lv_nmos w=0.42u l=0.13u
XLp12 vdd p12 vdd vdd sg13_lv_pmos w=0.42u l=0.13u

* two edge-counter clock inputs on p0
XLc0 0 p0 0 0 sg13_lv_nmos w=0.74u l=0.13u
XLc1 vdd p0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XLc2 0 p0 0 0 sg13_lv_nmos w=0.74u l=0.13u
XLc3 vdd p0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u

* release the ring from its preset state
Vrst rstsrc 0 pwl(0 0 20n 0 20.2n {vdd})
Rrst rstsrc rst_n 1k

.end
