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
* Sixteen units of the VCO input device (XMVI) on a current that rhigh sets
* from AVDD, above a drop on rhigh and rppd. The rhigh ratio follows the VCO
* degeneration over the resistor corners and temperature, the current follows
* the ring's swing with AVDD, and no mirror of the reference enters. Sizes are
* fitted to the VCTRL at f0 of the vco bench at the CI corners and crossings.
* The units are separate instances, since copies made with m share one
* mismatch draw. At a quarter of this current VSTART took over 10 us to rise
* after EN behind the follower's input gate, and the precharge waited on it.
XMVEN VR1 ENB AVDD AVDD sg13_hv_pmos w=1u l=0.4u  ; off while EN is low
XRV1 VR1 VSTART AVSS rhigh w=0.5u l=3000u  ; about 9.7 MOhm, 250 nA at tt
XMVN1 VSTART VSTART VS AVSS sg13_hv_nmos w=1u l=4u
XMVN2 VSTART VSTART VS AVSS sg13_hv_nmos w=1u l=4u
XMVN3 VSTART VSTART VS AVSS sg13_hv_nmos w=1u l=4u
XMVN4 VSTART VSTART VS AVSS sg13_hv_nmos w=1u l=4u
XMVN5 VSTART VSTART VS AVSS sg13_hv_nmos w=1u l=4u
XMVN6 VSTART VSTART VS AVSS sg13_hv_nmos w=1u l=4u
XMVN7 VSTART VSTART VS AVSS sg13_hv_nmos w=1u l=4u
XMVN8 VSTART VSTART VS AVSS sg13_hv_nmos w=1u l=4u
XMVN9 VSTART VSTART VS AVSS sg13_hv_nmos w=1u l=4u
XMVN10 VSTART VSTART VS AVSS sg13_hv_nmos w=1u l=4u
XMVN11 VSTART VSTART VS AVSS sg13_hv_nmos w=1u l=4u
XMVN12 VSTART VSTART VS AVSS sg13_hv_nmos w=1u l=4u
XMVN13 VSTART VSTART VS AVSS sg13_hv_nmos w=1u l=4u
XMVN14 VSTART VSTART VS AVSS sg13_hv_nmos w=1u l=4u
XMVN15 VSTART VSTART VS AVSS sg13_hv_nmos w=1u l=4u
XMVN16 VSTART VSTART VS AVSS sg13_hv_nmos w=1u l=4u
XRV2 VS VQ AVSS rppd w=0.5u l=125u  ; rppd share sets the drop at the bcs and wcs corners
XRV3 VQ AVSS AVSS rhigh w=0.5u l=275u

* WIRE LOADS
* about 10 um of route at 0.1 fF/um on each inner net
CWENB ENB AVSS 1f
CWSRC SRC AVSS 1f
CWKICK KICK AVSS 1f
CWSU SU AVSS 1f
CWRDY RDY AVSS 1f
CWRDYP RDYP AVSS 1f
CWREADYB READYB AVSS 1f
CWVR1 VR1 AVSS 1f
CWVS VS AVSS 1f
CWVQ VQ AVSS 1f
.ends
