gm_inject: DC current into the gm cell inputs with the choppers running
.options num_threads=1 method=gear reltol=1e-4

.param tper=500n
.param tedge=3n

VDD avdd 0 {vdd}
VSUP avdd avdd_cell 0
XDUT avdd_cell 0 inp inn ck ckb hold holdb vbp vbn out gm_cell

* BIAS
XBIAS avdd 0 en vbp vbn vstart ready bias
REN avdd en 1k
.nodeset v(vbp)={vdd-0.8} v(vbn)=0.64 v(xbias.kick)=0
.nodeset v(q3)=0 v(q3b)={vdd} v(ck)=0 v(ckb)={vdd} v(out)=1.1

* INPUTS
* Both inputs sit at AVDD/2 on 0 V ammeters, so the chopper's DC current
* shows at once instead of after several R*C of the bridge nodes.
ECM cm 0 avdd 0 0.5
VAMP cm inp 0
VAMN cm inn 0

* LOAD
* loop_cap with HOLD low (follower off) and the VCO input gate. RSET keeps OUT
* near the loop's operating point, because nothing closes the loop here.
RHOLD hold 0 1k
RHOLDB holdb avdd 1k
XLPF avdd 0 en out vstart vbn hold holdb loop_cap
CVCO out 0 30f
VSET set 0 1.1
RSET set out 1meg

* R*C OF THE KIT
XRKIT rkit 0 0 rhigh w=2u l=68.415u b=19
VRKIT rkit 0 0
XCKIT ckit 0 cap_cmim w=18.26u l=18.26u
VCKIT ckit 0 0

* CHOPPER CLOCKS
* The last divider stage and the break-before-make NOR pair of clock_gen, with
* its device sizes and node loads, driven at f0/8 through 10 kOhm.
VQ qsrc 0 pulse(0 {vdd} {2*tper} {tedge} {tedge} {4*tper-tedge} {8*tper})
RQ qsrc qin 10k
XQBP q3b qin avdd avdd sg13_hv_pmos w=0.3u l=0.6u
XQBN q3b qin 0 0 sg13_hv_nmos w=0.3u l=0.6u
XQP q3 q3b avdd avdd sg13_hv_pmos w=0.3u l=0.6u
XQN q3 q3b 0 0 sg13_hv_nmos w=0.3u l=0.6u
Cw_q3 q3 0 1f
XCn_q3 q3 0 cap_cmim w=1.6u l=1.6u
Cw_q3b q3b 0 1f
XCn_q3b q3b 0 cap_cmim w=1.6u l=1.6u
XK1PA k1 q3b avdd avdd sg13_hv_pmos w=0.3u l=0.4u
XK1PB ck ckb k1 avdd sg13_hv_pmos w=0.3u l=2u
XK1NA ck q3b 0 0 sg13_hv_nmos w=0.3u l=0.45u
XK1NB ck ckb 0 0 sg13_hv_nmos w=0.3u l=2u
XK2PA k2 q3 avdd avdd sg13_hv_pmos w=0.3u l=0.4u
XK2PB ckb ck k2 avdd sg13_hv_pmos w=0.3u l=2u
XK2NA ckb q3 0 0 sg13_hv_nmos w=0.3u l=0.45u
XK2NB ckb ck 0 0 sg13_hv_nmos w=0.3u l=2u
Cw_k1 k1 0 1f
XCn_k1 k1 0 cap_cmim w=1.6u l=1.6u
Cw_k2 k2 0 1f
XCn_k2 k2 0 cap_cmim w=1.6u l=1.6u
* route from clock_gen to the gm cell, 60 um at 0.1 fF/um
Cw_ck ck 0 6f
Cw_ckb ckb 0 6f

.control
op
let rc = @n.xrkit.nr1[r_dc]*@c.xckit.c1[capacitance]
set rcv = "$&rc"
alterparam tper = $&rc
reset

* Two chopper periods of start-up, then four averaged. The window starts a
* quarter period after a q3 edge, away from the clock edges.
let tstop = 2*rc + 6.35*8*rc
tran 0.2n $&tstop 0 1n
let rc = $rcv
let tch = 8*rc
let tstart = 2*rc + 2.25*tch
let tend = tstart + 4*tch
let tmid = tstart + 2*tch

meas tran iinp avg i(vamp) from=$&tstart to=$&tend
meas tran iinn avg i(vamn) from=$&tstart to=$&tend
meas tran iinp_early avg i(vamp) from=$&tstart to=$&tmid
meas tran iinp_late avg i(vamp) from=$&tmid to=$&tend
meas tran ckhigh avg v(ck) from=$&tstart to=$&tend
meas tran ckbhigh avg v(ckb) from=$&tstart to=$&tend
meas tran isup avg i(vsup) from=$&tstart to=$&tend

let inp_na = iinp*1e9
let inn_na = iinn*1e9
let worst = max(abs(inp_na), abs(inn_na))
let drift = (iinp_late - iinp_early)*1e9
let chop_us = tch*1e6
let ck_duty = ckhigh/v(avdd)[0]
let ckb_duty = ckbhigh/v(avdd)[0]
let supply = isup*1e6
echo "input_current_na = $&worst"
echo "inp_current_na = $&inp_na"
echo "inn_current_na = $&inn_na"
echo "inp_drift_na = $&drift"
echo "chopper_period_us = $&chop_us"
echo "ck_level = $&ck_duty"
echo "ckb_level = $&ckb_duty"
echo "supply_ua = $&supply"
.endc
.end
