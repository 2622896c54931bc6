* ota

.subckt ota_core vdd vss vip vin vop von vbp vbpc vbnc vctl
* input pair and tail
XMt tail vbp vdd vdd sg13_lv_pmos w=20u l=2u ng=5 $ 5 uA, five vbp units
XM1 foldn vip tail vdd sg13_lv_pmos w=192u l=2u ng=16 $ weak inversion for headroom at 0.35 V, 384 um2 for offset
XM2 foldp vin tail vdd sg13_lv_pmos w=192u l=2u ng=16 $ matches XM1

* folding sinks
* Keep the replica fingers as wide as the sink fingers. With 4 um sink fingers against 5.6 um in the
* replica, the sinks ran about 7% below 2.5 uA and the common-mode loop had to make up the rest.
XMdp sinkg vbp vdd vdd sg13_lv_pmos w=4u l=2u $ one vbp unit into the sink replica
XMd1 sinkg sinkg sinkd vss sg13_lv_nmos w=11.2u l=14u ng=2 $ replica of the sinks at 1 uA, 5.6 um fingers
XMd2 sinkd sinkg vss vss sg13_lv_nmos w=11.2u l=14u ng=2 $ lower half of the replica stack
XM3a foldn sinkg sink3 vss sg13_lv_nmos w=28u l=14u ng=5 $ 2.5 uA, long stack keeps its gm low
XM3b sink3 sinkg vss vss sg13_lv_nmos w=28u l=14u ng=5 $ 784 um2 per sink for offset
XM4a foldp sinkg sink4 vss sg13_lv_nmos w=28u l=14u ng=5 $ matches XM3a
XM4b sink4 sinkg vss vss sg13_lv_nmos w=28u l=14u ng=5 $ matches XM3b
XM3c foldn vctl vss vss sg13_lv_nmos w=6u l=24u $ common-mode share of 1 uA, 144 um2 for offset
XM4c foldp vctl vss vss sg13_lv_nmos w=6u l=24u $ matches XM3c

* output cascodes
* XM7 and XM8 are short and narrow, so they hold the sources about 50 mV nearer vdd than the vbpc
* reference would. That headroom goes to the cascode at +0.3 V differential output and 1.08 V.
XM5 von vbnc foldn vss sg13_lv_nmos w=8u l=0.5u $ wide, lifts the folding nodes for the sink stacks
XM6 vop vbnc foldp vss sg13_lv_nmos w=8u l=0.5u $ matches XM5
XM7 von vbpc srcn vdd sg13_lv_pmos w=1u l=0.2u $ 1 uA, high VGS lifts srcn
XM8 vop vbpc srcp vdd sg13_lv_pmos w=1u l=0.2u $ matches XM7
XM9a srcn vbp vdd vdd sg13_lv_pmos w=16u l=8u ng=4 $ 1 uA at the vbp unit W/L, 128 um2 for offset; one device needs less drop than a stack
XM10a srcp vbp vdd vdd sg13_lv_pmos w=16u l=8u ng=4 $ matches XM9a
.ends ota_core

.subckt ota_cmfb vdd vss vop von vcmo vbn vctl
* output followers
XMfp sp vop vdd vss sg13_lv_nmos w=8u l=1u ng=2 $ weak inversion, keeps sp low but clear of its sink
XMfn sn von vdd vss sg13_lv_nmos w=8u l=1u ng=2 $ matches XMfp
XMsp sp vbn vss vss sg13_lv_nmos w=1u l=2u $ half a vbn unit, 0.5 uA
XMsn sn vbn vss vss sg13_lv_nmos w=1u l=2u $ matches XMsp

* reference follower
XMfr sr vcmo vdd vss sg13_lv_nmos w=8u l=1u ng=2 $ matches XMfp, cancels its VGS
XMsr sr vbn vss vss sg13_lv_nmos w=1u l=2u $ matches XMsp

* sense network
XRp sp centre vss rhigh w=0.5u l=34u b=29 $ 3 MOhm, light on the followers at full swing
XRn sn centre vss rhigh w=0.5u l=34u b=29 $ matches XRp
XCsp sp centre cap_cmim w=20u l=20u $ 600 fF, carries the sense above the resistor pole
XCsn sn centre cap_cmim w=20u l=20u $ matches XCsp

* tail bias
* Hold the vbn copy near the reference diode's VDS, because this current sets the loop's balance
* point. At 0.9 V a copy ran 16% above the reference at ff_hot, and at 0.17 V 12% below it at ss_cold.
XMbs bs vbn vss vss sg13_lv_nmos w=2u l=2u $ one vbn unit, 1 uA
XMbc pbias cg bs vss sg13_lv_nmos w=1u l=4u $ cascode, source held at vbn
XMbd pbias pbias vdd vdd sg13_lv_pmos w=4u l=2u $ PMOS diode at the vbp unit size

* cascode gate, a vbn diode under a cascode replica
* The resistor starts the branch. Fed from pbias alone, it has a zero-current state that held the
* loop off through power-up at ss_cold.
XMgp cg pbias vdd vdd sg13_lv_pmos w=2u l=2u $ half of XMbd, 0.5 uA
XRg vdd cg vss rhigh w=0.5u l=100u b=33 $ 10 MOhm, under 0.1 uA once running
XMg1 cg cg gs vss sg13_lv_nmos w=1u l=4u $ matches XMbc at half current, sets bs a little under vbn
XMg2 gs gs vss vss sg13_lv_nmos w=1u l=2u $ half a vbn unit at half current, sits at vbn

* error amplifier
XMe tailc pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=2 $ two units, 2 uA
XMa da centre tailc vdd sg13_lv_pmos w=16u l=2u ng=4 $ near moderate inversion, trims the loop gain for phase margin
XMb vctl sr tailc vdd sg13_lv_pmos w=16u l=2u ng=4 $ matches XMa
XMla da da vss vss sg13_lv_nmos w=6u l=24u $ matches XMc, so both halves of the pair see one drain voltage
XMc vctl vctl vss vss sg13_lv_nmos w=6u l=24u $ replica of one control sink, 1 uA at balance
.ends ota_cmfb

.subckt ota vdd vss vip vin vop von vcmo vbp vbpc vbn vbnc
Xcore vdd vss vip vin vop von vbp vbpc vbnc vctl ota_core
Xcmfb vdd vss vop von vcmo vbn vctl ota_cmfb
.ends ota
