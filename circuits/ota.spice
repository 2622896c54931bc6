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
* sense network
XRp vop centre vss rhigh w=0.5u l=108u b=49 $ 16 MOhm, sets the DC gain
XRn von centre vss rhigh w=0.5u l=108u b=49 $ matches XRp
XCsp vop centre cap_cmim w=10u l=10u $ 150 fF, carries the sense above the resistor pole
XCsn von centre cap_cmim w=10u l=10u $ matches XCsp

* error amplifier
XMe tailc vbn vss vss sg13_lv_nmos w=4u l=2u ng=2 $ two vbn units, 2 uA
XMa da centre tailc vss sg13_lv_nmos w=32u l=1u ng=4 $ deep weak inversion for gm
XMb db vcmo tailc vss sg13_lv_nmos w=32u l=1u ng=4 $ matches XMa
XMla da da vdd vdd sg13_lv_pmos w=2u l=2u $ diode load
XMlb db db vdd vdd sg13_lv_pmos w=2u l=2u $ matches XMla
XMm vctl da vdd vdd sg13_lv_pmos w=2u l=2u $ mirrors XMla into the control diode
XMc vctl vctl vss vss sg13_lv_nmos w=6u l=24u $ replica of one control sink
.ends ota_cmfb

.subckt ota vdd vss vip vin vop von vcmo vbp vbpc vbn vbnc
Xcore vdd vss vip vin vop von vbp vbpc vbnc vctl ota_core
Xcmfb vdd vss vop von vcmo vbn vctl ota_cmfb
.ends ota
