* NODE CAPACITORS
* Every net of this cell carries a 4 fF cap_cmim beside its 1 fF route, so a
* latch or a boosted stage regenerates no faster than a few ns. The PSP models
* have no Newton voltage limiting, and with bare 1 fF nets one iterate at a
* regenerating node ran away at a 1 ns time step and stopped the loop run.

* TOGGLE STAGE
* Master-slave stage with transmission gates, Q inverts when the slave opens.
* MAN opens the master and SLN the slave, each with its complement. Each
* stage after the first is clocked by QB and Q of the one before, and QB
* switches first, so the two gates overlap by one inverter delay at most,
* far less than the loop delay through three inverters. The keepers are
* long, so the stage regenerates slowly and its storage nodes never run ahead
* of the time step (see NODE CAPACITORS). Storage inverters of L = 1u drew
* about a fifth more current on their slow edges.
.subckt clock_gen_toggle SLN SLNB MAN MANB Q QB AVDD AVSS
XMTN m MAN Q AVSS sg13_hv_nmos w=0.3u l=0.45u
XMTP m MANB Q AVDD sg13_hv_pmos w=0.3u l=0.4u
XMIP mk m AVDD AVDD sg13_hv_pmos w=0.3u l=0.6u   ; storage inverter, 7:1 over the keeper
XMIN mk m AVSS AVSS sg13_hv_nmos w=0.3u l=0.6u
XMKP m mk AVDD AVDD sg13_hv_pmos w=0.3u l=4u     ; keeper against leakage only
XMKN m mk AVSS AVSS sg13_hv_nmos w=0.3u l=4u
XSTN s SLN mk AVSS sg13_hv_nmos w=0.3u l=0.45u
XSTP s SLNB mk AVDD sg13_hv_pmos w=0.3u l=0.4u
XSIP QB s AVDD AVDD sg13_hv_pmos w=0.3u l=0.6u   ; storage inverter, 7:1 over the keeper
XSIN QB s AVSS AVSS sg13_hv_nmos w=0.3u l=0.6u
XSKP s QB AVDD AVDD sg13_hv_pmos w=0.3u l=4u     ; keeper against leakage only
XSKN s QB AVSS AVSS sg13_hv_nmos w=0.3u l=4u
XOP Q QB AVDD AVDD sg13_hv_pmos w=0.3u l=0.6u   ; writes the master through the TG against the keeper
XON Q QB AVSS AVSS sg13_hv_nmos w=0.3u l=0.6u
Cw_m m AVSS 1f   ; 10 um at 0.1 fF/um
XCn_m m AVSS cap_cmim w=1.6u l=1.6u
Cw_mk mk AVSS 1f
XCn_mk mk AVSS cap_cmim w=1.6u l=1.6u
Cw_s s AVSS 1f
XCn_s s AVSS cap_cmim w=1.6u l=1.6u
Cw_qb QB AVSS 1f
XCn_qb QB AVSS cap_cmim w=1.6u l=1.6u
Cw_q Q AVSS 1f
XCn_q Q AVSS cap_cmim w=1.6u l=1.6u
.ends

* TAP STAGE
* One unit inverter gate on the ring node, starved at both rails, so the
* crowbar current on the slow ring edge stays at the starve current. The boost
* beside each starver is switched on by Y once x has moved and latches the
* stage, so x settles quickly at the end of the edge. Both stages trip at the
* same points, so their offset drops out of the gap. The y inverter must stay
* weak. With L = 1u and 2u the stage regenerated within one time step and the
* run stopped on a NaN, and starving it from pu and pd let Y follow the starve
* node.
.subckt clock_gen_tap TAP Y RST VBP VBN AVDD AVSS
XPS pu VBP AVDD AVDD sg13_hv_pmos w=0.3u l=0.6u    ; starve, about 0.45 uA, near the NMOS side
XPB pu Y AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u      ; boost
XPI x TAP pu AVDD sg13_hv_pmos w=0.3u l=0.4u       ; unit input
XNI x TAP pd AVSS sg13_hv_nmos w=0.3u l=0.45u      ; unit input
XNS pd VBN AVSS AVSS sg13_hv_nmos w=0.6u l=0.45u   ; starve, about 0.5 uA
XNB pd Y AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u     ; boost
XNR x RST AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u    ; rests in PH1 while in reset
XYP Y x AVDD AVDD sg13_hv_pmos w=0.3u l=2u         ; weak, limits crowbar on the slow part of x
XYN Y x AVSS AVSS sg13_hv_nmos w=0.3u l=4u         ; weak, limits crowbar on the slow part of x
Cw_x x AVSS 1f   ; 10 um at 0.1 fF/um
XCn_x x AVSS cap_cmim w=1.6u l=1.6u
Cw_y Y AVSS 1f
XCn_y Y AVSS cap_cmim w=1.6u l=1.6u
Cw_pu pu AVSS 1f
XCn_pu pu AVSS cap_cmim w=1.6u l=1.6u
Cw_pd pd AVSS 1f
XCn_pd pd AVSS cap_cmim w=1.6u l=1.6u
.ends

.subckt clock_gen AVDD AVSS EN READY VBN TAPA TAPB PH1 PH1B PH2 PH2B CK CKB HOLD HOLDB

* INPUT WIRES
Cw_en EN AVSS 1f       ; 10 um at 0.1 fF/um
XCn_en EN AVSS cap_cmim w=1.6u l=1.6u
Cw_ready READY AVSS 1f
XCn_ready READY AVSS cap_cmim w=1.6u l=1.6u
Cw_vbn VBN AVSS 1f
XCn_vbn VBN AVSS cap_cmim w=1.6u l=1.6u

* BIAS
* VBN is zero while EN is low, so every current source below is off then
XBN vbp VBN AVSS AVSS sg13_hv_nmos w=0.3u l=4u    ; about 40 nA, sets the PMOS gate
XBP vbp vbp AVDD AVDD sg13_hv_pmos w=0.3u l=4u
Cw_vbp vbp AVSS 1f
XCn_vbp vbp AVSS cap_cmim w=1.6u l=1.6u

* RESET
* READY is low whenever EN is low, so READY alone sets the reset
XRP rst READY AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XRN rst READY AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
Cw_rst rst AVSS 1f
XCn_rst rst AVSS cap_cmim w=1.6u l=1.6u

* TAP STAGES
XTAPA TAPA ya rst vbp VBN AVDD AVSS clock_gen_tap
XTAPB TAPB yb rst vbp VBN AVDD AVSS clock_gen_tap

* SC PHASES
* PH1 while both taps are high and PH2 while both are low. TAPB lags TAPA by
* two stage delays, which is the gap on each side. PH1 and PH2B come from
* minimum inverters. Long ones (L = 2u and 4u) put about 8 fF of gate on PH1B
* and PH2 and gave slow divider clock edges, which cost more current than
* their crowbar saved.
XP1A PH1B ya AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XP1B PH1B yb AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XN1A PH1B ya n1 AVSS sg13_hv_nmos w=0.3u l=0.45u
XN1B n1 yb AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XP2A n2 ya AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XP2B PH2 yb n2 AVDD sg13_hv_pmos w=0.3u l=0.4u
XN2A PH2 ya AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XN2B PH2 yb AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XI1P PH1 PH1B AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u    ; minimum, least gate on PH1B
XI1N PH1 PH1B AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u   ; minimum, least gate on PH1B
XI2P PH2B PH2 AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u    ; minimum, least gate on PH2
XI2N PH2B PH2 AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u   ; minimum, least gate on PH2
Cw_n1 n1 AVSS 1f
XCn_n1 n1 AVSS cap_cmim w=1.6u l=1.6u
Cw_n2 n2 AVSS 1f
XCn_n2 n2 AVSS cap_cmim w=1.6u l=1.6u

* DIVIDE BY 8
Xq1 PH1 PH1B PH2 PH2B q1 q1b AVDD AVSS clock_gen_toggle
Xq2 q1 q1b q1b q1 q2 q2b AVDD AVSS clock_gen_toggle
Xq3 q2 q2b q2b q2 q3 q3b AVDD AVSS clock_gen_toggle

* CHOPPER CLOCKS
* cross-coupled NOR pair, each output rises only after the other has fallen;
* the cross devices are long, which keeps the pair from regenerating fast
XK1PA k1 q3b AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XK1PB CK CKB k1 AVDD sg13_hv_pmos w=0.3u l=2u
XK1NA CK q3b AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XK1NB CK CKB AVSS AVSS sg13_hv_nmos w=0.3u l=2u
XK2PA k2 q3 AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XK2PB CKB CK k2 AVDD sg13_hv_pmos w=0.3u l=2u
XK2NA CKB q3 AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XK2NB CKB CK AVSS AVSS sg13_hv_nmos w=0.3u l=2u
Cw_k1 k1 AVSS 1f
XCn_k1 k1 AVSS cap_cmim w=1.6u l=1.6u
Cw_k2 k2 AVSS 1f
XCn_k2 k2 AVSS cap_cmim w=1.6u l=1.6u

* HOLD TIMER
* tmr ramps on one unit of current until it passes vref, where eight units
* of the same mirror flow through XTRX. The hold time is then C(XTCAP) times
* R(XTRX) times the unit ratio, so neither the bias current nor AVDD nor a
* threshold enters it. The reference branch and the comparator draw current
* only while HOLD is asserted.
XTC tmr vbp AVDD AVDD sg13_hv_pmos w=0.3u l=8u         ; charge unit
XTR tmr rst AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u      ; reset
XTCAP tmr AVSS cap_cmim w=19.8u l=19.8u                ; sets the hold time, about 20 us at tt
XTREF tref vbp AVDD AVDD sg13_hv_pmos w=2.4u l=8u ng=8 ; eight charge units
XTRS tref HOLD vref AVSS sg13_hv_nmos w=0.3u l=0.45u   ; drain side, so the switch leaves VSG alone
XTRX vref AVSS AVSS rppd w=0.5u l=7700u                ; about 4 MOhm
* Comparator. cmp is high while tmr is below vref, and XKR holds it low once
* HOLD has fallen and the tail is off, so XDN cannot reopen the latch. XKA is
* twice XKB, so with both inputs near zero at the release, while vref and the
* tail current are still rising, cmp goes high and HOLD stays asserted. The
* trip moves about 40 mV above vref at tt for it.
XKS kts HOLDB AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u     ; tail switch
XKT kt vbp kts AVDD sg13_hv_pmos w=0.3u l=4u           ; about 40 nA tail
XKA cmp tmr kt AVDD sg13_hv_pmos w=2u l=2u
XKB km vref kt AVDD sg13_hv_pmos w=1u l=2u
XKM km km AVSS AVSS sg13_hv_nmos w=0.3u l=4u
XKN cmp km AVSS AVSS sg13_hv_nmos w=0.3u l=4u
XKR cmp HOLDB AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XDN det cmp AVSS AVSS sg13_hv_nmos w=1u l=0.45u        ; wide, cmp only reaches one VSG above tmr
XDL det vbp AVDD AVDD sg13_hv_pmos w=0.3u l=8u         ; about 20 nA load, weaker than the tail
* Feedback latches the expired state. XDR clears it from the reset directly,
* so HOLD is asserted while READY is low whatever state tmr and the latch
* power up in, and before the bias currents exist.
XDF det HOLD AVDD AVDD sg13_hv_pmos w=0.3u l=4u    ; L=4u so the reset wins
XDR det rst AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u  ; reset
XHP HOLD det AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XHN HOLD det AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XHBP HOLDB HOLD AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XHBN HOLDB HOLD AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
Cw_tmr tmr AVSS 1f
XCn_tmr tmr AVSS cap_cmim w=1.6u l=1.6u
Cw_tref tref AVSS 1f
XCn_tref tref AVSS cap_cmim w=1.6u l=1.6u
Cw_vref vref AVSS 1f
XCn_vref vref AVSS cap_cmim w=1.6u l=1.6u
Cw_kts kts AVSS 1f
XCn_kts kts AVSS cap_cmim w=1.6u l=1.6u
Cw_kt kt AVSS 1f
XCn_kt kt AVSS cap_cmim w=1.6u l=1.6u
Cw_km km AVSS 1f
XCn_km km AVSS cap_cmim w=1.6u l=1.6u
Cw_cmp cmp AVSS 1f
XCn_cmp cmp AVSS cap_cmim w=1.6u l=1.6u
Cw_det det AVSS 1f
XCn_det det AVSS cap_cmim w=1.6u l=1.6u

.ends
