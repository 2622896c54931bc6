* bias_dc
.param u3=0 u2=0 u1=0 u0=0

* supplies, bias on its own source
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* reference with its output resistance
Iref vddb iref 1u
XRref iref 0 0 rhigh w=0.5u l=1000u b=33 $ about 100 MOhm

* unit current pins
Vu0 u0s 0 {u0*vdd}
Vu1 u1s 0 {u1*vdd}
Vu2 u2s 0 {u2*vdd}
Vu3 u3s 0 {u3*vdd}
Ru0 u0s iu0 1k
Ru1 u1s iu1 1k
Ru2 u2s iu2 1k
Ru3 u3s iu3 1k

Xbias vddb 0 iref iu0 iu1 iu2 iu3 vcmi vcmo vbp vbpc vbn vbnc vbu vbuc vbt bias

* loads on the common-mode references, one gate each
XMli dli vcmi 0 0 sg13_lv_nmos w=1u l=1u
XMlo dlo vcmo 0 0 sg13_lv_nmos w=1u l=1u
Vli vdd dli 0
Vlo vdd dlo 0

* contract probes
XMpp pp vbp vdd vdd sg13_lv_pmos w=4u l=2u
XMppc dpp vbpc pp vdd sg13_lv_pmos w=4u l=0.5u
Vpp dpp 0 0.4
XMnn nn vbn 0 0 sg13_lv_nmos w=2u l=2u
XMnnc dnn vbnc nn 0 sg13_lv_nmos w=2u l=0.5u
Vnn vdd dnn 0.4

* DAC unit probe, output at the input common mode
XMua us vbu vdd vdd sg13_lv_pmos w=1u l=8u
XMub us vbu vdd vdd sg13_lv_pmos w=1u l=8u
XMuc dus vbuc us vdd sg13_lv_pmos w=1u l=0.5u
Vus dus 0 0.35

* trim unit probe
XMtu dtu vbt vdd vdd sg13_lv_pmos w=0.5u l=8u
Vtu dtu 0 0.35

.options noinit
.control
op
echo vbp_v = $&v(vbp)
echo vbpc_v = $&v(vbpc)
echo vbn_v = $&v(vbn)
echo vbnc_v = $&v(vbnc)
echo vbu_v = $&v(vbu)
echo vbuc_v = $&v(vbuc)
echo vbt_v = $&v(vbt)
echo vcmi_v = $&v(vcmi)
echo vcmo_v = $&v(vcmo)
let ivbp = i(Vpp)*1e6
let ivbn = i(Vnn)*1e6
let vsdp = v(vdd) - v(pp)
let vdsn = v(nn)
let vsdu = v(vdd) - v(us)
let itrim = i(Vtu)*1e9
let idd = -i(VDDB)*1e6
echo ivbp_ua = $&ivbp
echo vsd_vbp_v = $&vsdp
echo ivbn_ua = $&ivbn
echo vds_vbn_v = $&vdsn
echo vsd_unit_v = $&vsdu
echo itrim_unit_na = $&itrim
echo idd_bias_ua = $&idd

* unit current over the adjustment codes
let iu = i(Vus)*1e9
let err = 100*(iu/250 - 1)
echo iu_0_na = $&iu
echo iu_0_err_pct = $&err
alterparam u3=1
reset
op
let iu = i(Vus)*1e9
let err = 100*(iu/(250*24/32) - 1)
echo iu_m8_na = $&iu
echo iu_m8_err_pct = $&err
alterparam u2=1
alterparam u1=1
alterparam u0=1
reset
op
let iu = i(Vus)*1e9
let err = 100*(iu/(250*31/32) - 1)
echo iu_m1_na = $&iu
echo iu_m1_err_pct = $&err
alterparam u3=0
reset
op
let iu = i(Vus)*1e9
let err = 100*(iu/(250*39/32) - 1)
echo iu_p7_na = $&iu
echo iu_p7_err_pct = $&err
.endc
.end
