* icm

.subckt icm vdd vss inp inn vcmi vbp vbpc vsink
* pair on inp
XMtp tailp vbp vdd vdd sg13_lv_pmos w=4u l=2u $ one vbp unit, 1 uA
XMpr vsink vcmi tailp vdd sg13_lv_pmos w=32u l=2u ng=8 $ weak inversion for headroom at 0.35 V
XMpi vsink inp tailp vdd sg13_lv_pmos w=20u l=2u ng=5 $ five of eight input fingers feed the diode, cuts the loop gain to 3/8
XMpd vss inp tailp vdd sg13_lv_pmos w=12u l=2u ng=3 $ other three input fingers, dumped

* pair on inn
XMtn tailn vbp vdd vdd sg13_lv_pmos w=4u l=2u $ matches XMtp
XMnr vsink vcmi tailn vdd sg13_lv_pmos w=32u l=2u ng=8 $ matches XMpr
XMni vsink inn tailn vdd sg13_lv_pmos w=20u l=2u ng=5 $ matches XMpi
XMnd vss inn tailn vdd sg13_lv_pmos w=12u l=2u ng=3 $ matches XMpd

* sink replica
XMda vsink vsink vss vss sg13_lv_nmos w=4u l=30u $ one half of a DAC sink
XMdb vsink vsink vss vss sg13_lv_nmos w=4u l=30u $ other half, 1.625 uA at balance like each sink

* feedforward to the sink gates
* Above the OTA's common-mode crossover the input node loses most of Cint, and the loop gain
* rises again where the vsink pole has already turned its phase. These capacitors pass the input
* common mode straight to the sinks there and hold the margin.
XCfp inp vsink cap_cmim w=26u l=26u $ 1 pF, about a fifth of the vsink node
XCfn inn vsink cap_cmim w=26u l=26u $ matches XCfp
.ends icm
