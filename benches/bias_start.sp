bias start-up from enable and from a supply ramp
.options num_threads=1 method=gear reltol=1e-4

* ENABLE EDGE
* AVDD settled, EN rises at 2 us through 1 kOhm with a 5 ns edge
VDD1 avdd1 0 {vdd}
VEN1 en1_src 0 pwl(0 0 2u 0 2.005u {vdd})
REN1 en1_src en1 1k
XB1 avdd1 0 en1 vbp1 vbn1 vstart1 ready1 bias
XG1 avdd1 0 va1 va1 ck1 ckb1 hold1 holdb1 vbp1 vbn1 vlpf1 gm_cell
XL1 avdd1 0 en1 vlpf1 vstart1 vbn1 hold1 holdb1 loop_cap
XP1 probe1 vbp1 avdd1 avdd1 sg13_hv_pmos w=1u l=4u
RP1 probe1 0 1meg

* SUPPLY RAMP
* EN tied to AVDD through 1 kOhm, AVDD ramps from 0 in 10 us through 1 Ohm;
* the start time counts from the beginning of the ramp
VDD2 avdd2_src 0 pwl(0 0 2u 0 12u {vdd})
RDD2 avdd2_src avdd2 1
REN2 avdd2 en2 1k
XB2 avdd2 0 en2 vbp2 vbn2 vstart2 ready2 bias
XG2 avdd2 0 va2 va2 ck2 ckb2 hold2 holdb2 vbp2 vbn2 vlpf2 gm_cell
XL2 avdd2 0 en2 vlpf2 vstart2 vbn2 hold2 holdb2 loop_cap
XP2 probe2 vbp2 avdd2 avdd2 sg13_hv_pmos w=1u l=4u
RP2 probe2 0 1meg

* NEXT-STAGE CONDITIONS
* gm inputs at mid-supply, choppers static, HOLD asserted as during start-up
RA1 avdd1 va1 3meg
RA1B va1 0 3meg
RA2 avdd2 va2 3meg
RA2B va2 0 3meg
RCK1 avdd1 ck1 10k
RCKB1 ckb1 0 10k
RH1 avdd1 hold1 10k
RHB1 holdb1 0 10k
RCK2 avdd2 ck2 10k
RCKB2 ckb2 0 10k
RH2 avdd2 hold2 10k
RHB2 holdb2 0 10k

.tran 10n 80u
.control
run
let ip1 = v(probe1)/1meg
let ip2 = v(probe2)/1meg
meas tran ifinal1 avg ip1 from=70u to=80u
meas tran ifinal2 avg ip2 from=70u to=80u
let lo1 = 0.9*ifinal1
let lo2 = 0.9*ifinal2
meas tran t_i1 when ip1=$&lo1 rise=last
meas tran t_i2 when ip2=$&lo2 rise=last
meas tran t_r1 when v(ready1)=1.5 rise=last
meas tran t_r2 when v(ready2)=1.5 rise=last
let start_edge = (max(t_i1, t_r1) - 2.0025u)*1e6
let start_ramp = (max(t_i2, t_r2) - 2u)*1e6
let start_us = max(start_edge, start_ramp)
let unit_na = ifinal1*1e9
echo "start_edge_us = $&start_edge"
echo "start_ramp_us = $&start_ramp"
echo "start_us = $&start_us"
echo "unit_current_na = $&unit_na"
.endc
.end
