transducer resistance and temperature coefficient
.options num_threads=1

* DEVICES UNDER TEST
* the bridge's rhigh (1 MOhm, w=2u) and one rppd of the reference pair, each at
* its operating bias of AVDD/2
XRH nrh 0 0 rhigh w=2u l=1412u
XRP nrp 0 0 rppd w=1u l=11600u
VRH nrh 0 {vdd/2}
VRP nrp 0 {vdd/2}

.control
option temp=-20
op
let rh = v(nrh)/abs(i(VRH))
let rp = v(nrp)/abs(i(VRP))
set rh_cold = "$&rh"
set rp_cold = "$&rp"
option temp=27
op
let rh = v(nrh)/abs(i(VRH))
let rp = v(nrp)/abs(i(VRP))
set rh_room = "$&rh"
set rp_room = "$&rp"
option temp=110
op
let rh = v(nrh)/abs(i(VRH))
let rp = v(nrp)/abs(i(VRP))
set rh_hot = "$&rh"
set rp_hot = "$&rp"

* REPORT
let rhigh_kohm_m20 = $rh_cold/1e3
let rhigh_kohm_27 = $rh_room/1e3
let rhigh_kohm_110 = $rh_hot/1e3
let rhigh_tc_ppm = ($rh_hot - $rh_cold)/$rh_room/130*1e6
let rppd_kohm_27 = $rp_room/1e3
let rppd_tc_ppm = ($rp_hot - $rp_cold)/$rp_room/130*1e6
echo "rhigh_kohm_m20 = $&rhigh_kohm_m20"
echo "rhigh_kohm_27 = $&rhigh_kohm_27"
echo "rhigh_kohm_110 = $&rhigh_kohm_110"
echo "rhigh_tc_ppm = $&rhigh_tc_ppm"
echo "rppd_kohm_27 = $&rppd_kohm_27"
echo "rppd_tc_ppm = $&rppd_tc_ppm"
let tc_ratio = abs(rhigh_tc_ppm)/abs(rppd_tc_ppm)
echo "tc_ratio = $&tc_ratio"
.endc
.end
