* trim
.subckt trim vdd vss inp inn vbt tr0 tr1 tr2 tr3 tr4

* bit 0, 5 nA into inp
XMt0u0 ts0 vbt vdd vdd sg13_lv_pmos w=0.5u l=8u $ trim unit, 5 nA, same as the bias diode fingers
XMt0on inp trn0 ts0 vdd sg13_lv_pmos w=0.3u l=0.13u $ small switch, nA currents
XMt0off vss tr0 ts0 vdd sg13_lv_pmos w=0.3u l=0.13u $ dump switch
XMt0ip trn0 tr0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum inverter
XMt0in trn0 tr0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter

* bit 1, 10 nA into inp
XMt1u0 ts1 vbt vdd vdd sg13_lv_pmos w=0.5u l=8u $ trim unit, 5 nA, same as the bias diode fingers
XMt1u1 ts1 vbt vdd vdd sg13_lv_pmos w=0.5u l=8u $ trim unit, 5 nA, same as the bias diode fingers
XMt1on inp trn1 ts1 vdd sg13_lv_pmos w=0.3u l=0.13u $ small switch, nA currents
XMt1off vss tr1 ts1 vdd sg13_lv_pmos w=0.3u l=0.13u $ dump switch
XMt1ip trn1 tr1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum inverter
XMt1in trn1 tr1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter

* bit 2, 20 nA into inp
XMt2u0 ts2 vbt vdd vdd sg13_lv_pmos w=0.5u l=8u $ trim unit, 5 nA, same as the bias diode fingers
XMt2u1 ts2 vbt vdd vdd sg13_lv_pmos w=0.5u l=8u $ trim unit, 5 nA, same as the bias diode fingers
XMt2u2 ts2 vbt vdd vdd sg13_lv_pmos w=0.5u l=8u $ trim unit, 5 nA, same as the bias diode fingers
XMt2u3 ts2 vbt vdd vdd sg13_lv_pmos w=0.5u l=8u $ trim unit, 5 nA, same as the bias diode fingers
XMt2on inp trn2 ts2 vdd sg13_lv_pmos w=0.3u l=0.13u $ small switch, nA currents
XMt2off vss tr2 ts2 vdd sg13_lv_pmos w=0.3u l=0.13u $ dump switch
XMt2ip trn2 tr2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum inverter
XMt2in trn2 tr2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter

* bit 3, 40 nA into inp
XMt3u0 ts3 vbt vdd vdd sg13_lv_pmos w=0.5u l=8u $ trim unit, 5 nA, same as the bias diode fingers
XMt3u1 ts3 vbt vdd vdd sg13_lv_pmos w=0.5u l=8u $ trim unit, 5 nA, same as the bias diode fingers
XMt3u2 ts3 vbt vdd vdd sg13_lv_pmos w=0.5u l=8u $ trim unit, 5 nA, same as the bias diode fingers
XMt3u3 ts3 vbt vdd vdd sg13_lv_pmos w=0.5u l=8u $ trim unit, 5 nA, same as the bias diode fingers
XMt3u4 ts3 vbt vdd vdd sg13_lv_pmos w=0.5u l=8u $ trim unit, 5 nA, same as the bias diode fingers
XMt3u5 ts3 vbt vdd vdd sg13_lv_pmos w=0.5u l=8u $ trim unit, 5 nA, same as the bias diode fingers
XMt3u6 ts3 vbt vdd vdd sg13_lv_pmos w=0.5u l=8u $ trim unit, 5 nA, same as the bias diode fingers
XMt3u7 ts3 vbt vdd vdd sg13_lv_pmos w=0.5u l=8u $ trim unit, 5 nA, same as the bias diode fingers
XMt3on inp trn3 ts3 vdd sg13_lv_pmos w=0.3u l=0.13u $ small switch, nA currents
XMt3off vss tr3 ts3 vdd sg13_lv_pmos w=0.3u l=0.13u $ dump switch
XMt3ip trn3 tr3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum inverter
XMt3in trn3 tr3 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter

* bit 4, 80 nA into inn
XMt4u0 ts4 vbt vdd vdd sg13_lv_pmos w=0.5u l=8u $ trim unit, 5 nA, same as the bias diode fingers
XMt4u1 ts4 vbt vdd vdd sg13_lv_pmos w=0.5u l=8u $ trim unit, 5 nA, same as the bias diode fingers
XMt4u2 ts4 vbt vdd vdd sg13_lv_pmos w=0.5u l=8u $ trim unit, 5 nA, same as the bias diode fingers
XMt4u3 ts4 vbt vdd vdd sg13_lv_pmos w=0.5u l=8u $ trim unit, 5 nA, same as the bias diode fingers
XMt4u4 ts4 vbt vdd vdd sg13_lv_pmos w=0.5u l=8u $ trim unit, 5 nA, same as the bias diode fingers
XMt4u5 ts4 vbt vdd vdd sg13_lv_pmos w=0.5u l=8u $ trim unit, 5 nA, same as the bias diode fingers
XMt4u6 ts4 vbt vdd vdd sg13_lv_pmos w=0.5u l=8u $ trim unit, 5 nA, same as the bias diode fingers
XMt4u7 ts4 vbt vdd vdd sg13_lv_pmos w=0.5u l=8u $ trim unit, 5 nA, same as the bias diode fingers
XMt4u8 ts4 vbt vdd vdd sg13_lv_pmos w=0.5u l=8u $ trim unit, 5 nA, same as the bias diode fingers
XMt4u9 ts4 vbt vdd vdd sg13_lv_pmos w=0.5u l=8u $ trim unit, 5 nA, same as the bias diode fingers
XMt4u10 ts4 vbt vdd vdd sg13_lv_pmos w=0.5u l=8u $ trim unit, 5 nA, same as the bias diode fingers
XMt4u11 ts4 vbt vdd vdd sg13_lv_pmos w=0.5u l=8u $ trim unit, 5 nA, same as the bias diode fingers
XMt4u12 ts4 vbt vdd vdd sg13_lv_pmos w=0.5u l=8u $ trim unit, 5 nA, same as the bias diode fingers
XMt4u13 ts4 vbt vdd vdd sg13_lv_pmos w=0.5u l=8u $ trim unit, 5 nA, same as the bias diode fingers
XMt4u14 ts4 vbt vdd vdd sg13_lv_pmos w=0.5u l=8u $ trim unit, 5 nA, same as the bias diode fingers
XMt4u15 ts4 vbt vdd vdd sg13_lv_pmos w=0.5u l=8u $ trim unit, 5 nA, same as the bias diode fingers
XMt4on inn trn4 ts4 vdd sg13_lv_pmos w=0.3u l=0.13u $ small switch, nA currents
XMt4off vss tr4 ts4 vdd sg13_lv_pmos w=0.3u l=0.13u $ dump switch
XMt4ip trn4 tr4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum inverter
XMt4in trn4 tr4 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter

.ends trim
