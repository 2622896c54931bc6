* dac_dc
.param code=0

VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}

* reference with its output resistance
Iref vdd iref 1u
XRref iref 0 0 rhigh w=0.5u l=1000u b=33 $ about 100 MOhm
Xbias vdd 0 iref 0 0 0 0 vcmi vcmo vbp vbpc vbn vbnc vbu vbuc vbt bias

* sink gate from a replica half sink, as the icm servo makes it
Isink vdd vsink 0.8125u
XMsink vsink vsink 0 0 sg13_lv_nmos w=4u l=30u

* integrator inputs held at 0.35 V
Vinp inp 0 0.35
Vinn inn 0 0.35

* marks follow param code, and cell 0 toggles in the transient
Vd0 d0s 0 pulse({code*vdd} {(1-code)*vdd} 10n 100p 100p 20n 40n)
Vdn0 dn0s 0 pulse({(1-code)*vdd} {code*vdd} 10n 100p 100p 20n 40n)
Vlo dlos 0 {code*vdd}
Vhi dhis 0 {(1-code)*vdd}
Rd0 d0s d0 1k
Rdn0 dn0s dn0 1k
Rlo dlos dlo 1k
Rhi dhis dhi 1k

Xdac vddd 0 inp inn vbu vbuc vsink d0 dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dn0 dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dac

.options noinit
.control
* all cells into inp
op
let ip0 = i(Vinp)
let in0 = i(Vinn)
let isn = -in0*1e6
let mu = @n.xdac.xmu1a.nsg13_lv_pmos[vds] - @n.xdac.xmu1a.nsg13_lv_pmos[vdss]
let mc = @n.xdac.xmc1.nsg13_lv_pmos[vds] - @n.xdac.xmc1.nsg13_lv_pmos[vdss]
let mk = @n.xdac.xmkpa.nsg13_lv_nmos[vds] - @n.xdac.xmkpa.nsg13_lv_nmos[vdss]
let margin_unit = mu*1e3
let margin_cascode = mc*1e3
let vsd_switch = @n.xdac.xmsp1.nsg13_lv_pmos[vds]*1e3
let margin_sink = mk*1e3
let idd = -i(VDDD)*1e6
echo isink_inn_ua = $&isn
echo margin_unit_mv = $&margin_unit
echo margin_cascode_mv = $&margin_cascode
echo vsd_switch_mv = $&vsd_switch
echo margin_sink_mv = $&margin_sink
echo idd_dac_ua = $&idd

* all cells into inn
alterparam code=1
reset
op
let isp = -i(Vinp)*1e6
let iu = (op1.ip0 - i(Vinp))*1e9/13
let err = 100*(iu/250 - 1)
echo isink_inp_ua = $&isp
echo iunit_mean_na = $&iu
echo iunit_err_pct = $&err

* charge of cell 0 switching, against ideal steps at the mid-edges
alterparam code=0
reset
tran 5p 40n
meas tran ipa avg i(Vinp) from=8n to=10n
meas tran ina avg i(Vinn) from=8n to=10n
meas tran ipb avg i(Vinp) from=25n to=30n
meas tran inb avg i(Vinn) from=25n to=30n
meas tran qp1 integ i(Vinp) from=10.05n to=20n
meas tran qn1 integ i(Vinn) from=10.05n to=20n
meas tran qp3 integ i(Vinp) from=30.15n to=40n
meas tran qn3 integ i(Vinn) from=30.15n to=40n
let qa = ((qp1 - ipb*9.95n) - (qn1 - inb*9.95n))*1e15
let qb = ((qp3 - ipa*9.85n) - (qn3 - ina*9.85n))*1e15
let qnet = (qa + qb)/2
let qev = (abs(qa) + abs(qb))/2
echo q_event_fc = $&qev
echo q_net_fc = $&qnet
.endc
.end
