* icm_dc: balance of the input common-mode servo against the DAC sinks

* supplies, the servo on its own
VDD vdd 0 {vdd}
VICM vdda 0 {vdd}

* bias stand-ins at the reference sizes
Ibp vbp 0 1u
XMbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u
Ibpc vbpc 0 1u
XMbpc vbpc vbpc xbp vdd sg13_lv_pmos w=4u l=0.5u
Rbpc vdd xbp 250k
Vcmi vcmi 0 0.35

* servo
Xicm vdda 0 inp inn vcmi vbp vbpc vsink icm

* DAC stand-in: the mean of 13 units of 250 nA on each side, and the two sinks at their drawn size
Iinn vdd inn 1.625u
Iinp vdd inp 1.625u
XMkpa inp vsink 0 0 sg13_lv_nmos w=4u l=30u
XMkpb inp vsink 0 0 sg13_lv_nmos w=4u l=30u
XMkna inn vsink 0 0 sg13_lv_nmos w=4u l=30u
XMknb inn vsink 0 0 sg13_lv_nmos w=4u l=30u

* integrator stand-in: Cint to a held output
XCp inp 0 cap_cmim w=82u l=82u
XCn inn 0 cap_cmim w=82u l=82u

.control
op
let idd_icm_ua = -i(vicm)*1e6
let vincm_mv = 1e3*((v(inp) + v(inn))/2 - v(vcmi))
let vsink_v = v(vsink)
let isink_ua = 1e6*(@n.xmkpa.nsg13_lv_nmos[ids] + @n.xmkpb.nsg13_lv_nmos[ids])
let idiode_ua = 1e6*(@n.xicm.xmda.nsg13_lv_nmos[ids] + @n.xicm.xmdb.nsg13_lv_nmos[ids])
let tail_margin_mv = 1e3*(@n.xicm.xmtp.nsg13_lv_pmos[vds] - @n.xicm.xmtp.nsg13_lv_pmos[vdss])
let pair_margin_mv = 1e3*(@n.xicm.xmpi.nsg13_lv_pmos[vds] - @n.xicm.xmpi.nsg13_lv_pmos[vdss])
let sink_margin_mv = 1e3*(@n.xmkpa.nsg13_lv_nmos[vds] - @n.xmkpa.nsg13_lv_nmos[vdss])
print idd_icm_ua vincm_mv vsink_v isink_ua idiode_ua
print tail_margin_mv pair_margin_mv sink_margin_mv
.endc

.end
