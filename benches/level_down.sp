level-down edge spacing on the ring with synchroniser loads
.include $ROOT/benches/counter_load.sp
.options num_threads=1 method=gear reltol=1e-4

* SUPPLIES AND CONTROL
VDD avdd 0 {vdd}
VDV dvdd 0 {dvdd}
VEN en_src 0 pwl(0 0 100n 0 105n {vdd})
REN en_src en 1k
CEN en 0 10f
VC vctrl_src 0 0.9
RC vctrl_src vctrl 10k
CC vctrl 0 1p

* RING AND DUT
XVCO avdd 0 en vctrl p0 p1 p2 p3 p4 p5 p6 p7 p8 vco
XTAPN tapn p0 0 0 sg13_hv_nmos w=0.3u l=0.45u
XTAPP tapn p0 avdd avdd sg13_hv_pmos w=0.3u l=0.4u
CTAP tapn 0 1f
XDUT dvdd 0 p0 p1 p2 p3 p4 p5 p6 p7 p8 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 level_down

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

.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) i(VDV)
.tran 5n 4.3u
.control
run
meas tran idvdd avg i(VDV) from=3u to=4.3u
let dvdd_ua = -idvdd*1e6
echo "dvdd_ua = $&dvdd_ua"
linearize v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8)
wrdata phases.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8)
.endc
.end
