vco block testbench: frequency against VCTRL, f0 point, supply and edge spacing
.include $ROOT/benches/counter_load.sp
.include $ROOT/cells/clock_gen.sp
.options num_threads=1

* SUPPLIES
VDD avdd 0 {vdd}
VAMP avdd avdd_vco 0
VDV dvdd 0 {dvdd}

* ENABLE AND CONTROL
VEN en_src 0 pwl(0 0 100n 0 105n {vdd})
REN en_src en 1k
CEN en 0 10f  ; EN route to the bias block
VC vctrl_src 0 dc 1.0
RC vctrl_src vctrl 10k
RSTART vstart vctrl 1e12  ; set to 10k and RC to 1e12 for the VSTART run

* BIAS
* The bias block is enabled from the start and guided to its running point, so
* VSTART is settled when the ring is enabled.
VENB enb_src 0 {vdd}
RENB enb_src enb 1k
XBIAS avdd 0 enb vbp vbn vstart ready bias
.nodeset v(vbp)={vdd-0.8} v(vbn)=0.64 v(xbias.kick)=0
* ring nodes as EN low holds them
.nodeset v(p0)={vdd} v(p1)=0 v(p2)={vdd} v(p3)=0 v(p4)={vdd} v(p5)=0 v(p6)={vdd} v(p7)=0 v(p8)={vdd}

* LOOP FILTER
* loop_cap on VCTRL with its follower off, as after HOLD, so the ring
* kickback sees the loop's own filter
RHOLD hold 0 10k
RHOLDB avdd holdb 10k
XLPF avdd 0 enb vctrl vstart vbn hold holdb loop_cap

XDUT avdd_vco 0 en vctrl p0 p1 p2 p3 p4 p5 p6 p7 p8 vco

* RING LOADS
* as in fll_top: 2 fF routes, level_down with a flip-flop D pin on every
* phase, and the clock_gen tap stages on P0 and P2
CWP0 p0 0 2f
CWP1 p1 0 2f
CWP2 p2 0 2f
CWP3 p3 0 2f
CWP4 p4 0 2f
CWP5 p5 0 2f
CWP6 p6 0 2f
CWP7 p7 0 2f
CWP8 p8 0 2f
XLD dvdd 0 p0 p1 p2 p3 p4 p5 p6 p7 p8 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 level_down
XFF0 ph0 dvdd 0 counter_load
XFF1 ph1 dvdd 0 counter_load
XFF2 ph2 dvdd 0 counter_load
XFF3 ph3 dvdd 0 counter_load
XFF4 ph4 dvdd 0 counter_load
XFF5 ph5 dvdd 0 counter_load
XFF6 ph6 dvdd 0 counter_load
XFF7 ph7 dvdd 0 counter_load
XFF8 ph8 dvdd 0 counter_load

* CLOCK_GEN TAP STAGES
* the two tap stages of clock_gen with a copy of their bias pair, and the
* reset pull-down off as it is while the loop runs
XCGBN cgvbp vbn 0 0 sg13_hv_nmos w=0.3u l=4u
XCGBP cgvbp cgvbp avdd avdd sg13_hv_pmos w=0.3u l=4u
Cw_cgvbp cgvbp 0 1f
XCn_cgvbp cgvbp 0 cap_cmim w=1.6u l=1.6u
XTAPA p0 tapa_y 0 cgvbp vbn avdd 0 clock_gen_tap
XTAPB p2 tapb_y 0 cgvbp vbn avdd 0 clock_gen_tap

* R*C REFERENCE
* The transducer and the switched capacitor are simulated at the corner, so f0
* follows the kit rather than a table. R is taken at AVDD/2, its bias in the bridge.
VRREF rref 0 {vdd/2}
XRREF rref 0 0 rhigh w=2u l=1412u  ; 1.00 MOhm at tt
VCREF cref 0 pwl(0 0 1u 1)
XCREF cref 0 cap_cmim w=18.26u l=18.26u  ; the bridge C, 0.503 pF at tt

.save v(avdd) v(en) v(vstart) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8)
+ i(vamp) i(vrref) i(vcref)

.control
set noaskquit

* RUN LIST
* Runs 0 to 4 sweep VCTRL from high to low, each stop time set from the frequency
* before it. Run 5 is at the VCTRL found for f0, and run 6 takes VCTRL from the
* bias block's VSTART. The ring settles within 0.1% of the final period by
* 3.5 us, so every measurement starts there.
let vlist = vector(7)
let vlist[0] = 1.4
let vlist[1] = 1.2
let vlist[2] = 1.0
let vlist[3] = 0.8
let vlist[4] = 0.6
let flist = vector(7)*0
let ilist = vector(7)*0
let tsettle = 3.5e-6
let tstop = 5e-6
let f0 = 0
let vctrl_f0 = 0
let kvco_rel = 0
let edge_spread_pct = 100
let duty_pct = 0
let supply_ua = 0
let idle_na = -1
let start_us = -1
let rises = 0
let attempt = 0
let vhalf = 0
let p_idle = vector(9)*0
let spacing = vector(18)*0
let vstart_v = 0
let vstart_freq_error_pct = 100
let index = 0
while index < 7
  let vnow = vlist[index]
  alter vc dc = $&vnow
  if index = 6
    alter rc = 1e12
    alter rstart = 10k
  end
* Steps above 1 ns stop with 'timestep too small' in the fast ring start after EN.
  tran 1n $&tstop 0 1n
  let vhalf = v(avdd)[0]/2
  let rises = 0
  let attempt = 0
  while attempt < 2
    let npoints = length(time)
    let above = v(p0) gt vhalf
    let late = time gt tsettle
    let steps = (above[1,npoints-1] - above[0,npoints-2]) gt 0.5
    let rises = mean(steps*late[1,npoints-1])*(npoints-1)
    let attempt = attempt + 1
    if rises < 2.5
      if tstop < 11e-6
        let tstop = 12e-6
        destroy all
        tran 1n $&tstop 0 1n
      else
        let attempt = 2
      end
    else
      let attempt = 2
    end
  end

  if index = 0
    meas tran i_ref_avg avg i(vrref) from=0.2u to=0.8u
    let r_ref = -vhalf/i_ref_avg
    meas tran c_ref_avg avg i(vcref) from=0.2u to=0.8u
    let c_ref = -c_ref_avg/1e6
    let f0 = 1/(r_ref*c_ref)
  end

* A measure that finds nothing voids the run, so P0 rises after the settling
* time are counted first, with one longer run when fewer than three are found.
* Below three rises in 12 us the ring is taken as stopped.
  let t_a = 0
  let t_b = 0
  if rises > 2.5
    meas tran t_a when v(p0)=$&vhalf rise=1 td=$&tsettle
    meas tran t_b when v(p0)=$&vhalf rise=3 td=$&tsettle
  end
  if t_b > t_a
    let flist[index] = 2/(t_b - t_a)
    meas tran i_run avg i(vamp) from=$&t_a to=$&t_b
    let ilist[index] = i_run
    let tstop = tsettle + 7.5/flist[index]
  else
    let flist[index] = 0
    let tstop = 12e-6
  end

  if index = 5
    meas tran idle_avg avg i(vamp) from=20n to=90n
    let idle_na = idle_avg*1e9
    let node = 0
    while node < 9
      meas tran p_now find v(p$&node) at=90n
      let p_idle[node] = p_now
      let node = node + 1
    end
    if t_b > t_a
      let t_start = 0
      meas tran t_start when v(p0)=$&vhalf fall=1 td=100n
      let start_us = (t_start - 100n)*1e6

* Edge k is on node k mod 9 and rises when k is even, so edge 18 is the next
* P0 rise. Each edge is searched after the one before it.
      let edges = vector(19)
      let edges[0] = t_a
      let ok = 1
      let k = 1
      while k < 19
        let node = k - 9*floor(k/9)
        let tprev = edges[k-1]
        let tnext = 0
        if k - 2*floor(k/2) = 0
          meas tran tnext when v(p$&node)=$&vhalf rise=1 td=$&tprev
        else
          meas tran tnext when v(p$&node)=$&vhalf fall=1 td=$&tprev
        end
        if tnext > tprev
          let edges[k] = tnext
        else
          let ok = 0
          let edges[k] = tprev
        end
        let k = k + 1
      end
      let period = edges[18] - edges[0]
      let spacing = edges[1,18] - edges[0,17]
      let deviation = abs(spacing/(period/18) - 1)*100
      let edge_spread_pct = vecmax(deviation)
      if ok = 0
        let edge_spread_pct = 100
      end
      let duty_pct = (edges[9] - edges[0])/period*100
      let t_end = edges[18]
      meas tran i_f0 avg i(vamp) from=$&t_a to=$&t_end
      let supply_ua = i_f0*1e6
      let flist[5] = 1/period
    end
  end

  if index = 6
    meas tran vstart_avg avg v(vstart) from=1u to=$&tsettle
    let vstart_v = vstart_avg
    if flist[6] > 0
      let vstart_freq_error_pct = (flist[6]/f0 - 1)*100
    end
  end

  if index = 4
    let n = 0
    let bracket = -1
    while n < 4
      if flist[n] >= f0
        if flist[n+1] > 0
          if flist[n+1] < f0
            let bracket = n
          end
        end
      end
      let n = n + 1
    end
    if bracket >= 0
      let n = bracket
      let third = n - 1
      if n = 0
        let third = 2
      end
      if flist[third] = 0
        let third = n - 1
      end
      let va = vlist[n]
      let vb = vlist[n+1]
      let vc3 = vlist[third]
      let ya = ln(flist[n])
      let yb = ln(flist[n+1])
      let yc = ln(flist[third])
      let y0 = ln(f0)
* quadratic through the three points in ln f, solved by Newton from the linear guess
      let vctrl_f0 = vb + (y0 - yb)*(va - vb)/(ya - yb)
      let iteration = 0
      while iteration < 6
        let x = vctrl_f0
        let y = ya*(x-vb)*(x-vc3)/((va-vb)*(va-vc3)) + yb*(x-va)*(x-vc3)/((vb-va)*(vb-vc3)) + yc*(x-va)*(x-vb)/((vc3-va)*(vc3-vb))
        let dy = ya*(2*x-vb-vc3)/((va-vb)*(va-vc3)) + yb*(2*x-va-vc3)/((vb-va)*(vb-vc3)) + yc*(2*x-va-vb)/((vc3-va)*(vc3-vb))
        let vctrl_f0 = x - (y - y0)/dy
        let iteration = iteration + 1
      end
      let kvco_rel = dy
    end
    let vlist[5] = vctrl_f0
    let tstop = tsettle + 4/f0
  end
  destroy all
  let index = index + 1
end

* REPORT
let f0_mhz = f0/1e6
let f_mhz = flist/1e6
let supply_sweep_ua = ilist*1e6
let f_mhz_v1p4 = f_mhz[0]
let f_mhz_v1p2 = f_mhz[1]
let f_mhz_v1p0 = f_mhz[2]
let f_mhz_v0p8 = f_mhz[3]
let f_mhz_v0p6 = f_mhz[4]
let f_mhz_at_vctrl_f0 = f_mhz[5]
let p0_idle_v = p_idle[0]
let p1_idle_v = p_idle[1]
echo "f0_mhz = $&f0_mhz"
echo "f_mhz_v0p6 = $&f_mhz_v0p6"
echo "f_mhz_v0p8 = $&f_mhz_v0p8"
echo "f_mhz_v1p0 = $&f_mhz_v1p0"
echo "f_mhz_v1p2 = $&f_mhz_v1p2"
echo "f_mhz_v1p4 = $&f_mhz_v1p4"
echo "vctrl_f0 = $&vctrl_f0"
echo "f_mhz_at_vctrl_f0 = $&f_mhz_at_vctrl_f0"
echo "kvco_rel = $&kvco_rel"
echo "supply_ua = $&supply_ua"
echo "edge_spread_pct = $&edge_spread_pct"
echo "duty_pct = $&duty_pct"
echo "idle_na = $&idle_na"
echo "start_us = $&start_us"
echo "vstart_v = $&vstart_v"
echo "vstart_freq_error_pct = $&vstart_freq_error_pct"
print vlist f_mhz supply_sweep_ua
print p_idle
print spacing
.endc
.end
