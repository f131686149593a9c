* A small netlist written for the drawn-ratio reader's test: two units of Cf1 and of y bank group 1, one of
* each other role, named as xschem names the units of a vectored instance (XCF1P[1], XCF1P[0]).
.subckt tune_array VGP V1P TOP1P BR1P BXN SUMP YQP BP G1P G2P G3P G4P YBP YG1P YG2P YG3P YG4P
XCF1P[1] VGP V1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCF1P[0] VGP V1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCR1P TOP1P BR1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCX21P TOP1P BXN sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCYQP SUMP YQP sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCB0P TOP1P BP sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCB1P[1] TOP1P G1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCB1P[0] TOP1P G1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCB2P TOP1P G2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCB3P TOP1P G3P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCB4P TOP1P G4P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCYB0P SUMP YBP sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCYG1P[1] SUMP YG1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCYG1P[0] SUMP YG1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCYG2P SUMP YG2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCYG3P SUMP YG3P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCYG4P SUMP YG4P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
.ends
.subckt sc1 TOP1P BIP BDP
XC1 TOP1P BIP sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XC2 TOP1P BDP sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
.ends
.subckt sc2 VG2P V2P TOP2P BR2P BXP
XC1 VG2P V2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
+ 
XC2 TOP2P BR2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XC3 TOP2P BXP sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
.ends
