# Corner crossings

The CI corners move process, supply, temperature and the passives together. At ss_cold the MOS are slow at 3.0 V and −20 C with res, cap and hbt at wcs, and at ff_hot they are fast at 3.6 V and 110 C with bcs. The specification's ranges also allow the crossings below, so every block bench was run once at each of them, outside CI. No whole-loop run was made at these corners.

| Corner | MOS | AVDD | DVDD | Temperature | res, cap |
|---|---|---|---|---|---|
| ss_hot | ss | 3.0 V | 1.08 V | 110 C | typical |
| ff_cold_low | ff | 3.0 V | 1.08 V | −20 C | typical |
| ff_hot_low | ff | 3.0 V | 1.08 V | 110 C | typical |
| ff_res_wcs | ff | 3.6 V | 1.32 V | 110 C | wcs |
| ss_res_bcs | ss | 3.0 V | 1.08 V | −20 C | bcs |

benches/crossings.toml holds these corners and the block benches of signoff/tsense.toml (transducer is left out, since it is not a block). It includes signoff/tsense.limits.toml and adds its own corners, which `signoff validate` accepts. It sits outside signoff/ because CI runs every configuration there. The rows of signoff/tsense.toml are not in it, so `signoff sim` judges only gm_dc_gain and bias_startup, and the tables below give the other rows beside the figures.

## Runs

Every bench at every crossing is

    make crossings

which runs `signoff sim benches/crossings.toml BENCHES --corner ss_hot,ff_cold_low,ff_hot_low,ff_res_wcs,ss_res_bcs -j 2`. The figures below come from that command split in two, so that clock_gen ran last:

    signoff sim benches/crossings.toml bias_start bridge_ceff gm_ac loop_cap vco level_down --corner ss_hot,ff_cold_low,ff_hot_low,ff_res_wcs,ss_res_bcs -j 2 --out build/crossings/blocks
    signoff sim benches/crossings.toml clock_gen --corner ss_hot,ff_cold_low,ff_hot_low,ff_res_wcs,ss_res_bcs -j 2 --out build/crossings/clock_gen

Both ran on commit e6bf5ca. When the first started, `git status --short` listed only benches/crossings.toml, so bias_start to level_down ran the committed cells and benches. When the clock_gen run started, the working tree held a revision of clock_gen that is not committed yet, and these files differed from e6bf5ca:

```
 M Makefile
 M benches/bridge_ceff.sp
 M benches/clock_gen.sp
 M benches/level_down.sp
 M benches/loop.toml
 M benches/vco.sp
 M cells/bridge.sp
 M cells/clock_gen.sp
 M cells/gm_cell.sp
 M signoff/pending
 M signoff/tsense.toml
 M tests/test_fll_measure.py
 M tools/fll_measure.py
 M tools/lock_bench.py
?? benches/crossings.toml
?? doc/core_layout.png
?? layout/
?? signoff/core.toml
?? tools/merge_parallel.py
```

The clock_gen bench uses only cells/clock_gen.sp, cells/bias.sp and benches/clock_gen.sp. Their md5sums at that run were:

| File | md5sum | Against e6bf5ca |
|---|---|---|
| cells/clock_gen.sp | 325201a9d74c480778665cfe36dc587a | 107 lines changed |
| benches/clock_gen.sp | 767353c79395db4f55bb197fb61dbea4 | 17 lines changed |
| cells/bias.sp | ffd06d950936f992cab83674e4a11904 | unchanged |

That revision moves the hold_time, hold_restart and hold_ramp rows of signoff/tsense.toml from 20 to 35 us to 30 to 50 us, and the clock_gen figures are judged against the new limits.

## Summary

| Bench | Rows | Result |
|---|---|---|
| bias_start | bias_startup | held at every crossing |
| bridge_ceff | switched_cap, shunt_cap | held at every crossing |
| gm_ac | gm_dc_gain | held at every crossing |
| loop_cap | precharge, disabled_vlpf, follower_current | held at every crossing |
| vco | vco_f0_control, vstart_accuracy | vco_f0_control held. vstart_accuracy missed at every crossing, from −11.3 to +33.3 % |
| level_down | phase_spacing | held at four crossings. The run at ff_cold_low stopped with "timestep too small" at 1.53 us, so it has no figure |
| clock_gen | hold_time, hold_restart, nonoverlap | nonoverlap held where it was measured. hold_time missed at ss_hot (26.7 us), ss_res_bcs (21.3 us) and ff_res_wcs (53.9 us), and hold_restart at ss_hot and ss_res_bcs. At ff_cold_low and ff_res_wcs the run ended before the late HOLD fell, so several figures are missing |

Figures outside a binding row are in bold in the tables. Rows marked "tt only" bind only at tt, and their figures are given for reference.

## Results

### bias_start

| Figure | Row | Limit | ss_hot | ff_cold_low | ff_hot_low | ff_res_wcs | ss_res_bcs |
|---|---|---|---|---|---|---|---|
| start_edge_us |  |  | 0.09462 | 0.05815 | 0.07618 | 0.05703 | 0.07471 |
| start_ramp_us |  |  | 6.925 | 6.511 | 6.1 | 5.205 | 7.415 |
| start_us | bias_startup | at most 50 us | 6.925 | 6.511 | 6.1 | 5.205 | 7.415 |
| unit_current_na |  |  | 124.3 | 87.32 | 121.8 | 109.6 | 102.9 |

### bridge_ceff

| Figure | Row | Limit | ss_hot | ff_cold_low | ff_hot_low | ff_res_wcs | ss_res_bcs |
|---|---|---|---|---|---|---|---|
| rc_ns |  |  | 414.5 | 559.8 | 414.5 | 569.7 | 378.1 |
| c_ff |  |  | 503.2 | 503 | 503.2 | 553.2 | 453 |
| ceff_ff |  |  | 505.3 | 505.5 | 505.5 | 555.7 | 455.3 |
| ceff_error_pct | switched_cap | -1 to 1 % | 0.4206 | 0.4955 | 0.456 | 0.4397 | 0.5031 |
| va_minus_vb_mv |  |  | -2.433 | -3.324 | -2.916 | -3.458 | -3.086 |
| cf_min_pf |  |  | 33.02 | 36.51 | 35.86 | 35.86 | 33.62 |
| cf_over_c_1v2 |  |  | 65.62 | 72.58 | 71.26 | 64.81 | 74.23 |
| cf_over_c_1v65 |  |  | 67.55 | 74.12 | 73.09 | 66.48 | 76.1 |
| cf_over_c_2v1 |  |  | 68.51 | 74.88 | 74.04 | 67.35 | 76.95 |
| cf_over_c_min | shunt_cap | at least 60 | 65.62 | 72.58 | 71.26 | 64.81 | 74.23 |

### gm_ac

| Figure | Row | Limit | ss_hot | ff_cold_low | ff_hot_low | ff_res_wcs | ss_res_bcs |
|---|---|---|---|---|---|---|---|
| dc_gain_db | gm_dc_gain | at least 70 dB | 86.45 | 93.07 | 86.79 | 86.47 | 93.55 |
| gain_ck_db |  |  | 86.45 | 93.07 | 86.79 | 86.47 | 93.55 |
| gain_ckb_db |  |  | 86.45 | 93.07 | 86.79 | 86.47 | 93.55 |
| gain_out_0v6_db |  |  | 83.33 | 90.29 | 78.88 | 76.37 | 90.54 |
| gain_out_1v4_db |  |  | 89.01 | 93.78 | 87.3 | 87.02 | 94.34 |
| gm_us |  |  | 6.403 | 6.601 | 6.109 | 5.436 | 8.12 |
| supply_ua |  |  | 0.7432 | 0.5217 | 0.7287 | 0.6545 | 0.6145 |
| offset_ck_mv |  |  | -0.003855 | 0.01278 | 0.01424 | 0.008832 | 0.009356 |
| offset_ckb_mv |  |  | -0.003858 | 0.01278 | 0.01425 | 0.008824 | 0.009356 |
| offset_mv |  |  | -0.003856 | 0.01278 | 0.01425 | 0.008828 | 0.009356 |
| out_min_v |  |  | 1.1 | 1.1 | 1.1 | 1.1 | 1.1 |
| out_max_v |  |  | 1.1 | 1.1 | 1.1 | 1.1 | 1.1 |

### loop_cap

| Figure | Row | Limit | ss_hot | ff_cold_low | ff_hot_low | ff_res_wcs | ss_res_bcs |
|---|---|---|---|---|---|---|---|
| precharge_us | precharge | at most 15 us | 9.49 | 8.694 | 9.457 | 10.02 | 8.064 |
| vlpf_at_enable_mv | disabled_vlpf | at most 50 mV | 26.01 | 0.4258 | 11.84 | 7.991 | 1.03 |
| precharge_error_mv |  |  | 1.958 | 1.01 | 2.127 | 2.021 | 1.051 |
| follower_ua | follower_current | at least 50 uA | 187.2 | 189.7 | 289.7 | 540.8 | 131.1 |
| clpf_pf |  |  | 582.8 | 618.9 | 614.8 | 626.6 | 571.9 |
| hold_current_ua |  |  | 102.7 | 79.92 | 103.1 | 95.32 | 90.3 |
| off_current_na |  |  | 0.4307 | 0.05617 | 0.8151 | 0.9232 | 0.05784 |
| vlpf_drift_mv |  |  | 0.0087 | 0.0001 | 0.0094 | 0.0113 | 0.0002 |

### vco

| Figure | Row | Limit | ss_hot | ff_cold_low | ff_hot_low | ff_res_wcs | ss_res_bcs |
|---|---|---|---|---|---|---|---|
| f0_mhz |  |  | 2.412 | 1.786 | 2.412 | 1.755 | 2.645 |
| f_mhz_v0p6 |  |  | 0.8845 | 0.6938 | 1.678 | 1.154 | 0 |
| f_mhz_v0p8 |  |  | 2.337 | 1.963 | 3.341 | 2.211 | 1.316 |
| f_mhz_v1p0 |  |  | 4.197 | 3.469 | 5.278 | 3.411 | 3.095 |
| f_mhz_v1p2 |  |  | 6.344 | 5.093 | 7.436 | 4.718 | 5.187 |
| f_mhz_v1p4 |  |  | 8.7 | 6.809 | 9.77 | 6.115 | 7.499 |
| vctrl_f0 | vco_f0_control | 0.6 to 1.4 V | 0.8095 | 0.7773 | 0.697 | 0.721 | 0.9565 |
| f_mhz_at_vctrl_f0 |  |  | 2.417 | 1.802 | 2.445 | 1.773 | 2.676 |
| kvco_rel |  |  | 3.316 | 4.29 | 3.462 | 3.137 | 3.798 |
| supply_ua | vco_current | at most 1.3 uA, tt only | 1.147 | 0.9307 | 1.367 | 1.32 | 1.151 |
| edge_spread_pct |  |  | 14.86 | 37.9 | 17.75 | 18.97 | 14.77 |
| duty_pct |  |  | 49.63 | 51.1 | 50.23 | 50.36 | 49.52 |
| idle_na |  |  | 0.05944 | 0.002094 | 1.58 | 1.957 | 6.36e-05 |
| start_us |  |  | 0.004106 | 0.003612 | 0.003803 | 0.003399 | 0.003921 |
| vstart_v |  |  | 0.8887 | 0.8049 | 0.7861 | 0.7748 | 0.9209 |
| vstart_freq_error_pct | vstart_accuracy | -5 to 5 % | **29.36** | **11.84** | **33.31** | **17.88** | **-11.3** |

### level_down

| Figure | Row | Limit | ss_hot | ff_cold_low | ff_hot_low | ff_res_wcs | ss_res_bcs |
|---|---|---|---|---|---|---|---|
| dvdd_ua | dvdd_current | at most 2 uA, tt only | 0.9205 | not measured | 2.065 | 2.677 | 0.583 |
| dvdd_idle_ua |  |  | 0.5046 | 0.7766 | 0.7731 | 1.474 | 0.4645 |
| period_ns |  |  | 315.1 | not measured | 236.9 | 438.2 | 475.7 |
| transitions |  |  | 18 | not measured | 18 | 18 | 18 |
| edge_spread_pct | phase_spacing | at most 25 % | 17.94 | not measured | 21.6 | 22.6 | 14.45 |

### clock_gen

The table is the rerun on the committed clock_gen of d100d70 (`signoff sim benches/crossings.toml clock_gen --corner ss_hot,ff_cold_low,ff_hot_low,ff_res_wcs,ss_res_bcs -j 2 --out build/crossings/clock_gen_final`, cells/clock_gen.sp md5 d6b0c409845fea19ace2f22d00c346b6). The hold figures equal those of the earlier revision to three digits, and the currents are 0.3 to 1.1% lower.

| Figure | Row | Limit | ss_hot | ff_cold_low | ff_hot_low | ff_res_wcs | ss_res_bcs |
|---|---|---|---|---|---|---|---|
| idle_na |  |  | 10.81 | 7.277 | 12.79 | 14.74 | 6.571 |
| hold_us | hold_time | 30 to 50 us | **26.67** | 40.07 | 35.06 | **53.91** | **21.31** |
| hold_restart_us | hold_restart | 30 to 50 us | **26.67** | not measured | 35.06 | not measured | **21.30** |
| hold_ramp_us | hold_ramp | 30 to 50 us, tt and ss_cold only | 27.25 | not measured | 35.85 | not measured | 21.77 |
| supply_ua | clock_gen_current | at most 1.5 uA, tt only | 1.212 | 1.389 | 1.455 | not measured | 1.105 |
| nonoverlap_min_ns | nonoverlap | at least 5 ns | 86.22 | 85.97 | 86.21 | not measured | 85.86 |
| ph1_duty_pct |  |  | 34.95 | 41.55 | 39.14 | not measured | 38.40 |
| ph2_duty_pct |  |  | 42.33 | 36.01 | 38.34 | not measured | 39.06 |
| ck_period_ratio |  |  | 8 | 8 | 8 | not measured | 8 |
| ck_gap_ns |  |  | 6.31 | 3.38 | 5.15 | not measured | 4.24 |

## Misses and stops

### VSTART is far from f0

The ring at VSTART runs 11.8 to 33.3 % fast at four crossings and 11.3 % slow at ss_res_bcs, against ±5 %. In CI it was within 0.72 % at tt, ss_cold and ff_hot.

| Corner | VSTART | VCTRL at f0 | VSTART − VCTRL at f0 | Ring at VSTART against 1/(R·C) |
|---|---|---|---|---|
| ss_hot | 0.889 V | 0.809 V | +80 mV | +29.4 % |
| ff_cold_low | 0.805 V | 0.777 V | +28 mV | +11.8 % |
| ff_hot_low | 0.786 V | 0.697 V | +89 mV | +33.3 % |
| ff_res_wcs | 0.775 V | 0.721 V | +54 mV | +17.9 % |
| ss_res_bcs | 0.921 V | 0.956 V | −35 mV | −11.3 % |

We read this as a replica that was fitted along the CI diagonal only. VSTART is the VGS of a copy of the VCO input device plus a PTAT drop on rppd, and both follow the rppd beta multiplier. The VCTRL that the ring needs for f0 depends on other things, and the crossings separate them (the VSTART of ff_hot, about 0.812 V, follows from its CI figures of vco_f0_control and vstart_accuracy):

- Temperature. From ff_cold_low to ff_hot_low (ff, 3.0 V, typical passives) the VCTRL at f0 falls by 80 mV, about 0.62 mV/K, and VSTART by 19 mV, about 0.15 mV/K. The falling VGS and the rising PTAT drop nearly cancel in the replica.
- Passives. From ff_hot to ff_res_wcs (ff, 3.6 V, 110 C, res and cap bcs to wcs) the VCTRL at f0 falls by 92 mV and VSTART by 37 mV. f0 and the VCO degeneration follow rhigh and cap_cmim, and VSTART follows rppd.
- Supply. Every ring stage swings the whole AVDD, so the VCTRL at f0 rises with the supply. Between ff_hot_low at 3.0 V and the mean of the two 3.6 V corners at 110 C (bcs and wcs, which bracket typical passives) it rises by about 70 mV, and VSTART by about 7 mV.

The replica was fitted at the CI corners, where slow MOS, low supply, cold and wcs passives come together, and there the terms offset each other. At a crossing they add up.

The VSTART error sets the frequency at which the loop closes when HOLD falls, and so the length of every lock. No lock was run at these corners, so how much longer the loop takes to lock there, and whether it stays within the 0.5 ms of the specification, is not known.

### level_down stops at ff_cold_low

The run stopped 1.53 us into the transient, about 1.4 us after EN rose, with "Timestep too small ... trouble with node en", so no phase or DVDD figure of the running ring was measured. The bench drives VCTRL at 0.894 V, the value for ss_cold at 3.0 V, while the ring needs 0.777 V for f0 at this corner, so the ring runs about 50 % fast with the fastest devices of the five crossings.

To read the stop, three copies of the deck were run in build/crossings/diag. They are not bench runs, and their figures stand in no row:

| Copy of the deck | Result | Period | Phase spread | DVDD current |
|---|---|---|---|---|
| unchanged, every node saved | stopped at the same instant | | | |
| 0.5 ns maximum step | ran through | 377 ns | 32.5 % | 1.17 uA |
| VCTRL at 0.777 V (f0), 1 ns step | ran through | 556 ns (R·C 560 ns) | 49.1 % | 1.24 uA |

At the last accepted point every node is inside the rails, and P4, its level_down channel and the copy of the clock_gen tap stage on P2 are switching together. This matches the runaway Newton iterate of the whole loop (doc/failures.md), which a smaller step avoids. The stop depends on the step, and because every loop run keeps the same 1 ns cap, a lock at this corner could meet it too.

Both copies that ran through miss phase_spacing, with 32.5 and 49.1 % against 25 %. The vco bench shows the ring's own 18 transitions 37.9 % off T/18 at this corner (14.8 to 19.0 % at the other crossings), so most of the spread is in the ring. We read it as rise and fall delays of the starved stages that drift apart at fast MOS and −20 C, since the PMOS and NMOS starvers take their currents from separate mirrors. This was not checked further.

### HOLD timer spread

HOLD lasted 21.3 us at ss_res_bcs and 53.9 us at ff_res_wcs, against 30 to 50 us. The timer charges a cap_cmim from a PTAT current on rppd and trips two PMOS source-gate drops below AVDD, so the hold time goes as (AVDD − 2·|VSG|)/I. In CI the terms cancel. At ss_cold the small current of wcs rppd and cold meets the low trip point of slow MOS at 3.0 V, and at ff_hot the trip point of fast MOS at 3.6 V meets the large current of bcs rppd. At the crossings they add up:

- ss_res_bcs has the lowest trip point (slow MOS at −20 C and 3.0 V) without the small current of wcs rppd that balances it at ss_cold, so HOLD is shortest (21.3 us).
- ss_hot has a low trip point and the largest current of the five (a unit current of 124 nA in bias_start), 26.7 us.
- ff_res_wcs has the highest trip point (fast MOS at 3.6 V and 110 C) with the current of wcs rppd in place of bcs, so HOLD is longest (53.9 us).

The extremes differ by a factor of 2.5, while the window allows 1.67. Against the 20 to 35 us of e6bf5ca, ff_cold_low (40.1 us), ff_hot_low (35.05 us) and ff_res_wcs would miss in place of the two ss crossings.

The bench's own timeline did not cover the longer holds. At 3.0 V EN2 drops at 47 us and the run ends at 86.5 us, so at ff_cold_low the restarted HOLD2, due about 88 us, was not seen, and hold_restart_us is missing (at least 38.5 us). At 3.6 V the taps stop at 48.8 us and EN2 drops at 41 us, so at ff_res_wcs the tap figures (nonoverlap, duty, current, CK) and the ramp and restart holds found no edges after HOLD fell at 54.9 us. ngspice printed 1e9 and 0 for the gap and duty figures there, which are placeholders of the failed measures.

### Bench stimulus chosen from the supply

Two benches choose their stimulus from AVDD alone, for the CI corner of that supply:

- level_down sets VCTRL to 0.894 V at 3.0 V and 0.8125 V at 3.6 V. At the crossings the ring period was 315, 237, 438 and 476 ns against an R·C of 415, 415, 570 and 378 ns (ss_hot, ff_hot_low, ff_res_wcs, ss_res_bcs). Phase spacing is a ratio and depends little on that, but the DVDD current scales with the ring frequency. The 2.07 and 2.68 uA at ff_hot_low and ff_res_wcs were taken with the ring 75 % and 30 % fast.
- clock_gen sets the tap period to 769 ns at 3.0 V and 278 ns at 3.6 V, against an R·C of 378 to 570 ns at these corners. Its gap, duty and current figures are for that period, not for the corner's own R·C.

## Cost

Time of one ngspice run on one core, in seconds, with the machine shared by other runs:

| Bench | ss_hot | ff_cold_low | ff_hot_low | ff_res_wcs | ss_res_bcs |
|---|---|---|---|---|---|
| bias_start | 33 | 28 | 34 | 33 | 32 |
| bridge_ceff | 59 | 57 | 58 | 50 | 52 |
| gm_ac | 7 | 5 | 5 | 6 | 7 |
| loop_cap | 2 | 2 | 2 | 2 | 2 |
| vco | 346 | 316 | 296 | 331 | 433 |
| level_down | 65 | 35 (stopped) | 82 | 78 | 82 |
| clock_gen | 488 | 497 | 538 | 518 | 566 |

The times of vco, level_down and clock_gen are CPU time, sampled every 3 s. The others are wall times, which match CPU time for a single-threaded run. The block benches took 22 minutes of wall time with two runs side by side, and clock_gen 27 minutes.
