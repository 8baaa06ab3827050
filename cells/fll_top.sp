.subckt fll_top AVDD AVSS DVDD DVSS EN PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8

* BIAS
XBIAS AVDD AVSS EN VBP VBN VSTART READY bias

* BRIDGE AND LOOP FILTER
XBRIDGE AVDD AVSS EN HOLD HOLDB PHI1 PHI1B PHI2 PHI2B VA VB bridge
XGM AVDD AVSS VA VB CK CKB HOLD HOLDB VBP VBN VLPF gm_cell
XLPF AVDD AVSS EN VLPF VSTART VBN HOLD HOLDB loop_cap

* OSCILLATOR AND CLOCKS
XVCO AVDD AVSS EN VLPF P0 P1 P2 P3 P4 P5 P6 P7 P8 vco
XCLK AVDD AVSS EN READY VBN P0 P2 PHI1 PHI1B PHI2 PHI2B CK CKB HOLD HOLDB clock_gen
XLD DVDD DVSS P0 P1 P2 P3 P4 P5 P6 P7 P8 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 level_down

* WIRE LOADS
* routes between blocks at 0.1 fF/um: VA and VB 80 um to the gm cell, VLPF
* 100 um to the VCO, each ring node 20 um to level_down placed beside the
* ring, phases 60 um
CWVA VA AVSS 8f
CWVB VB AVSS 8f
CWLPF VLPF AVSS 10f
CWP0 P0 AVSS 2f
CWP1 P1 AVSS 2f
CWP2 P2 AVSS 2f
CWP3 P3 AVSS 2f
CWP4 P4 AVSS 2f
CWP5 P5 AVSS 2f
CWP6 P6 AVSS 2f
CWP7 P7 AVSS 2f
CWP8 P8 AVSS 2f
CWPHI1 PHI1 AVSS 6f
CWPHI1B PHI1B AVSS 6f
CWPHI2 PHI2 AVSS 6f
CWPHI2B PHI2B AVSS 6f
.ends
