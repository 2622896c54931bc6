* dacunit

VDD vdd 0 {vdd}

* reference with its output resistance
Iref vdd iref 1u
XRref iref 0 0 rhigh w=0.5u l=1000u b=33 $ about 100 MOhm

* unit current pins low, u = 0
Ru0 iu0 0 1k
Ru1 iu1 0 1k
Ru2 iu2 0 1k
Ru3 iu3 0 1k

Xbias vdd 0 iref iu0 iu1 iu2 iu3 vcmi vcmo vbp vbpc vbn vbnc vbu vbuc vbt bias

* cells 1 to 12 into inp, cell 0 follows param side, sinks off
.param side=1
Vhi dhis 0 {vdd}
Rhi dhis dhi 1k
Rlo dlo 0 1k
Vd0 d0s 0 {side*vdd}
Vdn0 dn0s 0 {(1-side)*vdd}
Rd0 d0s d0 1k
Rdn0 dn0s dn0 1k
Vinp inp 0 0.35
Vinn inn 0 0.35

Xdac vdd 0 inp inn vbu vbuc 0 d0 dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dn0 dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dac

.options noinit
.control
* take the unit as the change of i(inn) so that sink leakage cancels
op
let inn1 = i(Vinn)
alterparam side=0
reset
op
let iunit = (op1.inn1 - i(Vinn))*1e9
echo iunit_na = $&iunit
.endc
.end
