Design review
=============

The table lists the faults found in the plan before design work (R1 to R11), in a second reading of the plan and the specification (S1 to S3), in the review of the first transistor cut (F1 to F9), in the review of the revised plan (G1 to G5), in the review of the drawn core and the loop in CI (H1 to H7), in the review of the revised loop plan (J1 to J5) and in a check of the gm cell's gain where the loop locks (K1). Each comes with the concrete case that shows it. R and S rows were worked by arithmetic on the plan, F, H and K rows come from runs, and G and J rows from arithmetic and small loop models on the plan. The table gives the project's fix and the bench or run that covers it. A run named here is a `signoff sim` or `signoff run` of signoff/tsense.toml or signoff/core.toml at the corner given. Rows R1 to G5 quote the clean-clone CI run of da80d05 where they name CI, except R8 and G3, which quote the current loop, and rows H1 to J5 the clean-clone CI run of a2a8b63 and K1 that of 19b1f55, whose figures the README records; figures of R1 to G5 that the later loop changed are left as they were measured then. "Not built yet" means the covering part does not exist and the case stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - R1
     - EN rises with VLPF at 0 V. Charging 0.6 nF to VSTART from the bias current takes over 1 ms, and the saturated gm output fights it during HOLD.
     - serious
     - loop_cap has a follower from VSTART, on only during HOLD. The gm output is released during HOLD, and the HOLD timer starts after READY.
     - loop_cap bench, rows precharge and follower_current at every corner; the lock bench starts every corner from VLPF at 0 V and locks in CI (README).
   * - R2
     - The transistors lock near R·C·(1.004 to 1.008) because parasitic capacitance is switched with C. A model fed only gm, Kvco and noise balances at R·C and misses the 0.2% agreement.
     - serious
     - bridge_ceff reports C_eff = I_R/(f·VA) with the transmission gates driven as in the loop. The model will take it.
     - bridge_ceff at every corner; the model and the agreement bench are not built yet.
   * - R3
     - About 25 000 SC periods of fll_top at about 1 s each would take CI over 30 minutes on 8 cores.
     - serious
     - The lock bench stops each run once three windows after HOLD agree (see H5), the bridge and the filter's capacitor node are precharged during HOLD so the loop starts near balance, and the loop filter's zero (H3) lets a run settle in about 10 us instead of the R·Cf envelope.
     - README bench costs and CI time: the loop costs 10 to 15 s of one core a simulated microsecond, and the lock ends 110 to 150 us after enable, 25 to 33 minutes a corner in CI.
   * - R4
     - EN tied high while AVDD ramps. A start count reset only by EN can power up at its terminal count and never assert HOLD.
     - moderate
     - The HOLD timer is held in reset while EN is low or READY is low.
     - clock_gen bench, rows hold_restart (EN dropped and raised again) and hold_ramp (see G5); bias_start covers the supply ramp of the bias.
   * - R5
     - With Cf = 0 the single-capacitor cell has no balance point, and the measured ratio follows the node parasitic, not the closed form of the reference paper.
     - moderate
     - The single-capacitor cell is kept because C samples VA mid-ramp. The sweep will compare with the cell's own steady state and with the paper's expression.
     - Cf/C and duty sweep, not built yet.
   * - R6
     - A loop stuck high wraps a 17-bit count into the locked range, transitions above 16 MHz are lost, and the first dump after reset can gain 9 counts.
     - moderate
     - Saturating 18-bit count with OVER, a flag for more than 4 transitions in a sample, and the last-sample register loaded on the first enabled cycle.
     - Counter RTL and its bench, not built yet.
   * - R7
     - With one set of block parameters per corner the two-point residual of the model is zero by construction.
     - moderate
     - The model will interpolate block benches run at five temperatures.
     - Model linearity, not built yet.
   * - R8
     - The rhigh local spread against a nominal R·C adds 0.6 to 0.8% to the worst mismatch sample.
     - moderate
     - R·C is taken from the same instances in the same run (r_dc of the transducer and the capacitance of C), and R is 2 um wide.
     - The mismatch bench in CI, four samples of the lock at tt on the extracted core, each against R·C of its own instances: period error +1.340 to +1.424% in the CI run of a2a8b63 (README).
   * - R9
     - No run carries PH[8:0] into the counter, so level_down driving the synchronisers at 1.08 V is never shown.
     - moderate
     - Every loop bench loads each PH output with the D pin of an sg13g2_dfrbp_1.
     - lock bench (benches/loop_fixture.sp); the counter replay is not built yet.
   * - R10
     - hv tap logic and ring crowbar current on slow ring edges push the power to 22.7 to 25 uW.
     - moderate
     - Starved tap stages, minimum hv logic, budget of 1.5 uA for hv logic and 1.3 uA for the VCO.
     - Rows vco_current and clock_gen_current at tt; analog_power from the lock at tt in CI, 20.5 uW, with the AVDD current of each block (README).
   * - R11
     - A level-down trip near 0.2 of the ring swing pairs the 18 transitions (0.73 LSB rms), and 0.5 um rhigh adds 1/f noise.
     - moderate
     - level_down takes each ring node through an NMOS follower whose pull-down is switched by the ring node one stage earlier, the vco adds dummy loads for equal node load, and R is 2 um wide.
     - level_down bench, row phase_spacing at every corner (README). The model's use of the measured instants is not built yet.
   * - S1
     - EN low for minutes lets leakage lift VLPF, and a high VLPF at enable ends HOLD before precharge and leaves a long slew.
     - moderate
     - loop_cap has an EN input and discharges VLPF while EN is low.
     - loop_cap bench starts with VLPF at AVDD and EN low, row disabled_vlpf.
   * - S2
     - The lock_time row has no measured starting frequency and can pass on the assumed 25% VSTART error.
     - moderate
     - The lock-time model must take the bias start time, precharge time, ring frequency at VSTART and the gm output current from block benches at each corner.
     - Model, not built yet.
   * - S3
     - ff at 110 C with AVDD at 3.0 V is never run, though the gm output ceiling is lowest there.
     - moderate
     - The VCO must reach f0 with VCTRL inside 0.6 to 1.4 V at every corner (row vco_f0_control), and the gm cell keeps its gain over that range.
     - gm_ac and vco at ff, 110 C, AVDD 3.0 V (crossing ff_hot_low of `make crossings`, doc/crossings.md): 86.8 dB DC gain, 78.9 dB at OUT = 0.6 V and 87.3 dB at 1.4 V; the vco reached f0 at VCTRL = 0.70 V.
   * - F1
     - The whole loop stops with "timestep too small" about 1 us after enable at tt, so no loop row is measured.
     - serious
     - Every loop run uses gear and a 1 ns maximum step from an AVDD ramp and EN, every net carries a wire load, and the clock_gen latches regenerate slowly. Locks at all three corners now run through; one run with chgtol = 1e-13 still stopped on a NaN 113 us in (doc/failures.md), so the bench keeps the default tolerances.
     - lock bench at every corner in CI on the extracted core, and the four mismatch samples at tt in CI (README).
   * - F2
     - The loop costs 14 to 15 s of one core a simulated microsecond, seven times the plan.
     - serious
     - clock_gen went from 168 to 97 MOS and level_down from 54 to 45, parallel units are single instances with m, and the drawn core's fingers are merged back into single instances for the loop. The lock bench stops each run once locked or settled, VA, VB and the filter's capacitor node are precharged during HOLD, and the loop filter's zero shortens every run (H3). A 20 us slice after HOLD at tt cost 15.9 s a microsecond on e6bf5ca with eight runs sharing the machine (4.1 Newton iterations a time point, 85% of the time in device load). Three attempts to cut it are recorded in doc/failures.md (tolerances, vco dummies as cap_cmim, merged fingers); the 6 s target is not met. The loop runs in CI are budgeted in simulated microseconds (J1).
     - README bench costs and CI time.
   * - F3
     - clock_gen draws 2.19 uA against 1.5 uA, stops at ff_hot, and its start counter toggles for ever.
     - serious
     - clock_gen is rebuilt from two tap stages on P0 and P2, a HOLD timer on a bias current and a divide-by-8 of three toggle stages; only the divider toggles after start. Every net carries a 4 fF node capacitor so that no latch regenerates within one time step. Its current is 2.05 uA at tt after three recorded attempts, over budget and marked out of reach (signoff/pending). The tap stage is one subcircuit, used by clock_gen and by the vco and level_down benches.
     - clock_gen bench at every corner in CI (rows hold_time, hold_restart, hold_ramp, nonoverlap, clock_gen_current).
   * - F4
     - level_down draws 8.4 uA of static DVDD current and spaces the phases 46 to 54% off T/18.
     - moderate
     - The follower pull-down of each channel is switched by the ring node one stage earlier, so no static current flows.
     - level_down bench, rows dvdd_current (tt) and phase_spacing.
   * - F5
     - The phase margin at ss_cold is about 48° from the first-cut block figures.
     - moderate
     - Cf is 69 C at tt and 60.8 C at ss_cold with C at cap wcs, which raises the bridge pole, and the VCO starvers are short so Kvco/f0 varies less (3.1, 3.8, 2.5 per volt against 3.0, 4.0, 2.3).
     - bridge_ceff row shunt_cap at every corner; the margin itself waits for the model (loop_phase_margin, not built yet).
   * - F6
     - The period moved by 0.1% between a 1 ns and a 0.5 ns maximum step.
     - moderate
     - Every loop run keeps the 1 ns step; one lock at tt with 0.5 ns records the integration error. Against the 1 ns run with the same stop (the first lock of `make rstep` at tt, e6bf5ca) the period moved by 0.0005% (504.927 against 504.92 ns) at 1.56 times the CPU.
     - 0.5 ns lock at tt outside CI (README, build/manual/rec05).
   * - F7
     - An EN-switched 0.3/40 um starve device drives a 1 fF node to 12.6 V at EN rise.
     - moderate
     - The clock_gen starvers are biased from VBN and a local PMOS mirror, and no starve device is switched by EN.
     - clock_gen bench through enable at every corner.
   * - F8
     - The error of VSTART against 1/(R·C) sets every loop run's length and was never measured.
     - moderate
     - The vco and level_down benches load the ring as the loop does, and the VSTART replica was refitted on them so the ring starts near the locked period R·C_eff. The lock bench prints the frequency error when HOLD falls.
     - vco bench row vstart_accuracy (within 5%) at every corner; lock bench figure hold_freq_error_pct at every corner (README). At the crossings VSTART is 11 to 33% off (doc/crossings.md, signoff/pending).
   * - F9
     - 0.6 nF of hv PMOS alone is about 0.14 mm², most of the IP.
     - moderate
     - CLPF is 450 pF of MOS with 150 pF of cap_cmim tiles on the same footprint, 0.10 mm² by its device sizes. The drawn core (bridge and gm_cell) is 0.088 mm².
     - loop_cap bench (CLPF from the slew, 599 to 601 pF); core area from the drawing (goal core_area_um2 in signoff/core.toml, README); CLPF is not drawn.
   * - G1
     - Adjacent ring taps have opposite polarity, so a trip offset shifts the two gaps against each other and can leave 3 ns or invert the order at ff_hot.
     - serious
     - clock_gen takes P0 and P2, which have the same polarity: PH1 while both are high, PH2 while both are low, gap 2·T/18.
     - clock_gen bench row nonoverlap at every corner.
   * - G2
     - A 20 uA follower cannot precharge 0.6 nF within HOLD at ss_cold.
     - serious
     - The follower gives 97 uA at ss_cold, and its wide input pair ends the precharge in 11.3 us at worst. HOLD lasts 30 to 50 us after READY at every CI corner (38.0 / 36.4 / 33.2 us), and the precharge row is 15 us.
     - loop_cap rows follower_current and precharge at every corner.
   * - G3
     - The settling envelope is R·Cf, not 1.15/ωc, so stop times from the old rule leave 0.064% in the R step at ss_cold.
     - serious
     - The envelope rule was replaced when the loop filter got its zero (H3). The lock bench measures in windows of 16 SC periods (H5, J5), and the R step runs two locks side by side that stop once settled to 0.002% or 40 us after HOLD.
     - lock bench in CI at every corner (README).
   * - G4
     - The CPU plan did not close: about 258 core-minutes of loop transients against a 60-minute CI.
     - serious
     - The loop filter's zero (H3), a HOLD of about 20 us and windows of 16 SC periods shorten every loop run, so the lock, the R step and the four mismatch samples run in CI within the benches' time limits; the supply run is a make target.
     - README bench costs and CI time.
   * - G5
     - The lock bench always starts the timer from 0 V, so a timer that powers up expired is never exercised.
     - moderate
     - The clock_gen bench has a second bias and clock_gen with EN tied to AVDD, a 10 us AVDD ramp and the timer node (with the inner node of its cap_cmim) starting at AVDD; a reset device forces HOLD while READY is low.
     - clock_gen bench row hold_ramp at tt and ss_cold.
   * - H1
     - The drawn gm_cell coupled the chopper clocks unevenly into the pair gates (G1 to CK 4.15 fF, to CKN 1.32 fF; G2 to CKN 4.70 fF, to CK 0.70 fF), and the input chopper rectified the edges into about ±6 nA into VA and VB, which moved the locked period by −1.5 to −2%.
     - serious
     - The gm_cell is drawn with its own tracks for G1 and G2 and the AVDD track under them as a shield; the chopper clocks take the bottom tracks and are stretched over the gate nodes' span, so each gate sees a clock and its complement equally. Extracted couplings after the change: G1 to CK, CKN, CKB, CKBN 0.330, 0.243, 0.369, 0.288 fF; G2 0.313, 0.317, 0.369, 0.367 fF; nothing to OI. On the drawn cell before the change gm_inject read −5.95 / +5.95 nA into INP / INN at tt.
     - Own row chopper_injection in signoff/core.toml (benches/gm_inject.sp, at most 0.5 nA at every corner): 0.019 / 0.009 / 0.050 nA into the worse input at tt / ss_cold / ff_hot in CI. Planted fault tests/faults/gm_cell_no_shield.patch (gate tracks and shield left out) reads 1.47 to 4.81 nA and is caught. The lock on the extracted core at every corner in CI: VB sits within 0.7 mV of the schematic lock of the same circuits at every corner (1648.72 / 1498.74 / 1798.80 mV against 1649.27 / 1499.36 / 1799.36 mV, README), against 5.9 and 15.4 mV low at ss_cold and ff_hot with the first drawing.
   * - H2
     - On the drawn bridge C_eff was 1.45 to 1.56% over C against the own 1% row (CI run of b0c6618). 3.6 fF of CT is the bare cap_cmim top plate as Magic extracts it.
     - serious
     - A lone cap_cmim of the bridge's size, extracted by Magic, gives its top plate 2.52 fF to substrate, TopMetal1 edge fringe of 35.8 aF/um although the Metal5 bottom plate lies under the whole plate and 0.91 um beyond it, and 1.19 fF of fringe to the bottom plate, which the kit's cap_cmim model already holds in its perimeter term. Both are read as not physical, so switched_cap stands in signoff/pending with a reason that starts with 'tool:'. The physical part was cut in two recorded layout attempts (7.21 to 7.00 fF on CT, 1.487 to 1.446% at tt; a Metal2 CT line gave 1.467% and was dropped), and what is left (1.97 fF to AVSS, the transmission gate terminals and the line) gives about 0.7%.
     - switched_cap_physical (signoff/tsense.toml, tools/plate_correction.py, benches/bridge_ceff_physical.py): C_eff of the extracted bridge less the two plate terms of a lone probe extracted in the same build, 0.745 / 0.701 / 0.783% in CI. switched_cap itself, unmet and pending: 1.479 / 1.362 / 1.599% in CI, with the bridge that carries VB's own precharge divider.
   * - H3
     - With an integrating gm-C the closed loop is underdamped and settles with the R·Cf envelope (35 / 47 / 22 us), so every loop run paid five to six envelopes and the R step and mismatch samples did not fit CI.
     - serious
     - loop_cap puts a zero at the bridge pole: CLPF of 8 hv PMOS units (71.3 / 68.9 / 73.6 pF at tt / ss_cold / ff_hot, no cmim), R_z of rhigh 2 um wide (251 / 350 / 155 kOhm) and C2 of 7.5 pF across both; R_z·CLPF is within 1.2% of R·Cf/2 at every corner (row zero_tracking). The follower drives the capacitor node, and a switch across R_z is closed during HOLD. The first sizing (151 pF, 118 kOhm, 15 pF) settled with 7 to 14 us, and VB's 15 us relaxation after HOLD lay under it; VB now has a precharge divider of its own, and the filter was halved for a loop about twice as fast (doc/failures.md).
     - loop_cap bench, row zero_tracking (tau ratio 1.0065 / 1.0111 / 1.0018). The lock bench in CI: lock time 26.2 / 27.0 / 15.4 us from EN (96 / 98 / 49 us before the zero, 46 / 43 / 43 us with the first sizing), and the R step read 1.016 / 0.996 / 1.014% when the runs stopped 40 us after HOLD, without settling to 0.002%. The period window by window after HOLD at tt is in doc/lock_windows.md, where the error falls by about 20 times a window of 8 us; the lock bench prints period_reversals, the turns of that sequence, 1 / 0 / 1 (one overshoot of 0.007% at tt, one dip of 0.05% at ff_hot). The model's loop_phase_margin is not built yet.
   * - H4
     - VSTART spread −13.9 to +10.7% with mismatch and 11 to 33% at the crossings.
     - moderate
     - The VSTART replica is sixteen separate units of the VCO's V-to-I device on a current that an rhigh sets from AVDD, above a drop on rppd and rhigh, so it follows the VCO's degeneration over the resistor corners and AVDD and no mirror of the reference enters. The replica's own spread fell from 57 to 6 mV peak to peak over four samples (vco bench, four-unit version). The VCO's own mismatch (about ±30 mV of VCTRL at f0) is left, with no row that binds it (doc/failures.md), and the crossings stand in signoff/pending (crossing_vstart).
     - vco bench row vstart_accuracy at every corner; the mismatch samples in CI print hold_freq_error_pct, −7.58, +10.34, −0.91 and +6.47% in CI; crossings in doc/crossings.md.
   * - H5
     - Three windows of 32 SC periods after lock cost 40% of each lock.
     - moderate
     - The lock bench works on windows of 16 SC periods (two chopper periods) with the same drift and balance tests (tools/fll_measure.py, lock_check), and a run of the R step stops once its period has also held within 0.002% for two windows, or 40 us after HOLD.
     - Unit tests of lock_check with a known exponential decay in both directions (tests/test_fll_measure.py); the lock and mismatch benches in CI.
   * - H6
     - CI time depends on the machine by nearly two to one.
     - moderate
     - The README records wall minutes, core-minutes (user and system time of .ci/run, printed at its end) and the machine's core count, and the simulated microseconds and cost of each loop bench.
     - README, CI record.
   * - H7
     - period_accuracy was judged on the schematic core.
     - moderate
     - signoff/tsense.toml takes the extracted and merged bridge and gm_cell for every bench, so the lock, the R step and the mismatch samples run on the drawn core in CI.
     - lock and mismatch benches in CI: period error +1.348 / +1.239 / +1.499%, R step 1.016 / 0.996 / 1.014%, mismatch samples +1.340 to +1.424%.
   * - J1
     - About 1000 simulated microseconds of loop runs would not fit CI.
     - serious
     - HOLD is about 20 us after READY, the lock and the R step run side by side and stop once settled or 40 us after HOLD, and the mismatch samples stop at lock or at the same limit. The halved loop filter and VB's own precharge divider let every run lock within about 25 us of HOLD.
     - README: the loop benches simulated 559 us in CI (locks and R steps 343 us, mismatch samples 215 us), against 600 us; 727 us in the CI run of b0c6618 with the first filter sizing.
   * - J2
     - With EN low, HOLD is forced high and the bridge's precharge divider drew 17.9 uA at tt.
     - serious
     - A PMOS on the bridge's ENB (XMPREN) sits in series with XMPRE, so the divider is off while EN is low, and VB's own precharge divider has the same pair (XMPREVN, XMPREV).
     - Own row disabled_current (benches/disabled.sp, fll_top with EN low, AVDD current from a transient, at most 0.5 uA at every corner): 0.012 / 0.001 / 0.054 uA in CI. Planted fault tests/faults/loop_cap_bias_gate.patch (the follower bias gate on HOLD) reads 1.1 to 1.4 mA and is caught.
   * - J3
     - The period-error budget did not close with the drawn bridge's switched parasitic.
     - serious
     - See H2: what is left of CT after the non-physical plate terms gives about 0.7%, and the lock on the extracted core, which carries Magic's whole CT, sits at +1.35 / +1.24 / +1.50% in CI, with the mismatch samples at +1.34 to +1.42%.
     - bridge_ceff on the drawn bridge, mismatch samples on the extracted core in CI.
   * - J4
     - A cmim share in CLPF would move against the MOS over the cap corners and leave a τWhB tail.
     - moderate
     - CLPF and C2 are hv PMOS capacitors only, on the same oxide as Cf.
     - loop_cap row zero_tracking at every corner; R step in the lock bench at ss_cold and ff_hot in CI.
   * - J5
     - A one-chopper-period window does not bound the tail.
     - moderate
     - Windows are 16 SC periods, two chopper periods, for the stop rule and for every period figure.
     - Unit tests of lock_check with a known decay; lock bench in CI.
   * - K1
     - Follower tail leakage, steered into VCAP near VSTART, cut the gm DC gain to 64.3 dB at ff_hot.
     - serious
     - XMTOFF holds TAIL at AVSS while HOLD is low.
     - gm_ac, OUT at VSTART: 90.9 / 91.6 / 86.6 dB in CI.
