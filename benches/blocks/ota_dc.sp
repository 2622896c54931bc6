* ota_dc: operating point, DC gain and headroom of the integrator OTA

* supplies, the OTA on its own
VDD vdd 0 {vdd}
VOTA vdda 0 {vdd}

* bias stand-ins at the reference sizes
Ibn vdd vbn 1u
XMbn vbn vbn 0 0 sg13_lv_nmos w=2u l=2u
Ibnc vdd vbnc 1u
XMbnc vbnc vbnc xbn 0 sg13_lv_nmos w=2u l=0.5u
Rbnc xbn 0 200k
Ibp vbp 0 1u
XMbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u
Ibpc vbpc 0 1u
XMbpc vbpc vbpc xbp vdd sg13_lv_pmos w=4u l=0.5u
Rbpc vdd xbp 250k
Vcmo vcmo 0 0.6

* three OTAs, held by slow feedback at vop - von of 0, +0.3 and -0.3 V
Xmid vdda 0 ip0 in0 op0 on0 vcmo vbp vbpc vbn vbnc ota
Xhigh vdd 0 ip1 in1 op1 on1 vcmo vbp vbpc vbn vbnc ota
Xlow vdd 0 ip2 in2 op2 on2 vcmo vbp vbpc vbn vbnc ota

* hold loops
* The inputs sit at 0.35 V. A 1 Hz low pass on each output difference feeds back to the inputs,
* so the AC gain above a few Hz is the open-loop gain.
Ef0 f0i 0 vol='v(op0) - v(on0)'
Rf0 f0i f0 1e9
Cf0 f0 0 1
Eip0 ip0x 0 vol='0.35 - 0.5*v(f0)'
Ein0 in0x 0 vol='0.35 + 0.5*v(f0)'
Vap0 ip0 ip0x dc 0 ac 0.5
Van0 in0 in0x dc 0 ac -0.5
Ef1 f1i 0 vol='v(op1) - v(on1) - 0.3'
Rf1 f1i f1 1e9
Cf1 f1 0 1
Eip1 ip1x 0 vol='0.35 - 0.5*v(f1)'
Ein1 in1x 0 vol='0.35 + 0.5*v(f1)'
Vap1 ip1 ip1x dc 0 ac 0.5
Van1 in1 in1x dc 0 ac -0.5
Ef2 f2i 0 vol='v(op2) - v(on2) + 0.3'
Rf2 f2i f2 1e9
Cf2 f2 0 1
Eip2 ip2x 0 vol='0.35 - 0.5*v(f2)'
Ein2 in2x 0 vol='0.35 + 0.5*v(f2)'
Vap2 ip2 ip2x dc 0 ac 0.5
Van2 in2 in2x dc 0 ac -0.5

* integrator load on every output
XCp0 on0 ip0 cap_cmim w=82u l=82u
XCn0 op0 in0 cap_cmim w=82u l=82u
XCp1 on1 ip1 cap_cmim w=82u l=82u
XCn1 op1 in1 cap_cmim w=82u l=82u
XCp2 on2 ip2 cap_cmim w=82u l=82u
XCn2 op2 in2 cap_cmim w=82u l=82u

.nodeset v(op0)=0.6 v(on0)=0.6 v(op1)=0.75 v(on1)=0.45 v(op2)=0.45 v(on2)=0.75

.control
op
let idd_ota_ua = -i(vota)*1e6
let vocm_mv = 1e3*((v(op0) + v(on0))/2 - v(vcmo))
let offset_sys_mv = 1e3*(v(ip0) - v(in0))
let vop_high = v(op1)
let von_high = v(on1)

* headroom, VDS above saturation
let tail_margin_mv = 1e3*(@n.xmid.xcore.xmt.nsg13_lv_pmos[vds] - @n.xmid.xcore.xmt.nsg13_lv_pmos[vdss])
let sink_margin_mv = 1e3*(@n.xmid.xcore.xm3a.nsg13_lv_nmos[vds] - @n.xmid.xcore.xm3a.nsg13_lv_nmos[vdss])
let ctl_margin_mv = 1e3*(@n.xmid.xcore.xm3c.nsg13_lv_nmos[vds] - @n.xmid.xcore.xm3c.nsg13_lv_nmos[vdss])
let ncas_margin_mv = 1e3*(@n.xmid.xcore.xm5.nsg13_lv_nmos[vds] - @n.xmid.xcore.xm5.nsg13_lv_nmos[vdss])
let pcas_margin_mv = 1e3*(@n.xmid.xcore.xm7.nsg13_lv_pmos[vds] - @n.xmid.xcore.xm7.nsg13_lv_pmos[vdss])
let top_margin_mv = 1e3*(@n.xmid.xcore.xm9a.nsg13_lv_pmos[vds] - @n.xmid.xcore.xm9a.nsg13_lv_pmos[vdss])
let ncas_low_margin_mv = 1e3*(@n.xlow.xcore.xm6.nsg13_lv_nmos[vds] - @n.xlow.xcore.xm6.nsg13_lv_nmos[vdss])
let pcas_high_margin_mv = 1e3*(@n.xhigh.xcore.xm8.nsg13_lv_pmos[vds] - @n.xhigh.xcore.xm8.nsg13_lv_pmos[vdss])
let input_fold_mv = 1e3*v(xmid.xcore.foldn)
print idd_ota_ua vocm_mv offset_sys_mv vop_high von_high
print tail_margin_mv sink_margin_mv ctl_margin_mv ncas_margin_mv pcas_margin_mv top_margin_mv
print ncas_low_margin_mv pcas_high_margin_mv input_fold_mv

* open-loop gain at balance and at the swing limits
ac dec 10 1 1e3
let gain_db = db(v(op0) - v(on0))
let gain_high_db = db(v(op1) - v(on1))
let gain_low_db = db(v(op2) - v(on2))
meas ac ota_gain_db find gain_db at=10
meas ac gain_swing_high_db find gain_high_db at=10
meas ac gain_swing_low_db find gain_low_db at=10
.endc

.end
