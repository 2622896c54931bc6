* readout

.subckt readout vdd vss clk rst_n p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12

* clock buffer
Xclkbuf clkb clk vdd vss sg13g2_buf_8 $ drives 32 flip-flop clocks with edges near 100 ps
XCwclk clkb vss cparasitic c=25f $ estimated wire load, clock spine over 13 slices

* phase 0
Xsample0 q0 clkb p0 rst_n vdd vss sg13g2_dfrbpq_1 $ smallest flip-flop, one clock load per phase
Xhold0 h0 clkb q0 rst_n vdd vss sg13g2_dfrbpq_1 $ previous sample of the same phase
Xedge0 t0 q0 h0 vdd vss sg13g2_xor2_1 $ marks a phase that toggled
Xdrive0 vdd vss t0 override d0 dn0 readout_drive $ make-before-break pair for DAC cell 0
XCwd0 d0 vss cparasitic c=8f $ estimated wire load to the DAC switch
XCwdn0 dn0 vss cparasitic c=8f $ estimated wire load to the DAC switch

* phase 1
Xsample1 q1 clkb p1 rst_n vdd vss sg13g2_dfrbpq_1 $ smallest flip-flop, one clock load per phase
Xhold1 h1 clkb q1 rst_n vdd vss sg13g2_dfrbpq_1 $ previous sample of the same phase
Xedge1 t1 q1 h1 vdd vss sg13g2_xor2_1 $ marks a phase that toggled
Xdrive1 vdd vss t1 override d1 dn1 readout_drive $ make-before-break pair for DAC cell 1
XCwd1 d1 vss cparasitic c=8f $ estimated wire load to the DAC switch
XCwdn1 dn1 vss cparasitic c=8f $ estimated wire load to the DAC switch

* phase 2
Xsample2 q2 clkb p2 rst_n vdd vss sg13g2_dfrbpq_1 $ smallest flip-flop, one clock load per phase
Xhold2 h2 clkb q2 rst_n vdd vss sg13g2_dfrbpq_1 $ previous sample of the same phase
Xedge2 t2 q2 h2 vdd vss sg13g2_xor2_1 $ marks a phase that toggled
Xdrive2 vdd vss t2 override d2 dn2 readout_drive $ make-before-break pair for DAC cell 2
XCwd2 d2 vss cparasitic c=8f $ estimated wire load to the DAC switch
XCwdn2 dn2 vss cparasitic c=8f $ estimated wire load to the DAC switch

* phase 3
Xsample3 q3 clkb p3 rst_n vdd vss sg13g2_dfrbpq_1 $ smallest flip-flop, one clock load per phase
Xhold3 h3 clkb q3 rst_n vdd vss sg13g2_dfrbpq_1 $ previous sample of the same phase
Xedge3 t3 q3 h3 vdd vss sg13g2_xor2_1 $ marks a phase that toggled
Xdrive3 vdd vss t3 override d3 dn3 readout_drive $ make-before-break pair for DAC cell 3
XCwd3 d3 vss cparasitic c=8f $ estimated wire load to the DAC switch
XCwdn3 dn3 vss cparasitic c=8f $ estimated wire load to the DAC switch

* phase 4
Xsample4 q4 clkb p4 rst_n vdd vss sg13g2_dfrbpq_1 $ smallest flip-flop, one clock load per phase
Xhold4 h4 clkb q4 rst_n vdd vss sg13g2_dfrbpq_1 $ previous sample of the same phase
Xedge4 t4 q4 h4 vdd vss sg13g2_xor2_1 $ marks a phase that toggled
Xdrive4 vdd vss t4 override d4 dn4 readout_drive $ make-before-break pair for DAC cell 4
XCwd4 d4 vss cparasitic c=8f $ estimated wire load to the DAC switch
XCwdn4 dn4 vss cparasitic c=8f $ estimated wire load to the DAC switch

* phase 5
Xsample5 q5 clkb p5 rst_n vdd vss sg13g2_dfrbpq_1 $ smallest flip-flop, one clock load per phase
Xhold5 h5 clkb q5 rst_n vdd vss sg13g2_dfrbpq_1 $ previous sample of the same phase
Xedge5 t5 q5 h5 vdd vss sg13g2_xor2_1 $ marks a phase that toggled
Xdrive5 vdd vss t5 override d5 dn5 readout_drive $ make-before-break pair for DAC cell 5
XCwd5 d5 vss cparasitic c=8f $ estimated wire load to the DAC switch
XCwdn5 dn5 vss cparasitic c=8f $ estimated wire load to the DAC switch

* phase 6
Xsample6 q6 clkb p6 rst_n vdd vss sg13g2_dfrbpq_1 $ smallest flip-flop, one clock load per phase
Xhold6 h6 clkb q6 rst_n vdd vss sg13g2_dfrbpq_1 $ previous sample of the same phase
Xedge6 t6 q6 h6 vdd vss sg13g2_xor2_1 $ marks a phase that toggled
Xdrive6 vdd vss t6 override d6 dn6 readout_drive $ make-before-break pair for DAC cell 6
XCwd6 d6 vss cparasitic c=8f $ estimated wire load to the DAC switch
XCwdn6 dn6 vss cparasitic c=8f $ estimated wire load to the DAC switch

* phase 7
Xsample7 q7 clkb p7 rst_n vdd vss sg13g2_dfrbpq_1 $ smallest flip-flop, one clock load per phase
Xhold7 h7 clkb q7 rst_n vdd vss sg13g2_dfrbpq_1 $ previous sample of the same phase
Xedge7 t7 q7 h7 vdd vss sg13g2_xor2_1 $ marks a phase that toggled
Xdrive7 vdd vss t7 override d7 dn7 readout_drive $ make-before-break pair for DAC cell 7
XCwd7 d7 vss cparasitic c=8f $ estimated wire load to the DAC switch
XCwdn7 dn7 vss cparasitic c=8f $ estimated wire load to the DAC switch

* phase 8
Xsample8 q8 clkb p8 rst_n vdd vss sg13g2_dfrbpq_1 $ smallest flip-flop, one clock load per phase
Xhold8 h8 clkb q8 rst_n vdd vss sg13g2_dfrbpq_1 $ previous sample of the same phase
Xedge8 t8 q8 h8 vdd vss sg13g2_xor2_1 $ marks a phase that toggled
Xdrive8 vdd vss t8 override d8 dn8 readout_drive $ make-before-break pair for DAC cell 8
XCwd8 d8 vss cparasitic c=8f $ estimated wire load to the DAC switch
XCwdn8 dn8 vss cparasitic c=8f $ estimated wire load to the DAC switch

* phase 9
Xsample9 q9 clkb p9 rst_n vdd vss sg13g2_dfrbpq_1 $ smallest flip-flop, one clock load per phase
Xhold9 h9 clkb q9 rst_n vdd vss sg13g2_dfrbpq_1 $ previous sample of the same phase
Xedge9 t9 q9 h9 vdd vss sg13g2_xor2_1 $ marks a phase that toggled
Xdrive9 vdd vss t9 override d9 dn9 readout_drive $ make-before-break pair for DAC cell 9
XCwd9 d9 vss cparasitic c=8f $ estimated wire load to the DAC switch
XCwdn9 dn9 vss cparasitic c=8f $ estimated wire load to the DAC switch

* phase 10
Xsample10 q10 clkb p10 rst_n vdd vss sg13g2_dfrbpq_1 $ smallest flip-flop, one clock load per phase
Xhold10 h10 clkb q10 rst_n vdd vss sg13g2_dfrbpq_1 $ previous sample of the same phase
Xedge10 t10 q10 h10 vdd vss sg13g2_xor2_1 $ marks a phase that toggled
Xdrive10 vdd vss t10 override d10 dn10 readout_drive $ make-before-break pair for DAC cell 10
XCwd10 d10 vss cparasitic c=8f $ estimated wire load to the DAC switch
XCwdn10 dn10 vss cparasitic c=8f $ estimated wire load to the DAC switch

* phase 11
Xsample11 q11 clkb p11 rst_n vdd vss sg13g2_dfrbpq_1 $ smallest flip-flop, one clock load per phase
Xhold11 h11 clkb q11 rst_n vdd vss sg13g2_dfrbpq_1 $ previous sample of the same phase
Xedge11 t11 q11 h11 vdd vss sg13g2_xor2_1 $ marks a phase that toggled
Xdrive11 vdd vss t11 override d11 dn11 readout_drive $ make-before-break pair for DAC cell 11
XCwd11 d11 vss cparasitic c=8f $ estimated wire load to the DAC switch
XCwdn11 dn11 vss cparasitic c=8f $ estimated wire load to the DAC switch

* phase 12
Xsample12 q12 clkb p12 rst_n vdd vss sg13g2_dfrbpq_1 $ smallest flip-flop, one clock load per phase
Xhold12 h12 clkb q12 rst_n vdd vss sg13g2_dfrbpq_1 $ previous sample of the same phase
Xedge12 t12 q12 h12 vdd vss sg13g2_xor2_1 $ marks a phase that toggled
Xdrive12 vdd vss t12 override d12 dn12 readout_drive $ make-before-break pair for DAC cell 12
XCwd12 d12 vss cparasitic c=8f $ estimated wire load to the DAC switch
XCwdn12 dn12 vss cparasitic c=8f $ estimated wire load to the DAC switch

* edge counters on p0
Xp0n p0n p0 vdd vss sg13g2_inv_1 $ falling edges of p0 clock the second counter
Xrise rq rqn p0 rqn rst_n vdd vss sg13g2_dfrbp_1 $ toggles on each rising edge of p0
Xfall fq fqn p0n fqn rst_n vdd vss sg13g2_dfrbp_1 $ toggles on each falling edge of p0

* counter samples
Xrisenow rs clkb rq rst_n vdd vss sg13g2_dfrbpq_1 $ rising counter at this clock
Xriseold rh clkb rs rst_n vdd vss sg13g2_dfrbpq_1 $ rising counter one clock earlier
Xfallnow fs clkb fq rst_n vdd vss sg13g2_dfrbpq_1 $ falling counter at this clock
Xfallold fh clkb fs rst_n vdd vss sg13g2_dfrbpq_1 $ falling counter one clock earlier
Xrose rose rs rh vdd vss sg13g2_xor2_1 $ p0 rose within the last sample
Xfell fell fs fh vdd vss sg13g2_xor2_1 $ p0 fell within the last sample

* sticky override
Xany any rose fell vdd vss sg13g2_or2_1 $ any edge on p0
Xboth both rose fell vdd vss sg13g2_and2_1 $ two edges on p0, the ring is past fs/2
Xnext keepn override any both vdd vss sg13g2_a21oi_1 $ inverse of the next override state
Xholdover overn override clkb keepn rst_n vdd vss sg13g2_dfrbp_1 $ stores the inverse, so reset sets the override
XCwov override vss cparasitic c=20f $ estimated wire load, override line over 13 slices

.ends readout

* Make-before-break drive for one DAC cell. The switches are PMOS, on when low, so the output that falls
* must fall first in both directions: a cross-coupled NOR pair lets neither output rise before the other
* has fallen, and both switches conduct for about one gate delay at each change. The override forces the
* mark high (d high, dn low).
.subckt readout_drive vdd vss t ov d dn
Xmn mn t ov vdd vss sg13g2_nor2_1 $ inverse of the mark, t or the override
Xdn dn t ov d vdd vss sg13g2_nor3_1 $ falls as soon as the mark rises, rises only after d has fallen
Xd d mn dn vdd vss sg13g2_nor2_1 $ falls as soon as the mark falls, rises only after dn has fallen
.ends readout_drive
