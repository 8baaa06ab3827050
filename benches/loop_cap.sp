loop capacitor precharge from enable
.options num_threads=1 method=gear reltol=1e-4

* BIAS AND DUT
* the DUT has its own supply source, so its current is read apart from the bias
XBIAS avdd 0 en vbp vbn vstart ready bias
XDUT avdd_lpf 0 en vlpf vstart vbn hold holdb loop_cap
VDD avdd 0 {vdd}
VDDLPF avdd_lpf 0 {vdd}

* ENABLE AND HOLD
* HOLD falls 36 us after enable, inside the 30 to 50 us of the clock_gen timer
VEN en_src 0 pwl(0 0 4u 0 4.005u {vdd})
REN en_src en 1k
VHOLD hold_src 0 pwl(0 {vdd} 40u {vdd} 40.005u 0)
RHOLD hold_src hold 2k
VHOLDB holdb_src 0 pwl(0 0 40u 0 40.005u {vdd})
RHOLDB holdb_src holdb 2k
* gm cell output switch and VCO input on VLPF
CLOAD vlpf 0 60f

* VLPF starts at AVDD, as after a long time disabled with leakage upward
.ic v(vlpf)={vdd}
.save v(vlpf) v(vstart) i(VDDLPF) @n.xdut.xmi2.nsg13_hv_pmos[ids] @n.xdut.xmn4.nsg13_hv_nmos[ids]
.tran 20n 64u
.control
run

* PRECHARGE
meas tran vstart_v find v(vstart) at=39u
meas tran vlpf_v find v(vlpf) at=39u
let err = abs(v(vlpf) - v(vstart))
meas tran t_in when err=5m cross=last from=4u to=39u
meas tran vlpf_en find v(vlpf) at=4u
let precharge_us = (t_in - 4u)*1e6
let vlpf_at_enable_mv = vlpf_en*1e3
let precharge_error_mv = (vlpf_v - vstart_v)*1e3
* VLPF still more than 5 mV away when HOLD falls counts as the whole window
if abs(precharge_error_mv) > 5
  let precharge_us = 35
end

* FOLLOWER OUTPUT WHILE SLEWING
* drain currents of the output-side pair device and mirror device, taken where
* VLPF crosses half of VSTART; a run that never slews up from AVSS reads 0 uA
let iout = abs(@n.xdut.xmi2.nsg13_hv_pmos[ids]) - abs(@n.xdut.xmn4.nsg13_hv_nmos[ids])
let slope = deriv(v(vlpf))
let vhalf = vstart_v/2
let t_half = -1
meas tran t_half when v(vlpf)=vhalf rise=1
let follower_ua = 0
let clpf_pf = 0
if t_half > 0
  meas tran iout_half find iout at=t_half
  meas tran slope_half find slope at=t_half
  let follower_ua = iout_half*1e6
  let clpf_pf = iout_half/slope_half*1e12
end

* SUPPLY CURRENT DURING AND AFTER HOLD
meas tran idd_hold avg i(VDDLPF) from=30u to=39u
meas tran idd_off avg i(VDDLPF) from=50u to=64u
meas tran vlpf_45 find v(vlpf) at=45u
meas tran vlpf_64 find v(vlpf) at=64u
let hold_current_ua = -idd_hold*1e6
let off_current_na = -idd_off*1e9
let vlpf_drift_mv = (vlpf_64 - vlpf_45)*1e3

echo "precharge_us = $&precharge_us"
echo "vlpf_at_enable_mv = $&vlpf_at_enable_mv"
echo "precharge_error_mv = $&precharge_error_mv"
echo "follower_ua = $&follower_ua"
echo "clpf_pf = $&clpf_pf"
echo "hold_current_ua = $&hold_current_ua"
echo "off_current_na = $&off_current_na"
echo "vlpf_drift_mv = $&vlpf_drift_mv"
.endc
.end
