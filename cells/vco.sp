.subckt vco AVDD AVSS EN VCTRL P0 P1 P2 P3 P4 P5 P6 P7 P8

* ENABLE INVERTER
XMENP ENB EN AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XMENN ENB EN AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u

* V-TO-I
XMVIEN VBP EN DRN AVSS sg13_hv_nmos w=0.3u l=0.45u
XMVI DRN VCTRL SRC AVSS sg13_hv_nmos w=1u l=4u  ; W/L 0.25 sets VCTRL near 0.85 V at f0
XRDEG SRC AVSS AVSS rhigh w=0.5u l=1760u  ; 5.7 MOhm at tt, 0.22 V across it at f0

* BIAS MIRRORS
XMPD PDIO VBP AVDD AVDD sg13_hv_pmos w=0.3u l=4u
XMPDEN VBP ENB PDIO AVDD sg13_hv_pmos w=0.3u l=0.4u
XMPN VBN VBP AVDD AVDD sg13_hv_pmos w=0.3u l=4u
XMNDEN VBN EN NDIO AVSS sg13_hv_nmos w=0.3u l=0.45u
XMND NDIO VBN AVSS AVSS sg13_hv_nmos w=0.3u l=4.2u

* STATIC RING WHILE EN IS LOW
* The starvers are driven fully on and the diodes are cut off, so the ring is
* plain CMOS logic. Stage 0 loses its pull-down and XMHOLD pulls P0 high, so
* every node sits at a rail with no supply current. EN high releases stage 0
* first and a single wave starts from P0.
XMPOFF VBP ENB AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XMNOFF VBN EN AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XMN0EN VBN0 EN VBN AVSS sg13_hv_nmos w=0.3u l=0.45u
XMN0OFF VBN0 ENB AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XMHOLD P0 EN AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u  ; an off copy sits on P1 to P8

* RING
XS0 AVDD AVSS VBP VBN0 P8 P0 vco_stage
XS1 AVDD AVSS VBP VBN P0 P1 vco_stage
XS2 AVDD AVSS VBP VBN P1 P2 vco_stage
XS3 AVDD AVSS VBP VBN P2 P3 vco_stage
XS4 AVDD AVSS VBP VBN P3 P4 vco_stage
XS5 AVDD AVSS VBP VBN P4 P5 vco_stage
XS6 AVDD AVSS VBP VBN P5 P6 vco_stage
XS7 AVDD AVSS VBP VBN P6 P7 vco_stage
XS8 AVDD AVSS VBP VBN P7 P8 vco_stage

* DUMMY TAP INPUTS
* clock_gen taps P0 and P2, so P2 only needs the hold-device copy
XD1 AVDD AVSS P1 vco_dummy_input
XD2 AVDD P2 vco_dummy_hold
XD3 AVDD AVSS P3 vco_dummy_input
XD4 AVDD AVSS P4 vco_dummy_input
XD5 AVDD AVSS P5 vco_dummy_input
XD6 AVDD AVSS P6 vco_dummy_input
XD7 AVDD AVSS P7 vco_dummy_input
XD8 AVDD AVSS P8 vco_dummy_input

* WIRE LOADS
* about 10 um of route at 0.1 fF/um on each bias net; nets that only drive
* gates also need it for the transient solver to converge
CWENB ENB AVSS 2f
CWVBP VBP AVSS 1f
CWVBN VBN AVSS 1f
CWVBN0 VBN0 AVSS 1f
CWPDIO PDIO AVSS 1f
CWNDIO NDIO AVSS 1f
CWDRN DRN AVSS 1f
CWSRC SRC AVSS 1f
.ends vco

.subckt vco_stage AVDD AVSS VBP VBN IN OUT
* The starvers are short against their L = 4u diodes, so their mirror gain rises
* by 1.25 to 1.35 from ss_cold to ff_hot. This keeps the drop across XRDEG at f0
* within 0.20 to 0.27 V over the corners, and with it the spread of Kvco/f0.
XMPS TOP VBP AVDD AVDD sg13_hv_pmos w=0.6u l=0.65u ng=2  ; 1:17 from the diode at tt, 0.3u fingers as the diode
XMPW OUT IN TOP AVDD sg13_hv_pmos w=0.3u l=0.4u  ; minimum, sets node load
XMNW OUT IN BOT AVSS sg13_hv_nmos w=0.3u l=0.45u
XMNS BOT VBN AVSS AVSS sg13_hv_nmos w=2.1u l=1.2u ng=7  ; 1:14 at tt, balances rise and fall delays over corners
CW OUT AVSS 0.5f  ; ring route, about 5 um at 0.1 fF/um
CWT TOP AVSS 1f  ; starver drain, about 10 um of route
CWB BOT AVSS 1f
.ends vco_stage

.subckt vco_dummy_input AVDD AVSS IN
XMN AVSS IN AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XMP AVDD IN AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XMHOLD IN AVDD AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u  ; matches the P0 hold-up drain
CW IN AVSS 2f  ; matches the TAP route, about 20 um at 0.1 fF/um
.ends vco_dummy_input

.subckt vco_dummy_hold AVDD IN
XMHOLD IN AVDD AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u  ; matches the P0 hold-up drain
.ends vco_dummy_hold
