# curio-bridge

curio-bridge is a resistor-based temperature-to-digital front end for IHP SG13G2, built at transistor level. An rhigh transducer R sits in an incomplete-settling switched-capacitor Wheatstone bridge. A single cap_cmim C is switched at the bridge node VA, and a shunt MOS capacitor Cf of 69 C at tt (60.8 C at ss_cold) acts as a passive integrator there, so no LDO or integrator drives C. A chopped telescopic gm-C cell integrates the bridge error onto CLPF, which steers a current-starved 9-stage ring VCO. Two ring taps of the same polarity, two stages apart, give the non-overlapping SC phases, so at balance the SC period equals R·C. Nine ring phases are levelled down to 1.2 V for a counter TDC on the standard cells.

```
   AVDD ──┬────────────────────┬──────────
          R rhigh 1 MOhm        Rref rppd 3 MOhm ┐
   Cf ════╡ VA                 ├── VB ═ CB       │ common-centroid pair
          C cap_cmim, TGs      Rref rppd 3 MOhm ┘
   AVSS ──┴────────────────────┴──────────

   VA,VB ─► input chopper ─► telescopic gm ─► cascode and mirror choppers ─► VLPF ═ CLPF ─► VCO
                 ▲ CK,CKB (f/8)                                             ▲ HOLD follower  │ P[8:0]
   bridge ◄─ PH1,PH2 ◄──────────── clock_gen ◄─── P0, P2 ──────────────────┼────────────────┤
                                     ▲ EN, READY, VBN (bias)                VSTART (bias)    │
                                                               level_down (DVDD) ◄───────────┘
                                                                     └─► PH[8:0] to the counter
```

Each block is one hand-written SPICE subcircuit in cells/, and cells/fll_top.sp joins them. Devices on AVDD are sg13_hv only, and resistors and capacitors are the kit's. PH1 of the SC cell is the time both taps are high and PH2 the time both are low, so each gap is two stage delays (2·T/18). HOLD comes from a timer on a bias current, about 38 us after READY at tt, and is forced while READY is low. During HOLD a follower precharges CLPF to VSTART, which the bias block sets near the VCTRL that gives f0 = 1/(R·C), so the ring starts near the locked period. A switched 200 kOhm divider holds VA and VB at AVDD/2 during HOLD, so the loop closes with the bridge near balance. Note that PH[k] at the level-down output is the complement of ring node P[k].

The core (bridge and gm_cell) is drawn by layout/core.py from the kit's PCells, extracted, and checked on its own in signoff/core.toml. The loop runs in benches/loop.toml take its extracted netlist; the lock bench in CI still takes the schematic core. loop_cap, vco, clock_gen, bias and level_down stay schematic, with estimated wire loads.

![core layout](doc/core_layout.png)

## Status

Every block is a transistor circuit, simulated at tt, ss_cold and ff_hot. In CI the whole loop locks from enable at all three corners on the schematic core, so function_typical, function_corners, analog_power and period_accuracy are measured in CI. With the extracted core the loop locks at tt, 0.10% below R·C, but at ss_cold it settles too slowly for the lock bench's limit, so the extracted core is not in the CI loop yet (core_in_loop in signoff/pending). The R step needs two locks settled far beyond lock, and the four mismatch samples are four more locks, so both run outside CI (`make rstep`, `make mismatch`). The model, the counter and the Cf/C sweep are not built yet. Every row that this leaves open is listed, with its reason, in signoff/pending, which CI prints.

## Results

The figures come from `.ci/run` in a clean clone of commit da80d05, with an empty HOME and a read-only shared/ beside it. That run ended SIGNOFF OPEN for both configurations after 56.1 minutes on 8 cores. Corners: tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, −20 C, res/cap wcs), ff_hot (ff, 3.6 V, 110 C, res/cap bcs). Level says which netlist the bench simulated: the drawn cells extracted, or schematic with estimated wire loads (the bridge and gm_cell schematics carry none, since the drawn cells have their wiring from extraction).

| Row | Limit | Level | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_typical: the whole circuit locks from enable | locked | schematic | 1 | | | met |
| function_corners: locks and balances the bridge | locked | schematic | 1 | 1 | 1 | met |
| analog_power: AVDD power while locked | at most 26 uW | schematic | 19.87 | | | met |
| period_accuracy: locked period against R·C, before trim | −2 to 2 % | schematic | −0.037 | −0.113 | −0.070 | met on the schematic; the extracted core gave −0.10% at tt outside CI (core_in_loop pending) |
| r_step: period step for a 1% R step | 0.97 to 1.03 % | schematic | 0.9996 | 0.9987 | 0.9842 | pending: met by `make rstep` on e6bf5ca, not in CI |
| period_mismatch: locked period with mismatch, 4 samples | −2 to 2 % | schematic | +0.22 to +0.37 | | | pending: met by `make mismatch` on e9dcc61, not in CI |
| gm_dc_gain: gm cell DC gain, choppers held | at least 70 dB | extracted (core.toml) | 91.9 | 92.4 | 87.4 | met |
| gm_dc_gain, same bench | at least 70 dB | schematic (tsense.toml) | 92.4 | 93.0 | 87.7 | met |
| switched_cap: C_eff against C | −1 to 1 % | extracted (core.toml) | 1.49 | 1.37 | 1.61 | pending (own row) |
| switched_cap, same bench | −1 to 1 % | schematic, no wire loads | 0.083 | 0.100 | 0.048 | met (own row) |
| bias_startup: bias start from EN and from an AVDD ramp | at most 50 us | schematic | 6.16 | 7.47 | 5.41 | met |
| precharge: VLPF within 5 mV of VSTART during HOLD | at most 15 us | schematic | 8.8 | 7.0 | 8.5 | met (own row) |
| follower_current: HOLD follower into CLPF | at least 50 uA | schematic | 235 | 102 | 576 | met (own row) |
| disabled_vlpf: VLPF at enable after a start at AVDD | at most 50 mV | schematic | 2.1 | 1.8 | 5.4 | met (own row) |
| shunt_cap: Cf/C, smallest over VA 1.2 to 2.1 V | at least 60 | schematic | 69.1 | 60.8 | 79.1 | met (own row) |
| transducer_choice: rhigh TC over rppd TC | at least 1 | kit models | 12.1 | 12.1 | 12.1 | met (own row) |
| vco_f0_control: VCTRL at f0 = 1/(R·C) | 0.6 to 1.4 V | schematic | 0.854 | 0.899 | 0.813 | met (own row) |
| vco_current: VCO current at f0 | at most 1.3 uA, tt | schematic | 1.12 | | | met (own row) |
| vstart_accuracy: ring frequency at VSTART against 1/(R·C) | −5 to 5 % | schematic | +0.24 | −0.72 | −0.21 | met (own row) |
| phase_spacing: 18 level-down transitions against T/18 | at most 25 % | schematic | 22.0 | 24.5 | 14.8 | met (own row) |
| dvdd_current: level_down DVDD current at f0 | at most 2 uA, tt | schematic | 1.22 | | | met (own row) |
| hold_time: HOLD after READY | 30 to 50 us | schematic | 38.0 | 36.4 | 33.2 | met (own row) |
| hold_restart: HOLD after EN low and high again | 30 to 50 us | schematic | 38.0 | 36.4 | 33.2 | met (own row) |
| hold_ramp: HOLD after a 10 us AVDD ramp with EN high | 30 to 50 us, tt and ss_cold | schematic | 38.8 | 37.0 | | met (own row) |
| nonoverlap: SC phase gap | at least 5 ns | schematic | 56.8 | 86.6 | 32.1 | met (own row) |
| clock_gen_current: hv logic current at f0 | at most 1.5 uA, tt | schematic | 2.05 | | | pending, out of reach after three recorded attempts (own row) |
| model and counter rows | specification | | | | | pending, not built yet |

The lock at tt in that run: period error −0.037%, lock time from EN 96 us, stopped at 163 us, AVDD power 19.9 uW, HOLD fell 32.6 us after EN, 18.3 s of one core a simulated microsecond after HOLD (3071 s of CPU in all). The lock at ss_cold: period 768.45 ns against R·C of 769.33 ns (−0.113%), lock time from EN 98 us, stopped at 174 us, AVDD power 11.6 uW, HOLD fell 30.6 us after EN with the ring −0.39% off R·C, 16.3 s of one core a simulated microsecond after HOLD (2904 s of CPU in all). The lock at ff_hot: period 279.80 ns against R·C of 280.00 ns (−0.070%), lock time from EN 49 us, stopped at 83 us, VA − VB −0.77 mV, AVDD power 39.3 uW, DVDD power 4.10 uW, HOLD fell 28.6 us after EN with the ring +0.35% off R·C, and the bench cost 23.6 s of one core a simulated microsecond after HOLD (2005 s of CPU in all). In the CI run of 3609b77 (schematic with wire loads, HOLD near 20 us) all three corners locked, with period errors of +0.374 / +0.261 / +0.392% and 20.5 uW at tt.

The loop figures from the block benches, for the settling envelope R·Cf: Cf is 34.8 / 33.6 / 35.9 pF and R·C 503 / 769 / 280 ns, so R·Cf is 34.8 / 46.8 / 22.2 us at tt / ss_cold / ff_hot.

The transducer and reference resistor, from the kit models (bench transducer, at their operating bias of 1.65 V):

| Resistor | Geometry | R at −20 / 27 / 110 C (tt) | TC, −20 to 110 C |
|---|---|---|---|
| rhigh (transducer) | w = 2 um, 1412 um with the bends | 1113 / 1000 / 824 kOhm | −2224 ppm/K (kit TC1 −2300 ppm/K, TC2 +2.1 ppm/K²) |
| rppd (reference) | w = 1 um, 11600 um in four segments | 2980 kOhm at 27 C | +184 ppm/K (kit TC1 +170 ppm/K, TC2 +0.4 ppm/K²) |

rhigh has the larger temperature coefficient in magnitude, so it is the transducer.

## Drawn core

layout/core.py (klayout.db, `make layout`) draws bridge and gm_cell with the kit's PCells and wires them with plain rectangles. Each cell has a row of devices above and a mirrored row below a routing channel, with one Metal4 track a net. The Rref pair is four bent rppd segments each, placed ABBAABBA between two dummies, and the gm cell's input pair and mirror halves are placed ABBA. CT runs as a short local line beside C and never enters the channel. Cf and CB are hv NMOS fingers of 26 and 29 um with a substrate tie at each end.

| Cell | Area | Extracted wiring | MOS, schematic / Magic / merged |
|---|---|---|---|
| bridge | 81 804 um² | 4 791 fF | 15 / 41 / 20 |
| gm_cell | 5 746 um² | 310 fF | 39 / 53 / 41 |
| core (goal core_area_um2) | 87 550 um² | | |

signoff/core.toml (kind analog) runs DRC, LVS and extraction on both cells, gm_dc_gain on the drawn gm_cell and the switched_cap row on the drawn bridge alone. In the CI run both cells had zero DRC errors and matched LVS, and the planted fault (tests/faults/core_missing_topvia.patch, the TopVia1 on C's top plate left out) was caught by LVS. Magic writes each finger as its own device, so `make extracted` merges identical parallel devices into one with m (tools/merge_parallel.py), and the loop runs of benches/loop.toml simulate those merged netlists. CLPF (loop_cap, not drawn) is 102 000 um² of hv PMOS with cap_cmim above it by its device sizes.

In the loop the extracted core locked at tt 0.10% below R·C after 147 us (build/manual/ext_tt). At ss_cold the period was still falling 0.15% a window 125 us after enable (build/manual/ext_ss, stopped), and a CI run with the extracted core (6094412) was heading past the lock bench's 55-minute limit there, so the lock bench in CI takes the schematic core until that slow tail is understood.

On the drawn bridge C_eff is 1.49% over C at tt (1.37 / 1.61% at ss_cold / ff_hot), against the switched_cap row of 1% and the 4 fF budget. CT carries 7.2 fF, of which Magic gives the bare cap_cmim top plate 3.6 fF. The row is pending. The loop with the extracted core locks 0.10% below R·C at tt, not 1.4% above it as the bridge bench predicts, so another term of about −1.6% enters with the drawn gm_cell. The drawn gm_cell couples the chopper clocks into the pair gates (G1 to CK 4.2 fF, G2 to CKN 4.7 fF) and into OI (5.7 fF), and charge from those edges reaching VA and VB is our reading of the shift. That reading has not been traced in a run.

## Whole loop

The lock bench (tools/lock_bench.py, benches/loop_fixture.sp) starts fll_top from zero with a 1 us AVDD ramp and EN at 2 us, with every PH output loaded by the D-pin input pair of the counter's flip-flop. A 0 V source in the supply pin of each block in a copy of fll_top gives the block currents. The bench drives ngspice in pipe mode. It reads R·C of the transducer and C instances from a short first run, then pauses the transient once every 32 SC periods. A lock stops at the first pause where three 32-period windows after HOLD agree (the last within 0.03% of the one before and within 0.06% of the first) with VA − VB within 5 mV. It ends anyway six envelopes of 70 SC periods after HOLD falls. The bench prints the period, R·C, the period error, lock, drift, VA − VB, AVDD and DVDD power, the current of each block, the HOLD length, the frequency error when HOLD falls, the lock time (the period staying within 0.1% of its final value) and its own cost in CPU seconds a simulated microsecond after HOLD. The mismatch bench (`make mismatch`) is the same lock, once for each of four fixed-seed samples at tt.

Every loop run keeps gear, the default tolerances and a 1 ns maximum step.

Runs outside CI:

| Run | What | Result |
|---|---|---|
| `make rstep`, e6bf5ca, schematic | two locks, R and R + 1%, six envelopes after HOLD | period step 0.9996 / 0.9987 / 0.9842% for a 1.000% step at tt / ss_cold / ff_hot (r_step met outside CI); 56, 73 and 40 minutes of one core a run |
| `make mismatch`, e9dcc61, tt, schematic with wire loads | four fixed-seed samples | all four locked, period error +0.219 to +0.374% against R·C of the same instances (period_mismatch met outside CI); the ring at VSTART was −13.9 to +10.7% off R·C when HOLD fell, and the locks took 68 to 198 us, 39 to 60 minutes of one core a sample; not rerun on this revision |
| 0.5 ns step, e6bf5ca, tt (build/manual/rec05) | the first lock of the R step at half the maximum step, same stop | period 504.927 ns against 504.92 ns at 1 ns, period error +0.3455% against +0.3450%: the integration error is 0.0005%; 1.56 times the CPU |
| ext_tt, d100d70, tt (build/manual/ext_tt) | lock with the extracted core | locked at 147 us, period 502.68 ns against R·C 503.18 ns (−0.10%), 20.2 uW, 39 minutes of one core |
| ext_ss, d100d70, ss_cold (build/manual/ext_ss) | lock with the extracted core | stopped at 125 us, still falling 0.15% a window (771.2 ns at 82 us against R·C 769.3 ns) |
| `make cost`, e6bf5ca, tt (build/manual/costA) | 20 us of the loop after HOLD | 15.9 s of one core a simulated microsecond with eight runs sharing the machine |

## Crossings

Each block bench was run once at the five crossings (ss at 110 C, ff at −20 C and at 110 C with AVDD at 3.0 V, ff MOS with res and cap wcs, ss MOS with res and cap bcs) by `make crossings`, on the block circuits of e6bf5ca and the clock_gen of d100d70. doc/crossings.md has every figure. The bias, bridge, gm cell and loop_cap benches held their rows at every crossing. Three things did not, and are listed in signoff/pending:

- VSTART lands 11 to 33% off 1/(R·C) at the crossings, against 1% at the CI corners.
- level_down stops with "timestep too small" at ff_cold_low with the 1 ns step.
- The HOLD timer spans 21.3 to 53.9 us against the 30 to 50 us rows.

## Commands

The test command, which CI runs through `.ci/run`, checks the configurations, runs the unit tests of the measurement code, draws and extracts the core, and then runs `signoff run` on each configuration in signoff/:

    make test

The project needs `signoff`, the sign-off tool installed on the build machines (`signoff help`), and KLayout with its Python module for the layout. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is the state of this revision.

Runs kept out of CI take their benches from benches/loop.toml, without CI's time limits and with the extracted core: `make lock-tt` (the lock at tt, about 40 minutes), `make mismatch` (four samples at tt) and `make cost` (the 20 us cost slice after HOLD). `make rstep` and `make supply` (two locks each, at tt unless CORNER is given) take the schematic core, whose transducer can be scaled. `make crossings` runs the block benches at the crossings, `make layout` draws the core into build/gds, `make extracted` extracts and merges it, and `make picture` redraws doc/core_layout.png from the GDS.

## Bench costs

Wall time of one ngspice run on one core (one thread a run), in the CI run of da80d05 with up to eight runs sharing the machine.

| Bench | tt | ss_cold | ff_hot | Notes |
|---|---|---|---|---|
| transducer | under 1 s | 1 s | under 1 s | operating points only |
| bias_start | 45 s | 46 s | 43 s | |
| bridge_ceff | 81 s | 77 s | 87 s | 140 us of the bridge alone, and Cf by AC |
| gm_ac | 19 s | 9 s | 8 s | |
| loop_cap | 5 s | 4 s | 4 s | |
| vco | 491 s | 474 s | 355 s | ring with the real level_down and the clock_gen tap stages |
| level_down | 85 s | 77 s | 107 s | |
| clock_gen | 714 s | 642 s | 602 s | two clock_gen and bias pairs, two 38 us HOLDs in series |
| lock | 51 min | 48 min | 33 min | one ngspice process, stopped at lock |
| core.toml, all checks | 4.3 minutes | | | gm_ac and bridge_ceff on the drawn cells, DRC, LVS, extraction and the layout fault |

The loop cost tracks the PSP device count times the Newton iterations. The 20 us slice after HOLD at tt (`make cost`, build/manual/costA) cost 15.9 s of one core a simulated microsecond, with about 1100 time points a microsecond and 4.1 Newton iterations a point, against the plan's target of 6 s. doc/failures.md records the three attempts to bring it down (tolerances, fewer vco devices, merged fingers); none gets near half.

CI time: `.ci/run` in a clean clone of da80d05 took 56.1 minutes on 8 cores (210 minutes of CPU), set by the tt lock, within the planned hour but not the specification's 30-minute aim. The R step and the four mismatch samples would take CI past the hour, so they are make targets.

## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit a block, and fll_top |
| benches/ | ngspice decks, the whole-loop fixture, loop.toml with the loop runs kept out of CI, and crossings.toml with the crossing corners |
| layout/ | the core drawing (core.py) and its picture (picture.py) |
| tools/ | lock runs and their figures (lock_bench.py, fll_measure.py), ring phase spacing (phase_spacing.py) and the merge of parallel fingers (merge_parallel.py) |
| tests/ | unit tests of the measurement code, and planted faults in tests/faults/ |
| signoff/ | the locked limits, the project's configurations (tsense.toml, core.toml) and the pending list |
| doc/ | design_review.rst, failures.md, crossings.md and the core picture |
