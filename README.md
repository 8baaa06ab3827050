# curio-bridge

curio-bridge is a resistor-based temperature-to-digital front end for IHP SG13G2, built at transistor level. An rhigh transducer R sits in an incomplete-settling switched-capacitor Wheatstone bridge. A single cap_cmim C is switched at the bridge node VA, and a shunt MOS capacitor Cf of 69 C at tt (60.8 C at ss_cold) acts as a passive integrator there, so no LDO or integrator drives C. A chopped telescopic gm-C cell integrates the bridge error onto CLPF, which steers a current-starved 9-stage ring VCO. Two ring taps of the same polarity, two stages apart, give the non-overlapping SC phases, so at balance the SC period equals R·C. Nine ring phases are levelled down to 1.2 V for a counter TDC on the standard cells.

```
   AVDD ──┬────────────────────┬──────────
          R rhigh 1 MOhm        Rref rppd 3 MOhm ┐
   Cf ════╡ VA                 ├── VB ═ CB       │ pair
          C cap_cmim, TGs      Rref rppd 3 MOhm ┘
   AVSS ──┴────────────────────┴──────────

   VA,VB ─► input chopper ─► telescopic gm ─► cascode and mirror choppers ─► VLPF ═ CLPF ─► VCO
                 ▲ CK,CKB (f/8)                                             ▲ HOLD follower  │ P[8:0]
   bridge ◄─ PH1,PH2 ◄──────────── clock_gen ◄─── P0, P2 ──────────────────┼────────────────┤
                                     ▲ EN, READY, VBN (bias)                VSTART (bias)    │
                                                               level_down (DVDD) ◄───────────┘
                                                                     └─► PH[8:0] to the counter
```

Each block is one hand-written SPICE subcircuit in cells/, and cells/fll_top.sp joins them. Devices on AVDD are sg13_hv only, and resistors and capacitors are the kit's. PH1 of the SC cell is the time both taps are high and PH2 the time both are low, so each gap is two stage delays (2·T/18). HOLD comes from a timer on a bias current, about 25 us after READY, and is forced while READY is low. During HOLD a follower precharges CLPF to VSTART, which the bias block sets a little below the VCTRL that gives f0 = 1/(R·C), so the ring starts near the locked period R·C_eff. A switched 200 kOhm divider holds VA and VB at AVDD/2 during HOLD, so the loop closes with the bridge near balance. Note that PH[k] at the level-down output is the complement of ring node P[k].

## Status

Every block is a transistor circuit and is simulated at tt, ss_cold and ff_hot, and the whole loop locks from enable at all three corners in CI. The lock bench starts fll_top from an AVDD ramp and EN and stops once the period has settled, so function_typical, function_corners, analog_power and period_accuracy (on the schematic) are measured in CI. The R step needs two locks settled much further, and the four mismatch samples are four more locks, so both run as make targets outside CI. The model, the counter, the drawn core and the sweeps are not built yet. Every row of the specification that this leaves open is listed, with its reason, in signoff/pending, which CI prints.

## Results

The figures come from `.ci/run` in a clean clone of commit 3609b77, with an empty HOME and a read-only shared/ beside it (schematic level with estimated wire loads). That run ended SIGNOFF OPEN after 33.2 minutes on 8 cores. Corners: tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -20 C, res/cap wcs), ff_hot (ff, 3.6 V, 110 C, res/cap bcs).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical: the whole circuit locks from enable | locked | 1 | | | met |
| function_corners: locks and balances the bridge | locked | 1 | 1 | 1 | met |
| analog_power: AVDD power while locked | at most 26 uW | 20.47 | | | met |
| period_accuracy: locked period against R·C, before trim | -2 to 2 % | +0.374 | +0.261 | +0.392 | met on the schematic; the extracted core is not built yet |
| r_step: period step for a 1% R step | 0.97 to 1.03 % | | | | pending, a make target outside CI |
| period_mismatch: locked period with mismatch, 4 samples | -2 to 2 % | +0.22 to +0.37 | | | pending in CI, met by `make mismatch` (Whole loop) |
| gm_dc_gain: gm cell DC gain, choppers held | at least 70 dB | 92.4 | 93.0 | 87.7 | met |
| bias_startup: bias start from EN and from an AVDD ramp | at most 50 us | 6.27 | 7.45 | 5.41 | met |
| precharge: VLPF within 5 mV of VSTART during HOLD | at most 15 us | 8.8 | 7.0 | 8.5 | met (own row) |
| follower_current: HOLD follower into CLPF | at least 50 uA | 235 | 102 | 576 | met (own row) |
| disabled_vlpf: VLPF at enable after a start at AVDD | at most 50 mV | 2.1 | 1.8 | 5.4 | met (own row) |
| switched_cap: C_eff against C | -1 to 1 % | 0.48 | 0.45 | 0.49 | met (own row) |
| shunt_cap: Cf/C, smallest over VA 1.2 to 2.1 V | at least 60 | 69.1 | 60.8 | 79.1 | met (own row) |
| transducer_choice: rhigh TC over rppd TC | at least 1 | 12.1 | 12.1 | 12.1 | met (own row) |
| vco_f0_control: VCTRL at f0 = 1/(R·C) | 0.6 to 1.4 V | 0.854 | 0.899 | 0.813 | met (own row) |
| vco_current: VCO current at f0 | at most 1.3 uA | 1.12 | | | met (own row) |
| vstart_accuracy: ring frequency at VSTART against 1/(R·C) | -5 to 5 % | +0.24 | -0.72 | -0.21 | met (own row) |
| phase_spacing: 18 level-down transitions against T/18 | at most 25 % | 22.0 | 24.5 | 14.8 | met (own row) |
| dvdd_current: level_down DVDD current at f0 | at most 2 uA | 1.22 | | | met (own row) |
| hold_time: HOLD after READY | 20 to 35 us | 25.3 | 24.3 | 22.1 | met (own row) |
| hold_restart: HOLD after EN low and high again | 20 to 35 us | 25.3 | 24.3 | 22.1 | met (own row) |
| hold_ramp: HOLD after a 10 us AVDD ramp with EN high | 20 to 35 us | 26.1 | 24.8 | | met (own row) |
| nonoverlap: SC phase gap | at least 5 ns | 56.0 | 85.8 | 30.9 | met (own row) |
| clock_gen_current: hv logic current at f0 | at most 1.5 uA | 2.25 | | | pending (own row) |
| model and counter rows | specification | | | | pending, not built yet |

The lock figures of that run at tt / ss_cold / ff_hot: period 505.07 / 771.35 / 281.10 ns against R·C of 503.19 / 769.34 / 280.00 ns, lock time from EN 88 / 24 / 74 us, the run stopped at 147 / 125 / 110 us, VA − VB +0.05 / −0.18 / −0.60 mV, AVDD power 20.5 / 12.0 / 40.3 uW and DVDD power 1.47 / 0.56 / 4.04 uW. The AVDD current of each block at tt: bridge 2.20, clock_gen 1.98, vco 1.11, gm_cell 0.62, bias 0.28 and loop_cap 0.00 uA. HOLD fell 19.9 / 18.5 / 17.5 us after EN with the ring +0.64 / −0.48 / +0.38% off R·C. The period error is the +0.45 to 0.49% of C_eff against C from bridge_ceff, less the residue still settling when the bench stops. The VLPF − VSTART figure printed at the HOLD edge (16 mV at tt) is VSTART kicked down as the follower's input pair switches off; VLPF is within 1.3 mV of VSTART just before.

The vco bench's edge spread (16.5% at tt) and phase_spacing rose when the benches took the loop's ring loads: the clock_gen tap inputs on P0 and P2 no longer match the vco's dummy loads on the other nodes.

The loop figures from the block benches, for the settling envelope R·Cf: Cf is 34.8 / 33.6 / 35.9 pF and R·C 503 / 769 / 280 ns, so R·Cf is 34.8 / 46.8 / 22.2 us at tt / ss_cold / ff_hot.

The transducer and reference resistor, from the kit models (bench transducer, at their operating bias of 1.65 V):

| Resistor | Geometry | R at -20 / 27 / 110 C (tt) | TC, -20 to 110 C |
|---|---|---|---|
| rhigh (transducer) | w = 2 um, l = 1412 um | 1113 / 1000 / 824 kOhm | -2224 ppm/K (kit TC1 -2300 ppm/K, TC2 +2.1 ppm/K²) |
| rppd (reference) | w = 1 um, l = 11600 um | 2980 kOhm at 27 C | +184 ppm/K (kit TC1 +170 ppm/K, TC2 +0.4 ppm/K²) |

rhigh has the larger temperature coefficient in magnitude, so it is the transducer.

## Whole loop

The lock bench (tools/lock_bench.py, benches/loop_fixture.sp) starts fll_top from zero with a 1 us AVDD ramp and EN at 2 us, with every PH output loaded by the D-pin input pair of the counter's flip-flop. A 0 V source in the supply pin of each block in a copy of fll_top gives the block currents. The bench drives ngspice in pipe mode. It reads R·C of the instances from a short first run, then pauses the transient once every 32 SC periods. A lock stops at the first pause where three 32-period windows after HOLD agree (the last within 0.03% of the one before and within 0.06% of the first) with VA − VB within 5 mV. It ends anyway six envelopes of 70 SC periods after HOLD falls. The bench then prints the period, R·C, the period error, lock, drift, VA − VB, AVDD and DVDD power, the current of each block, the HOLD length, the frequency error when HOLD falls, and the lock time (the period staying within 0.1% of its final value).

Every loop run keeps gear, the default tolerances and a 1 ns maximum step. One run with chgtol = 1e-13, 13% cheaper, stopped on a NaN 113 us into the lock (doc/failures.md).

A run of `signoff sim benches/loop.toml lock --corner tt,ss_cold,ff_hot` on the same circuits before CI (build/manual/lock5) gave the same figures as the CI run to every printed digit.

Runs outside CI on the circuits of this revision or the one before it (e9dcc61, which differs only in VSTART's rppd, 3920 um against 4000 um, and so only in the start):

| Run | What | Result |
|---|---|---|
| lock6, e9dcc61, tt | lock | stopped at 147 us, period 504.83 ns, error +0.326%, 20.5 uW, 2079 s of one core |
| CI of e9dcc61 | lock at ss_cold | still drifting 0.35% a window 125 us after EN, so the run was stopped and VSTART's rppd set back |
| mismatch, e9dcc61, tt | `make mismatch`, four samples | all four locked, period error +0.219 to +0.374% against R·C of the same instances (period_mismatch met on the schematic); with mismatch the ring at VSTART was −13.9 to +10.7% off R·C when HOLD fell and HOLD lasted 17.4 to 27.7 us after EN, so the locks took 68 to 198 us; 39 to 60 minutes of one core a sample |
| rstep, tt | `make rstep` | not run to its end on this revision (stopped to free the machine for CI); the last R step measured, 0.997% for a 1.00% step, was on the loop of 897cd36, without the precharge, and with the second lock not settled to 0.1% |
| 0.5 ns step, tt | lock at half the maximum step | started, then stopped to keep the machine at eight simulations while CI ran; not run |

## Commands

The main job runs the whole loop from enable at tt and prints the period, R·C, the period error, the AVDD power with the current of each block and the end of HOLD:

    make lock-tt

It takes the lock bench from benches/loop.toml, which has no CI time limit, and runs for about 35 minutes. `make rstep` runs the R step and `make supply` the stretch supply run (two locks at AVDD ± 0.15 V), each at tt unless CORNER is given, and `make mismatch` runs the four mismatch samples at tt. The crossing at ff, 110 C and AVDD = 3.0 V of gm_ac and vco is `make crossing-ff-low`. The test command, which CI runs through `.ci/run`, checks the configurations, runs the unit tests of the measurement code and then `signoff run` on each configuration in signoff/:

    make test

The project needs `signoff`, the sign-off tool installed on the build machines (`signoff help`). Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is the state of this revision.

## Bench costs

Wall time of one ngspice run on one core (one thread a run), in the CI run of 3609b77 with up to eight runs sharing the machine.

| Bench | tt | ss_cold | ff_hot | Notes |
|---|---|---|---|---|
| transducer | under 1 s | under 1 s | under 1 s | operating points only |
| bias_start | 52 s | 59 s | 48 s | |
| bridge_ceff | 81 s | 73 s | 92 s | 140 us of the bridge alone, and Cf by AC |
| gm_ac | 20 s | 10 s | 9 s | |
| loop_cap | 4 s | 3 s | 5 s | |
| vco | 404 s | 407 s | 309 s | ring with the real level_down and copies of the clock_gen tap stages |
| level_down | 83 s | 72 s | 118 s | |
| clock_gen | 401 s | 327 s | 350 s | two clock_gen and bias pairs, 52 to 60 us |
| lock | 33 min | 25 min | 31 min | one ngspice process, stopped at lock (147, 125 and 110 us); 1828, 1472 and 1952 s of CPU |

The loop cost was measured with `rusage all` in ngspice. A tt lock (build/manual/lock6, the same circuits but for VSTART's rppd) simulated 147 us in 2079 s of one core: 167 900 time points and 634 200 Newton iterations, 3.8 iterations a point, with 85% of the time in device load (305 hv and 18 lv MOS, about 3.3 ms an iteration). The locks of lock5 cost 12 s of one core a simulated microsecond at tt, 10 s at ss_cold and 15 s at ff_hot, against the plan's target of 6 s. A 16 us slice from enable at a 0.5 ns step cost 1.35 times the 1 ns step, and a 2 ns step took 12 Newton iterations a point.

CI time: `.ci/run` in a clean clone of 3609b77 took 33.2 minutes on 8 cores (121 minutes of CPU), set by the lock at tt, with the block benches running beside the three locks. It stays within the planned hour but not within the specification's 30-minute aim. The R step (two locks of about 75 minutes of one core at tt) and the four mismatch samples would take CI past the hour, so they are make targets.

## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit a block, and fll_top |
| benches/ | ngspice decks, the whole-loop fixture, and loop.toml with the loop runs kept out of CI |
| tools/ | lock runs and their figures (lock_bench.py, fll_measure.py) and ring phase spacing (phase_spacing.py) |
| tests/ | unit tests of the measurement code, and planted faults in tests/faults/ |
| signoff/ | the locked limits, the project's configuration and the pending list |
| doc/ | design_review.rst and failures.md |
