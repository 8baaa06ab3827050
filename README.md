# curio-bridge

curio-bridge is a resistor-based temperature-to-digital front end for IHP SG13G2, built at transistor level. An rhigh transducer R sits in an incomplete-settling switched-capacitor Wheatstone bridge. A single cap_cmim C is switched at the bridge node VA, and a shunt MOS capacitor Cf of more than 60 C acts as a passive integrator there, so no LDO or integrator drives C. A chopped telescopic gm-C cell integrates the bridge error onto CLPF, which steers a current-starved 9-stage ring VCO whose tap clocks the bridge. At balance the SC period equals R·C. Nine ring phases are levelled down to 1.2 V for a counter TDC on the standard cells.

```
   AVDD ──┬────────────────────┬──────────
          R rhigh 1 MOhm        Rref rppd 3 MOhm ┐
   Cf ════╡ VA                 ├── VB ═ CB       │ pair
          C cap_cmim, TGs      Rref rppd 3 MOhm ┘
   AVSS ──┴────────────────────┴──────────

   VA,VB ─► input chopper ─► telescopic gm ─► cascode and mirror choppers ─► VLPF ═ CLPF ─► VCO
                 ▲ CK,CKB (f/8)                                             ▲ HOLD follower  │ P[8:0]
   bridge ◄─ PH1,PH2 ◄──────────── clock_gen ◄─── P0 ───────────────────────┼────────────────┤
                                     ▲ EN, READY (bias)                     VSTART (bias)    │
                                                               level_down (DVDD) ◄───────────┘
                                                                     └─► PH[8:0] to the counter
```

Each block is one hand-written SPICE subcircuit in cells/, and cells/fll_top.sp joins them. Devices on AVDD are sg13_hv only, and resistors and capacitors are the kit's.

## Status

The seven blocks exist as first-cut transistor circuits and are each simulated at tt, ss_cold and ff_hot. The whole loop does not yet simulate to lock: with clock_gen in the loop the transient stops with "timestep too small" shortly after enable, and the loop costs far more CPU per SC period than the plan assumed (see Bench costs). Every row of the specification that this leaves open is listed, with its reason, in signoff/pending, which CI prints.

## Results

Figures come from `signoff run signoff/tsense.toml` run by `.ci/run` in a clean clone of commit 53d6251, whose circuits, benches and configuration are those of this revision (schematic level with estimated wire loads). That run ended SIGNOFF OPEN. Corners: tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -20 C, res/cap wcs), ff_hot (ff, 3.6 V, 110 C, res/cap bcs).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| gm_dc_gain: gm cell DC gain, choppers held | at least 70 dB | 92.4 | 93.0 | 87.7 | met |
| bias_startup: bias start from EN and from an AVDD ramp | at most 50 us | 6.3 | 7.5 | 5.4 | met |
| precharge: VLPF within 5 mV of VSTART during HOLD | at most 20 us | 17.4 | 19.1 | 15.3 | met (own row) |
| disabled_vlpf: VLPF at enable after a start at AVDD | at most 50 mV | 1.9 | 1.1 | 6.7 | met (own row) |
| switched_cap: C_eff against C | -1 to 1 % | 0.50 | 0.48 | 0.52 | met (own row) |
| vco_f0_control: VCTRL at f0 = 1/(R·C) | 0.6 to 1.4 V | 0.905 | 0.901 | 0.908 | met (own row) |
| vco_current: VCO current at f0 | at most 1.3 uA | 1.26 | | | met (own row) |
| transducer_choice: rhigh TC over rppd TC | at least 1 | 12.1 | 12.1 | 12.1 | met (own row) |
| phase_spacing: 18 transitions against T/18 | at most 25 % | 47.0 | 46.1 | 54.0 | pending |
| hold_count, hold_restart: HOLD length in SC periods | 63 to 65 | 63.7 | 63.8 | stops | pending at ff_hot |
| nonoverlap: SC phase gap | at least 5 ns | 14.7 | 16.6 | stops | pending at ff_hot |
| clock_gen_current: hv logic current at f0 | at most 1.5 uA | 2.19 | | | pending |
| analog_power, period_accuracy, period_mismatch, r_step, function_typical, function_corners | specification | | | | pending, loop not simulated to lock |
| model and counter rows | specification | | | | pending, not built |

The transducer and reference resistor, from the kit models (bench transducer, at their operating bias of 1.65 V):

| Resistor | Geometry | R at -20 / 27 / 110 C (tt) | TC, -20 to 110 C |
|---|---|---|---|
| rhigh (transducer) | w = 2 um, l = 1412 um | 1113 / 1000 / 824 kOhm | -2224 ppm/K (kit TC1 -2300 ppm/K, TC2 +2.1 ppm/K²) |
| rppd (reference) | w = 1 um, l = 11600 um | 2980 kOhm at 27 C | +184 ppm/K (kit TC1 +170 ppm/K, TC2 +0.4 ppm/K²) |

rhigh has the larger temperature coefficient in magnitude, so it is the transducer.

## Commands

The main job runs the whole loop from enable at tt and prints the period, R·C, the period error and the AVDD power:

    make lock-tt

It does not reach lock yet (see Status). The crossing at ff, 110 C and AVDD = 3.0 V is recorded with `make crossing-ff-low`: gm_ac gave 87.8 dB at OUT = 1.1 V (84.6 dB at 0.6 V, 89.9 dB at 1.4 V) and the VCO reached f0 at VCTRL = 0.81 V. The test command, which CI runs through `.ci/run`, checks the configurations, runs the unit tests of the measurement code and then `signoff run` on each configuration in signoff/:

    make test

The project needs `signoff`, the sign-off tool installed on the build machines (`signoff help`). Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is the state of this revision.

## Bench costs

Wall time of one ngspice run on one core (one thread a run).

| Bench | tt | ss_cold | ff_hot | Notes |
|---|---|---|---|---|
| transducer | under 1 s | under 1 s | under 1 s | operating points only |
| bias_start | 48 s | 56 s | 48 s | |
| bridge_ceff | 46 s | 44 s | 51 s | 140 us of the bridge alone |
| gm_ac | 6 s | 8 s | 5 s | |
| loop_cap | 4 s | 3 s | 4 s | |
| vco | 196 s | 239 s | 209 s | |
| level_down | 200 s | 161 s | 255 s | |
| clock_gen | 485 s | 661 s | 61 s | stops with "timestep too small" 5.3 us into the ff_hot run |
| fll_top slice (lock deck, 14 us) | 400 s | | 76 s | tt: 10 674 time points, about 17 SC periods with the start; ff_hot: stops 0.65 us after enable |

The block rows are the wall times of the runs inside the `signoff run` recorded in Results, with up to eight runs sharing the machine. The fll_top slice is the lock deck cut to 14 us and run by hand with ngspice at the default reltol, at tt and ff_hot, with an earlier clock_gen; at roughly 20 s an SC period, the plan's 450-period lock run would take hours, which is why the loop rows are pending.

## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit a block, and fll_top |
| benches/ | ngspice decks; loop.toml holds the loop benches that are not in CI yet |
| tools/ | period, lock and power measurement (fll_measure.py) and ring phase spacing (phase_spacing.py) |
| tests/ | unit tests of the measurement code, and planted faults in tests/faults/ |
| signoff/ | the locked limits, the project's configuration and the pending list |
| doc/ | design_review.rst and failures.md |
