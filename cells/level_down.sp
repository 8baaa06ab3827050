.subckt level_down DVDD DVSS IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8
XCH0 DVDD DVSS IN0 PH0 level_down_channel
XCH1 DVDD DVSS IN1 PH1 level_down_channel
XCH2 DVDD DVSS IN2 PH2 level_down_channel
XCH3 DVDD DVSS IN3 PH3 level_down_channel
XCH4 DVDD DVSS IN4 PH4 level_down_channel
XCH5 DVDD DVSS IN5 PH5 level_down_channel
XCH6 DVDD DVSS IN6 PH6 level_down_channel
XCH7 DVDD DVSS IN7 PH7 level_down_channel
XCH8 DVDD DVSS IN8 PH8 level_down_channel
.ends

.subckt level_down_channel DVDD DVSS IN OUT

* INPUT FOLLOWER
* Y follows IN less one threshold, so the DVDD inverter below trips with IN
* near 1.4 V, close to the middle of the ring swing. A plain DVDD inverter on
* the ring node would trip near 0.5 V and pair up the ring edges.
XM1 DVDD IN Y DVSS sg13_hv_nmos w=0.3u l=0.45u
* sink about 1 uA at tt, a falling edge of a few ns on Y
XM2 Y DVDD DVSS DVSS sg13_hv_nmos w=0.3u l=4u

* OUTPUT INVERTERS
XM3 YB Y DVDD DVDD sg13_hv_pmos w=0.3u l=0.4u
XM4 YB Y DVSS DVSS sg13_hv_nmos w=0.3u l=0.45u
XM5 OUT YB DVDD DVDD sg13_hv_pmos w=0.6u l=0.4u
XM6 OUT YB DVSS DVSS sg13_hv_nmos w=0.3u l=0.45u

* WIRE LOADS
* about 10 to 20 um of route inside the channel at 0.1 fF/um
CWY Y DVSS 1f
CWYB YB DVSS 1f
CWOUT OUT DVSS 2f
.ends
