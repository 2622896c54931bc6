* gm_ring: ring frequency against gm's differential input

.param vdiff=0 bias_block=0

* supplies
Vdd vdd 0 {vdd}
Vgm vddg 0 {vdd}
Vring vddr 0 {vdd}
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

* gm into the ring
Xgm vddg vss vop von nout vbn gm
Vsense nout ictl 0
Xring vddr vss ictl rst_n p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 ring

* flip-flop D inputs as gate loads, the real cells are in ring_tune
XLn0 vss p0 vss vss sg13_lv_nmos w=0.42u l=0.13u
XLp0 vdd p0 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XLn1 vss p1 vss vss sg13_lv_nmos w=0.42u l=0.13u
XLp1 vdd p1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XLn2 vss p2 vss vss sg13_lv_nmos w=0.42u l=0.13u
XLp2 vdd p2 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XLn3 vss p3 vss vss sg13_lv_nmos w=0.42u l=0.13u
XLp3 vdd p3 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XLn4 vss p4 vss vss sg13_lv_nmos w=0.42u l=0.13u
XLp4 vdd p4 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XLn5 vss p5 vss vss sg13_lv_nmos w=0.42u l=0.13u
XLp5 vdd p5 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XLn6 vss p6 vss vss sg13_lv_nmos w=0.42u l=0.13u
XLp6 vdd p6 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XLn7 vss p7 vss vss sg13_lv_nmos w=0.42u l=0.13u
XLp7 vdd p7 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XLn8 vss p8 vss vss sg13_lv_nmos w=0.42u l=0.13u
XLp8 vdd p8 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XLn9 vss p9 vss vss sg13_lv_nmos w=0.42u l=0.13u
XLp9 vdd p9 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XLn10 vss p10 vss vss sg13_lv_nmos w=0.42u l=0.13u
XLp10 vdd p10 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XLn11 vss p11 vss vss sg13_lv_nmos w=0.42u l=0.13u
XLp11 vdd p11 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XLn12 vss p12 vss vss sg13_lv_nmos w=0.42u l=0.13u
XLp12 vdd p12 vdd vdd sg13_lv_pmos w=0.42u l=0.13u

* two edge-counter clock inputs on p0
XLc0 vss p0 vss vss sg13_lv_nmos w=0.74u l=0.13u
XLc1 vdd p0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XLc2 vss p0 vss vss sg13_lv_nmos w=0.74u l=0.13u
XLc3 vdd p0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u

* release the ring from its preset state
Vrst rstsrc 0 pwl(0 0 20n 0 20.2n {vdd})
Rrst rstsrc rst_n 1k

.control
* step the input across the integrator's range, then steer it fully for the largest ictl
foreach point m200m m100m m25m zero p25m p100m p200m max
  let vd = 0
  strcmp test $point m200m
  if $test = 0
    let vd = -0.2
  end
  strcmp test $point m100m
  if $test = 0
    let vd = -0.1
  end
  strcmp test $point m25m
  if $test = 0
    let vd = -0.025
  end
  strcmp test $point p25m
  if $test = 0
    let vd = 0.025
  end
  strcmp test $point p100m
  if $test = 0
    let vd = 0.1
  end
  strcmp test $point p200m
  if $test = 0
    let vd = 0.2
  end
  strcmp test $point max
  if $test = 0
    let vd = 0.6
  end
  alterparam vdiff = $&vd

  * size the run for about three periods at the expected frequency
  let share = 1 + vd/0.25
  if share < 0.15
    let share = 0.15
  end
  if share > 2
    let share = 2
  end
  let tstop = 0.3u + 3.6/(500e3*share)
  echo "running vdiff = $&vd for $&tstop s"
  reset
  tran 2n $&tstop 0 10n
  meas tran tstart when v(p0)=0.6 rise=2
  meas tran tend when v(p0)=0.6 rise=3
  meas tran ictl avg i(vsense) from=tstart to=tend
  let freq = 1/(tend - tstart)
  let ictl_ua = ictl*1e6
  set f_$point = $&freq
  echo "f_$point = $&freq"
  echo "ictl_ua_$point = $&ictl_ua"
  strcmp test $point zero
  if $test = 0
    meas tran igm avg i(vgm) from=tstart to=tend
    meas tran iring avg i(vring) from=tstart to=tend
    let igm_ua = -igm*1e6
    let iring_ua = -iring*1e6
    echo "igm_ua = $&igm_ua"
    echo "iring_ua = $&iring_ua"
  end
  destroy all
end

* loop coefficient from the slope at balance, 24.4 mV per code and Ts = 1/2.048 MHz
let gm_kro = ($f_p25m - $f_m25m)/50m
let lambda = 26*gm_kro*24.4m/2.048e6
let f_balanced = $f_zero
echo "f_balanced = $&f_balanced"
echo "gm_kro = $&gm_kro"
echo "lambda = $&lambda"
.endc

.end
