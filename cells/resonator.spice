* Sharne resonator: Longo's two unit-delay cells in Zhu's single-parameter resonator.
*
*   v1[n+1] = k(u[n] - d[n]) - 2a v1[n] - v2[n]     cell 1: sc1 + tune_array + ota
*   v2[n+1] = v1[n]                                  cell 2: sc2 + ota
*   y[n]    = -(a v1[n] + v2[n])                     sum nodes SUMP/SUMN (tune_array), to the comparator
*
* k = Cin/Cf1 = 2/24, a = +-n/48 for n units of the tuning bank (T3..T0, SAP/SAN).
* Both cells hold in phase 1 while every capacitor samples v1, v2 and u; both transfer in phase 2.
* States are differential: v1 = V1P - V1N, v2 = V2P - V2N; full scale is VDD differential.

.subckt resonator VDD VSS VCM VINP VINN V1P V1N V2P V2N SUMP SUMN D DB RST T3 T2 T1 T0 SAP SAN
+ VBN VCN VCP VBP P1 P1B P2 P2B P1D P1DB P2D P2DB
* cell 1: input and DAC branches, top-node and reset switches
xsc1 VDD VSS VCM VINP VINN TOP1P TOP1N VGP VGN V1P V1N D DB RST P1 P1B P2 P2B P1D P1DB P2D P2DB sc1
* the matched array: Cf1, Cr1, Cx21, the 2|a| bank and the comparator's sum network
xarr VDD VSS VCM V1P V1N V2P V2N VGP VGN TOP1P TOP1N SUMP SUMN T3 T2 T1 T0 SAP SAN
+ P1 P1B P1D P1DB P2D P2DB tune_array
* OTA1: Cf1 runs V1P -> VGP (its INN) and V1N -> VGN (its INP)
xota1 VDD VSS VGN VGP V1P V1N VCM VBN VCN VCP VBP P1 P1B P2 P2B ota
* cell 2
xsc2 VDD VSS VCM V1P V1N V2P V2N VG2P VG2N RST P1 P1B P2 P2B P1D P1DB P2D P2DB sc2
xota2 VDD VSS VG2N VG2P V2P V2N VCM VBN VCN VCP VBP P1 P1B P2 P2B ota
.ends resonator
