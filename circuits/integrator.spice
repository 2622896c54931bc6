* integrator

.subckt integrator vdd vss inp inn vop von vcmo vbp vbpc vbn vbnc
Xota vdd vss inp inn vop von vcmo vbp vbpc vbn vbnc ota
XCp von inp cap_cmim w=82u l=82u $ 10 pF, sets 24.4 mV per code
XCn vop inn cap_cmim w=82u l=82u $ matches XCp
.ends integrator
