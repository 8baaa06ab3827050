# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in.

## Whole loop

- **No DC operating point.** An operating point of fll_top failed in gmin and source stepping, then in the pseudo-transient, at tt and ff_hot. The ring, the latches and the floating start-up node of the bias give several or no stable solutions. The loop benches now start every node from zero with `uic` and ramp AVDD, so no operating point is needed.
- **"Timestep too small" on quiet nets.** Transients aborted near start-up with ngspice naming an EN inverter output (xbias.enb, xvco.enb) as the trouble node. The real cause is nets with almost no capacitance: outputs that only drive gates while sitting at a rail, and inner nodes of starved stacks. Every inner net now carries an estimated wire load of at least 1 fF. With that, the VCO with its bias ran 3 us in 2 s at a 5 ns step, where it had taken 22 s and then aborted.
- **Simulation cost.** The plan assumed about 1 s of ngspice time per SC period. The PSP hv models cost about 30 to 50 us per device and time point, and the ring with level_down gives 36 fast edges a period. The measured cost is in the README.
- **Runaway Newton iterates.** With a 1 ns maximum step the whole loop stopped with "timestep too small" 1 to 10 us after enable at every corner, and the first-cut netlist stopped at 114 us at tt. ngspice's debug output only names the first node of the matrix as NaN, and the last accepted points show a clock_gen edge in progress (PH1 rising with the first divider stage) and no node outside the rails, so the runaway is in a rejected iterate. ngspice restarts Newton from the failed iterate after a step cut, so one NaN ends the run. The PSP models have no Newton voltage limiting, so a regenerating latch node of 1 fF can be thrown far off in one iterate.
  - Fix in clock_gen: a 4 fF cap_cmim on every net, long storage inverters and keepers in the divider, long cross devices in the CK/CKB pair. With it tt runs through at 1 ns, and the clock_gen bench runs to the end at tt and ss_cold for the first time.
  - Later: with the level_down, clock_gen and bridge of this revision, whole locks at tt, ss_cold and ff_hot run through at the 1 ns step with default tolerances. A lock at tt with chgtol = 1e-13 (13% fewer iterations) stopped on a NaN 113 us in, and the same deck rerun with `.save all` from 112.6 us went through, so the failure depends on the step history and could not be traced to a node. The loop benches keep the default chgtol.
- **VSTART off in the loop.** The vco bench put the ring at VSTART within 0.14% of f0 at tt, but in a lock at tt the ring ran 8.7% fast when HOLD fell. The vco and level_down benches did not load the ring as the loop does (see vco below); with the loop's loads and a refitted VSTART the ring runs within 1% of the locked period when HOLD falls. The 15 mV of VLPF − VSTART printed at the HOLD edge is VSTART kicked down by the follower's input pair switching off, not VLPF moving; VLPF is within 1.3 mV of VSTART just before.
- **Loop too slow for CI.** At a 1 ns step the loop costs about 20 s of one core a simulated microsecond with the machine shared by eight runs (12 us at tt: 15 300 time points, 62 700 Newton iterations). Device load is 87% of the time, about 3.5 ms an iteration for 333 PSP devices, so the cost tracks the device count. A 0.5 ns step costs about 1.6 times as much. A lock at tt needs about 240 us, so the lock bench is cut by its time limit in CI and the loop rows stay pending.

- **Loop cost stays above the 6 s target.** The plan's target is 6 s of one core a simulated microsecond. A 20 us slice after HOLD at tt (`make cost`, build/manual/costA, commit e6bf5ca, eight runs sharing the machine) cost 15.9 s a microsecond, about 4.1 Newton iterations a time point and 2.7 ms an iteration, 85% of it in device load. Three attempts are recorded:
  - Tolerances, 25 us from enable at tt (build/manual/cost): abstol = 1e-11 and vntol = 1e-5 changed the iteration count by less than 2%, reltol = 2e-3 cut it by 9%, chgtol = 1e-13 by 12% with 95% fewer rejected points. reltol is not eased for a 9% gain, and chgtol = 1e-13 has already stopped one lock on a NaN, so both stay at their defaults.
  - Fewer devices: the vco's 22 dummy-load MOS replaced by cap_cmim of the same charge (3.4 fF each, build/manual/costB) cut the slice to 15.3 s, 4%, and moved the ring at VSTART by 0.3%, so the dummies stay as MOS to keep the tap loads matched over the swing.
  - The drawn core: Magic writes every finger as a device (41 MOS for the bridge against 15), so the loop benches take the extracted netlists with identical parallel fingers merged (tools/merge_parallel.py), 20 and 41 MOS.
  The cost tracks the PSP device count times the iterations, and no change that keeps the circuit gets near half of it. The R step, which needs six envelopes after HOLD in two runs, therefore stays outside CI.
- **Mismatch samples slow every loop run in CI.** With the four mismatch samples in CI beside the three locks (commit f3b1ef9), seven whole-loop runs shared the eight cores with the block benches, and each ran at 20 to 25 s of one core a simulated microsecond against 12 to 18 s with three. A lock of the extracted core at ss_cold before CI (build/manual/ext_ss) was still drifting 0.15% a window 125 us after enable, and earlier samples with VSTART 10 to 14% off took up to 198 us to lock, so at that rate both would have passed the benches' 55-minute limit; the CI run was stopped after 20 minutes. The samples run as `make mismatch` outside CI.
- **The loop settled on the bridge pole.** With an integrating gm-C filter the closed loop was underdamped and settled with the R·Cf envelope (35 / 47 / 22 us at tt / ss_cold / ff_hot), so the locks ended 163 / 174 / 83 us after enable and the R step and mismatch samples did not fit CI. loop_cap now carries a zero on that pole (R_z of rhigh in series with CLPF of hv PMOS). With 151 pF a run settled with about 10 to 14 us, and the filter was later halved (see the budget entry below).
- **R step on the extracted bridge.** The extracted transducer has a fixed drawn length, and an `alter` of its length mid-run has no effect. The second run raises R through the transducer's temperature offset instead. ngspice's `reset` drops every `alter`, so the bench applies the offset again after each reset, and it reads R back through `print`, since `echo` of a vector gives only five digits.
- **The R step does not settle to 0.002% in CI's time.** The second run starts from VSTART, which is set for R, so it closes about 1.5% off its own lock. In the CI run of b0c6618, with the 151 pF filter, both runs decayed with 7 to 14 us and still changed by 0.01 to 0.03% a window when they ended 56 us after HOLD. With the halved filter and VB's own precharge divider (CI run of a2a8b63) the runs settle with about 3 us, but successive windows of a settled run still differ by 10 to 90 ppm, so the 0.002% rule seldom holds and the runs end at their limit, now 40 us after HOLD. The step read 1.016 / 0.996 / 1.014% at tt / ss_cold / ff_hot and moved between 0.994 and 1.008% over the last windows at tt (doc/lock_windows.md), so it is known to about 1.5% of itself.
- **Whole-loop runs over the 600 us budget.** The CI run of b0c6618 simulated 727 us of whole-loop runs, every run to its limit 56 us after HOLD: a decay of 7 to 14 us, and below it VB's 15 us relaxation, set the length. Attempts, each recorded above or in the run named:
  - The loop filter zero on the bridge pole, which brought a lock from 163 to about 73 us (CI run of b0c6618).
  - CB cut to 2 pF, which removed VB's tail but kicked VB at HOLD (VB tail above). Not adopted.
  - VB's own precharge divider, CLPF halved to 71 pF with R_z doubled to 251 kOhm and C2 halved, and the run limit cut to 40 us after HOLD. The CI run of a2a8b63 simulated 559 us: 343 us for the three locks with their R steps and 215 us for the four mismatch samples, two of which stopped on the lock rule 33 us after HOLD.
- **A slow tail on VB.** In the CI run of b0c6618 VB rose 7.6 / 1.8 / 8.6 mV at tt / ss_cold / ff_hot over the 50 us after HOLD, with about 15 us, and the period followed it (0.9% at tt). During HOLD the ring runs off its lock, so VA draws the SC cell's excess current from the shared precharge node, which pulled PRE, and VB with it, 7.6 mV below the Rref divider's own value at tt. Once HOLD fell VB relaxed through Rref and CB, a mode outside the loop that the loop can only follow, and it was the slowest part of every run. Two trials, each a lock at tt, ss_cold and ff_hot (signoff sim benches/loop.toml lock on copies of the tree at 3101a9b):
  - CB cut from 10 to 2 pF (3 us against the divider) removed the tail, but VB then took a 5 mV kick when HOLD fell at ss_cold, the gm cell turned it into a 36 mV step on VLPF, and the period overshot by 0.2%. Not adopted.
  - VB precharged from a divider of its own (PREV, 2 x 200 kOhm of rppd with switches scaled from XMSWB by the current ratio), which nothing loads. PREV sits 0.042 / 0.042 / 0.045 mV below VB's own value (operating points of the bridge alone), so VB starts right, and CB keeps its 10 pF. Adopted.
  What is left: VA still starts a few mV below VB, and VB dips by 2 to 3 mV in the first 2 us after HOLD falls and relaxes with the same 15 us. We read the dip as charge from the gm cell's input chopper while VA − VB is away from zero; it was not traced further. In the CI run of a2a8b63 the first run at ss_cold still moved by 0.047% in its last window, 38 us after HOLD.
- **Lock runs far longer than the envelope needs.** The first lock bench stopped at a fixed 60 us plus five envelopes, about 240 us at tt, and a lock at tt took 80 to 100 minutes of one core. The bench now pauses ngspice once every 32 SC periods, stops a lock as soon as three windows after HOLD agree (tools/fll_measure.py, lock_check), and runs the R step, whose two periods must settle to a few 0.001%, as its own make target.

## bridge

- **Precharge divider on while disabled.** With EN low, clock_gen forces HOLD high, and the precharge divider drew 17.5 / 14.6 / 20.9 uA at tt / ss_cold / ff_hot from AVDD. XMPREN, driven by ENB, sits in series with XMPRE, and the disabled current is now 0.012 / 0.0014 / 0.055 uA (schematic).

- **The bridge starts far from balance.** VA and VB start from AVSS and charge through R and the 1.5 MOhm divider, so after a 20 us HOLD VA was at 1.0 V against 1.65 V and VB short of its value too. The loop then spent several R*Cf envelopes walking the bridge to balance, with the period drifting by 0.2 to 0.8% a window at every corner. The bridge now ties VA and VB to a stiff AVDD/2 divider during HOLD (16 uA while HOLD is high), so the loop starts within a few mV of balance.

- **Cf too large for the settling envelope.** The first Cf (about 43 pF) made R·Cf 43 us at tt. Cf is now w=104u l=20u m=4, 69 C at tt and 60.8 C at ss_cold with C at cap wcs.

- **C_eff 3.4% high.** The first bridge_ceff run started with `uic`, so VA was still settling from a dip when the averages were taken. The bench now starts from an operating point with VA and VB at AVDD/2 and averages from 80 us, which gives 0.5% at tt.

## level_down

- **Static DVDD current.** Each channel sank about 1 uA through its follower load, 8.4 uA at tt in all. The pull-down of the follower output is now switched by the ring node one stage earlier, so it conducts only around the falling edge of its input, with a limiter of its own in each channel. One limiter shared by all nine channels let another channel's current lift Y and toggled the outputs about every 40 ns.
- **Bench ring too fast.** With no route load on the ring nodes the bench ring ran at 2.74 MHz instead of 2 MHz. The bench now carries fll_top's route on each node and sets VCTRL for f0 at each corner.

- **Outputs stuck low.** The first channel raised its trip with a diode-connected NMOS under the input device, but the internal node could then never fall below that diode's VGS (0.73 V at tt), which the DVDD inverter reads as high. The channel now uses an NMOS follower (Y = IN - VGS, clipped at DVDD) and two DVDD inverters, which trips with the input near 1.4 V.

- **level_down bench stopped at tt.** With the halved loop filter on VCTRL, the level_down bench stopped with "timestep too small" 1.44 us in at tt (CI run of eaac805), a runaway Newton iterate of the ring like the one that earlier stopped it at ff_hot with a 2 ns step. The bench now keeps a 0.5 ns maximum step, which costs about twice the time; dvdd_current moved from 1.22 to 1.21 uA at tt.

## bias

- **Start-up without static current.** A pull-up for the start-up sense node drew 0.3 to 1 uA even at L = 100 um. The start-up node is now precharged high while EN is low and coupled to AVDD by a MOS capacitor for a supply ramp, and it is discharged once VBN conducts, so it draws nothing when running.

## loop_cap

- **Slow precharge with the zero.** With the follower on the capacitor node below R_z, VLPF trailed it by R_z·C2 (2.4 us at ss_cold), and the precharge took 10.4 us there. A small switch across R_z, closed during HOLD, brings it to 4.6 us. Since HOLD is forced high while EN is low, the same switch also discharges the capacitor node with XMDIS.
- **Disabled deck stopped during the ramp.** With a 10 ns maximum step, the fll_top deck with EN low stopped on a NaN 0.22 us in at tt. It keeps the 1 ns cap of the loop benches.
- **Fault run gave no figure.** With the discharge-gate fault, the precharge measure never fired, so the run gave no value instead of a miss. The measure now starts at −1, is listed in may_fail, and a missing value counts as the whole window.

- **Slow precharge.** The follower's small input pair (w=20u l=2u) left the last few hundred millivolts to a time constant of about 5 us, 19.1 us at ss_cold. A w=100u l=1u pair brings it to 7.4 us with the same tail.
- **Precharge measure blind to a stuck VLPF.** The first bench measured the first crossing of VLPF near VSTART, which passed a VLPF that overshot or never arrived. It now takes the last crossing of the 5 mV band and counts an error left at the end of HOLD as the whole window.
- **Gain lost at the locked VCTRL.** With HOLD low the follower's tail XMT was off only in that its gate sat at AVDD. At 110 C its subthreshold leakage, a few tenths of a nA, still flowed through the pair, and near VCAP = VSTART, where the pair is balanced and the loop locks, the pair steered it into VCAP with about 4 nS. gm_ac held OUT at 1.1, 0.6 and 1.4 V, where the pair is fully steered, and read 87.1 dB at ff_hot. With OUT at VSTART it read 64.3 dB at ff_hot on the extracted gm_cell, and 69.0 / 64.3 / 62.2 dB at ss_hot / ff_hot_low / ff_res_wcs on the schematic, against 70 dB (`signoff sim` of gm_ac in a copy of d0807d5 with the VSTART level added to the bench). A minimum NMOS, XMTOFF, now holds TAIL at AVSS while HOLD is low, so both pair devices are cut off, and gm_ac reads the gain at VSTART in both chopper states at every corner: 90.9 / 91.6 / 86.6 dB at tt / ss_cold / ff_hot in the CI run of 19b1f55, and 85.4 to 92.8 dB at the crossings (doc/crossings.md). With VLPF swept by a source at ff_hot (a hand deck of loop_cap and the bias block alone, outside the benches), the current that loop_cap pushes into it at 0.8 V fell from 0.49 to 0.12 nA and its slope from 3.8 to 1.0 nS. As TAIL falls to AVSS under the pair's gates when HOLD falls, VLPF now moves about 1 mV down between 27 and 33 us of the loop_cap bench (−1.1 / −0.9 / −1.3 mV at tt / ss_cold / ff_hot in the CI run of 19b1f55, against +0.4 / +0.3 / +0.6 mV on the circuits of d0807d5), which leaves it within 1.3 mV of VSTART.

## gm_cell

- **Stale load in gm_ac.** gm was computed from the slope into a fixed 0.6 nF, which no longer matched the 151 pF of the new loop filter, so gm read 3.6 times high. gm_ac now reads the load current through a 0 V ammeter.

- **Pair starved of headroom.** A unit diode for the PMOS cascode gate left 0.1 V across the pair. A w=0.5u l=8u diode from the tail gives 0.17 to 0.24 V.
- **Unchopped mirror offset.** The weak-inversion NMOS mirror gave 1.85 mV (1 sigma) of input offset that the input chopper does not remove, about 0.7% of period at 3 sigma. A mirror chopper at the NMOS cascode sources cut the residual to 0.015 to 0.026 mV.
- **Chopped gm loss.** A w=80u pair lost 12% of gm under chopping because its gate capacitance is switched at the chopper rate. The pair is w=40u.

## vco

- **Crowbar current.** The first ring spent about as much charge on crowbar current as on its nodes (1.75 uA projected). The starver mirrors are 1:16 and the route estimate 0.5 fF.
- **Slow start at ss_cold.** A wide degeneration resistor with its EN switch at the bottom floated the source node. The switch moved to the drain side and the resistor is 0.5 um wide.
- **Low Kvco/f at ff_hot** (1.8 per volt), from the body effect of the V-to-I device. The drop across the resistor was cut to 0.24 V and W/L to 0.25.
- **Edge spacing error up to 15%.** Mirror diodes and starvers of very different lengths let the ratios drift over corners. Diodes are now L = 4u and starvers L = 2u in 0.3u fingers.
- **VSTART off at the corners.** A 1:1 copy of the PTAT current put the ring at VSTART 15% above f0 at ss_cold and 5% below at ff_hot. The replica now runs at a smaller share of the reference current with a longer rppd, fitted on the vco bench over the three corners, within 1.1%.
- **Route estimate differed between bench and top.** The vco bench gave each ring node 2 fF of route and fll_top 4 fF, which moved VCTRL at f0 by 80 mV and the VCO current above 1.3 uA. fll_top now places level_down beside the ring (2 fF, 20 um) as the benches do.
- **Undefined EN-low state.** With P0 held only by ring feedback, the operating point at ss_cold left P0 at 1.44 V drawing 9.6 uA. A hold device pulls P0 high while EN is low.

- **VSTART fitted to the wrong loads.** The vco and level_down benches loaded the ring with plain inverters and 4 fF routes, heavier than the loop's level_down inputs (one of them a source follower), so VSTART was fitted to a slower ring and the loop ran 8% fast during HOLD. Both benches now carry the loop's loads: the level_down cell with the flip-flop D pins, 2 fF routes and copies of the two clock_gen tap stages. VSTART was refitted and lands within 1% at every corner.
- **VSTART read high in the vco bench.** 1 pF on VCTRL against a VSTART node of several MOhm let the ring start pull VSTART about 2 mV off. The bench now has 600 pF there, as CLPF.
- **f0 reference 0.66% off.** The vco bench's reference capacitor was 18.2 um square against the bridge's 18.26 um.
- **VSTART aimed at the wrong corner.** Shortening VSTART's rppd from 4000 to 3920 um moved the tt start from 0.6% fast to 0.5% slow against the locked period, but the lock at tt still stopped at 147 us, and at ss_cold, where the envelope is 47 us, the start error grew to about 1.5% and the CI lock of that commit was still drifting 0.35% a window 125 us after enable. XRV went back to 4000 um, which starts ss_cold within 0.5% of its lock.
- **VSTART spread with mismatch.** In four mismatch samples at tt (e9dcc61) the ring at VSTART was −13.9 to +10.7% off R·C when HOLD fell, and the locks took 68 to 198 us. The replica was rebuilt (see VSTART and the HOLD timer below).

## clock_gen

- **Too slow to simulate and over its current budget.** The first cut (226 MOS) needed chgtol=1e-16 to run and took about 11 s a TAP period on its own, and drew 2.40 uA at tt against 1.5 uA. It was rewritten with fewer devices and a wire load on every net.
- **Dynamic counter nodes leak at 110 C.** A TSPC-style ripple counter lost its state at ff_hot (about 1.5 V/us of leakage), and HOLD ended after 7 periods. The counter now uses static master-slave toggle stages with weak keepers.
- **Case-insensitive node names.** An inner node named c and the clock port C were one node to ngspice, which shorted the clock into the counter. The nodes were renamed.
- **Rewritten around the ring taps.** The first cut's 6-bit start counter, done latch and l=16u delay cells are replaced by two tap stages on ring nodes P0 and P2, a HOLD timer on a bias current into a cap_cmim, and a divide-by-8 of three static toggle stages (92 MOS against 168).
- **Slow tap outputs.** A tap stage starved at both rails has little gain, so its output followed the slow ring edge and the next gate drew crowbar current. A boost device switched by the inverted output now latches the stage at the end of the edge.
- **Port and node names that differ only in case.** A port MN and an inner node mn were one node to ngspice and shorted PH2 into a master latch (40 uA). The names were changed.
- **Divider stalled the transient.** With the first divide-by-8 (NMOS pass gates, minimum storage inverters, L = 2u keepers, 1 fF nets) the clock_gen bench stopped with "timestep too small" at every corner, whatever latch style was tried, while a run without the divider was clean. The divider now has transmission gates, L = 2u storage inverters, L = 8u keepers and 5 fF on every net, and the bench runs to the end at tt and ss_cold. At ff_hot it has not finished within 30 minutes.
- **Timer never started full in the ramp case.** The cap_cmim model keeps its charge on an inner node behind 55 mOhm, so an `.ic` on the terminal alone did nothing and the ramp case began with the timer empty. The bench now sets the inner nodes too.
- **hold_ramp read 0 at tt.** READY and HOLD both follow AVDD2 during the ramp, and the bench compared HOLD against a fixed 1.65 V while AVDD2 was 1.65 V. Both are now compared against AVDD2. HOLD is now also forced by a device on the latch node while READY is low, so it is asserted from any power-up state.
- **A faster tap stage stops the transient.** A stronger y inverter, or one fed from the starve nodes, stopped the clock_gen bench with a NaN 5 to 6 us in, so the y inverter stays weak, and its crowbar current sets a floor for the tap stages.
- **Still open: clock_gen current.** 2.05 uA at tt against 1.5 uA with the loop's PH loads, after three recorded attempts (out_of_reach of the row in signoff/tsense.toml). Split by supply pin at tt: the two tap stages 0.99 uA, the SC phase drivers 0.46 uA, the divider 0.49 uA, the CK pair 0.05 uA and the bias pair 0.04 uA; the external PH and CK loads alone take about 0.22 uA. In each tap stage the y inverter draws 3 to 4.4 uA of crowbar for about 35 ns an edge, because the starve node has been pushed about 1.9 V off its rail while the ring node crosses mid-band and the x node cannot move until it comes back. Halving or doubling the starve current, or putting the input device at the rail, made it worse, and a stronger y inverter stops the transient on a NaN. Minimum PH inverters and L = 0.6u divider inverters took it from 2.25 to 2.05 uA. A tap stage of another kind is needed.
- **Long PH inverters.** The L = 2u and 4u PH1 and PH2B inverters put about 8 fF of gate on PH1B and PH2 and slowed the divider clocks. Minimum inverters saved 95 nA.
- **Divider keepers at L = 2u.** Shorter keepers block the write through the transmission gate, and the first divider stage stops toggling, so they stay at L = 4u.
- **Sub-subcircuits in the benches.** signoff does not pull in a subcircuit such as clock_gen_tap that only the bench instantiates ("unknown subckt"); the vco and level_down benches include cells/clock_gen.sp, which signoff inlines.
- **First cut, transient stalls.** The cell stops with "timestep too small" 5.3 us into its bench at ff_hot, and inside the whole loop 0.5 to 0.75 us after enable at every corner. Slower gates, a 1 ns maximum step or chgtol=1e-16 get through, at a large CPU cost. The counter stages bring the failure back even when held in reset, and the named node (en, or an EN inverter output elsewhere) is not the cause.
- **Delay element.** A long-channel PMOS used as the delay pulled its node 0.8 V below AVSS by charge injection, with a 2.5x spread over corners, and a minimum NAND on that slow ramp drew 3.7 uA of crowbar current.

## Drawn core

- **Latch-up rule LU.b.** N+ diffusion sat more than 20 um from a substrate tie in the wide Cf and CB fingers. Ties now run along the source buses and at both ends of every Cf and CB finger, which limits the fingers to 26 and 29 um.
- **TopVia1 enclosure (TV1.d).** The TopMetal1 strap of C enclosed its TopVia1 by less than 0.42 um; the strap is longer.
- **Precharge resistor contacts too close.** A precharge rppd bent once (b = 1) put its two contacts 0.68 um apart, too close for two connections; it is drawn with b = 2.
- **`klayout -zz -r` exits 0 on an error.** It catches SystemExit, so a failed build left no GDS and no error. layout/core.py reports the error and leaves through os._exit(1).
- **Bench lost its Cf subcircuit.** The extracted bridge has no bridge_cf and renumbers its devices, so bridge_ceff takes R and C from kit copies of the same size and measures Cf on a copy of XCF.
- **CT routed through the channel.** The first floor plan ran CT through the routing channel, 11.5 fF and C_eff 2.32% over C. A local CT line brings it to 7.2 fF and 1.49%.
- **Chopper edges into the bridge.** The router put G1 next to CK and G2 next to CKN, and unbalanced clock stubs crossed the gate tracks (G1 to CK 4.15 fF against 1.32 fF to CKN). The input chopper rectified the edges into −5.95 / +5.95 nA into INP / INN at tt, which moved the locked period by −1.5 to −2%. G1 and G2 now have tracks of their own above the AVDD track, the clocks run at the bottom of the channel and are stretched over the gate nodes' span, and the current is about 0.02 nA.
- **gm_inject measured nothing at first.** Values computed after `op` live in the op plot and are not seen after `tran`, so every measure failed. R·C is kept in a string variable, as in bridge_ceff.
- **Switched parasitic over budget on Magic's netlist.** C_eff is 1.45 / 1.33 / 1.56% over C at tt / ss_cold / ff_hot against the 1% row. Where CT's 7.0 fF goes, from Magic runs with parts of the net cut: the bare cap_cmim 3.71 fF, the TopMetal1 strap, pad and via stack 0.56 fF, the four transmission gate terminals about 1.8 fF and the Metal4 line about 0.9 fF. Two attempts on the physical part:
  - The pad at the CT line's height, no riser, a shorter strap: 7.21 to 7.00 fF, 1.487 to 1.446% at tt. Kept.
  - The CT line on Metal2 without via stacks: 7.12 fF, 1.467%, worse because Metal2 sits closer to the substrate. Dropped.
  A lone cap_cmim of the same size gives its top plate 2.52 fF to substrate, TopMetal1 edge fringe of 35.8 aF/um, although the Metal5 bottom plate lies under it and 0.91 um beyond; over a Metal5 plate 8 um wider it still gets 19.9 aF/um, which the bottom plate would shield. It also gives 1.19 fF of fringe from the plate edge to the bottom plate, which the kit's model already holds in its 40 aF/um perimeter term. Without those two terms C_eff is 0.71 / 0.67 / 0.75%. switched_cap stays pending as a tool finding, and switched_cap_physical stands in.
- **Two layout builds at once.** With two layout faults, signoff built both patched copies at the same time, and one build failed: the kit's PCell library writes each preprocessed module to a fixed name in the temporary folder (bondpad_code_pre.py) and removes it after loading, so the other build found it gone. `make layout` now gives KLayout a temporary folder of its own.
- **Finger count in the loop.** Magic writes each finger as its own device (bridge 41 MOS against 15, gm_cell 53 against 39), and every device is one more PSP evaluation a Newton iteration. The loop benches take the extracted netlist with identical parallel devices merged into one with m (tools/merge_parallel.py), 20 and 41 MOS.

## VSTART and the HOLD timer

- **VSTART with mismatch.** The replica's PMOS mirror and its single 1/4 um device spread VSTART by 57 mV peak to peak over four samples. The replica is now four separate units of the VCO's V-to-I device on a current that a 39 MOhm rhigh sets from AVDD, and its own spread is 6 mV. The ring at VSTART still lands −7.58, +10.34, −0.91 and +6.47% off R·C when HOLD falls in the four samples of the CI run of a2a8b63, against +2.85% without mismatch. We read that as the VCO's own 0.3/4 um mirror diodes (about ±30 mV of VCTRL at f0), which was not traced. Not mended. No row binds it, and all four samples lock 23 to 27 us after EN.
- **VSTART slow to rise after EN.** With four replica units on 63 nA, VSTART rose for over 10 us after EN behind the follower's input gate, and the follower followed it. In the CI run of ae7c627 the precharge took 10.8 / 14.1 / 7.4 us at tt / ss_cold / ff_hot, follower_current read 46 uA at ss_cold against 50 uA (VCAP crossed VSTART/2 while VSTART was still rising), and the ring was still 8.9% slow at ss_cold when HOLD fell. The replica now has sixteen units on 250 nA with every resistor a quarter as long, which moves VSTART by less than 0.1 mV at tt and ss_cold and by 1.1 mV at ff_hot (vstart_accuracy −1.39% there against −1.09%), and brings the precharge to 3.0 / 3.6 / 2.5 us (loop_cap bench, schematic), for 0.6 uW more at tt.
- **HOLD fell at release at ss_cold.** With equal comparator inputs, cmp sat low while vref and the tail current were still rising when READY rose, so HOLD fell 0.08 us later and latched. XKA is now twice XKB, so cmp starts high, and XDL is weaker.
- **level_down bench driven from VSTART.** At ss_cold the ring then ran 2% slow and the phase spacing read 25.18% against 24.77% at f0. The deck keeps VCTRL for f0 at the CI corners.

## Crossings

- **VSTART off at the crossings.** The first replica's VGS and PTAT drop on rppd followed the VCTRL at f0 only along the CI corners, and the ring at VSTART was 11 to 33% off at the crossings. The rhigh replica follows the VCO's degeneration over the resistor corners and AVDD, and the crossings now give −15.3 to +18.6%. What is left at ff_res_wcs and ss_res_bcs is the cap_cmim corner, about 10% in frequency, which a DC replica cannot follow. Not mended.
- **level_down at ff_cold_low.** The bench used to stop 1.5 us after EN at the 1 ns step. With loop_cap on VCTRL it runs through, and misses phase_spacing with 33.2% (the ring's own spread is 37.9%). Not mended.
- **HOLD timer spread.** The first timer's trip point (AVDD − 2·|VSG|) and its rppd PTAT current cancelled only along the CI corners, and HOLD spanned 21.3 to 53.9 us over the crossings. The timer now compares the cap_cmim ramp with eight units of the same current through an rppd, so its time is set by the cap_cmim and the rppd, and HOLD spans 16.5 to 25.7 us.
- **clock_gen at ff_cold_low.** With the taps running during HOLD, a tap-stage Newton runaway stops the clock_gen bench at 16.7 us. It runs through at reltol = 1e-4, which is not adopted because it moves the recorded clock_gen current and the loop benches keep the default tolerances. Not mended.
