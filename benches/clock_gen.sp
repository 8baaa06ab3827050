clock_gen testbench

* TAP period follows f0 of the corner, picked from the supply (3.0 V ss_cold, 3.3 V tt, 3.6 V ff_hot)
.param tper = {vdd < 3.15 ? 769n : (vdd > 3.45 ? 278n : 500n)}
.param tready = 3u
.param tdrop = {tready + 74*tper}
.param trestart = {tdrop + 4*tper}
.param tstop = {trestart + 67*tper}

.options num_threads=1 method=gear reltol=1e-4

* SUPPLY AND CONTROLS
VDD AVDD 0 {vdd}
VEN ensrc 0 PWL(0 0 1u 0 1.005u {vdd})
REN ensrc EN 10k
VRDY rdysrc 0 PWL(0 0 {tready} 0 {tready+5n} {vdd} {tdrop} {vdd} {tdrop+5n} 0 {trestart} 0 {trestart+5n} {vdd})
RRDY rdysrc READY 10k

* RING TAP STAND-IN
* 25% ramps and 25% flats, through the output resistance of a ring stage
VTAP tapsrc 0 PULSE(0 {vdd} 0 {tper/4} {tper/4} {tper/4} {tper})
RTAP tapsrc TAP 50k
CTAP TAP 0 2f   ; wire to the tap

XDUT AVDD 0 EN READY TAP PH1 PH1B PH2 PH2B CK CKB HOLD HOLDB clock_gen

* LOADS
CPH1 PH1 0 15f    ; bridge switch gates
CPH1B PH1B 0 15f
CPH2 PH2 0 15f
CPH2B PH2B 0 15f
CCK CK 0 20f      ; chopper switch gates
CCKB CKB 0 20f
CH HOLD 0 20f     ; gm output and loop_cap follower switches
CHB HOLDB 0 20f

.tran 5n {tstop}

.control
save i(vdd) v(AVDD) v(tapsrc) v(READY) v(PH1) v(PH1B) v(PH2) v(PH2B) v(CK) v(CKB) v(HOLD) v(HOLDB)
run

let vd = v(AVDD)[0]
let tapn = v(tapsrc)/vd
let rdyn = v(READY)/vd
let p1 = v(PH1)/vd
let p1b = v(PH1B)/vd
let p2 = v(PH2)/vd
let p2b = v(PH2B)/vd
let ckn = v(CK)/vd
let ckbn = v(CKB)/vd
let hn = v(HOLD)/vd
let iavdd = -i(vdd)

meas tran ta when tapn=0.5 rise=20
meas tran tb when tapn=0.5 rise=30
let tp = (tb - ta)/10

* idle
meas tran iidle avg iavdd from=0.3u to=0.95u
let idle_na = iidle*1e9
echo "idle_na = $&idle_na"

* start count
meas tran tr1 when rdyn=0.5 rise=1
meas tran th1 when hn=0.5 fall=1
meas tran tr2 when rdyn=0.5 rise=2
meas tran th2 when hn=0.5 fall=2
let hold_periods = (th1 - tr1)/tp
let hold_restart_periods = (th2 - tr2)/tp
echo "hold_periods = $&hold_periods"
echo "hold_restart_periods = $&hold_restart_periods"

* supply over eight whole periods after HOLD fell
let ts = (floor(th1/tp) + 2)*tp
let te = ts + 8*tp
meas tran irun avg iavdd from=$&ts to=$&te
let supply_ua = irun*1e6
echo "supply_ua = $&supply_ua"

* phases, from the first period after EN to the end
let tend = time[length(time)-1]
let nph = floor((tend - 1.5u)/tp) - 3
let gapmin = 1
let skewmax = 0
let k = 1
while k <= nph
  meas tran f1 when p1=0.5 fall=$&k
  meas tran f2 when p2=0.5 fall=$&k
  let t1 = f1 - 5n
  let t2 = f2 - 5n
  meas tran r2 when p2=0.5 rise=1 td=$&f1
  meas tran r1 when p1=0.5 rise=1 td=$&f2
  meas tran r1b when p1b=0.5 rise=1 td=$&t1
  meas tran r2b when p2b=0.5 rise=1 td=$&t2
  let t3 = r1 - 5n
  let t4 = r2 - 5n
  meas tran f1b when p1b=0.5 fall=1 td=$&t3
  meas tran f2b when p2b=0.5 fall=1 td=$&t4
  let gapmin = min(gapmin, r2 - f1)
  let gapmin = min(gapmin, r1 - f2)
  let skewmax = max(skewmax, abs(r1b - f1))
  let skewmax = max(skewmax, abs(f1b - r1))
  let skewmax = max(skewmax, abs(r2b - f2))
  let skewmax = max(skewmax, abs(f2b - r2))
  let k = k + 1
end
let nonoverlap_min_ns = gapmin*1e9
let ph_skew_max_ns = skewmax*1e9
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "ph_skew_max_ns = $&ph_skew_max_ns"

* chopper clocks
meas tran c2 when ckn=0.5 rise=2
meas tran c3 when ckn=0.5 rise=3
let ck_ratio = (c3 - c2)/tp
echo "ck_ratio = $&ck_ratio"
let nck = floor((tend - tr1)/(8*tp)) - 2
let ckgap = 1
let k = 1
while k <= nck
  meas tran kf when ckn=0.5 fall=$&k
  meas tran kbf when ckbn=0.5 fall=$&k
  meas tran kbr when ckbn=0.5 rise=1 td=$&kf
  meas tran kr when ckn=0.5 rise=1 td=$&kbf
  let ckgap = min(ckgap, kbr - kf)
  let ckgap = min(ckgap, kr - kbf)
  let k = k + 1
end
let ck_gap_min_ns = ckgap*1e9
echo "ck_gap_min_ns = $&ck_gap_min_ns"
.endc

.end
