.subckt bias AVDD AVSS EN VBP VBN VSTART READY

* ENABLE
XMENP ENB EN AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XMENN ENB EN AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u

* BETA MULTIPLIER
* unit devices w=1u l=4u set the 100 nA reference that consumers copy
XMP1 VBP VBP AVDD AVDD sg13_hv_pmos w=1u l=4u
XMP2 VBN VBP AVDD AVDD sg13_hv_pmos w=1u l=4u
XMN1 VBN VBN AVSS AVSS sg13_hv_nmos w=1u l=4u
* eight units against one, ln(8) sets the PTAT drop on RS
XMN2 VBP VBN SRC AVSS sg13_hv_nmos w=1u l=4u m=8
XRS SRC AVSS AVSS rppd w=0.5u l=1650u

* POWER-DOWN
XMPDP VBP EN AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XMPDN VBN ENB AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u

* START-UP
* KICK is precharged high while EN is low and coupled to AVDD for a supply
* ramp with EN tied high; it pulls VBP toward VBN until VBN conducts, then
* XMSK discharges it, so the start-up draws no current once running
XMKP KICK EN AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XCK AVDD KICK AVDD AVDD sg13_hv_pmos w=4u l=4u
XMSK KICK VBN AVSS AVSS sg13_hv_nmos w=1u l=4u
XMS VBP KICK SU AVSS sg13_hv_nmos w=0.3u l=2u
XMSE SU EN VBN AVSS sg13_hv_nmos w=0.3u l=0.45u

* READY
XMRP1 RDY KICK AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XMRP2 RDYP ENB RDY AVDD sg13_hv_pmos w=0.3u l=0.4u
XMRN1 RDYP KICK AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XMRN2 RDYP ENB AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XMRBP READYB RDYP AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XMRBN READYB RDYP AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XMROP READY READYB AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XMRON READY READYB AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u

* VSTART REPLICA
* copy of the VCO input device on a share of the reference current; VGS falls
* and the PTAT drop on rppd rises with temperature, which follows the VCTRL the
* VCO needs for f0 over the corners. In the loop the ring at VSTART runs 0.5
* to 1% fast against the locked period R*C_eff at tt and ff_hot, and near it at
* ss_cold, where the envelope is longest.
XMVP VSTART VBP AVDD AVDD sg13_hv_pmos w=0.8u l=4u  ; about 80 nA at tt
XMVN VSTART VSTART VR AVSS sg13_hv_nmos w=1u l=4u  ; same as the VCO input device
XRV VR AVSS AVSS rppd w=0.5u l=4000u  ; PTAT share of VSTART, fitted with XMVP over the corners

* WIRE LOADS
* about 10 um of route at 0.1 fF/um on each inner net
CWENB ENB AVSS 1f
CWSRC SRC AVSS 1f
CWKICK KICK AVSS 1f
CWSU SU AVSS 1f
CWRDY RDY AVSS 1f
CWRDYP RDYP AVSS 1f
CWREADYB READYB AVSS 1f
CWVR VR AVSS 1f
.ends
