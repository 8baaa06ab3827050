.subckt loop_cap AVDD AVSS EN VLPF VSTART VBN HOLD HOLDB

* ENABLE
XMENP ENB EN AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XMENN ENB EN AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u

* CLPF AND ZERO
* R_z*CLPF must equal the bridge pole R*Cf/2 over the corners, so CLPF is hv
* PMOS only (same oxide as Cf, no cmim) and R_z is rhigh at the transducer width.
* The PMOS stays inverted for VCAP from 0.5 to 1.8 V at 3.0 V.
* 71 pF sets 1/wc near 3 to 4 us in the lock runs, and C2 keeps its pole near
* 11/(R_z*CLPF).
XCLPF AVDD VCAP AVDD AVDD sg13_hv_pmos w=100u l=20u m=8  ; 71 pF at tt, 0.016 mm2
XRZ VLPF VCAP AVSS rhigh w=2u l=87u b=3  ; 251 kOhm at tt, R_z*CLPF = R*Cf/2 = 17.8 us
XC2 AVDD VLPF AVDD AVDD sg13_hv_pmos w=84u l=20u m=1  ; 7.5 pF at tt, CLPF/10 against the f/8 ripple

* DISCHARGE WHILE DISABLED
* VLPF would otherwise drift on leakage while EN is low and end HOLD too early
XMDIS VLPF ENB AVSS AVSS sg13_hv_nmos w=2u l=0.45u

* R_Z BYPASS DURING HOLD
* Without it VLPF trails VCAP by R_z*C2 (2.4 us at ss_cold), and the precharge
* took 10.4 us there. HOLD is forced high while EN is low, so VCAP is also
* discharged through this switch and XMDIS.
XMZN VLPF HOLD VCAP AVSS sg13_hv_nmos w=1u l=0.45u  ; small, little charge onto C2 when HOLD falls
XMZP VLPF HOLDB VCAP AVDD sg13_hv_pmos w=1u l=0.4u

* FOLLOWER BIAS
* 50 units from VBN give about 5 uA, mirrored 16 times into an 80 uA tail
XMB1 PB VBN HB AVSS sg13_hv_nmos w=50u l=4u
XMB2 HB HOLD AVSS AVSS sg13_hv_nmos w=2u l=0.45u
XMBP PB PB AVDD AVDD sg13_hv_pmos w=4u l=2u
XMBOFF PB HOLD AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u

* FOLLOWER
* single stage on VCAP, below R_z, so the precharge does not wait on R_z*CLPF;
* CLPF is the compensation
XMT TAIL PB AVDD AVDD sg13_hv_pmos w=64u l=2u
* wide short pair, so the linear end of the precharge is short against the slew
XMI1 DN VSTART TAIL AVDD sg13_hv_pmos w=100u l=1u
XMI2 VCAP VCAP TAIL AVDD sg13_hv_pmos w=100u l=1u
* long mirror keeps the systematic offset near 1 mV
XMN3 DN DN AVSS AVSS sg13_hv_nmos w=8u l=4u
XMN4 VCAP DN AVSS AVSS sg13_hv_nmos w=8u l=4u
XMNOFF DN HOLDB AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
* With HOLD low XMT's subthreshold leakage would still flow through the pair,
* which steers it into VCAP with a few nS about VSTART, where the loop locks.
* TAIL held at AVSS cuts both pair devices off; minimum size, it sinks leakage.
XMTOFF TAIL HOLDB AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u

* WIRE LOADS
* about 10 um of route at 0.1 fF/um on each inner net, 50 um across CLPF on VCAP
CWENB ENB AVSS 1f
CWPB PB AVSS 1f
CWHB HB AVSS 1f
CWTAIL TAIL AVSS 1f
CWDN DN AVSS 1f
CWCAP VCAP AVSS 5f
.ends
