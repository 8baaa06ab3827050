clock_gen testbench

* ring period of the corner, picked from the supply (3.0 V ss_cold, 3.3 V tt, 3.6 V ff_hot)
.param tper = {vdd < 3.15 ? 769n : (vdd > 3.45 ? 278n : 500n)}
.param ten = 1u
* The taps start 12 us after EN, before the shortest HOLD can fall, and run
* for 36 us, which covers the phase and chopper figures after a HOLD of up to
* 35 us. Nothing is measured on the taps before HOLD falls.
.param ttap = {ten + 12u}
.param ntap = {vdd < 3.15 ? 47 : (vdd > 3.45 ? 130 : 72)}
* EN2 drops 1 us after a ramp HOLD of 35 us would have fallen, and the run
* ends after a restarted HOLD of 35 us
.param tdrop = 46u
.param tstop = 83u

.options num_threads=1 method=gear klu

* SUPPLY AND ENABLE
VDD AVDD 0 PWL(0 0 0.2u {vdd})
VCG AVDD AVDD_CG 0   ; clock_gen current
VEN ensrc 0 PWL(0 0 {ten} 0 {ten+5n} {vdd})
REN ensrc EN 1k

XBIAS AVDD 0 EN VBP VBN VSTART READY bias

* RING TAP STAND-IN
* 25% ramps and 25% flats through the output resistance of a ring stage. Both
* taps sit high until the ring starts, as P0 and P2 do while the VCO is off.
VTA tapa_src 0 PULSE({vdd} 0 {ttap} {tper/4} {tper/4} {tper/4} {tper} {ntap})
VTB tapb_src 0 PULSE({vdd} 0 {ttap+tper/9} {tper/4} {tper/4} {tper/4} {tper} {ntap})
RTA tapa_src TAPA 50k
RTB tapb_src TAPB 50k
CTA TAPA 0 2f   ; tap route
CTB TAPB 0 2f

XDUT AVDD_CG 0 EN READY VBN TAPA TAPB PH1 PH1B PH2 PH2B CK CKB HOLD HOLDB clock_gen

* LOADS
CPH1 PH1 0 7f     ; 60 um of route as in fll_top, and one bridge switch gate
CPH1B PH1B 0 7f
CPH2 PH2 0 7f
CPH2B PH2B 0 7f
CCK CK 0 20f      ; chopper switch gates
CCKB CKB 0 20f
CH HOLD 0 20f     ; gm output, loop_cap follower and bridge precharge switches
CHB HOLDB 0 80f   ; as HOLD, and the 60 um precharge divider switch of the bridge

* SUPPLY RAMP AND RESTART
* AVDD2 ramps in 10 us with EN2 on the same ramp, as if tied to AVDD. The
* timer and the HOLD latch start in the expired state, and READY2 counts as
* risen once it passes half of AVDD2. Once HOLD2 has fallen, EN2 drops for
* 1 us at tdrop and the timer must start again. No figure of this instance
* needs the phases, so its taps sit at AVDD2 as P0 and P2 do while the ring
* is stopped.
VDD2 avdd2_src 0 PWL(0 0 10u {vdd})
RDD2 avdd2_src AVDD2 1
VEN2 en2_src 0 PWL(0 0 10u {vdd} {tdrop} {vdd} {tdrop+5n} 0 {tdrop+1u} 0 {tdrop+1u+5n} {vdd})
REN2 en2_src EN2 1k
XBIAS2 AVDD2 0 EN2 VBP2 VBN2 VSTART2 READY2 bias
RTA2 AVDD2 TAPA2 50k
RTB2 AVDD2 TAPB2 50k
CTA2 TAPA2 0 2f
CTB2 TAPB2 0 2f
XDUT2 AVDD2 0 EN2 READY2 VBN2 TAPA2 TAPB2 PH1_2 PH1B_2 PH2_2 PH2B_2 CK_2 CKB_2 HOLD2 HOLDB2 clock_gen
CPH1_2 PH1_2 0 7f
CPH1B_2 PH1B_2 0 7f
CPH2_2 PH2_2 0 7f
CPH2B_2 PH2B_2 0 7f
CCK_2 CK_2 0 20f
CCKB_2 CKB_2 0 20f
CH2 HOLD2 0 20f
CHB2 HOLDB2 0 80f
* The cap_cmim model holds its charge on an inner node behind 55 mOhm, so the
* timer and latch nodes need that node set too. Both are clamped towards
* AVDD2 by the drain junctions as soon as the run starts.
.ic v(xdut2.tmr)={vdd} v(xdut2.xtcap.1)={vdd} v(xdut2.xcn_tmr.1)={vdd}
.ic v(xdut2.det)={vdd} v(xdut2.xcn_det.1)={vdd}

.tran 2n {tstop} 0 1n uic

.control
save i(vcg) v(tapa_src) v(READY) v(PH1) v(PH2) v(CK) v(CKB) v(HOLD) v(READY2) v(HOLD2) v(AVDD2)
run

let vd = v(READY)[length(v(READY))-1]
let half = vd/2
let icg = i(vcg)
meas tran ta when v(tapa_src)=$&half fall=20
meas tran tb when v(tapa_src)=$&half fall=30
let tp = (tb - ta)/10

* idle with EN low
meas tran iidle avg icg from=0.3u to=0.95u
let idle_na = iidle*1e9
echo "idle_na = $&idle_na"

* hold time after READY
meas tran tr1 when v(READY)=$&half rise=1
meas tran th1 when v(HOLD)=$&half fall=1
let hold_us = (th1 - tr1)*1e6
echo "hold_us = $&hold_us"

* restart of the same instance after EN2 dropped
meas tran tr2 when v(READY2)=$&half rise=2
meas tran th2 when v(HOLD2)=$&half fall=1 td=$&tr2
let hold_restart_us = (th2 - tr2)*1e6
echo "hold_restart_us = $&hold_restart_us"

* supply ramp, HOLD2 must be high against AVDD2 when READY2 rises
let ready2_rel = v(READY2) - 0.5*v(AVDD2)
meas tran tr3 when ready2_rel=0 rise=1 td=1u
meas tran hold2_at_ready find v(HOLD2) at=$&tr3
meas tran avdd2_at_ready find v(AVDD2) at=$&tr3
meas tran th3 when v(HOLD2)=$&half fall=1 td=$&tr3
let hold_ramp_us = (th3 - tr3)*1e6
if hold2_at_ready < 0.9*avdd2_at_ready
  let hold_ramp_us = 0
end
if th3 > tr2
  let hold_ramp_us = 0
end
echo "hold_ramp_us = $&hold_ramp_us"

* supply over eight whole periods, from the first PH1 rise 2 us after HOLD fell
let t0 = th1 + 2u
meas tran ts when v(PH1)=$&half rise=1 td=$&t0
let te = ts + 8*tp
meas tran irun avg icg from=$&ts to=$&te
let supply_ua = irun*1e6
echo "supply_ua = $&supply_ua"

* phases over twelve periods after HOLD
let gapmin = 1
let h1 = 0
let h2 = 0
let k = 0
while k < 12
  let tk = ts + k*tp
  meas tran r1 when v(PH1)=$&half rise=1 td=$&tk
  meas tran f1 when v(PH1)=$&half fall=1 td=$&r1
  meas tran r2 when v(PH2)=$&half rise=1 td=$&f1
  meas tran f2 when v(PH2)=$&half fall=1 td=$&r2
  meas tran r1n when v(PH1)=$&half rise=1 td=$&f2
  let gapmin = min(gapmin, r2 - f1)
  let gapmin = min(gapmin, r1n - f2)
  let h1 = h1 + (f1 - r1)
  let h2 = h2 + (f2 - r2)
  let k = k + 1
end
let nonoverlap_min_ns = gapmin*1e9
let ph1_duty_pct = 100*h1/(12*tp)
let ph2_duty_pct = 100*h2/(12*tp)
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "ph1_duty_pct = $&ph1_duty_pct"
echo "ph2_duty_pct = $&ph2_duty_pct"

* chopper clocks, break-before-make over four changes after HOLD
meas tran c1 when v(CK)=$&half rise=1 td=$&ts
meas tran c2 when v(CK)=$&half rise=2 td=$&ts
let ck_period_ratio = (c2 - c1)/tp
echo "ck_period_ratio = $&ck_period_ratio"
let ckgap = 1
let k = 0
while k < 2
  let tk = ts + k*8*tp
  meas tran kf when v(CK)=$&half fall=1 td=$&tk
  meas tran kbr when v(CKB)=$&half rise=1 td=$&kf
  meas tran kbf when v(CKB)=$&half fall=1 td=$&kbr
  meas tran kr when v(CK)=$&half rise=1 td=$&kbf
  let ckgap = min(ckgap, kbr - kf)
  let ckgap = min(ckgap, kr - kbf)
  let k = k + 1
end
let ck_gap_ns = ckgap*1e9
echo "ck_gap_ns = $&ck_gap_ns"
.endc

.end
