* loops: phase margins of the integrator, output common-mode and input common-mode loops
.param mixer=1

* The loops need ota_core and ota_cmfb, which are private to the ota cell, so its file is read here.
.include circuits/ota.spice

* supply and reference
VDD vdd 0 {vdd}
Iref vdd iref 1u
Rref vdd iref 1g

* bias
Xbias vdd 0 iref 0 0 0 0 vcmi vcmo vbp vbpc vbn vbnc vbu vbuc vbt bias

* code 6.5: cells 0 to 5 into inn, 7 to 12 into inp, cell 6 split between both
* Both switches of cell 6 are held on, so the DAC is balanced at DC without a hold loop.
Vhigh dhi 0 {vdd}
Vlow dlo 0 0
Xdac vdd 0 inp inn vbu vbuc vsink_dac
+ dhi dhi dhi dhi dhi dhi dlo dlo dlo dlo dlo dlo dlo
+ dlo dlo dlo dlo dlo dlo dlo dhi dhi dhi dhi dhi dhi dac
Xtrim vdd 0 inp inn vbt dlo dlo dlo dlo dlo trim

* input common-mode servo, broken at vsink
Xicm vdd 0 inp inn vcmi vbp vbpc vsink_icm icm
Vbrk_icm vsink_dac vsink_icm dc 0 ac 0
Iinj_icm 0 vsink_icm dc 0 ac 0

* integrator, the differential loop broken at the OTA gates
Vbrk_p gatep inp dc 0 ac 0
Vbrk_n inn gaten dc 0 ac 0
Iinj_p 0 inp dc 0 ac 0
Iinj_n inn 0 dc 0 ac 0
Xcore vdd 0 gatep gaten vop von vbp vbpc vbnc vctl_core ota_core
Xcmfb vdd 0 vop von vcmo vbn vctl_cmfb ota_cmfb
XCintp von inp cap_cmim w=82u l=82u $ 10 pF
XCintn vop inn cap_cmim w=82u l=82u $ 10 pF

* output common-mode loop, broken between ota_cmfb and ota_core
Vbrk_cm vctl_core vctl_cmfb dc 0 ac 0
Iinj_cm 0 vctl_cmfb dc 0 ac 0

* transconductor and ring as the integrator's load, the ring held in its reset state
Xgm vdd 0 vop von ictl vbn gm
Xring vdd 0 ictl dlo p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 ring

* bench mixer
* Ideal parts, because the mixer must vanish from the netlist at mixer = 0 and no kit device can open.
Rmixp inp mix {100k*mixer + 1e15*(1 - mixer)}
Rmixn inn mix {100k*mixer + 1e15*(1 - mixer)}
Cmixp inp 0 {2p*mixer + 1e-18}
Cmixn inn 0 {2p*mixer + 1e-18}

* DC hold of the integrator
* A 10 MOhm leak across each Cint sets the outputs at DC in place of the modulator's own loop.
* Its pole lies near 1.6 kHz, far below every crossover. It also loads the outputs, so ota_gain_db
* reads lower than the OTA's own DC gain.
Rholdp von inp 10meg
Rholdn vop inn 10meg

* operating point
* The ring and the hold loop make a stiff operating point, which needs more Newton iterations.
* With the 1.6:1 gm mirror the op failed at tt with the mixer attached unless ictl starts near its balance.
.nodeset v(vop)=0.6 v(von)=0.6 v(inp)=0.35 v(inn)=0.35 v(gatep)=0.35 v(gaten)=0.35 v(mix)=0.35 v(ictl)=0.45
.options itl1=1000
* Gmin stepping never converged here, while source stepping always did, so go straight to source stepping.
.options gminsteps=0

.control
* Each loop takes two runs (Tian), a series voltage and then a shunt current at its break.
* The margin is the worse of the first and the last unity crossing.
* Reset before each run, so that each operating point starts afresh as the first one does. Started from the
* previous solution, source stepping failed at ss_cold with the CMFB bypass left out, and ngspice then spent
* about 20 minutes in a transient operating point with the ring oscillating.

* operating point of the outputs
op
let out_diff_mv = 1000*(v(vop) - v(von))
print out_diff_mv

* differential loop
reset
alter vbrk_p acmag=1
alter vbrk_n acmag=1
ac dec 40 1 1e9
let vdm_a = v(inp) - v(inn)
let vdm_b = v(gatep) - v(gaten)
let tv_dm = -vdm_a/vdm_b
let ota_gain = (v(vop) - v(von))/vdm_b
let ota_gain_db = db(ota_gain[0])
print ota_gain_db
alter vbrk_p acmag=0
alter vbrk_n acmag=0
reset
alter iinj_p acmag=1
alter iinj_n acmag=1
ac dec 40 1 1e9
let il_dm = (-i(vbrk_p) - i(vbrk_n))/2
let ti_dm = (1 - il_dm)/il_dm
let t_dm = (ac1.tv_dm*ti_dm - 1)/(ac1.tv_dm + ti_dm + 2)
let t_dm_db = db(t_dm)
let t_dm_deg = 180/pi*cph(t_dm)
meas ac fc_dm when t_dm_db=0 cross=last
meas ac ph_dm find t_dm_deg when t_dm_db=0 cross=last
meas ac fc1_dm when t_dm_db=0 cross=1
meas ac ph1_dm find t_dm_deg when t_dm_db=0 cross=1
let pm_dm_deg = 180 + ph_dm
if ph1_dm < ph_dm
  let pm_dm_deg = 180 + ph1_dm
end
print fc_dm pm_dm_deg
alter iinj_p acmag=0
alter iinj_n acmag=0

* output common-mode loop
reset
alter vbrk_cm acmag=1
ac dec 40 1 1e9
let tv_cm = -v(vctl_cmfb)/v(vctl_core)
alter vbrk_cm acmag=0
reset
alter iinj_cm acmag=1
ac dec 40 1 1e9
let il_cm = -i(vbrk_cm)
let ti_cm = (1 - il_cm)/il_cm
let t_cm = (ac3.tv_cm*ti_cm - 1)/(ac3.tv_cm + ti_cm + 2)
let t_cm_db = db(t_cm)
let t_cm_deg = 180/pi*cph(t_cm)
meas ac fc_cm when t_cm_db=0 cross=last
meas ac ph_cm find t_cm_deg when t_cm_db=0 cross=last
meas ac fc1_cm when t_cm_db=0 cross=1
meas ac ph1_cm find t_cm_deg when t_cm_db=0 cross=1
let pm_cm_deg = 180 + ph_cm
if ph1_cm < ph_cm
  let pm_cm_deg = 180 + ph1_cm
end
print fc_cm pm_cm_deg
alter iinj_cm acmag=0

* input common-mode loop
reset
alter vbrk_icm acmag=1
ac dec 40 1 1e9
let tv_icm = -v(vsink_icm)/v(vsink_dac)
alter vbrk_icm acmag=0
reset
alter iinj_icm acmag=1
ac dec 40 1 1e9
let il_icm = -i(vbrk_icm)
let ti_icm = (1 - il_icm)/il_icm
let t_icm = (ac5.tv_icm*ti_icm - 1)/(ac5.tv_icm + ti_icm + 2)
let t_icm_db = db(t_icm)
let t_icm_deg = 180/pi*cph(t_icm)
meas ac fc_icm when t_icm_db=0 cross=last
meas ac ph_icm find t_icm_deg when t_icm_db=0 cross=last
meas ac fc1_icm when t_icm_db=0 cross=1
meas ac ph1_icm find t_icm_deg when t_icm_db=0 cross=1
let pm_icm_deg = 180 + ph_icm
if ph1_icm < ph_icm
  let pm_icm_deg = 180 + ph1_icm
end
print fc_icm pm_icm_deg
.endc

.end
