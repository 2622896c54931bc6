* integrator

* While rst_n is low, two switches short the integrator differentially, the virtual grounds to each
* other and the outputs to each other. Each common mode stays with its own servo (vcmi at the
* inputs, vcmo at the outputs) and the integrator holds no charge, so at release the loop starts from
* its middle code rather than from a rail.
.subckt integrator vdd vss inp inn vop von vcmo vbp vbpc vbn vbnc rst_n
Xota vdd vss inp inn vop von vcmo vbp vbpc vbn vbnc ota
XCp von inp cap_cmim w=82u l=82u $ 10 pF, sets 24.4 mV per code
XCn vop inn cap_cmim w=82u l=82u $ matches XCp

* reset drive
XMri rst rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ inverter for the NMOS gates, drives only three gates
XMrn rst rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ as XMri

* input short: near 0.35 V an NMOS has 0.7 V of gate drive even at 1.08 V
XMsi inp rst inn vss sg13_lv_nmos w=1u l=0.5u $ a few kOhm carry the DAC's 1.6 uA at code 13 with mV across; l=0.5u for low leakage once off
* output short at 0.6 V: a transmission gate, since neither device alone has margin at ss_cold
XMson vop rst von vss sg13_lv_nmos w=1u l=0.5u $ carries only the OTA's offset current while the inputs are shorted
XMsop vop rst_n von vdd sg13_lv_pmos w=1u l=0.5u $ pairs with XMson, and its channel charge cancels XMson's at release
XCwr rst vss cparasitic c=3f $ estimated wire load, reset line to the switches
.ends integrator
