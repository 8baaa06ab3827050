gm_ac: gm cell DC gain and gm with the choppers held in each state
.options num_threads=1

VDD avdd 0 {vdd}
VSUP avdd avdd_cell 0
XDUT avdd_cell 0 inp inn ck ckb hold holdb vbp vbn out gm_cell

* BIAS
* the project's bias block, guided to its running point
XBIAS avdd 0 en vbp vbn vstart ready bias
REN avdd en 1k
.nodeset v(vbp)={vdd-0.8} v(vbn)=0.64 v(xbias.kick)=0

* INPUTS
ECM cm 0 avdd 0 0.5
VAC inpx cm dc 0 ac 1
RINP inpx inp 1meg
ESERVO innx cm fb ref 1
RINN innx inn 1meg

* OUTPUT SERVO
* The filter pole sits near 1e-16 Hz, so the servo sets the operating point only.
EBUF obuf 0 out 0 1
RFLT obuf fb 1
CFLT fb 0 1e15
VREF ref 0 1.1

* CLOCKS AND HOLD
VSEL sel 0 1
BCK ckx 0 V = v(avdd)*v(sel)
BCKB ckbx 0 V = v(avdd)*(1-v(sel))
RCK ckx ck 1k
RCKB ckbx ckb 1k
RHOLD hold 0 1k
RHOLDB holdb avdd 1k

* LOAD
* loop_cap with HOLD low (follower off), and the VCO input gate with its route
VLOAD out load 0
XLPF avdd 0 en load vstart vbn hold holdb loop_cap
CVCO load 0 30f

.control
* OPERATING POINTS
* Index k = 2*j + state, with OUT at 1.1, 0.6, 1.4 V and the bias block's VSTART
* (j) and CK high, then CKB high. VSTART sits near the locked VCTRL, where the
* loop runs and where the HOLD follower's pair in loop_cap is balanced.
* The gain is read at 1 uHz, far below the output pole, and gm at 100 Hz from
* the current into the load, where the loop filter's admittance is far above
* the cell's own output conductance.
let gain = vector(8)
let gm = vector(8)
let offset = vector(8)
let supply = vector(8)
let outv = vector(8)
let k = 0
* VSTART from a first operating point, kept as a string for the loop
op
let vs = v(vstart)
set vstart_level = $&vs
foreach vout 1.1 0.6 1.4 $vstart_level
  alter vref dc = $vout
  foreach state 1 0
    alter vsel dc = $state
    op
    let supply[k] = i(vsup)*1e6
    let offset[k] = (v(inp) - v(inn))*1e3
    let outv[k] = v(out)
    ac dec 1 1e-6 1e3
    let h = v(out)/(v(inp) - v(inn))
    let gain[k] = db(h[0])
    let gm[k] = mag(i(vload)[8]/(v(inp)[8] - v(inn)[8]))*1e6
    let k = k + 1
  end
end

* FIGURES
let gck = gain[0]
let gckb = gain[1]
let gvst = min(gain[6], gain[7])
let dcg = min(min(gain[0], gain[1]), gvst)
let glow = min(gain[2], gain[3])
let ghigh = min(gain[4], gain[5])
let gmv = (gm[0] + gm[1])/2
let isup = (supply[0] + supply[1])/2
let osck = offset[0]
let osckb = offset[1]
let osmean = (offset[0] + offset[1])/2
let outmin = min(outv[0], outv[1])
let outmax = max(outv[0], outv[1])
echo "dc_gain_db = $&dcg"
echo "gain_ck_db = $&gck"
echo "gain_ckb_db = $&gckb"
echo "gain_vstart_db = $&gvst"
echo "vstart_v = $vstart_level"
echo "gain_out_0v6_db = $&glow"
echo "gain_out_1v4_db = $&ghigh"
echo "gm_us = $&gmv"
echo "supply_ua = $&isup"
echo "offset_ck_mv = $&osck"
echo "offset_ckb_mv = $&osckb"
echo "offset_mv = $&osmean"
echo "out_min_v = $&outmin"
echo "out_max_v = $&outmax"
.endc
.end
