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

Each block is one hand-written SPICE subcircuit in cells/, and cells/fll_top.sp joins them. Devices on AVDD are sg13_hv only, and resistors and capacitors are the kit's. PH1 of the SC cell is the time both taps are high and PH2 the time both are low, so each gap is two stage delays (2·T/18). HOLD comes from a timer on a bias current that is reset while EN or READY is low. During HOLD a follower precharges CLPF to VSTART, which the bias block sets within about 1% of the VCTRL that gives f0 = 1/(R·C). Note that PH[k] at the level-down output is the complement of ring node P[k].

## Status

Every block is a transistor circuit and is simulated at tt, ss_cold and ff_hot. The whole loop has its lock bench in CI (two locks from an AVDD ramp and EN, R and R + 1%, side by side), but it does not reach lock within CI's time. Two faults of the simulation stand in the way:

- The loop costs about 20 s of one core a simulated microsecond at a 1 ns step, and a lock at tt needs about 240 us, so the lock bench is cut by its 50-minute limit.
- A Newton iterate of the PSP models can run away to a NaN, which ngspice never recovers from. In hand runs of the first 12 us at a 1 ns step, tt went through, while ff_hot, and some runs at ss_cold, stopped 0.1 to 4 us after enable (doc/failures.md). In the clean-clone CI run all six lock runs, two a corner, went on for the whole 50 minutes without stopping.

Every row of the specification that this leaves open is listed, with its reason, in signoff/pending, which CI prints.

## Results

The figures come from `.ci/run` in a clean clone of commit 7d50cfe, whose circuits, benches and configuration are those of this revision (schematic level with estimated wire loads). That run ended SIGNOFF OPEN after 50.5 minutes on 8 cores. The same figures came from `signoff sim signoff/tsense.toml BENCH --corner tt,ss_cold,ff_hot` on 2026-12-21. The clean-clone run measured no corner of clock_gen, because its bench was cut by the 30-minute limit with twelve runs sharing the machine, so the clock_gen figures come from that `signoff sim` run. Corners: tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -20 C, res/cap wcs), ff_hot (ff, 3.6 V, 110 C, res/cap bcs).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| gm_dc_gain: gm cell DC gain, choppers held | at least 70 dB | 92.4 | 93.0 | 87.2 | met |
| bias_startup: bias start from EN and from an AVDD ramp | at most 50 us | 6.26 | 7.45 | 5.41 | met |
| precharge: VLPF within 5 mV of VSTART during HOLD | at most 20 us | 10.1 | 11.3 | 9.5 | met (own row) |
| follower_current: HOLD follower into CLPF | at least 50 uA | 219 | 97 | 536 | met (own row) |
| disabled_vlpf: VLPF at enable after a start at AVDD | at most 50 mV | 2.1 | 1.8 | 5.4 | met (own row) |
| switched_cap: C_eff against C | -1 to 1 % | 0.48 | 0.45 | 0.49 | met (own row) |
| shunt_cap: Cf/C, smallest over VA 1.2 to 2.1 V | at least 60 | 69.1 | 60.8 | 79.1 | met (own row) |
| transducer_choice: rhigh TC over rppd TC | at least 1 | 12.1 | 12.1 | 12.1 | met (own row) |
| vco_f0_control: VCTRL at f0 = 1/(R·C) | 0.6 to 1.4 V | 0.881 | 0.921 | 0.846 | met (own row) |
| vco_current: VCO current at f0 | at most 1.3 uA | 1.19 | | | met (own row) |
| vstart_accuracy: ring frequency at VSTART against 1/(R·C) | -5 to 5 % | +0.14 | -0.27 | -1.10 | met (own row) |
| phase_spacing: 18 level-down transitions against T/18 | at most 25 % | 12.6 | 11.2 | 10.6 | met (own row) |
| dvdd_current: level_down DVDD current at f0 | at most 2 uA | 1.18 | | | met (own row) |
| hold_time: HOLD after READY | 30 to 50 us | 42.9 | 41.0 | not finished | pending at ff_hot |
| hold_restart: HOLD after EN low and high again | 30 to 50 us | 42.9 | 41.0 | not finished | pending at ff_hot |
| hold_ramp: HOLD after a 10 us AVDD ramp with EN high | 30 to 50 us | 0 | 41.5 | | pending at tt |
| nonoverlap: SC phase gap | at least 5 ns | 54.5 | 84.5 | not finished | pending at ff_hot |
| clock_gen_current: hv logic current at f0 | at most 1.5 uA | 2.79 | | | pending |
| analog_power, period_accuracy, r_step, function_typical, function_corners | specification | see Whole loop | | | pending, lock bench cut by its time limit in CI |
| period_mismatch | specification | | | | pending, no bench in CI |
| model and counter rows | specification | | | | pending, not built yet |

The loop figures from the block benches, for the settling envelope R·Cf: Cf is 34.8 / 33.6 / 35.9 pF and R·C 503 / 769 / 280 ns, so R·Cf is 34.8 / 46.8 / 22.2 us at tt / ss_cold / ff_hot.

The transducer and reference resistor, from the kit models (bench transducer, at their operating bias of 1.65 V):

| Resistor | Geometry | R at -20 / 27 / 110 C (tt) | TC, -20 to 110 C |
|---|---|---|---|
| rhigh (transducer) | w = 2 um, l = 1412 um | 1113 / 1000 / 824 kOhm | -2224 ppm/K (kit TC1 -2300 ppm/K, TC2 +2.1 ppm/K²) |
| rppd (reference) | w = 1 um, l = 11600 um | 2980 kOhm at 27 C | +184 ppm/K (kit TC1 +170 ppm/K, TC2 +0.4 ppm/K²) |

rhigh has the larger temperature coefficient in magnitude, so it is the transducer.

## Whole loop

The lock bench (tools/lock_bench.py, benches/loop_fixture.sp) starts fll_top from zero with a 1 us AVDD ramp and EN at 2 us, with every PH output loaded by the D-pin input pair of the counter's flip-flop. It reads R·C of the instances from a short first run and sets the stop time from it: 60 us for the bias start and HOLD, then five settling envelopes of 70 SC periods. A 0 V source in the supply pin of each block in a copy of fll_top gives the block currents. It prints the period, R·C, the period error, lock, drift, VA − VB, AVDD and DVDD power, the current of each block, the HOLD length, the frequency error and VLPF − VSTART when HOLD falls, the lock time, and the period step between the two locks.

The first 12 us from the ramp were run by hand with ngspice on the cells of this revision, with the lock bench's deck (default tolerances, KLU, 1 ns maximum step) unless an option is given:

| Corner | Runs that went through 12 us | Runs stopped by a NaN |
|---|---|---|
| tt | R + 1%; R with pivrel = 1e-2 | none |
| ss_cold | R + 1% with pivrel = 1e-2; R and R + 1% with rshunt = 1e12; R with rshunt = 1e10 | R + 1% at 3.9 us; R with pivrel = 1e-2 at 6.4 us; R + 1% with pivrel = 0.1 at 5.9 us |
| ff_hot | R at a 0.5 ns step (the run goes on) | R and R + 1% at 2.2 and 3.1 us; with pivrel = 1e-2, rshunt = 1e12 or 1e10, or without the tap-stage boost, all within 2.6 us |

rshunt and pivrel are not used in the bench: rshunt puts a conductance on every node, which loads the bridge node and the gm output, and neither option made every run go through.

One whole lock bench at tt was run by hand without the time limit, with the deck and cells of this revision (tools/lock_bench.py lock through its own script, 1 ns step, build/manual/hand_tt). It took 102 minutes of wall time, with up to fourteen runs sharing the machine. The first lock (R) met the bench's lock rule: drift between the last two 64-period windows −0.096%, VA − VB 0.46 mV, and the period stayed within 0.1% from 183 us after enable. The second lock (R + 1%) had not settled that far by its stop time, so the bench printed locked = 0.

| Figure (tt, schematic, hand run) | Value | Limit |
|---|---|---|
| period / R·C | 505.45 / 503.19 ns | |
| period error | +0.449% | -2 to 2% (period_accuracy, extracted core) |
| period step for the 1.00% R step | 0.997% | 0.97 to 1.03% (r_step) |
| AVDD power while locked | 20.9 uW | at most 26 uW (analog_power) |
| AVDD current: bridge, clock_gen, vco, gm_cell, bias, loop_cap | 2.20, 2.14, 1.11, 0.62, 0.28, 0.00 uA | |
| DVDD power of level_down with the flip-flop D-pin loads | 1.46 uW | reported |
| HOLD length after enable | 37.6 us | |
| frequency error when HOLD falls | +8.7% | |
| VLPF − VSTART when HOLD falls | 15.4 mV | |
| lock time from enable (R) | 183 us | |

The period error is the +0.48% of C_eff against C from bridge_ceff, as expected. The frequency error at the end of HOLD is far from the +0.14% of the vco bench, because the ring in the loop carries the clock_gen taps and the loop's own loads, so VSTART must be refitted on the loop. An ff_hot run of the mismatch mode (one lock, four envelopes, 0.5 ns step, build/manual/hand_ff) went through its 142 us without a NaN, but had not locked by its end (drift 0.83%, VA − VB −10.8 mV); it drew 42.9 uW from AVDD and its period was −0.36% off R·C.

## Commands

The main job runs the whole loop from enable at tt, two locks side by side (R and R + 1%), and prints the period, R·C, the period error, the AVDD power with the current of each block, the end of HOLD and the R step:

    make lock-tt

It takes the lock bench from benches/loop.toml, which has no 50-minute limit, and runs for over an hour (see Status). The stretch supply run (two locks at AVDD ± 0.15 V) is `make supply`. The crossing at ff, 110 C and AVDD = 3.0 V of gm_ac and vco is `make crossing-ff-low`. The test command, which CI runs through `.ci/run`, checks the configurations, runs the unit tests of the measurement code and then `signoff run` on each configuration in signoff/:

    make test

The project needs `signoff`, the sign-off tool installed on the build machines (`signoff help`). Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is the state of this revision.

## Bench costs

Wall time of one ngspice run on one core (one thread a run), with six to eight runs sharing the machine.

| Bench | tt | ss_cold | ff_hot | Notes |
|---|---|---|---|---|
| transducer | 1 s | 1 s | under 1 s | operating points only |
| bias_start | 52 s | 52 s | 44 s | |
| bridge_ceff | 42 s | 38 s | 48 s | 140 us of the bridge alone, and Cf by AC |
| gm_ac | 16 s | 8 s | 5 s | |
| loop_cap | 4 s | 4 s | 4 s | |
| vco | 288 s | 609 s | 535 s | |
| level_down | 97 s | 49 s | 91 s | |
| clock_gen | about 30 min | about 30 min | over 30 min | 125 us with the bias block, two pairs; every corner was cut by the 30-minute limit in the clean-clone run |
| lock | over 50 min | over 50 min | over 50 min | two ngspice processes; all six were cut by the 50-minute limit in the clean-clone run |

The block rows are the wall times of the `signoff sim` runs named in Results.

The loop cost was measured on 12 us runs of fll_top from the AVDD ramp (`rusage all` in ngspice). At a 1 ns maximum step and tt, 12 us took 4.3 minutes: 15 300 time points and 62 700 Newton iterations, about 4 iterations a point, with 87% of the time in device load (333 PSP devices, about 3.5 ms an iteration). A 0.5 ns step took 7 minutes for the same 12 us. The lock bench at tt simulates about 240 us (62 us of start and HOLD allowance, then five envelopes of 70 SC periods), about 80 minutes at the measured rate.

CI time: `.ci/run` in a clean clone of 7d50cfe took 50.5 minutes on 8 cores (85 minutes of CPU), set by the lock bench's 50-minute limit, with the block benches running beside it. It stays within the planned hour but not within the specification's 30-minute aim.

## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit a block, and fll_top |
| benches/ | ngspice decks, the whole-loop fixture, and loop.toml with the supply run kept out of CI |
| tools/ | lock runs and their figures (lock_bench.py, fll_measure.py) and ring phase spacing (phase_spacing.py) |
| tests/ | unit tests of the measurement code, and planted faults in tests/faults/ |
| signoff/ | the locked limits, the project's configuration and the pending list |
| doc/ | design_review.rst and failures.md |
