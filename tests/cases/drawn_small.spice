* A small netlist written for the drawn-ratio reader's test: two units of Cf1 and one of each other role.
.subckt tune_array VGP V1P TOP1P BR1P BXN SUMP BXP BP G1P G2P G3P G4P BN G1N G2N G3N G4N
XC1 VGP V1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XC2 VGP V1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XC3 TOP1P BR1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XC4 TOP1P BXN sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XC5 SUMP BXP sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XC6 TOP1P BP sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XC7 TOP1P G1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XC8 TOP1P G1P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XC9 TOP1P G2P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XC10 TOP1P G3P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XC11 TOP1P G4P sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XC12 SUMP BN sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XC13 SUMP G1N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XC14 SUMP G2N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XC15 SUMP G3N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XC16 SUMP G4N sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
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
