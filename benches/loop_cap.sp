loop capacitor precharge from enable, and the filter zero against the bridge pole
.options num_threads=1 method=gear reltol=1e-4

* BIAS AND DUT
* the DUT has its own supply source, so its current is read apart from the bias
XBIAS avdd 0 en vbp vbn vstart ready bias
XDUT avdd_lpf 0 en vlpf vstart vbn hold holdb loop_cap
VDD avdd 0 {vdd}
VDDLPF avdd_lpf 0 {vdd}

* ENABLE AND HOLD
* HOLD falls 24 us after enable, about 20 us after READY as the clock_gen timer
VEN en_src 0 pwl(0 0 4u 0 4.005u {vdd})
REN en_src en 1k
VHOLD hold_src 0 pwl(0 {vdd} 28u {vdd} 28.005u 0)
RHOLD hold_src hold 2k
VHOLDB holdb_src 0 pwl(0 0 28u 0 28.005u {vdd})
RHOLDB holdb_src holdb 2k
* gm cell output switch and VCO input on VLPF
CLOAD vlpf 0 60f

* FILTER COPY
* enabled with HOLD low, as in the locked loop, and driven at VLPF = 0.85 V
* (VCTRL at f0 is 0.81 to 0.90 V over the corners)
XFILT avdd 0 avdd vfilt vfilt 0 0 avdd loop_cap
VFILT vfilt 0 dc 0.85 ac 1

* BRIDGE POLE
* copies of the bridge's transducer XR and shunt capacitor XCF, with VA at AVDD/2
XRCOPY rtop rva 0 rhigh w=2u l=68.415u b=19
VRTOP rtop 0 {vdd}
VRVA rva 0 {vdd/2}
XCFCOPY 0 cfgate 0 0 sg13_hv_nmos w=104u l=20u m=4
VCFCOPY cfgate 0 dc {vdd/2} ac 1

* VLPF starts at AVDD, as after a long time disabled with leakage upward
.ic v(vlpf)={vdd}
.save v(vlpf) v(vstart) v(xdut.vcap) i(VDDLPF) @n.xdut.xmi2.nsg13_hv_pmos[ids] @n.xdut.xmn4.nsg13_hv_nmos[ids]
.save v(rtop) v(rva) i(VRTOP) v(vfilt) v(xfilt.vcap) i(VFILT) i(VCFCOPY)
.tran 20n 48u
.control

* FILTER VALUES
* At 10 kHz, near the zero: the admittance into VLPF is jw*C2 + jw*CLPF*H,
* with H = v(vcap)/v(vlpf) = 1/(1 + jw*tau_z)
op
let r_ohm = (v(rtop) - v(rva))/abs(i(VRTOP))
set r_value = "$&r_ohm"
ac lin 1 10k 10k
let w = 2*pi*frequency
let h = v(xfilt.vcap)/v(vfilt)
let yc = -i(VFILT)/j(w)
let tau = imag(1/h)/w
let clpf = imag(yc)/imag(h)
let c2 = real(yc) - clpf*real(h)
let cf = -imag(i(VCFCOPY))/w
set tau_value = "$&tau"
set clpf_value = "$&clpf"
set c2_value = "$&c2"
set cf_value = "$&cf"

* CLPF AT THE ENDS OF THE VLPF RANGE
alter VFILT dc=0.5
ac lin 1 10k 10k
let w = 2*pi*frequency
let h = v(xfilt.vcap)/v(vfilt)
let clpf = imag(-i(VFILT)/j(w))/imag(h)
set clpf_low_value = "$&clpf"
alter VFILT dc=1.8
ac lin 1 10k 10k
let w = 2*pi*frequency
let h = v(xfilt.vcap)/v(vfilt)
let clpf = imag(-i(VFILT)/j(w))/imag(h)
set clpf_high_value = "$&clpf"
alter VFILT dc=0.85

* PRECHARGE
tran 20n 48u
meas tran vstart_v find v(vstart) at=27u
meas tran vlpf_v find v(vlpf) at=27u
let err = abs(v(vlpf) - v(vstart))
let t_in = -1
meas tran t_in when err=5m cross=last from=4u to=27u
meas tran vlpf_en find v(vlpf) at=4u
let precharge_us = (t_in - 4u)*1e6
let vlpf_at_enable_mv = vlpf_en*1e3
let precharge_error_mv = (vlpf_v - vstart_v)*1e3
* VLPF still more than 5 mV away when HOLD falls, or never within 5 mV, counts
* as the whole window
if abs(precharge_error_mv) > 5 | t_in < 0
  let precharge_us = 23
end

* FOLLOWER OUTPUT WHILE SLEWING
* drain currents of the output-side pair device and mirror device, taken where
* VCAP crosses half of VSTART; a run that never slews up from AVSS reads 0 uA
let iout = abs(@n.xdut.xmi2.nsg13_hv_pmos[ids]) - abs(@n.xdut.xmn4.nsg13_hv_nmos[ids])
let vhalf = vstart_v/2
let t_half = -1
meas tran t_half when v(xdut.vcap)=vhalf rise=1
let follower_ua = 0
if t_half > 0
  meas tran iout_half find iout at=t_half
  let follower_ua = iout_half*1e6
end

* SUPPLY CURRENT DURING AND AFTER HOLD
meas tran idd_hold avg i(VDDLPF) from=20u to=27u
meas tran idd_off avg i(VDDLPF) from=34u to=48u
meas tran vlpf_33 find v(vlpf) at=33u
meas tran vlpf_48 find v(vlpf) at=48u
let hold_current_ua = -idd_hold*1e6
let off_current_na = -idd_off*1e9
let vlpf_drift_mv = (vlpf_48 - vlpf_33)*1e3

* REPORT
let clpf_pf = $clpf_value*1e12
let clpf_pf_0v5 = $clpf_low_value*1e12
let clpf_pf_1v8 = $clpf_high_value*1e12
let c2_pf = $c2_value*1e12
let rz_kohm = $tau_value/$clpf_value*1e-3
let tau_z_us = $tau_value*1e6
let r_kohm = $r_value*1e-3
let cf_pf = $cf_value*1e12
let tau_bridge_us = $r_value*$cf_value/2*1e6
let tau_ratio = tau_z_us/tau_bridge_us
echo "precharge_us = $&precharge_us"
echo "vlpf_at_enable_mv = $&vlpf_at_enable_mv"
echo "precharge_error_mv = $&precharge_error_mv"
echo "follower_ua = $&follower_ua"
echo "hold_current_ua = $&hold_current_ua"
echo "off_current_na = $&off_current_na"
echo "vlpf_drift_mv = $&vlpf_drift_mv"
echo "clpf_pf = $&clpf_pf"
echo "clpf_pf_0v5 = $&clpf_pf_0v5"
echo "clpf_pf_1v8 = $&clpf_pf_1v8"
echo "rz_kohm = $&rz_kohm"
echo "c2_pf = $&c2_pf"
echo "tau_z_us = $&tau_z_us"
echo "r_kohm = $&r_kohm"
echo "cf_pf = $&cf_pf"
echo "tau_bridge_us = $&tau_bridge_us"
echo "tau_ratio = $&tau_ratio"
.endc
.end
