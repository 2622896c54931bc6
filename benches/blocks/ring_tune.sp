* ring_tune: ring frequency against ictl

* supplies
Vdd vdd 0 {vdd}
Vring vddr 0 {vdd}
Vmirror vddm 0 {vdd}
Vss vss 0 0

* ictl from a PMOS mirror like the one in gm
Iref nref vss dc 1u
XMR nref nref vddm vddm sg13_lv_pmos w=16u l=2u ng=2
XMO nout nref vddm vddm sg13_lv_pmos w=16u l=2u ng=2
Vsense nout ictl 0

* ring under test
Xdut vddr vss ictl rst_n p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 ring

* sample clock and reset through standard-cell buffers
Vclk clksrc 0 pulse(0 {vdd} 100n 1n 1n 243.14n 488.28n)
Rclk clksrc clkin 1k
Xcb clk clkin vdd vss sg13g2_buf_4
Vrst rstsrc 0 pwl(0 0 200n 0 201n {vdd})
Rrst rstsrc rstin 1k
Xrb rst_n rstin vdd vss sg13g2_buf_2

* readout loads, one D pin per phase
Xf0 q0 qn0 clk p0 rst_n vdd vss sg13g2_dfrbp_1
Xf1 q1 qn1 clk p1 rst_n vdd vss sg13g2_dfrbp_1
Xf2 q2 qn2 clk p2 rst_n vdd vss sg13g2_dfrbp_1
Xf3 q3 qn3 clk p3 rst_n vdd vss sg13g2_dfrbp_1
Xf4 q4 qn4 clk p4 rst_n vdd vss sg13g2_dfrbp_1
Xf5 q5 qn5 clk p5 rst_n vdd vss sg13g2_dfrbp_1
Xf6 q6 qn6 clk p6 rst_n vdd vss sg13g2_dfrbp_1
Xf7 q7 qn7 clk p7 rst_n vdd vss sg13g2_dfrbp_1
Xf8 q8 qn8 clk p8 rst_n vdd vss sg13g2_dfrbp_1
Xf9 q9 qn9 clk p9 rst_n vdd vss sg13g2_dfrbp_1
Xf10 q10 qn10 clk p10 rst_n vdd vss sg13g2_dfrbp_1
Xf11 q11 qn11 clk p11 rst_n vdd vss sg13g2_dfrbp_1
Xf12 q12 qn12 clk p12 rst_n vdd vss sg13g2_dfrbp_1

* edge counters on p0, as in the overload detector
Xe0 e0 en0 p0 en0 rst_n vdd vss sg13g2_dfrbp_1
Xe1 e1 en1 p0 en1 rst_n vdd vss sg13g2_dfrbp_1

.control
let phases = 13

* step ictl from half to twice the balanced current
foreach level 500n 1u 2u
  alter Iref dc = $level
  * size the window for 300 kHz/uA, below the slowest crossing, so that the third rise of p0 is always in it
  let tstop = 0.3u + 3.6/(300e3*$level/1u)
  echo "running ictl = $level for $&tstop s"
  tran 2n $&tstop 0 10n
  meas tran tstart when v(p0)=0.6 rise=2
  meas tran tend when v(p0)=0.6 rise=3
  meas tran ictl avg i(vsense) from=tstart to=tend
  meas tran iring avg i(vring) from=tstart to=tend
  let freq = 1/(tend - tstart)
  let ictl_ua = ictl*1e6
  let iring_ua = -iring*1e6
  let kro = freq/ictl
  echo "f_$level = $&freq"
  echo "ictl_ua_$level = $&ictl_ua"
  echo "kro_$level = $&kro"
  echo "iring_ua_$level = $&iring_ua"

  * count the phases that swing rail to rail
  let toggling = 0
  let k = 0
  while k < phases
    meas tran vhigh max v(p$&k) from=tstart to=tend
    meas tran vlow min v(p$&k) from=tstart to=tend
    if (vhigh - vlow) > 0.9*vdd
      let toggling = toggling + 1
    end
    let k = k + 1
  end
  echo "phases_$level = $&toggling"
  destroy all
end
.endc

.end
