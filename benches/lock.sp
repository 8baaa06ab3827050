FLL lock from a supply ramp and enable
* default reltol, because 1e-4 stalls the whole loop shortly after enable
.options num_threads=1 method=gear
.include $ROOT/cells/fll_top.sp
.include $ROOT/benches/counter_load.sp

* DUT
XTOP avdd 0 dvdd 0 en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 fll_top

* SUPPLIES AND ENABLE
* AVDD and DVDD ramp from zero in 1 us, EN rises at 2 us through 1 kOhm
VDD avdd_src 0 pwl(0 0 1u {vdd})
RDD avdd_src avdd 1
VDVDD dvdd_src 0 pwl(0 0 1u {dvdd})
RDVDD dvdd_src dvdd 1
VEN en_src 0 pwl(0 0 2u 0 2.005u {vdd})
REN en_src en 1k

* COUNTER INPUT LOADS
* each phase drives the D pin of a synchroniser flip-flop
XFF0 ph0 dvdd 0 counter_load
XFF1 ph1 dvdd 0 counter_load
XFF2 ph2 dvdd 0 counter_load
XFF3 ph3 dvdd 0 counter_load
XFF4 ph4 dvdd 0 counter_load
XFF5 ph5 dvdd 0 counter_load
XFF6 ph6 dvdd 0 counter_load
XFF7 ph7 dvdd 0 counter_load
XFF8 ph8 dvdd 0 counter_load

* START
* Everything starts from zero, so no operating point is needed (one of the
* whole loop does not converge). HOLD precharges VLPF to VSTART for 64 SC
* periods after READY, then the loop settles from there.

.save v(xtop.phi2) i(VDD) v(avdd_src) v(xtop.va) v(xtop.vb) v(xtop.vlpf) v(xtop.vstart)

.control
* short first run: R*C of the instances sets the stop time
tran 2n 3u 0 uic
let rdc = @n.xtop.xbridge.xr.nr1[r_dc]
let cap = @c.xtop.xbridge.xc.c1[capacitance]
let rc = rdc*cap
let tstop_run = 2u + 520*rc
set rcv = "$&rc"
set tstopv = "$&tstop_run"
reset

tran 2n $tstopv 0 uic
let rdc = @n.xtop.xbridge.xr.nr1[r_dc]
let cap = @c.xtop.xbridge.xc.c1[capacitance]
let tend = $tstopv
let tail = tend - $rcv*64
let vdiff = v(xtop.va) - v(xtop.vb)
meas tran va_minus_vb avg vdiff from=$&tail to=$&tend
meas tran vlpf_v avg v(xtop.vlpf) from=$&tail to=$&tend
meas tran vstart_v avg v(xtop.vstart) from=$&tail to=$&tend
let vddv = v(avdd_src)[length(v(avdd_src))-1]
echo "vdd = $&vddv" > fll_params.txt
echo "r_dc = $&rdc" >> fll_params.txt
echo "cap = $&cap" >> fll_params.txt
echo "va_minus_vb = $&va_minus_vb" >> fll_params.txt
linearize v(xtop.phi2) i(VDD)
wrdata fll_wave.txt v(xtop.phi2) i(VDD)
echo "vlpf_v = $&vlpf_v"
echo "vstart_v = $&vstart_v"
.endc
.end
