.subckt level_down DVDD DVSS IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8
* PH[k] is the complement of IN[k]. Each channel also takes the ring node one
* stage earlier, IN8 for IN0.
XCH0 DVDD DVSS IN0 IN8 PH0 level_down_channel
XCH1 DVDD DVSS IN1 IN0 PH1 level_down_channel
XCH2 DVDD DVSS IN2 IN1 PH2 level_down_channel
XCH3 DVDD DVSS IN3 IN2 PH3 level_down_channel
XCH4 DVDD DVSS IN4 IN3 PH4 level_down_channel
XCH5 DVDD DVSS IN5 IN4 PH5 level_down_channel
XCH6 DVDD DVSS IN6 IN5 PH6 level_down_channel
XCH7 DVDD DVSS IN7 IN6 PH7 level_down_channel
XCH8 DVDD DVSS IN8 IN7 PH8 level_down_channel
.ends

.subckt level_down_channel DVDD DVSS IN PREV OUT

* INPUT FOLLOWER
* Y follows IN less one threshold, so the DVDD inverter below trips with IN
* near the middle of the ring swing. The pull-down of Y is switched by the ring
* node one stage earlier, which rises just before IN falls and falls just
* before IN rises, so the follower carries current only around the falling
* edge of IN and no static current flows while the ring runs.
XM1 DVDD IN Y DVSS sg13_hv_nmos w=0.3u l=0.45u  ; minimum, one unit input on the ring
XM2 Y PREV SINK DVSS sg13_hv_nmos w=0.3u l=0.45u  ; unit gate, the ring sees one more unit input
XM5 SINK DVDD DVSS DVSS sg13_hv_nmos w=0.3u l=6u  ; limits the current while IN and PREV are both high

* OUTPUT INVERTER
XM3 OUT Y DVDD DVDD sg13_hv_pmos w=2u l=0.4u  ; strong pull-up raises the trip on Y to 0.6 to 0.9 V
XM4 OUT Y DVSS DVSS sg13_hv_nmos w=0.3u l=4u  ; weak against XM3

* WIRE LOADS
* about 10 to 20 um of route inside the channel at 0.1 fF/um
CWY Y DVSS 1f
CWSINK SINK DVSS 1f
CWOUT OUT DVSS 2f
.ends
