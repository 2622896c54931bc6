* cm_startup: both common-mode loops from power-up, with the integrator held in reset

* conditions
.param ramp=1u tstop=14u

* supply and reference ramp together
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Iref vdd iref pwl(0 0 {ramp} 1u)
Rref vdd iref 1g

* reset held low through its source resistance
Rrst rst_n 0 1k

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

* marks as the readout holds them in reset, every cell into inn
Rdh vdd dhi 1k
Rdl dlo 0 1k

* The ring and the readout are left out, because the common modes do not depend on them while the
* integrator is held in reset. A diode stands in for the ring's control input.
.include circuits/integrator.spice
Xbias vdd 0 iref iu0 iu1 iu2 iu3 vcmi vcmo vbp vbpc vbn vbnc vbu vbuc vbt bias
Xint vdd 0 inp inn vop von vcmo vbp vbpc vbn vbnc rst_n integrator
Xgm vdd 0 vop von ictl vbn gm
XMload ictl ictl 0 0 sg13_lv_nmos w=4u l=2u ng=2
Xdac vdd 0 inp inn vbu vbuc vsink dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dac
Xtrim vdd 0 inp inn vbt tr0 tr1 tr2 tr3 tr4 trim
Xicm vdd 0 inp inn vcmi vbp vbpc vsink icm

* errors of both common modes at 5 and 10 us, and their largest excursions
.tran 2n {tstop} 0 8n
.meas tran incm_err_5_mv find par('1e3*((v(inp)+v(inn))/2-v(vcmi))') at=5u
.meas tran incm_err_10_mv find par('1e3*((v(inp)+v(inn))/2-v(vcmi))') at=10u
.meas tran outcm_err_5_mv find par('1e3*((v(vop)+v(von))/2-v(vcmo))') at=5u
.meas tran outcm_err_10_mv find par('1e3*((v(vop)+v(von))/2-v(vcmo))') at=10u
.meas tran incm_peak_mv max par('1e3*((v(inp)+v(inn))/2-v(vcmi))') from=1u to={tstop}
.meas tran outcm_peak_mv max par('1e3*((v(vop)+v(von))/2-v(vcmo))') from=1u to={tstop}
.end
