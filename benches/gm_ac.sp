gm_ac: gm cell DC gain and gm with the choppers held in each state
.options num_threads=1

VDD avdd 0 {vdd}
VSUP avdd avdd_cell 0
XDUT avdd_cell 0 inp inn ck ckb hold holdb vbp vbn out gm_cell

* BIAS STAND-IN
IBP vbp 0 100n
XBP vbp vbp avdd avdd sg13_hv_pmos w=1u l=4u
IBN avdd vbn 100n
XBN vbn vbn 0 0 sg13_hv_nmos w=1u l=4u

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
CLPF out 0 0.6n
CVCO out 0 50f

.control
let fgm = 100
let cload = 0.6e-9 + 50e-15
let gstate = vector(2)
let gmstate = vector(2)
let vosstate = vector(2)
let istate = vector(2)
let vout = vector(2)
let k = 0
foreach s 1 0
  alter vsel dc = $s
  op
  let istate[k] = i(vsup)*1e6
  let vosstate[k] = (v(inp) - v(inn))*1e3
  let vout[k] = v(out)
  ac dec 1 1e-6 1e3
  let h = v(out)/(v(inp) - v(inn))
  let gstate[k] = db(h[0])
  let gmstate[k] = mag(h[8])*2*pi*fgm*cload*1e6
  let k = k + 1
end
let dcg = gstate[0]
if gstate[1] lt dcg
  let dcg = gstate[1]
end
let gmv = (gmstate[0] + gmstate[1])/2
let isup = (istate[0] + istate[1])/2
let gck = gstate[0]
let gckb = gstate[1]
let osck = vosstate[0]
let osckb = vosstate[1]
let vock = vout[0]
let vockb = vout[1]
echo "dc_gain_db = $&dcg"
echo "gain_ck_db = $&gck"
echo "gain_ckb_db = $&gckb"
echo "gm_us = $&gmv"
echo "supply_ua = $&isup"
echo "offset_ck_mv = $&osck"
echo "offset_ckb_mv = $&osckb"
echo "out_ck_v = $&vock"
echo "out_ckb_v = $&vockb"
.endc
.end
