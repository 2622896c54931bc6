* icm

.subckt icm vdd vss inp inn vcmi vbp vbpc vsink
* pair on inp
* Each side has its own tail, with a resistor between the sources. The input fingers are all dumped,
* so the servo can move the sink current over the whole tail, and the resistor holds the small-signal
* gain down to keep the phase margin.
XMtp tailp vbp vdd vdd sg13_lv_pmos w=3.25u l=2u $ 0.8125 uA, two of these balance one sink
XMtpi tailpi vbp vdd vdd sg13_lv_pmos w=3.25u l=2u $ matches XMtp
XRdp tailp tailpi vdd rhigh w=0.5u l=34u $ 100 kOhm, sets the transconductance
XMpr vsink vcmi tailp vdd sg13_lv_pmos w=32u l=2u ng=8 $ weak inversion for headroom at 0.35 V
XMpi vss inp tailpi vdd sg13_lv_pmos w=32u l=2u ng=8 $ matches XMpr, dumped

* pair on inn
XMtn tailn vbp vdd vdd sg13_lv_pmos w=3.25u l=2u $ matches XMtp
XMtni tailni vbp vdd vdd sg13_lv_pmos w=3.25u l=2u $ matches XMtp
XRdn tailn tailni vdd rhigh w=0.5u l=34u $ matches XRdp
XMnr vsink vcmi tailn vdd sg13_lv_pmos w=32u l=2u ng=8 $ matches XMpr
XMni vss inn tailni vdd sg13_lv_pmos w=32u l=2u ng=8 $ matches XMpi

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
