# curio-bridge

curio-bridge is a resistor-based temperature-to-digital front end for IHP SG13G2, built at transistor level. An rhigh transducer R sits in an incomplete-settling switched-capacitor Wheatstone bridge. A single cap_cmim C is switched at the bridge node VA, and a shunt MOS capacitor Cf of 69 C at tt (60.8 C at ss_cold) acts as a passive integrator there, so no LDO or integrator drives C. A chopped telescopic gm-C cell integrates the bridge error into the loop filter, whose zero R_z·CLPF sits on the bridge pole R·Cf/2, and the filter steers a current-starved 9-stage ring VCO. Two ring taps of the same polarity, two stages apart, give the non-overlapping SC phases, so at balance the SC period equals R·C. Nine ring phases are levelled down to 1.2 V for a counter TDC on the standard cells.

```
   AVDD ──┬────────────────────┬──────────
          R rhigh 1 MOhm        Rref rppd 3 MOhm ┐
   Cf ════╡ VA                 ├── VB ═ CB       │ common-centroid pair
          C cap_cmim, TGs      Rref rppd 3 MOhm ┘
   AVSS ──┴────────────────────┴──────────

   VA,VB ─► input chopper ─► telescopic gm ─► cascode and mirror choppers ─► VLPF ═ C2, R_z+CLPF ─► VCO
                 ▲ CK,CKB (f/8)                                             ▲ HOLD follower  │ P[8:0]
   bridge ◄─ PH1,PH2 ◄──────────── clock_gen ◄─── P0, P2 ──────────────────┼────────────────┤
                                     ▲ EN, READY, VBN (bias)                VSTART (bias)    │
                                                               level_down (DVDD) ◄───────────┘
                                                                     └─► PH[8:0] to the counter
```

Each block is one hand-written SPICE subcircuit in cells/, and cells/fll_top.sp joins them. Devices on AVDD are sg13_hv only, and resistors and capacitors are the kit's. PH1 of the SC cell is the time both taps are high and PH2 the time both are low, so each gap is two stage delays (2·T/18). HOLD comes from a timer whose time is set by a cap_cmim and an rppd (about 21 us after READY at tt), and it is forced while READY is low. During HOLD a follower precharges the filter's capacitor node to VSTART, which a replica of the VCO's V-to-I device sets near the VCTRL that gives f0 = 1/(R·C), so the ring starts near the locked period. After HOLD the follower's tail is held at AVSS, so its cut-off pair does not load that node near VSTART, where the loop locks. During HOLD a switched 200 kOhm divider holds VA at AVDD/2, and a second divider of 400 kOhm that nothing else loads holds VB at the Rref divider's own value, so the loop closes with the bridge near balance. Both dividers are off while EN is low. Note that PH[k] at the level-down output is the complement of ring node P[k].

The loop filter is CLPF (71 pF of hv PMOS at tt) in series with R_z (251 kOhm of rhigh), with C2 (7.5 pF) across both. R_z follows R and CLPF follows Cf over the corners, because both pairs are the same kind of device, so the zero stays on the bridge pole and the loop gain is close to ωc/s. A lock or an R step then settles with about 3 us at tt instead of the R·Cf envelope of 22 to 47 us.

The core (bridge and gm_cell) is drawn by layout/core.py from the kit's PCells, extracted, and checked on its own in signoff/core.toml. Every bench of signoff/tsense.toml, the whole-loop runs too, takes its extracted netlists. loop_cap, vco, clock_gen, bias and level_down stay schematic, with estimated wire loads.

![core layout](doc/core_layout.png)

## Status

Every block is a transistor circuit, simulated at tt, ss_cold and ff_hot. In CI the whole loop, with the drawn core extracted, locks from enable at all three corners, and the lock bench runs a second lock with R raised by 1% beside each one, so period_accuracy, r_step, function_typical, function_corners and analog_power are measured in CI, and so are the four mismatch samples of period_mismatch. The whole-loop runs of CI simulate 559 us in all, within the 600 us of the plan. The model, the counter and the Cf/C sweep are not built yet. Every row that this leaves open is listed, with its reason, in signoff/pending, which CI prints.

## Results

The figures come from `.ci/run` in a clean clone of commit 19b1f55, with an empty HOME and a read-only shared/ beside it. That run ended SIGNOFF OPEN for both configurations after 19.4 minutes on 8 cores and 116 core-minutes. Corners: tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, −20 C, res/cap wcs), ff_hot (ff, 3.6 V, 110 C, res/cap bcs). Level says which netlist the bench simulated: the drawn bridge and gm_cell extracted (with the other blocks schematic, with estimated wire loads), or schematic throughout.

| Row | Limit | Level | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_typical: the whole circuit locks from enable | locked | extracted core | 1 | | | met |
| function_corners: locks and balances the bridge | locked | extracted core | 1 | 1 | 1 | met |
| analog_power: AVDD power while locked | at most 26 uW | extracted core | 20.82 | | | met |
| period_accuracy: locked period against R·C, before trim | −2 to 2 % | extracted core | +1.371 | +1.246 | +1.525 | met |
| r_step: period step for a 1% R step | 0.97 to 1.03 % | extracted core | 0.9785 | 0.9962 | 0.9965 | met, with the runs not settled to 0.002% (Loop dynamics) |
| period_mismatch: locked period with mismatch, 4 samples | −2 to 2 % | extracted core | +1.302 to +1.401 | | | met |
| gm_dc_gain: gm cell DC gain, choppers held, the smaller with OUT at 1.1 V and at VSTART | at least 70 dB | extracted gm_cell | 90.88 | 91.58 | 86.64 | met (both configurations) |
| chopper_injection: DC current into the worse gm input | at most 0.5 nA | extracted gm_cell (core.toml) | 0.019 | 0.009 | 0.050 | met (own row) |
| switched_cap: C_eff against C | −1 to 1 % | extracted bridge | 1.479 | 1.362 | 1.599 | pending, tool: (own row) |
| switched_cap_physical: the same, less the cap_cmim plate terms | −1 to 1 % | extracted bridge, corrected | 0.745 | 0.701 | 0.783 | met (own row, stands in) |
| shunt_cap: Cf/C, smallest over VA 1.2 to 2.1 V | at least 60 | kit copies of the bridge devices | 69.1 | 60.8 | 79.1 | met (own row) |
| disabled_current: fll_top AVDD current with EN low | at most 0.5 uA | extracted core | 0.012 | 0.001 | 0.054 | met (own row) |
| zero_tracking: R_z·CLPF over R·Cf/2 | 0.95 to 1.05 | schematic | 1.0065 | 1.0111 | 1.0023 | met (own row) |
| precharge: VLPF within 5 mV of VSTART after EN, HOLD asserted | at most 15 us | schematic | 2.34 | 2.84 | 2.01 | met (own row) |
| follower_current: HOLD follower into the filter | at least 50 uA | schematic | 851 | 396 | 1249 | met (own row) |
| disabled_vlpf: VLPF at enable after a start at AVDD | at most 50 mV | schematic | 0.000 | 0.000 | 0.001 | met (own row) |
| bias_startup: bias start from EN and from an AVDD ramp | at most 50 us | schematic | 5.79 | 7.21 | 4.78 | met |
| transducer_choice: rhigh TC over rppd TC | at least 1 | kit models | 12.1 | 12.1 | 12.1 | met (own row) |
| vco_f0_control: VCTRL at f0 = 1/(R·C) | 0.6 to 1.4 V | schematic | 0.854 | 0.899 | 0.813 | met (own row) |
| vco_current: VCO current at f0 | at most 1.3 uA, tt | schematic | 1.12 | | | met (own row) |
| vstart_accuracy: ring frequency at VSTART against 1/(R·C) | −5 to 5 % | schematic | +2.47 | −2.04 | −1.46 | met (own row) |
| phase_spacing: 18 level-down transitions against T/18 | at most 25 % | schematic | 22.3 | 24.5 | 15.0 | met (own row) |
| dvdd_current: level_down DVDD current at f0 | at most 2 uA, tt | schematic | 1.21 | | | met (own row) |
| hold_time: HOLD after READY | 15 to 35 us | schematic | 20.7 | 25.1 | 16.9 | met (own row) |
| hold_restart: HOLD after EN low and high again | 15 to 35 us | schematic | 20.5 | 24.7 | 16.8 | met (own row) |
| hold_ramp: HOLD after a 10 us AVDD ramp with EN high | 15 to 35 us, tt and ss_cold | schematic | 20.9 | 25.0 | | met (own row) |
| nonoverlap: SC phase gap | at least 5 ns | schematic | 56.2 | 85.7 | 31.3 | met (own row) |
| clock_gen_current: hv logic current at f0 | at most 1.5 uA, tt | schematic | 2.04 | | | pending, out of reach after three recorded attempts (own row) |
| model and counter rows | specification | | | | | pending, not built yet |

The locks in that run, with the drawn core:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| period against R·C (ns) | 510.08 / 503.18 | 778.92 / 769.33 | 284.27 / 280.00 |
| VA − VB over the last window (mV) | −0.97 | +0.50 | −0.02 |
| VB (mV), extracted core / schematic core | 1648.73 / 1649.27 | 1498.74 / 1499.36 | 1798.81 / 1799.36 |
| AVDD / DVDD power (uW) | 20.82 / 1.47 | 12.12 / 0.56 | 41.24 / 3.98 |
| HOLD fell after EN (us) | 14.9 | 18.8 | 12.0 |
| ring against 1/(R·C) when HOLD fell (%) | +2.84 | −1.71 | −0.91 |
| lock time from EN (us) | 26.2 | 27.0 | 17.7 |
| simulated, both runs (us) | 113.8 | 121.7 | 108.0 |
| CPU of one core a simulated microsecond after HOLD (s) | 7.4 | 6.3 | 9.2 |

The schematic-core column of VB comes from the same lock bench with `--schematic` on the circuits of a2a8b63, before the follower's tail was held at AVSS after HOLD (`signoff sim signoff/tsense.toml lock --schematic` in a copy of the tree, outside CI), where the period errors were −0.063 / −0.073 / −0.005% and the R step 0.998 / 0.996 / 0.996%. VB on the extracted core is within 0.7 mV of it at every corner, so the drawn gm_cell no longer moves the bridge (−5.9 and −15.4 mV at ss_cold and ff_hot with the first drawing), and what is left of the period error on the extracted core is C_eff of the extracted bridge (+1.48 / +1.36 / +1.60%).

The mismatch samples in the same run (tt, extracted core) had period errors of +1.302, +1.401, +1.315 and +1.330% against R·C of their own instances. The ring at VSTART was +1.47, −5.49, +2.10 and +5.72% off R·C when HOLD fell. These are other draws than in earlier runs, since the follower's tail switch added a device to fll_top and the fixed seed now deals the mismatch out differently. Samples 3 and 4 met the lock rule and ended 34 us after HOLD. Samples 1 and 2 ran to their limit 40 us after HOLD, because the rule did not hold at any pause before it. All four locked 24 to 28 us after EN and ended with VA − VB within 2.3 mV, which the locked figure reads as locked. The samples simulated 56.9, 57.6, 50.3 and 50.3 us, 215 us in all.

signoff/tsense.toml carries two planted circuit faults, and both were caught in that run: the discharge device of loop_cap gated by EN instead of ENB (tests/faults/loop_cap_discharge_gate.patch, by disabled_vlpf) and the follower bias gate on HOLD instead of VBN (tests/faults/loop_cap_bias_gate.patch, by disabled_current).

The transducer and reference resistor, from the kit models (bench transducer, at their operating bias of 1.65 V):

| Resistor | Geometry | R at −20 / 27 / 110 C (tt) | TC, −20 to 110 C |
|---|---|---|---|
| rhigh (transducer) | w = 2 um, 1412 um with the bends | 1113 / 1000 / 824 kOhm | −2224 ppm/K (kit TC1 −2300 ppm/K, TC2 +2.1 ppm/K²) |
| rppd (reference) | w = 1 um, 11600 um in four segments | 2980 kOhm at 27 C | +184 ppm/K (kit TC1 +170 ppm/K, TC2 +0.4 ppm/K²) |

rhigh has the larger temperature coefficient in magnitude, so it is the transducer.

## Loop dynamics

The lock bench writes the period of every window of 16 SC periods after HOLD falls (fll_windows_a.txt and fll_windows_b.txt in its run folder). doc/lock_windows.md has the windows of both runs at tt from the CI run, and the bench prints period_reversals, the number of turns of that sequence larger than 0.002%, as the stand-in for the loop's phase margin until the model exists. It read 0 / 0 / 1 at tt / ss_cold / ff_hot in CI, one dip of 0.06% at ff_hot, and no run rang. From 16 us after HOLD on, the windows at tt still move by up to 0.047% in this run, part of it the tail of VB's 15 us relaxation, and the last change between windows is 99 and 438 ppm in the two runs. The loop before the follower's tail switch behaves alike: the run of a2a8b63 moved by up to 0.065% with last changes of 90 and 14 ppm, and the circuits of 509f54b rerun at tt outside CI (`signoff sim signoff/tsense.toml lock --corner tt` in a copy of the tree, which gave that CI run's figures to the last digit, R step 1.0089%) moved by up to 0.056% with last changes of 269 and 101 ppm. A run therefore seldom holds within the 0.002% of the stop rule, and every lock run of this CI run ended at its limit 40 us after HOLD. The R step is known to about 2% of itself: the clean-clone runs of a2a8b63, 509f54b and 19b1f55 read 1.016, 1.009 and 0.979% at tt. Where the scatter comes from was not traced.

The loop filter figures come from the loop_cap bench in the same run. It reads CLPF, R_z and C2 by AC on an enabled copy of the cell, and R·Cf/2 from copies of the bridge's transducer and Cf at VA = AVDD/2.

| Filter figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| CLPF at VLPF = 0.85 V (pF) | 71.3 | 68.9 | 73.7 |
| R_z (kOhm) | 251.5 | 349.7 | 155.3 |
| C2 (pF) | 7.66 | 7.40 | 7.90 |
| R_z·CLPF (us) | 17.94 | 24.10 | 11.45 |
| R·Cf/2 (us) | 17.82 | 23.84 | 11.42 |

## Drawn core

layout/core.py (klayout.db, `make layout`) draws bridge and gm_cell with the kit's PCells and wires them with plain rectangles. Each cell has a row of devices above and a mirrored row below a routing channel, with one Metal4 track a net. The Rref pair is four bent rppd segments each, placed ABBAABBA between two dummies, and the gm cell's input pair and mirror halves are placed ABBA. CT runs as a short local line beside C and never enters the channel. Cf and CB are hv NMOS fingers of 26 and 29 um with a substrate tie at each end.

In gm_cell the pair gates G1 and G2 have tracks of their own at the top of the channel with the AVDD track under them as a shield, and the four chopper clocks take the bottom tracks, stretched over the span of the gate nodes. Each gate then couples to a clock and its complement alike:

| Coupling (fF) | CK | CKN | CKB | CKBN | OI |
|---|---|---|---|---|---|
| G1, first drawing | 4.154 | 1.316 | 0.676 | 0.882 | 0.752 |
| G1, shielded | 0.330 | 0.243 | 0.369 | 0.288 | 0 |
| G2, first drawing | 0.702 | 4.705 | 1.872 | 1.285 | 0.327 |
| G2, shielded | 0.313 | 0.317 | 0.369 | 0.367 | 0 |

On the first drawing the chopper rectified those edges into −5.95 / +5.95 nA into INP / INN at tt (benches/gm_inject.sp on the extracted cell of 517977c), which moved the locked period by −1.5 to −2%. The shielded cell gives 0.019 / 0.009 / 0.050 nA at tt / ss_cold / ff_hot in CI (row chopper_injection, at most 0.5 nA).

| Cell | Area | Extracted wiring | MOS, schematic / Magic / merged |
|---|---|---|---|
| bridge | 88 445 um² | 4 933 fF | 18 / 59 / 26 |
| gm_cell | 5 746 um² | 319 fF | 39 / 53 / 41 |
| core (goal core_area_um2) | 94 190 um² | | |

signoff/core.toml (kind analog) runs DRC, LVS and extraction on both cells and on a lone cap_cmim probe, gm_dc_gain on the drawn gm_cell, chopper_injection on the drawn gm_cell alone, and switched_cap on the drawn bridge alone. Two planted faults are caught: the TopVia1 on C's top plate left out (tests/faults/core_missing_topvia.patch, by LVS) and the gate tracks and their shield left out (tests/faults/gm_cell_no_shield.patch, by chopper_injection). Magic writes each finger as its own device, so `make extracted` merges identical parallel devices into one with m (tools/merge_parallel.py), and signoff/tsense.toml simulates those merged netlists.

C_eff on the drawn bridge is 1.48 / 1.36 / 1.60% over C on Magic's netlist, against the own 1% row. A lone cap_cmim of the same PCell and size (cmim_probe, drawn and extracted in the same build) shows where 3.7 fF of it comes from. Magic gives its top plate 2.52 fF to substrate, TopMetal1 edge fringe, although the Metal5 bottom plate lies under the whole top plate and 0.91 um beyond it, and 1.19 fF of plate-edge fringe to the bottom plate, which the kit's cap_cmim model already holds in its perimeter term. We read both as not physical, so switched_cap stays pending with a 'tool:' reason, and switched_cap_physical stands in. It runs the same bridge_ceff deck on the extracted bridge less those two terms (tools/plate_correction.py, benches/bridge_ceff_physical.py) and gives 0.75 / 0.70 / 0.78% in CI. Two layout attempts on the physical part of CT are in doc/failures.md.

![core layout](doc/core_layout.png)

## Whole loop

The lock bench (tools/lock_bench.py, benches/loop_fixture.sp) starts fll_top from zero with a 1 us AVDD ramp and EN at 2 us, with every PH output loaded by the D-pin input pair of the counter's flip-flop. A 0 V source in the supply pin of each block in a copy of fll_top gives the block currents. The bench drives ngspice in pipe mode and starts two runs side by side, one with R and one with R raised by 1.00%. An extracted transducer has a fixed drawn length, so the second run raises R through the transducer's own temperature offset (trise of its r3_cmc device), found from one trial offset and checked to within 0.01% of the step. Each run reads R·C of its transducer and C instances from a short first run, then pauses the transient once a window of 16 SC periods (two chopper periods). A run is locked when three windows after HOLD agree (the last within 0.03% of the one before and within 0.06% of the first) with VA − VB within 5 mV, and it stops once the same three windows have also held within 0.002% of each other, or 40 us after HOLD falls, about ten loop time constants. The bench prints the first run's figures and the period step of the second against it. The mismatch bench runs one lock a sample, four fixed-seed samples at tt, and stops each at lock or at the same limit.

The bench prints the period, R·C, the period error, lock, drift, VA − VB, AVDD and DVDD power, the current of each block, the HOLD length, the frequency error when HOLD falls, the lock time (the period staying within 0.1% of its final value), whether each run stopped on its rule, the simulated microseconds of all its runs and its own cost in CPU seconds a simulated microsecond after HOLD.

Every loop run keeps gear, the default tolerances and a 1 ns maximum step. The 0.5 ns record of e6bf5ca (integration error 0.0005% in period at tt) was not repeated on this loop.

## Crossings

Each block bench was run once at the five crossings (ss at 110 C, ff at −20 C and at 110 C with AVDD at 3.0 V, ff MOS with res and cap wcs, ss MOS with res and cap bcs) outside CI. doc/crossings.md has every figure and the runs that made them. gm_ac and loop_cap were rerun on the circuits of 19b1f55, vco and level_down on those of a2a8b63, and the other benches' crossing figures come from earlier rounds. bias_start, gm_ac (85.4 to 92.8 dB with OUT at VSTART as well), vco (apart from VSTART), level_down (apart from ff_cold_low), clock_gen (apart from ff_cold_low) and loop_cap held their rows, and the HOLD timer now spans 16.5 to 25.7 us against its 15 to 35 us rows. Three things did not hold, and are listed in signoff/pending:

- VSTART lands −15.3 to +18.0% off 1/(R·C) at the crossings, because the cap_cmim corner moves f0 by about 10% and no DC replica follows it.
- level_down spaces the phases 32.8% off T/18 at ff_cold_low, where the ring's own spread is 37.9%.
- The clock_gen bench stops with "timestep too small" at ff_cold_low; it runs through with reltol = 1e-4, which the loop benches do not use.

## Commands

The test command, which CI runs through `.ci/run`, checks the configurations, runs the unit tests of the measurement code, draws and extracts the core, and then runs `signoff run` on each configuration in signoff/:

    make test

The project needs `signoff`, the sign-off tool installed on the build machines (`signoff help`), and KLayout with its Python module for the layout. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is the state of this revision.

Runs kept out of CI take their benches from benches/loop.toml, without CI's time limits: `make lock-tt` (the lock and the R step at tt), `make mismatch` (four samples at tt), `make cost` (the 20 us cost slice after HOLD) and `make supply` (two locks at AVDD ± 0.15 V, at tt unless CORNER is given). `make crossings` runs the block benches at the crossings, `make layout` draws the core into build/gds, `make extracted` extracts and merges it, and `make picture` redraws doc/core_layout.png from the GDS.

## Bench costs

Wall time of one ngspice run on one core (one thread a run), in the CI run of 19b1f55 with all benches sharing the 8 cores.

| Bench | tt | ss_cold | ff_hot | Notes |
|---|---|---|---|---|
| transducer | under 1 s | under 1 s | under 1 s | operating points only |
| bias_start | 24 s | 27 s | 26 s | |
| bridge_ceff | 71 s | 78 s | 80 s | 140 us of the bridge alone, and Cf by AC (tsense.toml; 103 / 96 / 113 s in core.toml) |
| bridge_ceff_physical | 71 s | 63 s | 73 s | the same deck on the corrected netlist |
| gm_ac | 8 s | 8 s | 6 s | four OUT levels; 5 / 4 / 4 s in core.toml |
| gm_inject | 34 s | 55 s | 22 s | core.toml |
| loop_cap | 4 s | 4 s | 3 s | |
| disabled | 72 s | 61 s | 57 s | 12 us of fll_top with EN low |
| vco | 194 s | 196 s | 150 s | ring with the real level_down and the clock_gen tap stages |
| level_down | 44 s | 42 s | 51 s | 0.5 ns maximum step |
| clock_gen | 263 s | 240 s | 291 s | two clock_gen and bias pairs |
| lock | 10.0 min | 9.4 min | 11.1 min | two ngspice runs side by side, 113.8 / 121.7 / 108.0 us simulated in all |
| mismatch, one sample | 8.4 to 9.9 min | | | one run, 50.3 to 57.6 us simulated, 215 us for the four |

The wall times are read from the run folders' file times. The planted faults rerun their benches on patched copies, 57 s in all for core.toml and 44 s for tsense.toml. The whole-loop runs simulated 559 us in all (locks and R steps 343 us, mismatch samples 215 us), against the plan's 600 us.

The loop cost tracks the PSP device count times the Newton iterations. doc/failures.md records the three attempts to bring it down toward the plan's 6 s a simulated microsecond.

CI record: `.ci/run` in a clean clone of 19b1f55 took 19.4 minutes of wall time on 8 cores, with 116 core-minutes (user 6907 s and system 29 s of its children, which `.ci/run` prints at its end), with 559 us of whole-loop runs. The clean-clone runs of a2a8b63 and 509f54b, on the loop before the follower's tail switch, took 23.1 minutes and 135 to 137 core-minutes on the same 8 cores; the loop cost 7.4 / 6.3 / 9.2 s of one core a simulated microsecond after HOLD in this run against 9.3 / 8.1 / 11.2 s in the run of a2a8b63, for the same simulated time. The loop of 509f54b rerun at tt outside CI on the same day cost 7.0 s, so we read the difference as the machine's load, not the circuit's. A machine with fewer cores takes longer in proportion to the core-minutes.

## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit a block, fll_top, and the lone cap_cmim probe |
| benches/ | ngspice decks, the whole-loop fixture, the C_eff stand-in, loop.toml with the loop runs kept out of CI, and crossings.toml with the crossing corners |
| layout/ | the core drawing (core.py) and its picture (picture.py) |
| tools/ | lock runs and their figures (lock_bench.py, fll_measure.py), ring phase spacing (phase_spacing.py), the merge of parallel fingers (merge_parallel.py), the cap_cmim plate correction (plate_correction.py) and the window table of doc/lock_windows.md (windows_table.py) |
| tests/ | unit tests of the measurement code, and planted faults in tests/faults/ |
| signoff/ | the locked limits, the project's configurations (tsense.toml, core.toml) and the pending list |
| doc/ | design_review.rst, failures.md, crossings.md, lock_windows.md and the core picture |
