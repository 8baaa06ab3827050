level-down edge spacing on the ring with synchroniser loads
.include $ROOT/benches/counter_load.sp
.include $ROOT/cells/clock_gen.sp
.options num_threads=1 method=gear reltol=1e-4

* SUPPLIES AND CONTROL
VDD avdd 0 {vdd}
VDV dvdd 0 {dvdd}
VEN en_src 0 pwl(0 0 100n 0 105n {vdd})
REN en_src en 1k
CEN en 0 10f
* VCTRL for f0 with the ring loads of fll_top, 3.0 V ss_cold, 3.3 V tt, 3.6 V ff_hot.
* At a crossing of the same supply the ring runs off f0 (doc/crossings.md).
VC vctrl_src 0 {vdd < 3.15 ? 0.894 : (vdd > 3.45 ? 0.8125 : 0.8515)}
RC vctrl_src vctrl 10k

* RING AND DUT
XVCO avdd 0 en vctrl p0 p1 p2 p3 p4 p5 p6 p7 p8 vco

* RING ROUTES
* about 20 um from each ring node to level_down, as in fll_top
CWP0 p0 0 2f
CWP1 p1 0 2f
CWP2 p2 0 2f
CWP3 p3 0 2f
CWP4 p4 0 2f
CWP5 p5 0 2f
CWP6 p6 0 2f
CWP7 p7 0 2f
CWP8 p8 0 2f

* BIAS
* enabled from the start and guided to its running point, for VBN of the tap stages
VENB enb_src 0 {vdd}
RENB enb_src enb 1k
XBIAS avdd 0 enb vbp vbn vstart ready bias
.nodeset v(vbp)={vdd-0.8} v(vbn)=0.64 v(xbias.kick)=0
* ring nodes as EN low holds them
.nodeset v(p0)={vdd} v(p1)=0 v(p2)={vdd} v(p3)=0 v(p4)={vdd} v(p5)=0 v(p6)={vdd} v(p7)=0 v(p8)={vdd}

* LOOP FILTER
* loop_cap on VCTRL with its follower off, as after HOLD
RHOLD hold 0 10k
RHOLDB avdd holdb 10k
XLPF avdd 0 enb vctrl vstart vbn hold holdb loop_cap

* CLOCK_GEN TAP STAGES
* the two tap stages of clock_gen with a copy of their bias pair, and the
* reset pull-down off as it is while the loop runs
XCGBN cgvbp vbn 0 0 sg13_hv_nmos w=0.3u l=4u
XCGBP cgvbp cgvbp avdd avdd sg13_hv_pmos w=0.3u l=4u
Cw_cgvbp cgvbp 0 1f
XCn_cgvbp cgvbp 0 cap_cmim w=1.6u l=1.6u
XTAPA p0 tapa_y 0 cgvbp vbn avdd 0 clock_gen_tap
XTAPB p2 tapb_y 0 cgvbp vbn avdd 0 clock_gen_tap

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

.save v(dvdd) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) i(VDV)
* a step above 0.5 ns lets a Newton iterate of the ring run away (at ff_hot with 2 ns,
* and at tt with 1 ns since the loop filter was halved)
.tran 2n 4.6u 0 0.5n
.control
run

* DVDD CURRENT
* averaged over one whole period of PH0 from 2.5 us, the start time of the spacing post
let dhalf = v(dvdd)[0]/2
meas tran t_first when v(ph0)=$&dhalf rise=1 td=2.5u
meas tran t_next when v(ph0)=$&dhalf rise=2 td=2.5u
meas tran idvdd avg i(VDV) from=$&t_first to=$&t_next
let dvdd_ua = -idvdd*1e6
echo "dvdd_ua = $&dvdd_ua"

* DVDD CURRENT WITH THE RING STOPPED
* EN is low until 100 ns, which holds IN0 and IN8 both high
meas tran iidle avg i(VDV) from=20n to=90n
let dvdd_idle_ua = -iidle*1e6
echo "dvdd_idle_ua = $&dvdd_idle_ua"
linearize v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8)
wrdata phases.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8)
.endc
.end
