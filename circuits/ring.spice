* ring
.subckt ring vdd vss ictl rst_n p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12

* starving bias
XMD ictl ictl vss vss sg13_lv_nmos w=4u l=2u ng=2 $ two starving units, so each stage gets half of ictl
XMB pbias ictl vss vss sg13_lv_nmos w=2u l=2u $ one starving unit feeds the PMOS diode
XMP pbias pbias vdd vdd sg13_lv_pmos w=4u l=2u $ matches the PMOS starving device
XCI ictl vss cap_cmim w=10u l=10u $ 150 fF, absorbs stage kickback on ictl

* reset drive for the preset switches
XMrp rst rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ drives 7 small gates
XMrn rst rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ drives 7 small gates

* stages in ring order
* While rst_n is low the even outputs are held low and the odd ones high. Every stage then agrees with its
* input except stage 0, so at release exactly one wavefront leaves stage 0, whenever ictl comes up. A ring
* that meets its starving current with its outputs all alike launches several wavefronts at once.
XS0 vdd vss s12 s0 ictl pbias rst vdd ring_stage
XS1 vdd vss s0 s1 ictl pbias vss rst_n ring_stage
XS2 vdd vss s1 s2 ictl pbias rst vdd ring_stage
XS3 vdd vss s2 s3 ictl pbias vss rst_n ring_stage
XS4 vdd vss s3 s4 ictl pbias rst vdd ring_stage
XS5 vdd vss s4 s5 ictl pbias vss rst_n ring_stage
XS6 vdd vss s5 s6 ictl pbias rst vdd ring_stage
XS7 vdd vss s6 s7 ictl pbias vss rst_n ring_stage
XS8 vdd vss s7 s8 ictl pbias rst vdd ring_stage
XS9 vdd vss s8 s9 ictl pbias vss rst_n ring_stage
XS10 vdd vss s9 s10 ictl pbias rst vdd ring_stage
XS11 vdd vss s10 s11 ictl pbias vss rst_n ring_stage
XS12 vdd vss s11 s12 ictl pbias rst vdd ring_stage

* phase readout
XT0 vdd vss s0 p0 ring_tap
XT1 vdd vss s1 p1 ring_tap
XT2 vdd vss s2 p2 ring_tap
XT3 vdd vss s3 p3 ring_tap
XT4 vdd vss s4 p4 ring_tap
XT5 vdd vss s5 p5 ring_tap
XT6 vdd vss s6 p6 ring_tap
XT7 vdd vss s7 p7 ring_tap
XT8 vdd vss s8 p8 ring_tap
XT9 vdd vss s9 p9 ring_tap
XT10 vdd vss s10 p10 ring_tap
XT11 vdd vss s11 p11 ring_tap
XT12 vdd vss s12 p12 ring_tap
.ends ring

.subckt ring_stage vdd vss in out nbias pbias down upn
XM1 sp pbias vdd vdd sg13_lv_pmos w=4u l=2u $ PMOS starving unit, mirrors the bias diode
XM2 out in sp vdd sg13_lv_pmos w=1u l=0.5u $ switch, gate area is part of the stage load
XM3 out in sn vss sg13_lv_nmos w=0.5u l=0.5u $ switch, gate area is part of the stage load
XM4 sn nbias vss vss sg13_lv_nmos w=2u l=2u $ NMOS starving unit, half the ictl diode
XCL out vss cap_cmim w=4.6u l=4.6u $ 32 fF stage load, sets the balanced frequency
XM5 out down vss vss sg13_lv_nmos w=0.3u l=0.13u $ preset low in reset; gate at vss on odd stages, so every stage sees both drains
XM6 out upn vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ preset high in reset; gate at vdd on even stages, as XM5
XCw out vss cparasitic c=3f $ estimated wire load
.ends ring_stage

.subckt ring_tap vdd vss in out
XM1 mid in vdd vdd sg13_lv_pmos w=0.3u l=8u $ weak and long, limits crowbar current on the slow ring edge; 0.3u keeps it off the minimum width, where the transient stalled
XM2 mid in vss vss sg13_lv_nmos w=0.3u l=8u $ weak and long, as XM1
XM3 sharp mid vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ small, its input edge is still a few ns long
XM4 sharp mid vss vss sg13_lv_nmos w=0.3u l=0.13u $ small, its input edge is still a few ns long
XM5 out sharp vdd vdd sg13_lv_pmos w=1u l=0.13u $ third stage, leaves the flip-flop no mid-rail input to resolve
XM6 out sharp vss vss sg13_lv_nmos w=0.5u l=0.13u $ third stage, leaves the flip-flop no mid-rail input to resolve
XCw out vss cparasitic c=3f $ estimated wire load to the readout
.ends ring_tap
