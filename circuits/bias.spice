* bias
.subckt bias vdd vss iref iu0 iu1 iu2 iu3 vcmi vcmo vbp vbpc vbn vbnc vbu vbuc vbt

* reference diode
XMref iref iref vss vss sg13_lv_nmos w=6u l=24u ng=8 $ long and large so the unit current inherits little mismatch, small enough to start in about 3 us

* cascode gate for the reference mirrors
* Bias vncc from its own uncascoded copy, because a cascoded root would also have a zero-current state.
XMrootn proot iref vss vss sg13_lv_nmos w=0.75u l=24u $ one reference finger, about 130 nA
XMrootp proot proot vdd vdd sg13_lv_pmos w=1u l=4u $ diode for the root current
XMccsrc vncc proot vdd vdd sg13_lv_pmos w=1u l=4u $ copy of the root diode
XMccrep vncc vncc ncc vss sg13_lv_nmos w=1u l=0.5u $ replica of a mirror cascode finger
XMccref ncc ncc vss vss sg13_lv_nmos w=0.75u l=24u $ replica of a reference finger, so mirrors see its VDS

* vbp diode with its cascode
XMbpsink nbps iref vss vss sg13_lv_nmos w=6u l=24u ng=8 $ copy of the reference
XMbpsinkc vbp vncc nbps vss sg13_lv_nmos w=8u l=0.5u ng=8 $ mirror cascode, 1u a finger
XMbp pbp vbp vdd vdd sg13_lv_pmos w=4u l=2u $ contract vbp device
XMbpc vbp vbpc pbp vdd sg13_lv_pmos w=4u l=0.5u $ contract vbpc cascode

* vbn diode with its cascode
XMbnsrc pbn vbp vdd vdd sg13_lv_pmos w=4u l=2u $ copy of the vbp device
XMbnsrcc vbn vbpc pbn vdd sg13_lv_pmos w=4u l=0.5u $ copy of the vbpc cascode
XMbnc vbn vbnc nbn vss sg13_lv_nmos w=2u l=0.5u $ contract vbnc cascode
XMbn nbn vbn vss vss sg13_lv_nmos w=2u l=2u $ contract vbn device

* vbnc
XMncsrc pnc vbp vdd vdd sg13_lv_pmos w=2u l=2u $ half the vbp current
XMncsrcc vbnc vbpc pnc vdd sg13_lv_pmos w=2u l=0.5u $ cascode of the half copy
XMncrep vbnc vbnc nnc vss sg13_lv_nmos w=1u l=0.5u $ half-width vbnc cascode at half current
XMncdrop nnc vbnc vss vss sg13_lv_nmos w=1u l=36u $ length sets about 0.2 V under the replica

* vbpc
XMpcsink npcs iref vss vss sg13_lv_nmos w=3u l=24u ng=4 $ half the reference
XMpcsinkc vbpc vncc npcs vss sg13_lv_nmos w=4u l=0.5u ng=4 $ mirror cascode
XMpcrep vbpc vbpc ppc vdd sg13_lv_pmos w=2u l=0.5u $ half-width vbpc cascode at half current
XMpcdrop ppc vbpc vdd vdd sg13_lv_pmos w=2u l=20u $ length sets about 0.25 V above the replica

* unit diode, four DAC units with their cascodes
XMud0a su vbu vdd vdd sg13_lv_pmos w=1u l=8u $ DAC unit half
XMud0b su vbu vdd vdd sg13_lv_pmos w=1u l=8u $ DAC unit half
XMud0c vbu vbuc su vdd sg13_lv_pmos w=1u l=0.5u $ DAC unit cascode
XMud1a su vbu vdd vdd sg13_lv_pmos w=1u l=8u $ DAC unit half
XMud1b su vbu vdd vdd sg13_lv_pmos w=1u l=8u $ DAC unit half
XMud1c vbu vbuc su vdd sg13_lv_pmos w=1u l=0.5u $ DAC unit cascode
XMud2a su vbu vdd vdd sg13_lv_pmos w=1u l=8u $ DAC unit half
XMud2b su vbu vdd vdd sg13_lv_pmos w=1u l=8u $ DAC unit half
XMud2c vbu vbuc su vdd sg13_lv_pmos w=1u l=0.5u $ DAC unit cascode
XMud3a su vbu vdd vdd sg13_lv_pmos w=1u l=8u $ DAC unit half
XMud3b su vbu vdd vdd sg13_lv_pmos w=1u l=8u $ DAC unit half
XMud3c vbu vbuc su vdd sg13_lv_pmos w=1u l=0.5u $ DAC unit cascode

* unit current, 1 uA (32 + u)/32 into the diode
XMufix nuf iref vss vss sg13_lv_nmos w=4.5u l=24u ng=6 $ 24 of 32 parts
XMufixc vbu vncc nuf vss sg13_lv_nmos w=6u l=0.5u ng=6 $ mirror cascode
XMu3 nu3 iref vss vss sg13_lv_nmos w=1.5u l=24u ng=2 $ 8 parts, on while iu3 is low
XMu3c mu3 vncc nu3 vss sg13_lv_nmos w=2u l=0.5u ng=2 $ mirror cascode
XMu3s vbu iu3n mu3 vss sg13_lv_nmos w=1u l=0.13u $ switch
XMu2 nu2 iref vss vss sg13_lv_nmos w=0.75u l=24u $ 4 parts
XMu2c mu2 vncc nu2 vss sg13_lv_nmos w=1u l=0.5u $ mirror cascode
XMu2s vbu iu2 mu2 vss sg13_lv_nmos w=1u l=0.13u $ switch
XMu1a nu1 iref su1 vss sg13_lv_nmos w=0.75u l=24u $ 2 parts, two in series
XMu1b su1 iref vss vss sg13_lv_nmos w=0.75u l=24u $ 2 parts, two in series
XMu1c mu1 vncc nu1 vss sg13_lv_nmos w=1u l=0.5u $ mirror cascode
XMu1s vbu iu1 mu1 vss sg13_lv_nmos w=1u l=0.13u $ switch
XMu0a nu0 iref su0a vss sg13_lv_nmos w=0.75u l=24u $ 1 part, four in series
XMu0b su0a iref su0b vss sg13_lv_nmos w=0.75u l=24u $ 1 part, four in series
XMu0c su0b iref su0c vss sg13_lv_nmos w=0.75u l=24u $ 1 part, four in series
XMu0d su0c iref vss vss sg13_lv_nmos w=0.75u l=24u $ 1 part, four in series
XMu0cc mu0 vncc nu0 vss sg13_lv_nmos w=1u l=0.5u $ mirror cascode
XMu0s vbu iu0 mu0 vss sg13_lv_nmos w=1u l=0.13u $ switch
XMi3p iu3n iu3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum inverter
XMi3n iu3n iu3 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter

* vbuc
XMucsink nucs iref vss vss sg13_lv_nmos w=1.5u l=24u ng=2 $ one unit current
XMucsinkc vbuc vncc nucs vss sg13_lv_nmos w=2u l=0.5u ng=2 $ mirror cascode
XMucrep vbuc vbuc puc vdd sg13_lv_pmos w=1u l=0.5u $ DAC unit cascode replica
XMucdrop puc vbuc vdd vdd sg13_lv_pmos w=1u l=20u $ length sets about 0.25 V across the unit source

* vbt, 25 trim units
XMtsink nts iref vss vss sg13_lv_nmos w=0.75u l=24u $ 125 nA
XMtsinkc vbt vncc nts vss sg13_lv_nmos w=1u l=0.5u $ mirror cascode
XMtdiode vbt vbt vdd vdd sg13_lv_pmos w=12.5u l=8u ng=25 $ 25 trim units of W=0.5u L=8u

* common-mode references, 7:5:12 string of equal rhigh units
XRcm0 rcm1 vss vss rhigh w=0.5u l=70u b=0 $ about 200 kOhm, 0.25 uA through the string
XRcm1 rcm2 rcm1 vss rhigh w=0.5u l=70u b=0 $ about 200 kOhm, 0.25 uA through the string
XRcm2 rcm3 rcm2 vss rhigh w=0.5u l=70u b=0 $ about 200 kOhm, 0.25 uA through the string
XRcm3 rcm4 rcm3 vss rhigh w=0.5u l=70u b=0 $ about 200 kOhm, 0.25 uA through the string
XRcm4 rcm5 rcm4 vss rhigh w=0.5u l=70u b=0 $ about 200 kOhm, 0.25 uA through the string
XRcm5 rcm6 rcm5 vss rhigh w=0.5u l=70u b=0 $ about 200 kOhm, 0.25 uA through the string
XRcm6 vcmi rcm6 vss rhigh w=0.5u l=70u b=0 $ about 200 kOhm, 0.25 uA through the string
XRcm7 rcm8 vcmi vss rhigh w=0.5u l=70u b=0 $ about 200 kOhm, 0.25 uA through the string
XRcm8 rcm9 rcm8 vss rhigh w=0.5u l=70u b=0 $ about 200 kOhm, 0.25 uA through the string
XRcm9 rcm10 rcm9 vss rhigh w=0.5u l=70u b=0 $ about 200 kOhm, 0.25 uA through the string
XRcm10 rcm11 rcm10 vss rhigh w=0.5u l=70u b=0 $ about 200 kOhm, 0.25 uA through the string
XRcm11 vcmo rcm11 vss rhigh w=0.5u l=70u b=0 $ about 200 kOhm, 0.25 uA through the string
XRcm12 rcm13 vcmo vss rhigh w=0.5u l=70u b=0 $ about 200 kOhm, 0.25 uA through the string
XRcm13 rcm14 rcm13 vss rhigh w=0.5u l=70u b=0 $ about 200 kOhm, 0.25 uA through the string
XRcm14 rcm15 rcm14 vss rhigh w=0.5u l=70u b=0 $ about 200 kOhm, 0.25 uA through the string
XRcm15 rcm16 rcm15 vss rhigh w=0.5u l=70u b=0 $ about 200 kOhm, 0.25 uA through the string
XRcm16 rcm17 rcm16 vss rhigh w=0.5u l=70u b=0 $ about 200 kOhm, 0.25 uA through the string
XRcm17 rcm18 rcm17 vss rhigh w=0.5u l=70u b=0 $ about 200 kOhm, 0.25 uA through the string
XRcm18 rcm19 rcm18 vss rhigh w=0.5u l=70u b=0 $ about 200 kOhm, 0.25 uA through the string
XRcm19 rcm20 rcm19 vss rhigh w=0.5u l=70u b=0 $ about 200 kOhm, 0.25 uA through the string
XRcm20 rcm21 rcm20 vss rhigh w=0.5u l=70u b=0 $ about 200 kOhm, 0.25 uA through the string
XRcm21 rcm22 rcm21 vss rhigh w=0.5u l=70u b=0 $ about 200 kOhm, 0.25 uA through the string
XRcm22 rcm23 rcm22 vss rhigh w=0.5u l=70u b=0 $ about 200 kOhm, 0.25 uA through the string
XRcm23 vdd rcm23 vss rhigh w=0.5u l=70u b=0 $ about 200 kOhm, 0.25 uA through the string

.ends bias
