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

Figures come from `signoff run signoff/tsense.toml` (the CI run of this revision, schematic level with estimated wire loads) unless the row says otherwise. Corners: tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -20 C, res/cap wcs), ff_hot (ff, 3.6 V, 110 C, res/cap bcs).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
RESULTS_TABLE

The transducer and reference resistor, from the kit models (bench transducer, at their operating bias of 1.65 V):

| Resistor | Geometry | R at -20 / 27 / 110 C (tt) | TC, -20 to 110 C |
|---|---|---|---|
TRANSDUCER_TABLE

rhigh has the larger temperature coefficient in magnitude, so it is the transducer.

## Commands

The main job runs the whole loop from enable at tt and prints the period, R·C, the period error and the AVDD power:

    make lock-tt

It does not reach lock yet (see Status). The test command, which CI runs through `.ci/run`, checks the configurations, runs the unit tests of the measurement code and then `signoff run` on each configuration in signoff/:

    make test

The project needs `signoff`, the sign-off tool installed on the build machines (`signoff help`). Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is the state of this revision.

## Bench costs

Wall time of one ngspice run on one core (one thread a run).

| Bench | tt | ss_cold | ff_hot | Notes |
|---|---|---|---|---|
COST_TABLE

## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit a block, and fll_top |
| benches/ | ngspice decks; loop.toml holds the loop benches that are not in CI yet |
| tools/ | period, lock and power measurement (fll_measure.py) and ring phase spacing (phase_spacing.py) |
| tests/ | unit tests of the measurement code, and planted faults in tests/faults/ |
| signoff/ | the locked limits, the project's configuration and the pending list |
| doc/ | design_review.rst and failures.md |
