Design review
=============

The table lists the faults found in the plan before design work (R1 to R11) and in a second reading of the plan and the specification (S1 to S3). Each comes with the concrete case that shows it, worked by arithmetic on the plan, not by simulation. The table gives the project's fix and the bench or run that covers it. A run named here is a `signoff sim` or `signoff run` of signoff/tsense.toml at the corner given, and the figures quoted come from the run recorded in the README; "not built yet" means the covering part does not exist and the case stands in signoff/pending.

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
     - loop_cap has a follower from VSTART, on only during HOLD. The gm output is released during HOLD, and the HOLD count starts after READY.
     - loop_cap bench, row precharge (VLPF within 5 mV of VSTART, at most 20 us, every corner); startup at tt.
   * - R2
     - The transistors lock near R·C·(1.004 to 1.008) because parasitic capacitance is switched with C. A model fed only gm, Kvco and noise balances at R·C and misses the 0.2% agreement.
     - serious
     - bridge_ceff reports C_eff = I_R/(f·VA) with the transmission gates driven as in the loop. The model will take it.
     - bridge_ceff at every corner; the model and the agreement bench are not built yet.
   * - R3
     - About 25 000 SC periods of fll_top at about 1 s each would take CI over 30 minutes on 8 cores.
     - serious
     - Stop times are given in SC periods (450 for lock, rstep and supply runs, 300 for mismatch samples, 0.45 ms for startup). period_mismatch runs at tt only.
     - The timed slices of fll_top in the README: the loop costs about 20 s of ngspice time an SC period, so the plan's stop times do not fit CI and the loop rows stay pending.
   * - R4
     - EN tied high while AVDD ramps. A start count reset only by EN can power up at its terminal count and never assert HOLD.
     - moderate
     - The start count is held in reset while EN is low or READY is low.
     - clock_gen bench, rows hold_count and hold_restart (READY dropped and raised again); bias_start covers the supply ramp of the bias. The lock bench starts every corner from an AVDD ramp, but does not run to lock yet.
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
     - lock, 8 mismatch samples at tt.
   * - R9
     - No run carries PH[8:0] into the counter, so level_down driving the synchronisers at 1.08 V is never shown.
     - moderate
     - Every loop bench loads each PH output with the D pin of an sg13g2_dfrbp_1.
     - lock and startup; the counter replay is not built yet.
   * - R10
     - hv tap logic and ring crowbar current on slow ring edges push the power to 22.7 to 25 uW.
     - moderate
     - Starved tap stage with a Schmitt trigger, minimum hv logic, budget of 1.5 uA for hv logic and 1.3 uA for the VCO.
     - Rows vco_current (1.26 uA, met) and clock_gen_current (2.19 uA, pending) at tt; analog_power waits for the lock bench.
   * - R11
     - A level-down trip near 0.2 of the ring swing pairs the 18 transitions (0.73 LSB rms), and 0.5 um rhigh adds 1/f noise.
     - moderate
     - level_down takes each ring node through an NMOS follower, so it trips near 1.4 V, the vco adds dummy loads for equal node load, and R is 2 um wide.
     - level_down bench, row phase_spacing: still open, 46 to 54% because the follower falls slowly (signoff/pending). The model's use of the measured instants is not built yet.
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
     - gm_ac at ff_hot with AVDD at 3.0 V (`make crossing-ff-low`): 84.6 dB at OUT = 0.6 V and 89.9 dB at 1.4 V. vco at the same crossing reached f0 at VCTRL = 0.81 V.
