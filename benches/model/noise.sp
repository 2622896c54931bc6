* noise: input-referred noise of the integrator and its feedback path in the signal band

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Rref vdd iref 1g
Xbias vdd 0 iref 0 0 0 0 vcmi vcmo vbp vbpc vbn vbnc vbu vbuc vbt bias

* code 6.5: cells 0 to 5 into inn, 7 to 12 into inp, cell 6 split between both
* Every cell adds its noise to the differential input whichever side it steers to.
Vhigh dhi 0 {vdd}
Vlow dlo 0 0
Xdac vdd 0 inp inn vbu vbuc vsink dhi dhi dhi dhi dhi dhi dhi dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dhi dhi dhi dhi dhi dhi dhi dac
Xtrim vdd 0 inp inn vbt dlo dlo dlo dlo dlo trim
Xicm vdd 0 inp inn vcmi vbp vbpc vsink icm

* integrator loaded by the transconductor, whose output sees a ring-like diode
Xint vdd 0 inp inn vop von vcmo vbp vbpc vbn vbnc vdd integrator
Xgm vdd 0 vop von ictl vbn gm
XMload ictl ictl 0 0 sg13_lv_nmos w=4u l=2u ng=2

* bench mixer, and the input source that noise is referred to
Iin inn inp dc 0 ac 1
Rmixp inp mix 100k
Rmixn inn mix 100k
Cmixp inp 0 2p
Cmixn inn 0 2p

* DC hold of the integrator
* A noiseless 10 MOhm leak across each Cint stands in for the modulator's own loop at DC. Its pole
* near 1.6 kHz shapes signal and noise alike, so the input-referred noise is unchanged.
Rholdp von inp 10meg noisy=0
Rholdn vop inn 10meg noisy=0

* poly resistors on their own, to show that they make thermal noise
Irppd 0 nrppd dc 0 ac 1
XRrppd nrppd 0 0 rppd w=0.5u l=37.3u b=7
Irhigh 0 nrhigh dc 0 ac 1
XRrhigh nrhigh 0 0 rhigh w=0.5u l=100u

.control
op
noise v(vop,von) iin dec 20 10 50k
print inoise_total onoise_total

* A resistor's output and input-referred densities multiply to 4kT whatever its value.
noise v(nrppd) irppd lin 2 10k 20k
let rppd_kt4 = noise3.onoise_spectrum[0]*noise3.inoise_spectrum[0]
print rppd_kt4
noise v(nrhigh) irhigh lin 2 10k 20k
let rhigh_kt4 = noise5.onoise_spectrum[0]*noise5.inoise_spectrum[0]
print rhigh_kt4
quit
.endc
.end
