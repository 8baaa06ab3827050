* LOGIC PRIMITIVES
.subckt clock_gen_inv IN OUT AVDD AVSS
XP OUT IN AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XN OUT IN AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
.ends

.subckt clock_gen_nor2 A B OUT AVDD AVSS
XPA mid A AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XPB OUT B mid AVDD sg13_hv_pmos w=0.3u l=0.4u
XNA OUT A AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XNB OUT B AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
.ends

.subckt clock_gen_nand2 A B OUT AVDD AVSS
XPA OUT A AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XPB OUT B AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XNA OUT A mid AVSS sg13_hv_nmos w=0.3u l=0.45u
XNB mid B AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
.ends

* clocked inverter, drives OUT while EN is high
.subckt clock_gen_cinv IN OUT EN ENB AVDD AVSS
XP1 p1 IN AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XP2 OUT ENB p1 AVDD sg13_hv_pmos w=0.3u l=0.4u
XN2 OUT EN n1 AVSS sg13_hv_nmos w=0.3u l=0.45u
XN1 n1 IN AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
.ends

* TG between A and B, on while EN is high
.subckt clock_gen_tg A B EN ENB AVDD AVSS
XN A EN B AVSS sg13_hv_nmos w=0.3u l=0.45u
XP A ENB B AVDD sg13_hv_pmos w=0.3u l=0.4u
.ends

* DELAYED FALL
* OUT follows IN high at once and falls about 15 ns after IN falls. INB is the
* complement of IN. The slow node only opens the pull-down of the NAND, and the
* feedback device snaps it up once OUT falls, so no gate sits in crowbar for long.
.subckt clock_gen_delay IN INB OUT AVDD AVSS
XNR slow IN AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XPS sw IN AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XPL slow AVSS sw AVDD sg13_hv_pmos w=0.3u l=20u   ; charging current near 1 uA sets the delay
XPF slow OUT AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XCS AVSS slow AVSS AVSS sg13_hv_nmos w=2u l=2u     ; MOS load on the slow node, about 12 fF in inversion
XPA OUT slow AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XPB OUT INB AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XNA OUT slow mid AVSS sg13_hv_nmos w=0.3u l=0.45u
XNB mid INB AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
.ends

* STATIC FLIP-FLOP
* Q takes D when C falls. RST forces Q low and QB high without any fight.
.subckt clock_gen_dff D C CB Q QB RST RSTB AVDD AVSS
XTM D am C CB AVDD AVSS clock_gen_tg
Xgm am RSTB bm AVDD AVSS clock_gen_nand2
XFM bm am CB C AVDD AVSS clock_gen_cinv
XTS bm QB CB C AVDD AVSS clock_gen_tg
Xgs QB RST Q AVDD AVSS clock_gen_nor2
XFS Q QB C CB AVDD AVSS clock_gen_cinv
.ends

.subckt clock_gen AVDD AVSS EN READY TAP PH1 PH1B PH2 PH2B CK CKB HOLD HOLDB

* TAP STAGE
* One unit input on TAP. While X is high the pull-down runs through a long
* diode-connected device, and while X is low the pull-up does, so the crowbar
* current on the slow ring ramps stays below about 1 uA. The bypass devices
* follow Y and make the stage regenerative with hysteresis.
XPI x TAP pu AVDD sg13_hv_pmos w=0.3u l=0.4u      ; unit input
XNI x TAP pd AVSS sg13_hv_nmos w=0.3u l=0.45u     ; unit input
XPD pu pu AVDD AVDD sg13_hv_pmos w=0.3u l=10u     ; starved pull-up, L for low crowbar
XPB pu y AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XND pd pd ne AVSS sg13_hv_nmos w=0.3u l=10u       ; starved pull-down, L for low crowbar
XNB pd y ne AVSS sg13_hv_nmos w=0.3u l=0.45u
XNE ne EN AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XPE x EN AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u     ; X high while disabled

XIY x y AVDD AVSS clock_gen_inv
XIS y s AVDD AVSS clock_gen_inv

* NON-OVERLAP
Xn1 y d2 n1 AVDD AVSS clock_gen_nor2
Xn2 s d1 n2 AVDD AVSS clock_gen_nor2
XD1 n1 n1b d1 AVDD AVSS clock_gen_delay
XD2 n2 n2b d2 AVDD AVSS clock_gen_delay

* PHASE DRIVERS
XI1b n1 n1b AVDD AVSS clock_gen_inv
XI1 n1b PH1 AVDD AVSS clock_gen_inv
XI1n n1 PH1B AVDD AVSS clock_gen_inv
XI2b n2 n2b AVDD AVSS clock_gen_inv
XI2 n2b PH2 AVDD AVSS clock_gen_inv
XI2n n2 PH2B AVDD AVSS clock_gen_inv

* RESET
Xrst EN READY rst AVDD AVSS clock_gen_nand2
Xrstb rst rstb AVDD AVSS clock_gen_inv

* DIVIDER AND START COUNT
Xb0 q0b n1b n1 q0 q0b rst rstb AVDD AVSS clock_gen_dff
Xb1 q1b q0 q0b q1 q1b rst rstb AVDD AVSS clock_gen_dff
Xb2 q2b q1 q1b q2 q2b rst rstb AVDD AVSS clock_gen_dff
Xb3 q3b q2 q2b q3 q3b rst rstb AVDD AVSS clock_gen_dff
Xb4 q4b q3 q3b q4 q4b rst rstb AVDD AVSS clock_gen_dff
Xb5 q5b q4 q4b q5 q5b rst rstb AVDD AVSS clock_gen_dff
Xdone AVDD q5 q5b done doneb rst rstb AVDD AVSS clock_gen_dff

* CHOPPER CLOCKS
Xk1 q2b dkb k1 AVDD AVSS clock_gen_nor2
Xk2 q2 dk k2 AVDD AVSS clock_gen_nor2
XDK k1 k1b dk AVDD AVSS clock_gen_delay
XDKB k2 k2b dkb AVDD AVSS clock_gen_delay
XIk1 k1 k1b AVDD AVSS clock_gen_inv
XIk1o k1b CK AVDD AVSS clock_gen_inv
XIk2 k2 k2b AVDD AVSS clock_gen_inv
XIk2o k2b CKB AVDD AVSS clock_gen_inv

* HOLD DRIVERS
XIh done HOLD AVDD AVSS clock_gen_inv
XIhb doneb HOLDB AVDD AVSS clock_gen_inv

.ends
