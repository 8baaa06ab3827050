.subckt bridge AVDD AVSS EN HOLD HOLDB PH1 PH1B PH2 PH2B VA VB

* ENABLE
XMENP ENB EN AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u
XMENN ENB EN AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u

* SUPPLY SWITCHES
* about 150 Ohm on, 0.015% of R in series with the transducer
XMSWR TOPR ENB AVDD AVDD sg13_hv_pmos w=40u l=0.4u ng=4
XMSWB TOPB ENB AVDD AVDD sg13_hv_pmos w=2u l=0.4u

* TRANSDUCER
* rhigh 1 MOhm at tt and 27 C, 2u wide to keep local spread and 1/f noise low
* Drawn with 19 bends: 20 x 68.415u plus 43.68u of bends make the 1412u. The
* R step of the lock bench raises R through the device's temperature offset.
XR TOPR VA AVSS rhigh w=2u l=68.415u b=19

* SHUNT CAPACITOR
* 34.8 pF in inversion at tt (69 to 72 C over VA 1.2 to 2.1 V), and 60.8 C at
* ss_cold, where C is 10% larger (cap wcs) and the MOS capacitor 3% smaller.
* No larger, because R*Cf is the loop's settling envelope. bridge_ceff measures
* a copy of this device by AC, so the two must keep the same size.
XCF AVSS VA AVSS AVSS sg13_hv_nmos w=104u l=20u m=4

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
* each in four segments of 2900u (20 x 143.795u and 19 bends)
XRREFT1 TOPB RT1 AVSS rppd w=1u l=143.795u b=19
XRREFT2 RT1 RT2 AVSS rppd w=1u l=143.795u b=19
XRREFT3 RT2 RT3 AVSS rppd w=1u l=143.795u b=19
XRREFT4 RT3 VB AVSS rppd w=1u l=143.795u b=19
XRREFB1 VB RB1 AVSS rppd w=1u l=143.795u b=19
XRREFB2 RB1 RB2 AVSS rppd w=1u l=143.795u b=19
XRREFB3 RB2 RB3 AVSS rppd w=1u l=143.795u b=19
XRREFB4 RB3 AVSS AVSS rppd w=1u l=143.795u b=19
* CB about 10 pF, tau near 15 us against the divider's 1.5 MOhm
XCB AVSS VB AVSS AVSS sg13_hv_nmos w=58u l=20u m=2

* HOLD PRECHARGE
* VA and VB would start from AVSS and reach balance only after several R*Cf
* envelopes, so during HOLD both are tied to stiff dividers at AVDD/2. PRE
* draws 16 uA and PREV 8 uA while HOLD and EN are both high, and nothing
* otherwise.
* XMPRE is XMSWB scaled by the resistance ratio of the two dividers (30), so
* PRE and VB sit at the same fraction of AVDD over the corners.
* clock_gen holds HOLD high while EN is low, so XMPREN opens the divider then.
* It doubles the switch resistance, which lowers PRE by about 0.04%.
XMPREN PEN ENB AVDD AVDD sg13_hv_pmos w=60u l=0.4u ng=6
XMPRE TOPP HOLDB PEN AVDD sg13_hv_pmos w=60u l=0.4u ng=6
XRPRET TOPP PRE AVSS rppd w=0.5u l=64.18u b=2  ; 100 kOhm, 194u with two bends
XRPREB PRE AVSS AVSS rppd w=0.5u l=64.18u b=2
* minimum gates, about 15 kOhm on at mid-rail; VA settles in about 2 us
XTGAN VA HOLD PRE AVSS sg13_hv_nmos w=0.3u l=0.45u
XTGAP VA HOLDB PRE AVDD sg13_hv_pmos w=0.3u l=0.4u
XTGBN VB HOLD PREV AVSS sg13_hv_nmos w=0.3u l=0.45u
XTGBP VB HOLDB PREV AVDD sg13_hv_pmos w=0.3u l=0.4u

* VB PRECHARGE
* VA draws the SC cell's excess current from PRE while the ring runs off its
* lock, so VB has a divider that nothing loads. On PRE it started 7.6 mV low
* at tt and relaxed through Rref and CB with 15 us after HOLD. PREV is twice
* PRE's resistance, and its switches are XMSWB scaled by the current ratio (15)
* and doubled for the series pair, so PREV and VB sit at the same fraction.
XMPREVN PENV ENB AVDD AVDD sg13_hv_pmos w=60u l=0.4u ng=6
XMPREV TOPPV HOLDB PENV AVDD sg13_hv_pmos w=60u l=0.4u ng=6
XRPREVT TOPPV PREV AVSS rppd w=0.5u l=64.18u b=5  ; 200 kOhm, 390u with five bends
XRPREVB PREV AVSS AVSS rppd w=0.5u l=64.18u b=5

.ends

