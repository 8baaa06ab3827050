loop capacitor precharge from enable
.options num_threads=1 method=gear reltol=1e-4

* BIAS AND DUT
XBIAS avdd 0 en vbp vbn vstart ready bias
XDUT avdd 0 en vlpf vstart vbn hold holdb loop_cap
VDD avdd 0 {vdd}

* ENABLE AND HOLD
* HOLD stays asserted for the whole run, as clock_gen keeps it before its count ends
VEN en_src 0 pwl(0 0 4u 0 4.005u {vdd})
REN en_src en 1k
VHOLD hold_src 0 {vdd}
RHOLD hold_src hold 2k
VHOLDB holdb_src 0 0
RHOLDB holdb_src holdb 2k
* gm cell output switch and VCO input on VLPF
CLOAD vlpf 0 60f

* VLPF starts at AVDD, as after a long time disabled with leakage upward
.ic v(vlpf)={vdd}
.tran 20n 64u
.control
run
meas tran vstart_v find v(vstart) at=60u
meas tran vlpf_v find v(vlpf) at=60u
let err = v(vlpf) - v(vstart)
meas tran t_in when err=-5m cross=last
meas tran vlpf_en find v(vlpf) at=4u
let precharge_us = (t_in - 4u)*1e6
let vlpf_at_enable_mv = vlpf_en*1e3
let precharge_error_mv = (vlpf_v - vstart_v)*1e3
meas tran idd_hold avg i(VDD) from=45u to=60u
let hold_current_ua = -idd_hold*1e6
echo "precharge_us = $&precharge_us"
echo "vlpf_at_enable_mv = $&vlpf_at_enable_mv"
echo "precharge_error_mv = $&precharge_error_mv"
echo "hold_current_ua = $&hold_current_ua"
.endc
.end
