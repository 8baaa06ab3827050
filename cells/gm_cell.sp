.subckt gm_cell AVDD AVSS INP INN CK CKB HOLD HOLDB VBP VBN OUT

* TAIL
XMT TAIL VBP AVDD AVDD sg13_hv_pmos w=1u l=4u m=5  ; five unit current sources, 5 x IU

* CLOCK INVERTERS
* The input TGs take their PMOS gates from local inverters rather than from the
* opposite clock, so both TGs are open during the break-before-make gap and VA is
* never shorted to VB. The inverters also drive the mirror chopper.
XMI1 CKN CK AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XMI2 CKN CK AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XMI3 CKBN CKB AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XMI4 CKBN CKB AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u

* INPUT CHOPPER
XMC1 INP CK G1 AVSS sg13_hv_nmos w=0.5u l=0.45u  ; straight
XMC2 INP CKN G1 AVDD sg13_hv_pmos w=0.5u l=0.4u
XMC3 INN CK G2 AVSS sg13_hv_nmos w=0.5u l=0.45u
XMC4 INN CKN G2 AVDD sg13_hv_pmos w=0.5u l=0.4u
XMC5 INP CKB G2 AVSS sg13_hv_nmos w=0.5u l=0.45u  ; crossed
XMC6 INP CKBN G2 AVDD sg13_hv_pmos w=0.5u l=0.4u
XMC7 INN CKB G1 AVSS sg13_hv_nmos w=0.5u l=0.45u
XMC8 INN CKBN G1 AVDD sg13_hv_pmos w=0.5u l=0.4u

* INPUT PAIR
* Bulk on AVDD raises |VGS| by about 0.3 V, which is the headroom the cascode and
* the output need at ff, 110 C and 3.0 V.
XM1 D1 G1 TAIL AVDD sg13_hv_pmos w=40u l=1u  ; weak inversion, gm/Id near 26 at tt
XM2 D2 G2 TAIL AVDD sg13_hv_pmos w=40u l=1u  ; weak inversion, gm/Id near 26 at tt

* CASCODE CHOPPER
* Driven straight from CK and CKB, so all four switches conduct during the gap.
* That make-before-break keeps the pair drains out of triode.
XMK1 D1 CKB S3 AVDD sg13_hv_pmos w=1u l=0.4u  ; straight
XMK2 D2 CKB S4 AVDD sg13_hv_pmos w=1u l=0.4u
XMK3 D1 CK S4 AVDD sg13_hv_pmos w=1u l=0.4u  ; crossed
XMK4 D2 CK S3 AVDD sg13_hv_pmos w=1u l=0.4u

* PMOS CASCODES
XM3 YD VCP S3 AVDD sg13_hv_pmos w=10u l=1u  ; weak inversion, low |VGS|
XM4 OI VCP S4 AVDD sg13_hv_pmos w=10u l=1u

* MIRROR LOAD
XM5 YD VCN X5 AVSS sg13_hv_nmos w=4u l=2u
XM6 OI VCN X6 AVSS sg13_hv_nmos w=4u l=2u
XM7 Y7 YD AVSS AVSS sg13_hv_nmos w=4u l=4u  ; L=4u for ro
XM8 Y8 YD AVSS AVSS sg13_hv_nmos w=4u l=4u

* MIRROR CHOPPER
* The weak-inversion mirror alone gives about 2 mV of input offset (1 sigma), so its
* two halves are swapped as well. The gates come from the local inverters, which
* keeps all four switches on during the gap and never floats the cascode sources.
XMM1 X5 CKBN Y7 AVSS sg13_hv_nmos w=1u l=0.45u  ; straight
XMM2 X6 CKBN Y8 AVSS sg13_hv_nmos w=1u l=0.45u
XMM3 X5 CKN Y8 AVSS sg13_hv_nmos w=1u l=0.45u  ; crossed
XMM4 X6 CKN Y7 AVSS sg13_hv_nmos w=1u l=0.45u

* PMOS CASCODE BIAS
* VCP hangs one diode below TAIL, so it follows the input common mode and the pair
* |VGS| over supply and corner. The diode runs at a higher current density than the
* cascodes, which leaves 0.17 to 0.24 V across the pair.
XMBP1 BP1 VBP AVDD AVDD sg13_hv_pmos w=1u l=4u  ; two units in series, about IU/2
XMBP2 TAIL VBP BP1 AVDD sg13_hv_pmos w=1u l=4u  ; replaces the diode current in TAIL
XMDP VCP VCP TAIL AVDD sg13_hv_pmos w=0.5u l=8u
XMBN1 VCP VBN BN1 AVSS sg13_hv_nmos w=1u l=4u  ; two units in series, about IU/2
XMBN2 BN1 VBN AVSS AVSS sg13_hv_nmos w=1u l=4u

* NMOS CASCODE BIAS
XMBP3 BP3 VBP AVDD AVDD sg13_hv_pmos w=1u l=4u  ; two units in series, about IU/2
XMBP4 VCN VBP BP3 AVDD sg13_hv_pmos w=1u l=4u
XMDN VCN VCN AVSS AVSS sg13_hv_nmos w=0.5u l=20u  ; long, sets X5 and X6 near 0.18 V

* OUTPUT SWITCH
XMO1 OI HOLDB OUT AVSS sg13_hv_nmos w=0.5u l=0.45u  ; open while HOLD is high
XMO2 OI HOLD OUT AVDD sg13_hv_pmos w=0.5u l=0.4u
.ends gm_cell
