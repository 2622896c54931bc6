integrator step: vop - von and the virtual grounds through one DAC cell switched for one clock period

* conditions
* Edge 0 is the first launch edge after release. Mark 6 is high for the one period from edge pulse, and the run
* ends tail periods after that.
.param tclk=488.28125n release=200n tfirst=250n pulse=4 tail=4
.param tstop='tfirst+(pulse+tail)*tclk+20n' tmax=2n
* The mixer level balances code 6, so vop - von stands still before and after the pulse.
* mixer_length sets the mixer's source resistance; 34 um gives the transfer bench's 100 kOhm.
.param level='-1/13' mixer_length=34u

* supply and reference with its output resistance
Vdd vdd 0 {vdd}
Iref vdd iref 1u
XRref iref 0 0 rhigh w=0.5u l=1000u b=33 $ about 100 MOhm

* clock and reset through source impedances
Vclk clksrc 0 pulse(0 {vdd} {tfirst} 200p 200p {tclk/2-200p} {tclk})
Rclk clksrc clk 200
Vrst rstsrc 0 pwl(0 0 {release} 0 {release+200p} {vdd})
Rrst rstsrc rst_n 1k

* phases through source resistances
* p0 to p5 toggle in the middle of every period, so marks 0 to 5 stay high (code 6). p6 rises once, in the
* middle of the period before edge pulse, so mark 6 rises at edge pulse and falls at the next.
Vtog togsrc 0 pulse(0 {vdd} {tfirst-tclk/2} 200p 200p {tclk-200p} {2*tclk})
Vlow plow 0 0
Vp6 p6src 0 pwl(0 0 {tfirst+(pulse-0.5)*tclk} 0 {tfirst+(pulse-0.5)*tclk+200p} {vdd})
Rp0 togsrc p0 2k
Rp1 togsrc p1 2k
Rp2 togsrc p2 2k
Rp3 togsrc p3 2k
Rp4 togsrc p4 2k
Rp5 togsrc p5 2k
Rp6 p6src p6 2k
Rp7 plow p7 2k
Rp8 plow p8 2k
Rp9 plow p9 2k
Rp10 plow p10 2k
Rp11 plow p11 2k
Rp12 plow p12 2k

* mixer: its current with the kit's source resistance and capacitance on each side
Iin inn inp {level*1.625u}
XRmixp inp mix 0 rhigh w=0.5u l={mixer_length} $ 100 kOhm, the mixer's source resistance
XRmixn inn mix 0 rhigh w=0.5u l={mixer_length} $ matches XRmixp
XCmixp inp 0 cap_cmim w=36.7u l=36.7u $ 2 pF, the mixer's output capacitance
XCmixn inn 0 cap_cmim w=36.7u l=36.7u $ matches XCmixp

* integrator with its neighbours
* A diode at the ring's control-input size stands in for the ring, as in cm_startup: ictl does not reach
* back to vop and von, and a running ring would only add time points.
.include circuits/integrator.spice
Xbias vdd 0 iref 0 0 0 0 vcmi vcmo vbp vbpc vbn vbnc vbu vbuc vbt bias
Xint vdd 0 inp inn vop von vcmo vbp vbpc vbn vbnc rst_n integrator
Xgm vdd 0 vop von ictl vbn gm
XMload ictl ictl 0 0 sg13_lv_nmos w=4u l=2u ng=2 $ the ring's control diode
Xread vdd 0 clk rst_n p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 readout
Xdac vdd 0 inp inn vbu vbuc vsink d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dac
Xtrim vdd 0 inp inn vbt 0 0 0 0 0 trim
Xicm vdd 0 inp inn vcmi vbp vbpc vsink icm

* integrating capacitor replica, charged with 100 fC, read for the share of a code
XCref cref 0 cap_cmim w=82u l=82u $ as XCp and XCn
Icref 0 cref pwl(0 0 1n 1u 100n 1u 101n 0)

* unit-cell replica on the DAC's own bias, its drain held at the virtual grounds' 0.35 V and its switch on
XMura urs vbu vdd vdd sg13_lv_pmos w=1u l=8u $ as the DAC's unit half
XMurb urs vbu vdd vdd sg13_lv_pmos w=1u l=8u $ as the DAC's unit half
XMurc urk vbuc urs vdd sg13_lv_pmos w=1u l=0.5u $ as the DAC's cascode
XMurs urd 0 urk vdd sg13_lv_pmos w=0.3u l=0.13u $ as the DAC's switch
Vur urd 0 0.35

.tran 0.5n {tstop} 0 {tmax}
.meas tran planned_stop param='tstop'
.meas tran pulse_edge param='pulse'
.meas tran mixer_length_um param='mixer_length*1e6'
.options noinit

.control
* report the OTA's input pair at the operating point, in reset
op
let ota_gm_us = 1e6*@n.xint.xota.xcore.xm1.nsg13_lv_pmos[gm]
let ota_gm2_us = 1e6*@n.xint.xota.xcore.xm2.nsg13_lv_pmos[gm]
let ota_id_ua = 1e6*abs(@n.xint.xota.xcore.xm1.nsg13_lv_pmos[ids])
print ota_gm_us ota_gm2_us ota_id_ua
run
set filetype=binary
write integrator_step.raw v(clk) v(rst_n) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(inp) v(inn) v(vop) v(von) v(vcmi) v(vcmo) v(vsink) v(cref) i(vur)
quit
.endc
.end
