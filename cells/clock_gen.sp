* LOGIC PRIMITIVES
* Every net, stack nodes included, carries 1 fF of estimated wire (about 10 um
* of route at 0.1 fF/um). Without it the PSP hv models stop with a timestep too
* small on nets that only drive gates.
.subckt clock_gen_inv IN OUT AVDD AVSS
XP OUT IN AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XN OUT IN AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
Cw_out OUT AVSS 1f   ; 10 um at 0.1 fF/um
.ends

.subckt clock_gen_nand2 A B OUT AVDD AVSS
XPA OUT A AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XPB OUT B AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XNA OUT A mid AVSS sg13_hv_nmos w=0.3u l=0.45u
XNB mid B AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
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

* TOGGLE STAGE
* Dynamic single-phase flip-flop with D tied to its own output, so Q inverts on
* every rising edge of CLK. RST pulls Y low, which drives Q high with no fight.
* The longest float is half a period of CLK, 16 TAP periods for the last
* stage. At ff_hot a floating low Y leaks up by about 1.5 V/us, so the slow
* stages miscount there. XP1 is long so that X cannot rise through a half-open
* XP2 when Q falls on a clock edge. With a minimum XP1 the stage toggled back
* within the same edge. The stage still needs clock edges of about 2 ns or less.
.subckt clock_gen_tff CLK Q RST AVDD AVSS
XP1 a Q AVDD AVDD sg13_hv_pmos w=0.3u l=8u     ; slows the toggle loop, see above
XP2 x CLK a AVDD sg13_hv_pmos w=0.3u l=0.4u
XN1 x Q AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XP3 y CLK AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XN2 y x b AVSS sg13_hv_nmos w=0.3u l=0.45u
XN3 b CLK AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XNR y RST AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XP4 Q y AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XN4 Q CLK m AVSS sg13_hv_nmos w=0.3u l=0.45u
XN5 m y AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
Cw_a a AVSS 1f   ; 10 um at 0.1 fF/um
Cw_x x AVSS 1f
Cw_y y AVSS 1f
Cw_b b AVSS 1f
Cw_m m AVSS 1f
Cw_q Q AVSS 1f
.ends

* First stage. Its clock keeps running during reset, so the precharge device
* is cut while RST is high.
.subckt clock_gen_tff0 CLK Q RST AVDD AVSS
XP1 a Q AVDD AVDD sg13_hv_pmos w=0.3u l=8u     ; slows the toggle loop, see above
XP2 x CLK a AVDD sg13_hv_pmos w=0.3u l=0.4u
XN1 x Q AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XPR r RST AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XP3 y CLK r AVDD sg13_hv_pmos w=0.3u l=0.4u
XN2 y x b AVSS sg13_hv_nmos w=0.3u l=0.45u
XN3 b CLK AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XNR y RST AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XP4 Q y AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XN4 Q CLK m AVSS sg13_hv_nmos w=0.3u l=0.45u
XN5 m y AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
Cw_a a AVSS 1f   ; 10 um at 0.1 fF/um
Cw_x x AVSS 1f
Cw_r r AVSS 1f
Cw_y y AVSS 1f
Cw_b b AVSS 1f
Cw_m m AVSS 1f
Cw_q Q AVSS 1f
.ends

* NOR whose inputs B and C carry the same signal, C delayed. B alone drives
* the pull-down and C alone the pull-up, so OUT falls as soon as B rises and
* rises only after C has fallen, with no crowbar current from the slow C.
.subckt clock_gen_nor2d A B C OUT AVDD AVSS
XPA mid A AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XPC OUT C mid AVDD sg13_hv_pmos w=0.3u l=0.4u
XNA OUT A AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XNB OUT B AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
Cw_mid mid AVSS 1f   ; 10 um at 0.1 fF/um
Cw_out OUT AVSS 1f   ; 10 um at 0.1 fF/um
.ends

* SLOW INVERTER
* Output falls slowly through the long pull-down and rises at once.
.subckt clock_gen_invs IN OUT AVDD AVSS
XP OUT IN AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XN OUT IN AVSS AVSS sg13_hv_nmos w=0.3u l=20u     ; L sets the non-overlap gap
Cw_out OUT AVSS 1f   ; 10 um at 0.1 fF/um
.ends

.subckt clock_gen AVDD AVSS EN READY TAP PH1 PH1B PH2 PH2B CK CKB HOLD HOLDB

* INPUT WIRES
Cw_en EN AVSS 1f       ; 10 um at 0.1 fF/um
Cw_ready READY AVSS 1f ; 10 um at 0.1 fF/um

* TAP STAGE
* One unit input on TAP. While X is high the pull-down runs through a long
* diode-connected device, and while X is low the pull-up does, which limits the
* crowbar current on the slow ring ramps. The bypass devices follow PH1B and
* PH2, so the stage gets its hysteresis through the non-overlap latch. With the
* bypass gates on Y, tt runs stopped within 10 us with a timestep too small.
XPI x TAP pu AVDD sg13_hv_pmos w=0.3u l=0.4u      ; unit input
XNI x TAP pd AVSS sg13_hv_nmos w=0.3u l=0.45u     ; unit input
XPD pu pu AVDD AVDD sg13_hv_pmos w=0.3u l=4u      ; starved pull-up
XPB pu PH1B AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XND pd pd ne AVSS sg13_hv_nmos w=0.3u l=4u        ; starved pull-down
XNB pd PH2 ne AVSS sg13_hv_nmos w=0.3u l=0.45u
XNE ne EN AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XPE x EN AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u     ; X high while disabled
Cw_x x AVSS 1f     ; 10 um at 0.1 fF/um
Cw_pu pu AVSS 1f
Cw_pd pd AVSS 1f
Cw_ne ne AVSS 1f
XIY x y AVDD AVSS clock_gen_inv

* NON-OVERLAP
* Each phase starts only after the other one has ended and the slow inverter
* has let its output fall. The output floats low for that delay.
Xn1 y PH2 d2 PH1 AVDD AVSS clock_gen_nor2d
Xn2 x PH1 d1 PH2 AVDD AVSS clock_gen_nor2d
XI1b PH1 PH1B AVDD AVSS clock_gen_inv
XI2b PH2 PH2B AVDD AVSS clock_gen_inv
XD1 PH1B d1 AVDD AVSS clock_gen_invs
XD2 PH2B d2 AVDD AVSS clock_gen_invs

* RESET
Xrst EN READY rst AVDD AVSS clock_gen_nand2

* COUNTER
* Ripple down-counter, all ones at reset and clocked by PH1 rising. Q5 rises
* again on the 64th edge after reset.
XIc PH1B ck0 AVDD AVSS clock_gen_inv   ; sharp copy of PH1 for the first stage
Xq0 ck0 q0 rst AVDD AVSS clock_gen_tff0
Xq1 q0 q1 rst AVDD AVSS clock_gen_tff
Xq2 q1 q2 rst AVDD AVSS clock_gen_tff
Xq3 q2 q3 rst AVDD AVSS clock_gen_tff
Xq4 q3 q4 rst AVDD AVSS clock_gen_tff
Xq5 q4 q5 rst AVDD AVSS clock_gen_tff

* DONE LATCH
* HOLD is the latch node. It is high from reset until q5 rises again after its
* first fall, and the long-channel keeper holds it while q5 is low.
XDP dy q5 AVDD AVDD sg13_hv_pmos w=0.3u l=8u     ; dy must stay low until q5 has fallen
XDR dy rst AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XDQ HOLD dy AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XDC HOLD q5 dc AVSS sg13_hv_nmos w=0.3u l=0.45u
XDN dc dy AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XKP HOLD HOLDB AVDD AVDD sg13_hv_pmos w=0.3u l=4u   ; weak keeper
XKN HOLD HOLDB AVSS AVSS sg13_hv_nmos w=0.3u l=4u   ; weak keeper
XIhb HOLD HOLDB AVDD AVSS clock_gen_inv
Cw_dy dy AVSS 1f   ; 10 um at 0.1 fF/um
Cw_dc dc AVSS 1f
Cw_hold HOLD AVSS 1f

* CHOPPER CLOCKS
* q2 changes early in PH1. The slow NOR pull-ups give the break-before-make gap.
XIq2 q2 q2b AVDD AVSS clock_gen_inv
Xk1 q2 CKB CK AVDD AVSS clock_gen_nor2s
Xk2 q2b CK CKB AVDD AVSS clock_gen_nor2s

.ends
