* LOGIC PRIMITIVES
* Every net, stack nodes included, carries 1 fF of estimated wire (about 10 um
* of route at 0.1 fF/um). The PSP hv models stop with a timestep too small on
* nets that only drive gates and have no wire load.
.subckt clock_gen_inv IN OUT AVDD AVSS
XP OUT IN AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XN OUT IN AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
Cw_out OUT AVSS 1f   ; 10 um at 0.1 fF/um
.ends

* keeper, about 2 uA at full gate drive
.subckt clock_gen_weak IN OUT AVDD AVSS
XP OUT IN AVDD AVDD sg13_hv_pmos w=0.3u l=4u   ; L=4u so any writer wins
XN OUT IN AVSS AVSS sg13_hv_nmos w=0.3u l=4u   ; L=4u so any writer wins
.ends

.subckt clock_gen_nand2 A B OUT AVDD AVSS
XPA OUT A AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XPB OUT B AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XNA OUT A mid AVSS sg13_hv_nmos w=0.3u l=0.45u
XNB mid B AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
Cw_mid mid AVSS 1f   ; 10 um at 0.1 fF/um
Cw_out OUT AVSS 1f   ; 10 um at 0.1 fF/um
.ends

* NOR whose inputs B and C carry the same signal, C delayed. B alone drives
* the pull-down and C alone the pull-up, so OUT falls as soon as B rises and
* rises only after C has fallen.
.subckt clock_gen_nor2d A B C OUT AVDD AVSS
XPA mid A AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XPC OUT C mid AVDD sg13_hv_pmos w=0.3u l=0.4u
XNA OUT A AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XNB OUT B AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
Cw_mid mid AVSS 1f   ; 10 um at 0.1 fF/um
Cw_out OUT AVSS 1f   ; 10 um at 0.1 fF/um
.ends

* NOR with a slow pull-up, so that OUT rises well after the other input fell
.subckt clock_gen_nor2s A B OUT AVDD AVSS
XPA mid A AVDD AVDD sg13_hv_pmos w=0.3u l=5u    ; L sets the break-before-make gap
XPB OUT B mid AVDD sg13_hv_pmos w=0.3u l=5u     ; L sets the break-before-make gap
XNA OUT A AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XNB OUT B AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
Cw_mid mid AVSS 1f   ; 10 um at 0.1 fF/um
Cw_out OUT AVSS 1f   ; 10 um at 0.1 fF/um
.ends

* GAP DELAY
* OUT follows IN and falls late. The first inverter charges U through a long
* pull-up, and the second one has a weak pull-up, so U ramps slowly without
* a large crowbar current and OUT still falls with a sharp edge.
.subckt clock_gen_delay IN OUT AVDD AVSS
XP1 u IN AVDD AVDD sg13_hv_pmos w=0.3u l=16u    ; L sets the non-overlap gap
XN1 u IN AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XP2 OUT u AVDD AVDD sg13_hv_pmos w=0.3u l=8u    ; weak, limits crowbar on slow U
XN2 OUT u AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
Cw_u u AVSS 1f       ; 10 um at 0.1 fF/um
Cw_out OUT AVSS 1f   ; 10 um at 0.1 fF/um
.ends

* TOGGLE STAGE
* Static master-slave stage from clocked inverters, Q inverts on every rising
* edge of CLK. The slave takes the master node directly, so no data path runs
* through both latches while CLK and CLKB overlap. RST pulls the master node
* low and needs CLK high, which every stage has while the counter is reset.
.subckt clock_gen_tff CLK CLKB Q QB RST AVDD AVSS
XMP1 ma CLK AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XMP2 m Q ma AVDD sg13_hv_pmos w=0.3u l=0.4u
XMN2 m Q mb AVSS sg13_hv_nmos w=0.3u l=0.45u
XMN1 mb CLKB AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XMR m RST AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XMI m mn AVDD AVSS clock_gen_inv
XMK mn m AVDD AVSS clock_gen_weak
XSP1 sa CLKB AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XSP2 QB m sa AVDD sg13_hv_pmos w=0.3u l=0.4u
XSN2 QB m sb AVSS sg13_hv_nmos w=0.3u l=0.45u
XSN1 sb CLK AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XSI QB Q AVDD AVSS clock_gen_inv
XSK Q QB AVDD AVSS clock_gen_weak
Cw_ma ma AVSS 1f   ; 10 um at 0.1 fF/um
Cw_m m AVSS 1f
Cw_mb mb AVSS 1f
Cw_sa sa AVSS 1f
Cw_qb QB AVSS 1f
Cw_sb sb AVSS 1f
.ends

.subckt clock_gen AVDD AVSS EN READY TAP PH1 PH1B PH2 PH2B CK CKB HOLD HOLDB

* INPUT WIRES
Cw_en EN AVSS 1f       ; 10 um at 0.1 fF/um
Cw_ready READY AVSS 1f ; 10 um at 0.1 fF/um

* TAP STAGE
* One unit input on TAP, starved on both sides to about 0.6 uA. The stage has
* no hysteresis. The ring node ramps monotonically in 20 to 60 ns, so X makes
* a single transition, and a regenerative snap at this node stopped the
* whole-loop transient with a timestep too small.
XPI x TAP pu AVDD sg13_hv_pmos w=0.3u l=0.4u      ; unit input
XNI x TAP pd AVSS sg13_hv_nmos w=0.3u l=0.45u     ; unit input
XPS pu AVSS AVDD AVDD sg13_hv_pmos w=0.3u l=40u   ; starve, crowbar on the ring ramp
XNS pd EN AVSS AVSS sg13_hv_nmos w=0.3u l=40u     ; starve, crowbar on the ring ramp
XPE x EN AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u     ; X high while disabled
Cw_x x AVSS 1f     ; 10 um at 0.1 fF/um
Cw_pu pu AVSS 1f
Cw_pd pd AVSS 1f

* second stage starved as well, since X moves at about 0.1 V/ns
XP2I y x qu AVDD sg13_hv_pmos w=0.3u l=0.4u
XN2I y x qd AVSS sg13_hv_nmos w=0.3u l=0.45u
XP2S qu AVSS AVDD AVDD sg13_hv_pmos w=0.3u l=8u   ; starve, crowbar on slow X
XN2S qd AVDD AVSS AVSS sg13_hv_nmos w=0.3u l=8u   ; starve, crowbar on slow X
Cw_y y AVSS 1f     ; 10 um at 0.1 fF/um
Cw_qu qu AVSS 1f
Cw_qd qd AVSS 1f
XIyb y yb AVDD AVSS clock_gen_inv

* NON-OVERLAP
Xn1 y PH2 d2 PH1 AVDD AVSS clock_gen_nor2d
Xn2 yb PH1 d1 PH2 AVDD AVSS clock_gen_nor2d
XI1b PH1 PH1B AVDD AVSS clock_gen_inv
XI2b PH2 PH2B AVDD AVSS clock_gen_inv
XD1 PH1 d1 AVDD AVSS clock_gen_delay
XD2 PH2 d2 AVDD AVSS clock_gen_delay

* RESET
Xrst EN READY rst AVDD AVSS clock_gen_nand2
XIrst rst rstb AVDD AVSS clock_gen_inv

* COUNTER
* Ripple up-counter, zero at reset, stepped on PH1 rising. The first clock is
* held high during reset like the others. q5 rises on the 32nd edge and falls
* on the 64th.
Xc0 PH1B rstb ck0 AVDD AVSS clock_gen_nand2
Xc0b ck0 ck0b AVDD AVSS clock_gen_inv
Xq0 ck0 ck0b q0 q0b rst AVDD AVSS clock_gen_tff
Xq1 q0b q0 q1 q1b rst AVDD AVSS clock_gen_tff
Xq2 q1b q1 q2 q2b rst AVDD AVSS clock_gen_tff
Xq3 q2b q2 q3 q3b rst AVDD AVSS clock_gen_tff
Xq4 q3b q3 q4 q4b rst AVDD AVSS clock_gen_tff
Xq5 q4b q4 q5 q5b rst AVDD AVSS clock_gen_tff

* DONE LATCH
* arm_n is pulled low once q5 has risen, then done is set when q5 falls.
* Both nodes are static latches with weak keepers and are cleared by rst.
XAR arm_n rstb AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XAS arm_n q5 AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XAI arm_n arm AVDD AVSS clock_gen_inv
XAK arm arm_n AVDD AVSS clock_gen_weak
XDS1 done arm_n ds AVDD sg13_hv_pmos w=0.3u l=0.4u
XDS2 ds q5 AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XDR done rst AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XDI done HOLD AVDD AVSS clock_gen_inv
XDK HOLD done AVDD AVSS clock_gen_weak
XIhb HOLD HOLDB AVDD AVSS clock_gen_inv
Cw_arm_n arm_n AVSS 1f   ; 10 um at 0.1 fF/um
Cw_done done AVSS 1f
Cw_ds ds AVSS 1f

* CHOPPER CLOCKS
* q2 changes early in PH1. The slow NOR pull-ups give the break-before-make gap.
Xk1 q2 CKB CK AVDD AVSS clock_gen_nor2s
Xk2 q2b CK CKB AVDD AVSS clock_gen_nor2s

.ends
