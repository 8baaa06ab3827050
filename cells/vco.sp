.subckt vco AVDD AVSS EN VCTRL P0 P1 P2 P3 P4 P5 P6 P7 P8

* ENABLE INVERTER
XMENP ENB EN AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XMENN ENB EN AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u

* V-TO-I
XMVIEN VBP EN DRN AVSS sg13_hv_nmos w=0.3u l=0.45u
XMVI DRN VCTRL SRC AVSS sg13_hv_nmos w=1u l=4u  ; near moderate inversion, lifts VCTRL by 70 mV
XRDEG SRC AVSS AVSS rhigh w=0.5u l=1760u  ; about 5.2 MOhm, 0.24 V at f0

* BIAS MIRRORS
XMPD VBP VBP AVDD AVDD sg13_hv_pmos w=0.3u l=8u  ; 1:16 into each starver
XMPN VBN VBP AVDD AVDD sg13_hv_pmos w=0.3u l=16u  ; half current to save power
XMND VBN VBN AVSS AVSS sg13_hv_nmos w=0.3u l=16u  ; 1:32 into each starver
XMPOFF VBP EN AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XMNOFF VBN ENB AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u

* RING
XS0 AVDD AVSS VBP VBN P8 P0 vco_stage
XS1 AVDD AVSS VBP VBN P0 P1 vco_stage
XS2 AVDD AVSS VBP VBN P1 P2 vco_stage
XS3 AVDD AVSS VBP VBN P2 P3 vco_stage
XS4 AVDD AVSS VBP VBN P3 P4 vco_stage
XS5 AVDD AVSS VBP VBN P4 P5 vco_stage
XS6 AVDD AVSS VBP VBN P5 P6 vco_stage
XS7 AVDD AVSS VBP VBN P6 P7 vco_stage
XS8 AVDD AVSS VBP VBN P7 P8 vco_stage

* RESET WHILE EN IS LOW
* Even nodes are held low and odd nodes high, so only stage 0 sees a conflict and
* a single wave starts. Every node also carries the unused opposite device.
XR0 AVDD AVSS EN ENB P0 vco_hold_low
XR1 AVDD AVSS EN ENB P1 vco_hold_high
XR2 AVDD AVSS EN ENB P2 vco_hold_low
XR3 AVDD AVSS EN ENB P3 vco_hold_high
XR4 AVDD AVSS EN ENB P4 vco_hold_low
XR5 AVDD AVSS EN ENB P5 vco_hold_high
XR6 AVDD AVSS EN ENB P6 vco_hold_low
XR7 AVDD AVSS EN ENB P7 vco_hold_high
XR8 AVDD AVSS EN ENB P8 vco_hold_low

* DUMMY TAP INPUTS
XD1 AVDD AVSS P1 vco_dummy_input
XD2 AVDD AVSS P2 vco_dummy_input
XD3 AVDD AVSS P3 vco_dummy_input
XD4 AVDD AVSS P4 vco_dummy_input
XD5 AVDD AVSS P5 vco_dummy_input
XD6 AVDD AVSS P6 vco_dummy_input
XD7 AVDD AVSS P7 vco_dummy_input
XD8 AVDD AVSS P8 vco_dummy_input

.ends vco

.subckt vco_stage AVDD AVSS VBP VBN IN OUT
XMPS TOP VBP AVDD AVDD sg13_hv_pmos w=0.6u l=1u  ; small gate area, fast bias settling
XMPW OUT IN TOP AVDD sg13_hv_pmos w=0.3u l=0.4u  ; minimum, sets node load
XMNW OUT IN BOT AVSS sg13_hv_nmos w=0.3u l=0.45u
XMNS BOT VBN AVSS AVSS sg13_hv_nmos w=0.6u l=1u
CW OUT AVSS 0.5f  ; ring route, about 5 um at 0.1 fF/um
.ends vco_stage

.subckt vco_hold_low AVDD AVSS EN ENB NODE
XMN NODE ENB AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XMP NODE AVDD AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u  ; off, load balance
.ends vco_hold_low

.subckt vco_hold_high AVDD AVSS EN ENB NODE
XMP NODE EN AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XMN NODE AVSS AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u  ; off, load balance
.ends vco_hold_high

.subckt vco_dummy_input AVDD AVSS IN
XMN AVSS IN AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XMP AVDD IN AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
CW IN AVSS 2f  ; matches the TAP route, about 20 um at 0.1 fF/um
.ends vco_dummy_input
