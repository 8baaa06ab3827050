.subckt bridge_cf VA AVSS
* 34.8 pF in inversion at tt (69 to 72 C over VA 1.2 to 2.1 V), and 60.8 C at
* ss_cold, where C is 10% larger (cap wcs) and the MOS capacitor 3% smaller.
* No larger, because R*Cf is the loop's settling envelope
XM AVSS VA AVSS AVSS sg13_hv_nmos w=104u l=20u m=4
.ends

.subckt bridge AVDD AVSS EN HOLD HOLDB PH1 PH1B PH2 PH2B VA VB rscale=1

* ENABLE
XMENP ENB EN AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XMENN ENB EN AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u

* SUPPLY SWITCHES
* about 150 Ohm on, 0.015% of R in series with the transducer
XMSWR TOPR ENB AVDD AVDD sg13_hv_pmos w=40u l=0.4u ng=4
XMSWB TOPB ENB AVDD AVDD sg13_hv_pmos w=2u l=0.4u

* TRANSDUCER
* rhigh 1 MOhm at tt and 27 C, 2u wide to keep local spread and 1/f noise low
XR TOPR VA AVSS rhigh w=2u l={1412u*rscale}

* SHUNT CAPACITOR
* Cf is a cell of its own, so that bridge_ceff measures this very device
XCF VA AVSS bridge_cf

* SWITCHED CAPACITOR
* one cap_cmim with its bottom plate on AVSS
XC CT AVSS cap_cmim w=18.26u l=18.26u
* minimum transmission gates, about 10 kOhm on against T/2 of 140 ns at ff_hot
XTG2N VA PH2 CT AVSS sg13_hv_nmos w=0.3u l=0.45u
XTG2P VA PH2B CT AVDD sg13_hv_pmos w=0.3u l=0.4u
XTG1N CT PH1 AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u
XTG1P CT PH1B AVSS AVDD sg13_hv_pmos w=0.3u l=0.4u

* REFERENCE DIVIDER
* two rppd of 3 MOhm, 0.55 uA, laid out as a common-centroid pair
XRREFT TOPB VB AVSS rppd w=1u l=11600u
XRREFB VB AVSS AVSS rppd w=1u l=11600u
* CB about 10 pF, tau near 15 us against the divider's 1.5 MOhm
XCB AVSS VB AVSS AVSS sg13_hv_nmos w=58u l=20u m=2

* HOLD PRECHARGE
* VA and VB would start from AVSS and reach balance only after several R*Cf
* envelopes, so during HOLD both are tied to a stiff AVDD/2. The divider draws
* 16 uA while HOLD is high and nothing after.
* XMPRE is XMSWB scaled by the resistance ratio of the two dividers (30), so
* PRE and VB sit at the same fraction of AVDD over the corners
XMPRE TOPP HOLDB AVDD AVDD sg13_hv_pmos w=60u l=0.4u ng=6
XRPRET TOPP PRE AVSS rppd w=0.5u l=194u  ; 100 kOhm
XRPREB PRE AVSS AVSS rppd w=0.5u l=194u
* minimum gates, about 15 kOhm on at mid-rail; VA settles in about 2 us
XTGAN VA HOLD PRE AVSS sg13_hv_nmos w=0.3u l=0.45u
XTGAP VA HOLDB PRE AVDD sg13_hv_pmos w=0.3u l=0.4u
XTGBN VB HOLD PRE AVSS sg13_hv_nmos w=0.3u l=0.45u
XTGBP VB HOLDB PRE AVDD sg13_hv_pmos w=0.3u l=0.4u

* WIRE LOADS
* VA 150 um and CT 20 um of route at 0.1 fF/um, VB 100 um
CWVA VA AVSS 15f
CWCT CT AVSS 2f
CWVB VB AVSS 10f
CWENB ENB AVSS 1f
CWTOPR TOPR AVSS 1f
CWTOPB TOPB AVSS 1f
CWTOPP TOPP AVSS 1f
CWPRE PRE AVSS 2f
.ends

