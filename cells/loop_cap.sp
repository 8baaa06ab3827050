.subckt loop_cap AVDD AVSS EN VLPF VSTART VBN HOLD HOLDB

* ENABLE
XMENP ENB EN AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XMENN ENB EN AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u

* CLPF
* 450 pF of hv PMOS to AVDD, inverted over the whole VLPF range, under 150 pF
* of cap_cmim on the same footprint, about 0.11 mm2 for the stack. The cmim
* corner spread runs against the MOS one, so the sum stays near 600 pF
XCLPF AVDD VLPF AVDD AVDD sg13_hv_pmos w=100u l=20u m=51
* 70 um tiles stay under the 5625 um2 limit of one MIM; bottom plate on AVDD
XCMIM VLPF AVDD cap_cmim w=70u l=70u m=20

* DISCHARGE WHILE DISABLED
* VLPF would otherwise drift on leakage while EN is low and end HOLD too early
XMDIS VLPF ENB AVSS AVSS sg13_hv_nmos w=2u l=0.45u

* FOLLOWER BIAS
* 50 units from VBN give about 5 uA, mirrored 16 times into an 80 uA tail
XMB1 PB VBN HB AVSS sg13_hv_nmos w=50u l=4u
XMB2 HB HOLD AVSS AVSS sg13_hv_nmos w=2u l=0.45u
XMBP PB PB AVDD AVDD sg13_hv_pmos w=4u l=2u
XMBOFF PB HOLD AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u

* FOLLOWER
* single stage, VLPF is its output, CLPF is the compensation
XMT TAIL PB AVDD AVDD sg13_hv_pmos w=64u l=2u
* wide short pair, so the linear end of the precharge is short against the slew
XMI1 DN VSTART TAIL AVDD sg13_hv_pmos w=100u l=1u
XMI2 VLPF VLPF TAIL AVDD sg13_hv_pmos w=100u l=1u
* long mirror keeps the systematic offset near 1 mV
XMN3 DN DN AVSS AVSS sg13_hv_nmos w=8u l=4u
XMN4 VLPF DN AVSS AVSS sg13_hv_nmos w=8u l=4u
XMNOFF DN HOLDB AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u

* WIRE LOADS
* about 10 um of route at 0.1 fF/um on each inner net
CWENB ENB AVSS 1f
CWPB PB AVSS 1f
CWHB HB AVSS 1f
CWTAIL TAIL AVSS 1f
CWDN DN AVSS 1f
.ends
