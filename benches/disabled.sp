fll_top supply current with EN held low
.options num_threads=1 method=gear
.include $ROOT/cells/fll_top.sp
.include $ROOT/benches/counter_load.sp

* DUT
XTOP avdd 0 dvdd 0 en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 fll_top

* SUPPLIES AND ENABLE
* AVDD and DVDD ramp from zero in 1 us, as in the loop fixture
VDD avdd_src 0 pwl(0 0 1u {vdd})
RDD avdd_src avdd 1
VDVDD dvdd_src 0 pwl(0 0 1u {dvdd})
RDVDD dvdd_src dvdd 1
VEN en_src 0 0
REN en_src en 1k

* COUNTER INPUT LOADS
XFF0 ph0 dvdd 0 counter_load
XFF1 ph1 dvdd 0 counter_load
XFF2 ph2 dvdd 0 counter_load
XFF3 ph3 dvdd 0 counter_load
XFF4 ph4 dvdd 0 counter_load
XFF5 ph5 dvdd 0 counter_load
XFF6 ph6 dvdd 0 counter_load
XFF7 ph7 dvdd 0 counter_load
XFF8 ph8 dvdd 0 counter_load

* The whole loop has no trusted operating point (latches, the ring), so the
* run starts from zero with uic, as the loop benches do. A 10 ns step stopped
* on a NaN during the ramp at tt, so the 1 ns cap of the loop benches is kept.
.save i(VDD) i(VDVDD) v(xtop.hold) v(xtop.vlpf) v(xtop.va) v(xtop.vb)
.tran 2n 12u 0 1n uic
.control
run

* CURRENT AFTER THE RAMP
meas tran idd_avg avg i(VDD) from=6u to=12u
meas tran idvdd_avg avg i(VDVDD) from=6u to=12u
meas tran hold_v find v(xtop.hold) at=12u
meas tran vlpf_v find v(xtop.vlpf) at=12u
let avdd_disabled_ua = -idd_avg*1e6
let dvdd_disabled_ua = -idvdd_avg*1e6
let hold_disabled_v = hold_v
let vlpf_disabled_mv = vlpf_v*1e3
echo "avdd_disabled_ua = $&avdd_disabled_ua"
echo "dvdd_disabled_ua = $&dvdd_disabled_ua"
echo "hold_disabled_v = $&hold_disabled_v"
echo "vlpf_disabled_mv = $&vlpf_disabled_mv"
.endc
.end
