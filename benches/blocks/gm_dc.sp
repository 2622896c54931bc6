* gm_dc: gm output current against differential input

.param vdiff=0 bias_block=0

* supplies
Vdd vdd 0 {vdd}
Vgm vddg 0 {vdd}
Vss vss 0 0

* vbn from the bias block or from a bench diode
.param use_bias = {bias_block}
.if (use_bias == 1)
Iref vdd iref dc 1u
Xbias vdd vss iref vss vss vss vss vcmi vcmo vbp vbpc vbn vbnc vbu vbuc vbt bias
.else
Iref vdd vbn dc 1u
XMbn vbn vbn vss vss sg13_lv_nmos w=2u l=2u
.endif

* differential drive about 0.60 V through the integrator's output impedance
Vp vpsrc 0 dc {0.6 + vdiff/2}
Vn vnsrc 0 dc {0.6 - vdiff/2}
Rp vpsrc vop 10k
Rn vnsrc von 10k

* gm into a copy of the ring's ictl diode
Xdut vddg vss vop von nout vbn gm
Vsense nout ictl 0
XMload ictl ictl vss vss sg13_lv_nmos w=4u l=2u ng=2

.control
* sweep the differential input over the integrator's range
* keep results in variables, because every op opens a new plot
op
let value = i(vsense)
set ictl0 = $&value
let value = -i(vgm)
set igm0 = $&value
foreach level 100m 200m 300m
  alterparam vdiff = $level
  reset
  op
  let ictl_ua = i(vsense)*1e6
  echo "ictl_ua_p$level = $&ictl_ua"
  alterparam vdiff = -$level
  reset
  op
  let ictl_ua = i(vsense)*1e6
  let tail = v(xdut.s1)
  echo "ictl_ua_m$level = $&ictl_ua"
  echo "vtail_m$level = $&tail"
end

* take the slope from +-25 mV
alterparam vdiff = 25m
reset
op
let value = i(vsense)
set ictl_plus = $&value
alterparam vdiff = -25m
reset
op
let value = i(vsense)
set ictl_minus = $&value

* report balance, slope and the current drawn
let ictl0_ua = $ictl0*1e6
let gm_eff = ($ictl_plus - $ictl_minus)/50m
let gm_us = gm_eff*1e6
let tune_v = $ictl0/gm_eff
let igm_ua = $igm0*1e6
echo "ictl_balanced_ua = $&ictl0_ua"
echo "gm_us = $&gm_us"
echo "it_r_v = $&tune_v"
echo "igm_ua = $&igm_ua"
.endc

.end
