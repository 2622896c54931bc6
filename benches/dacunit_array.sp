* dacunit of the drawn array

VDD vdd 0 {vdd}

* unit-current bias for the drawn array alone
* The bias block is not drawn, so its unit diode and cascode replica are copied here from kit devices, fed by
* reference currents with their output resistance. The copies carry their own mismatch, as the block's do.
Iu vbu 0 1u
XRu vbu 0 0 rhigh w=0.5u l=1000u b=33 $ about 100 MOhm
XMud0a su vbu vdd vdd sg13_lv_pmos w=1u l=8u
XMud0b su vbu vdd vdd sg13_lv_pmos w=1u l=8u
XMud0c vbu vbuc su vdd sg13_lv_pmos w=1u l=0.5u
XMud1a su vbu vdd vdd sg13_lv_pmos w=1u l=8u
XMud1b su vbu vdd vdd sg13_lv_pmos w=1u l=8u
XMud1c vbu vbuc su vdd sg13_lv_pmos w=1u l=0.5u
XMud2a su vbu vdd vdd sg13_lv_pmos w=1u l=8u
XMud2b su vbu vdd vdd sg13_lv_pmos w=1u l=8u
XMud2c vbu vbuc su vdd sg13_lv_pmos w=1u l=0.5u
XMud3a su vbu vdd vdd sg13_lv_pmos w=1u l=8u
XMud3b su vbu vdd vdd sg13_lv_pmos w=1u l=8u
XMud3c vbu vbuc su vdd sg13_lv_pmos w=1u l=0.5u
Iuc vbuc 0 250n
XRuc vbuc 0 0 rhigh w=0.5u l=1000u b=33 $ about 100 MOhm
XMucrep vbuc vbuc puc vdd sg13_lv_pmos w=1u l=0.5u
XMucdrop puc vbuc vdd vdd sg13_lv_pmos w=1u l=20u

* cells 1 to 12 into inp, cell 0 follows param side, sinks off
.param side=1
Vhi dhis 0 {vdd}
Rhi dhis dhi 1k
Rlo dlo 0 1k
Vd0 d0s 0 {side*vdd}
Vdn0 dn0s 0 {(1-side)*vdd}
Rd0 d0s d0 1k
Rdn0 dn0s dn0 1k
Vinp inp 0 0.35
Vinn inn 0 0.35

Xdac vdd 0 inp inn vbu vbuc 0 d0 dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dn0 dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dac

.options noinit
.control
* take the unit as the change of i(inn) so that sink leakage cancels
op
let inn1 = i(Vinn)
alterparam side=0
reset
op
let iunit = (op1.inn1 - i(Vinn))*1e9
echo iunit_na = $&iunit
.endc
.end
