* Whole-loop fixture of the lock, mismatch and supply runs. The run deck adds
* fll_top and sets avdd_run (AVDD of the run).
.include $ROOT/benches/counter_load.sp

* DUT
XTOP avdd 0 dvdd 0 en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 fll_top

* SUPPLIES AND ENABLE
* AVDD and DVDD ramp from zero in 1 us, EN rises at 2 us through 1 kOhm
VDD avdd_src 0 pwl(0 0 1u {avdd_run})
RDD avdd_src avdd 1
VDVDD dvdd_src 0 pwl(0 0 1u {dvdd})
RDVDD dvdd_src dvdd 1
VEN en_src 0 pwl(0 0 2u 0 2.005u {avdd_run})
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

.save v(xtop.phi2) i(VDD) i(VDVDD) v(xtop.hold) v(xtop.vlpf) v(xtop.vstart) v(xtop.va) v(xtop.vb)
