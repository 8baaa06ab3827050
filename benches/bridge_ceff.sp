bridge effective switched capacitance
.options num_threads=1 method=gear reltol=1e-4

* R*C FROM AN OPERATING POINT
.param tper=500n
.param tgap=15n
.param tedge=3n

* DUT
XDUT avdd 0 en hold holdb ph1 ph1b ph2 ph2b va vb bridge
VDD avdd 0 {vdd}
REN en_src en 1k
VEN en_src 0 {vdd}
* HOLD low, the precharge off as in the locked loop
RHOLD hold 0 1k
RHOLDB holdb avdd 1k

* PHASE DRIVERS
* 2 kOhm outputs with 3 ns edges stand in for the clock_gen drivers
VP1 p1s 0 pulse({vdd} 0 0 {tedge} {tedge} {tper/2-tedge} {tper})
VP1B p1bs 0 pulse(0 {vdd} 0 {tedge} {tedge} {tper/2-tedge} {tper})
VP2 p2s 0 pulse(0 {vdd} {tgap} {tedge} {tedge} {tper/2-2*tgap-tedge} {tper})
VP2B p2bs 0 pulse({vdd} 0 {tgap} {tedge} {tedge} {tper/2-2*tgap-tedge} {tper})
RP1 p1s ph1 2k
RP1B p1bs ph1b 2k
RP2 p2s ph2 2k
RP2B p2bs ph2b 2k

* R AND C OF THE KIT
* Copies of the bridge's XR and XC with nothing across them, as XR is in the
* operating point. The drawn bridge renumbers its devices, so they can't be probed.
XRKIT rkit 0 0 rhigh w=2u l=68.415u b=19
VRKIT rkit 0 0
XCKIT ckit 0 cap_cmim w=18.26u l=18.26u
VCKIT ckit 0 0

* SHUNT CAPACITOR ALONE
* a copy of the bridge's XCF, measured by AC at the ends and the middle of the VA range
XCF 0 cf_gate 0 0 sg13_hv_nmos w=104u l=20u m=4
VCF cf_gate 0 dc 1.65 ac 1

.ic v(va)={vdd/2} v(vb)={vdd/2}

.control
op
let rdc = @n.xrkit.nr1[r_dc]
let cap = @c.xckit.c1[capacitance]
let rc = rdc*cap
set rdcv = "$&rdc"
set capv = "$&cap"
set rcv = "$&rc"

alterparam tper = $&rc

alter VCF dc=1.2
ac lin 1 100k 100k
let cf = -imag(i(VCF))/(2*pi*frequency)
set cf1v = "$&cf"
alter VCF dc=1.65
ac lin 1 100k 100k
let cf = -imag(i(VCF))/(2*pi*frequency)
set cf2v = "$&cf"
alter VCF dc=2.1
ac lin 1 100k 100k
let cf = -imag(i(VCF))/(2*pi*frequency)
set cf3v = "$&cf"

reset
tran 1n 140u 80u
let rdc = $rdcv
let cap = $capv
let rc = $rcv
let ncyc = floor(60u/rc)
let tstop = 80u + ncyc*rc
let vdr = v(xdut.topr)-v(va)
meas tran vdrop avg vdr from=80u to=$&tstop
meas tran vaavg avg v(va) from=80u to=$&tstop
meas tran vbavg avg v(vb) from=80u to=$&tstop
let ir = vdrop/rdc
let ceff = ir*rc/vaavg
let rc_ns = rc*1e9
let ceff_ff = ceff*1e15
let c_ff = cap*1e15
let ceff_error_pct = (ceff/cap - 1)*100
let cf_over_c_1v2 = $cf1v/cap
let cf_over_c_1v65 = $cf2v/cap
let cf_over_c_2v1 = $cf3v/cap
compose cf_all values $cf1v $cf2v $cf3v
let cf_over_c_min = vecmin(cf_all)/cap
let cf_min_pf = cf_over_c_min*cap*1e12
let va_minus_vb_mv = (vaavg - vbavg)*1e3
echo "rc_ns = $&rc_ns"
echo "c_ff = $&c_ff"
echo "ceff_ff = $&ceff_ff"
echo "ceff_error_pct = $&ceff_error_pct"
echo "va_minus_vb_mv = $&va_minus_vb_mv"
echo "cf_min_pf = $&cf_min_pf"
echo "cf_over_c_1v2 = $&cf_over_c_1v2"
echo "cf_over_c_1v65 = $&cf_over_c_1v65"
echo "cf_over_c_2v1 = $&cf_over_c_2v1"
echo "cf_over_c_min = $&cf_over_c_min"
.endc
.end
