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
* Estimated wiring (no layout yet; the drawn array replaces its part by extraction). A minimum-width met1/met2
* line over field, with its neighbours, is taken as 0.1 fF/um (area about 0.03 fF/um, fringe and coupling the
* rest). Lengths from the planned floor plan: the array in the middle, OTA1 and sc1 on its left, cell 2 and
* the comparator on its right, clkgen above.
* the eight phase lines: clkgen to every switch of both cells and the array, 400 um each: 40 fF
cwp1 P1 VSS 40f
cwp1b P1B VSS 40f
cwp2 P2 VSS 40f
cwp2b P2B VSS 40f
cwp1d P1D VSS 40f
cwp1db P1DB VSS 40f
cwp2d P2D VSS 40f
cwp2db P2DB VSS 40f
* cell 1's output v1: OTA1 to Cf1, Cx21, the bank's sign switches, sc2 and the sum network, 300 um: 30 fF
cwv1p V1P VSS 30f
cwv1n V1N VSS 30f
* cell 2's output v2: OTA2 to Cr1, Cr2 and the sum network, 300 um: 30 fF
cwv2p V2P VSS 30f
cwv2n V2N VSS 30f
* OTA1's virtual grounds: the array's and sc1's top plates to OTA1's inputs, 60 um: 6 fF
cwvgp VGP VSS 6f
cwvgn VGN VSS 6f
* cell 1's top nodes TOP1P/N between sc1's switches and the array, 80 um: 8 fF
cwt1p TOP1P VSS 8f
cwt1n TOP1N VSS 8f
* cell 2's virtual grounds, inside cell 2 next to OTA2, 40 um: 4 fF
cwvg2p VG2P VSS 4f
cwvg2n VG2N VSS 4f
* the sum nodes: the array's sum-network top plates to the comparator's input pair, 100 um: 10 fF
cwsump SUMP VSS 10f
cwsumn SUMN VSS 10f
* D and DB: the comparator to sc1's DAC inverters, 200 um: 20 fF
cwd D VSS 20f
cwdb DB VSS 20f
.ends resonator
