* dac
.subckt dac vdd vss inp inn vbu vbuc vsink d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12

* cell 0
XMu0a cs0 vbu vdd vdd sg13_lv_pmos w=1u l=8u $ unit half, 16 um2 a unit for 0.7% sigma at ss_cold
XMu0b cs0 vbu vdd vdd sg13_lv_pmos w=1u l=8u $ unit half, mirrored about the array centre
XMc0 ck0 vbuc cs0 vdd sg13_lv_pmos w=1u l=0.5u $ cascode, same as the bias replica
XMsp0 inp d0 ck0 vdd sg13_lv_pmos w=0.3u l=0.13u $ 0.3u keeps the charge per event near 0.15 fC
XMsn0 inn dn0 ck0 vdd sg13_lv_pmos w=0.3u l=0.13u $ 0.3u keeps the charge per event near 0.15 fC

* cell 1
XMu1a cs1 vbu vdd vdd sg13_lv_pmos w=1u l=8u $ unit half, 16 um2 a unit for 0.7% sigma at ss_cold
XMu1b cs1 vbu vdd vdd sg13_lv_pmos w=1u l=8u $ unit half, mirrored about the array centre
XMc1 ck1 vbuc cs1 vdd sg13_lv_pmos w=1u l=0.5u $ cascode, same as the bias replica
XMsp1 inp d1 ck1 vdd sg13_lv_pmos w=0.3u l=0.13u $ 0.3u keeps the charge per event near 0.15 fC
XMsn1 inn dn1 ck1 vdd sg13_lv_pmos w=0.3u l=0.13u $ 0.3u keeps the charge per event near 0.15 fC

* cell 2
XMu2a cs2 vbu vdd vdd sg13_lv_pmos w=1u l=8u $ unit half, 16 um2 a unit for 0.7% sigma at ss_cold
XMu2b cs2 vbu vdd vdd sg13_lv_pmos w=1u l=8u $ unit half, mirrored about the array centre
XMc2 ck2 vbuc cs2 vdd sg13_lv_pmos w=1u l=0.5u $ cascode, same as the bias replica
XMsp2 inp d2 ck2 vdd sg13_lv_pmos w=0.3u l=0.13u $ 0.3u keeps the charge per event near 0.15 fC
XMsn2 inn dn2 ck2 vdd sg13_lv_pmos w=0.3u l=0.13u $ 0.3u keeps the charge per event near 0.15 fC

* cell 3
XMu3a cs3 vbu vdd vdd sg13_lv_pmos w=1u l=8u $ unit half, 16 um2 a unit for 0.7% sigma at ss_cold
XMu3b cs3 vbu vdd vdd sg13_lv_pmos w=1u l=8u $ unit half, mirrored about the array centre
XMc3 ck3 vbuc cs3 vdd sg13_lv_pmos w=1u l=0.5u $ cascode, same as the bias replica
XMsp3 inp d3 ck3 vdd sg13_lv_pmos w=0.3u l=0.13u $ 0.3u keeps the charge per event near 0.15 fC
XMsn3 inn dn3 ck3 vdd sg13_lv_pmos w=0.3u l=0.13u $ 0.3u keeps the charge per event near 0.15 fC

* cell 4
XMu4a cs4 vbu vdd vdd sg13_lv_pmos w=1u l=8u $ unit half, 16 um2 a unit for 0.7% sigma at ss_cold
XMu4b cs4 vbu vdd vdd sg13_lv_pmos w=1u l=8u $ unit half, mirrored about the array centre
XMc4 ck4 vbuc cs4 vdd sg13_lv_pmos w=1u l=0.5u $ cascode, same as the bias replica
XMsp4 inp d4 ck4 vdd sg13_lv_pmos w=0.3u l=0.13u $ 0.3u keeps the charge per event near 0.15 fC
XMsn4 inn dn4 ck4 vdd sg13_lv_pmos w=0.3u l=0.13u $ 0.3u keeps the charge per event near 0.15 fC

* cell 5
XMu5a cs5 vbu vdd vdd sg13_lv_pmos w=1u l=8u $ unit half, 16 um2 a unit for 0.7% sigma at ss_cold
XMu5b cs5 vbu vdd vdd sg13_lv_pmos w=1u l=8u $ unit half, mirrored about the array centre
XMc5 ck5 vbuc cs5 vdd sg13_lv_pmos w=1u l=0.5u $ cascode, same as the bias replica
XMsp5 inp d5 ck5 vdd sg13_lv_pmos w=0.3u l=0.13u $ 0.3u keeps the charge per event near 0.15 fC
XMsn5 inn dn5 ck5 vdd sg13_lv_pmos w=0.3u l=0.13u $ 0.3u keeps the charge per event near 0.15 fC

* cell 6
XMu6a cs6 vbu vdd vdd sg13_lv_pmos w=1u l=8u $ unit half, 16 um2 a unit for 0.7% sigma at ss_cold
XMu6b cs6 vbu vdd vdd sg13_lv_pmos w=1u l=8u $ unit half, mirrored about the array centre
XMc6 ck6 vbuc cs6 vdd sg13_lv_pmos w=1u l=0.5u $ cascode, same as the bias replica
XMsp6 inp d6 ck6 vdd sg13_lv_pmos w=0.3u l=0.13u $ 0.3u keeps the charge per event near 0.15 fC
XMsn6 inn dn6 ck6 vdd sg13_lv_pmos w=0.3u l=0.13u $ 0.3u keeps the charge per event near 0.15 fC

* cell 7
XMu7a cs7 vbu vdd vdd sg13_lv_pmos w=1u l=8u $ unit half, 16 um2 a unit for 0.7% sigma at ss_cold
XMu7b cs7 vbu vdd vdd sg13_lv_pmos w=1u l=8u $ unit half, mirrored about the array centre
XMc7 ck7 vbuc cs7 vdd sg13_lv_pmos w=1u l=0.5u $ cascode, same as the bias replica
XMsp7 inp d7 ck7 vdd sg13_lv_pmos w=0.3u l=0.13u $ 0.3u keeps the charge per event near 0.15 fC
XMsn7 inn dn7 ck7 vdd sg13_lv_pmos w=0.3u l=0.13u $ 0.3u keeps the charge per event near 0.15 fC

* cell 8
XMu8a cs8 vbu vdd vdd sg13_lv_pmos w=1u l=8u $ unit half, 16 um2 a unit for 0.7% sigma at ss_cold
XMu8b cs8 vbu vdd vdd sg13_lv_pmos w=1u l=8u $ unit half, mirrored about the array centre
XMc8 ck8 vbuc cs8 vdd sg13_lv_pmos w=1u l=0.5u $ cascode, same as the bias replica
XMsp8 inp d8 ck8 vdd sg13_lv_pmos w=0.3u l=0.13u $ 0.3u keeps the charge per event near 0.15 fC
XMsn8 inn dn8 ck8 vdd sg13_lv_pmos w=0.3u l=0.13u $ 0.3u keeps the charge per event near 0.15 fC

* cell 9
XMu9a cs9 vbu vdd vdd sg13_lv_pmos w=1u l=8u $ unit half, 16 um2 a unit for 0.7% sigma at ss_cold
XMu9b cs9 vbu vdd vdd sg13_lv_pmos w=1u l=8u $ unit half, mirrored about the array centre
XMc9 ck9 vbuc cs9 vdd sg13_lv_pmos w=1u l=0.5u $ cascode, same as the bias replica
XMsp9 inp d9 ck9 vdd sg13_lv_pmos w=0.3u l=0.13u $ 0.3u keeps the charge per event near 0.15 fC
XMsn9 inn dn9 ck9 vdd sg13_lv_pmos w=0.3u l=0.13u $ 0.3u keeps the charge per event near 0.15 fC

* cell 10
XMu10a cs10 vbu vdd vdd sg13_lv_pmos w=1u l=8u $ unit half, 16 um2 a unit for 0.7% sigma at ss_cold
XMu10b cs10 vbu vdd vdd sg13_lv_pmos w=1u l=8u $ unit half, mirrored about the array centre
XMc10 ck10 vbuc cs10 vdd sg13_lv_pmos w=1u l=0.5u $ cascode, same as the bias replica
XMsp10 inp d10 ck10 vdd sg13_lv_pmos w=0.3u l=0.13u $ 0.3u keeps the charge per event near 0.15 fC
XMsn10 inn dn10 ck10 vdd sg13_lv_pmos w=0.3u l=0.13u $ 0.3u keeps the charge per event near 0.15 fC

* cell 11
XMu11a cs11 vbu vdd vdd sg13_lv_pmos w=1u l=8u $ unit half, 16 um2 a unit for 0.7% sigma at ss_cold
XMu11b cs11 vbu vdd vdd sg13_lv_pmos w=1u l=8u $ unit half, mirrored about the array centre
XMc11 ck11 vbuc cs11 vdd sg13_lv_pmos w=1u l=0.5u $ cascode, same as the bias replica
XMsp11 inp d11 ck11 vdd sg13_lv_pmos w=0.3u l=0.13u $ 0.3u keeps the charge per event near 0.15 fC
XMsn11 inn dn11 ck11 vdd sg13_lv_pmos w=0.3u l=0.13u $ 0.3u keeps the charge per event near 0.15 fC

* cell 12
XMu12a cs12 vbu vdd vdd sg13_lv_pmos w=1u l=8u $ unit half, 16 um2 a unit for 0.7% sigma at ss_cold
XMu12b cs12 vbu vdd vdd sg13_lv_pmos w=1u l=8u $ unit half, mirrored about the array centre
XMc12 ck12 vbuc cs12 vdd sg13_lv_pmos w=1u l=0.5u $ cascode, same as the bias replica
XMsp12 inp d12 ck12 vdd sg13_lv_pmos w=0.3u l=0.13u $ 0.3u keeps the charge per event near 0.15 fC
XMsn12 inn dn12 ck12 vdd sg13_lv_pmos w=0.3u l=0.13u $ 0.3u keeps the charge per event near 0.15 fC

* sinks, 1.625 uA each
XMkpa inp vsink vss vss sg13_lv_nmos w=4u l=30u $ sink half, replicated as the icm diode
XMkpb inp vsink vss vss sg13_lv_nmos w=4u l=30u $ sink half, 240 um2 a sink for the offset budget
XMkna inn vsink vss vss sg13_lv_nmos w=4u l=30u $ sink half, replicated as the icm diode
XMknb inn vsink vss vss sg13_lv_nmos w=4u l=30u $ sink half, 240 um2 a sink for the offset budget

.ends dac
