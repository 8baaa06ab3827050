# Corner crossings

The CI corners move process, supply, temperature and the passives together. At ss_cold the MOS are slow at 3.0 V and −20 C with res, cap and hbt at wcs, and at ff_hot they are fast at 3.6 V and 110 C with bcs. The specification's ranges also allow the crossings below, so every block bench is run once at each of them, outside CI. No whole-loop run was made at these corners.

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

The figures come from four rounds:

- bridge_ceff ran on the circuits of e6bf5ca, two benches at a time (build/crossings/blocks), and was not rerun on the drawn cells of this revision. gm_ac and loop_cap of that round have been rerun since (the last round below).
- bias_start, vco, level_down and clock_gen were rerun one bench at a time with `signoff sim benches/crossings.toml BENCH --corner ss_hot,ff_cold_low,ff_hot_low,ff_res_wcs,ss_res_bcs -j 1` on the working tree that follows 517977c, with the R·C HOLD timer in clock_gen, the rhigh VSTART replica in bias, and loop_cap in place of the 600 pF stand-in on VCTRL in the vco and level_down benches (build/timing/x_vco, x_ld, x_ld2 and x_clock_gen). The cells that these runs read had these md5sums:

| File | md5sum |
|---|---|
| cells/bias.sp | 346d4ff300d66f6728e8a8b64c7f851e (four replica units on 63 nA) |
| cells/clock_gen.sp | 122b5957c0b333f700757f349b97be99 (two comments edited since) |
| cells/vco.sp | e9bc7408945ccdde9cffb86b3518c88f |
| cells/level_down.sp | 156ef119a430f04972ae6eadeb7a0d6a |
| cells/loop_cap.sp | 099490cca914a5a27112314c03fb7523 |

- loop_cap, vco and level_down were rerun on the circuits of a2a8b63, with the halved loop filter, the sixteen-unit VSTART replica and the level_down bench at a 0.5 ns maximum step, with `signoff sim benches/crossings.toml loop_cap vco level_down --corner ss_hot,ff_cold_low,ff_hot_low,ff_res_wcs,ss_res_bcs -j 7` in a copy of the tree. The vco and level_down tables below are from that round, and loop_cap was rerun since (the last round). The cells had these md5sums: cells/loop_cap.sp 6973ef172997c39b6deb3eba32956fed, cells/bias.sp 8004359bc1c3f696d3d5030b3bf97598, cells/vco.sp and cells/level_down.sp as above.

- gm_ac and loop_cap were rerun on the circuits of 19b1f55, where the HOLD follower's tail is held at AVSS while HOLD is low and gm_ac also reads the gain with OUT at the bias block's VSTART, with `signoff sim benches/crossings.toml gm_ac loop_cap --corner ss_hot,ff_cold_low,ff_hot_low,ff_res_wcs,ss_res_bcs -j 5` in the clean clone of its CI run. Their tables below are from that round. The cells had these md5sums: cells/loop_cap.sp b3a537a32802478ef87bb0de5c31c69d, cells/gm_cell.sp f04cf583a8f1f82b83d5d15039543d10, cells/bias.sp as in the round before. With the circuits of d0807d5 and the same gm_ac, the gain at VSTART read 69.02 / 91.81 / 64.27 / 62.15 / 92.76 dB in the same corner order (doc/failures.md).

bias_start and clock_gen were not rerun on the sixteen-unit replica, which moved VSTART by 0.03 / 0.05 / 1.1 mV (tt / ss_cold / ff_hot) in the vco bench at the CI corners.

## Summary

| Bench | Rows | Result |
|---|---|---|
| bias_start | bias_startup | held at every crossing |
| bridge_ceff | switched_cap, shunt_cap | held at every crossing |
| gm_ac | gm_dc_gain | held at every crossing, with OUT at VSTART as well (85.4 to 92.8 dB) |
| loop_cap | precharge, disabled_vlpf, follower_current, zero_tracking | held at every crossing |
| vco | vco_f0_control, vstart_accuracy | vco_f0_control held. vstart_accuracy missed at all five, from −15.3 to +18.0 % |
| level_down | phase_spacing | held at four crossings. At ff_cold_low the run goes through and misses with 32.8 % |
| clock_gen | hold_time, hold_restart, nonoverlap | held at four crossings, with HOLD 16.5 to 25.7 us against 15 to 35 us. At ff_cold_low the bench stopped with "timestep too small" at 16.7 us. A copy of the deck with reltol = 1e-4 ran through there and held every row |

Figures outside a binding row are in bold in the tables. Rows marked "tt only" bind only at tt, and their figures are given for reference.

## Results

### bias_start

| Figure | Row | Limit | ss_hot | ff_cold_low | ff_hot_low | ff_res_wcs | ss_res_bcs |
|---|---|---|---|---|---|---|---|
| start_edge_us |  |  | 0.0949 | 0.0585 | 0.0764 | 0.0572 | 0.0751 |
| start_ramp_us |  |  | 6.893 | 6.521 | 6.068 | 5.173 | 7.415 |
| start_us | bias_startup | at most 50 us | 6.893 | 6.521 | 6.068 | 5.173 | 7.415 |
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

dc_gain_db is the smaller of the gains with OUT at 1.1 V and at VSTART, in both chopper states. The other figures are taken with OUT at 1.1 V.

| Figure | Row | Limit | ss_hot | ff_cold_low | ff_hot_low | ff_res_wcs | ss_res_bcs |
|---|---|---|---|---|---|---|---|
| dc_gain_db | gm_dc_gain | at least 70 dB | 87.6 | 91.86 | 85.75 | 85.37 | 92.76 |
| gain_ck_db |  |  | 88.59 | 93.06 | 86.98 | 86.36 | 93.55 |
| gain_ckb_db |  |  | 88.59 | 93.06 | 86.98 | 86.36 | 93.55 |
| gain_vstart_db |  |  | 87.6 | 91.86 | 85.75 | 85.37 | 92.76 |
| vstart_v |  |  | 0.7894 | 0.8143 | 0.7091 | 0.7744 | 0.9091 |
| gain_out_0v6_db |  |  | 86.21 | 90.29 | 84.95 | 84.26 | 90.54 |
| gain_out_1v4_db |  |  | 88.96 | 93.78 | 87.22 | 86.77 | 94.34 |
| gm_us |  |  | 6.18 | 6.791 | 6.233 | 5.708 | 7.702 |
| supply_ua |  |  | 0.7432 | 0.5217 | 0.7287 | 0.6545 | 0.6145 |
| offset_ck_mv |  |  | -0.003803 | 0.01277 | 0.01368 | 0.007392 | 0.009353 |
| offset_ckb_mv |  |  | -0.003803 | 0.01277 | 0.01368 | 0.007392 | 0.009353 |
| offset_mv |  |  | -0.003803 | 0.01277 | 0.01368 | 0.007392 | 0.009353 |
| out_min_v |  |  | 1.1 | 1.1 | 1.1 | 1.1 | 1.1 |
| out_max_v |  |  | 1.1 | 1.1 | 1.1 | 1.1 | 1.1 |

### loop_cap

loop_cap held every row at every crossing, with the follower's tail held at AVSS while HOLD is low. The precharge stays at least 13.8 us shorter than the shortest HOLD at a crossing (16.55 us at ss_res_bcs).

| Figure | Row | Limit | ss_hot | ff_cold_low | ff_hot_low | ff_res_wcs | ss_res_bcs |
|---|---|---|---|---|---|---|---|
| precharge_us | precharge | at most 15 us | 2.289 | 2.303 | 2.364 | 2.676 | 1.956 |
| vlpf_at_enable_mv | disabled_vlpf | at most 50 mV | 0.0005 | 0.0000 | 0.0009 | 0.0010 | 0.0000 |
| precharge_error_mv |  |  | 2.689 | 0.9771 | 2.852 | 2.023 | 1.091 |
| follower_ua | follower_current | at least 50 uA | 512.1 | 739.9 | 759.0 | 1262.4 | 391.5 |
| clpf_pf |  |  | 68.24 | 74.12 | 73.41 | 73.69 | 68.92 |
| rz_kohm |  |  | 207.1 | 279.8 | 207.1 | 258.9 | 209.9 |
| c2_pf |  |  | 7.332 | 7.953 | 7.877 | 7.902 | 7.403 |
| tau_ratio | zero_tracking | 0.95 to 1.05 | 1.017 | 1.005 | 1.010 | 1.002 | 1.011 |
| hold_current_ua |  |  | 102.7 | 79.92 | 103.1 | 95.32 | 90.31 |
| off_current_na |  |  | 0.8609 | 0.1104 | 1.777 | 2.500 | 0.0695 |
| vlpf_drift_mv |  |  | 0.0030 | −0.0618 | −0.0150 | −0.0374 | −0.0235 |

### vco

| Figure | Row | Limit | ss_hot | ff_cold_low | ff_hot_low | ff_res_wcs | ss_res_bcs |
|---|---|---|---|---|---|---|---|
| f0_mhz |  |  | 2.412 | 1.786 | 2.412 | 1.755 | 2.645 |
| f_mhz_v0p6 |  |  | 0.8845 | 0.6939 | 1.678 | 1.155 | 0 |
| f_mhz_v0p8 |  |  | 2.337 | 1.963 | 3.341 | 2.212 | 1.316 |
| f_mhz_v1p0 |  |  | 4.197 | 3.470 | 5.278 | 3.412 | 3.095 |
| f_mhz_v1p2 |  |  | 6.344 | 5.093 | 7.436 | 4.718 | 5.187 |
| f_mhz_v1p4 |  |  | 8.703 | 6.810 | 9.770 | 6.115 | 7.500 |
| vctrl_f0 | vco_f0_control | 0.6 to 1.4 V | 0.8095 | 0.7773 | 0.6970 | 0.7210 | 0.9565 |
| f_mhz_at_vctrl_f0 |  |  | 2.417 | 1.802 | 2.445 | 1.774 | 2.676 |
| kvco_rel |  |  | 3.316 | 4.290 | 3.461 | 3.136 | 3.798 |
| supply_ua | vco_current | at most 1.3 uA, tt only | 1.147 | 0.9307 | 1.367 | 1.320 | 1.151 |
| edge_spread_pct |  |  | 14.87 | 37.91 | 17.74 | 18.99 | 14.91 |
| duty_pct |  |  | 49.63 | 51.10 | 50.23 | 50.36 | 49.51 |
| idle_na |  |  | 0.0594 | 0.0021 | 1.580 | 1.957 | 0.0001 |
| start_us |  |  | 0.0041 | 0.0036 | 0.0038 | 0.0034 | 0.0039 |
| vstart_v |  |  | 0.7899 | 0.8144 | 0.7096 | 0.7752 | 0.9092 |
| vstart_freq_error_pct | vstart_accuracy | −5 to 5 % | **−6.64** | **+15.65** | **+5.72** | **+17.98** | **−15.34** |

### level_down

The bench drives VCTRL from a value chosen by the supply for the CI corner of that supply, so at a crossing the ring runs off f0 (period_ns against R·C of 415, 560, 415, 570 and 378 ns). Phase spacing is a ratio and depends little on that, but the DVDD current scales with the ring frequency.

| Figure | Row | Limit | ss_hot | ff_cold_low | ff_hot_low | ff_res_wcs | ss_res_bcs |
|---|---|---|---|---|---|---|---|
| dvdd_ua | dvdd_current | at most 2 uA, tt only | 0.9105 | 1.175 | 2.008 | 2.645 | 0.5839 |
| dvdd_idle_ua |  |  | 0.5046 | 0.7766 | 0.7731 | 1.474 | 0.4646 |
| period_ns |  |  | 315.6 | 377.1 | 237.2 | 438.3 | 475.6 |
| transitions |  |  | 18 | 18 | 18 | 18 | 18 |
| edge_spread_pct | phase_spacing | at most 25 % | 18.00 | **32.75** | 22.86 | 22.82 | 14.75 |

### clock_gen

| Figure | Row | Limit | ss_hot | ff_cold_low | ff_hot_low | ff_res_wcs | ss_res_bcs |
|---|---|---|---|---|---|---|---|
| idle_na |  |  | 1.257 | 0.1055 | 13.01 | 39.91 | 0.0623 |
| hold_us | hold_time | 15 to 35 us | 21.35 | stopped (20.49) | 21.15 | 25.13 | 16.87 |
| hold_restart_us | hold_restart | 15 to 35 us | 21.12 | stopped (20.23) | 20.99 | 25.06 | 16.55 |
| hold_ramp_us | hold_ramp | 15 to 35 us, tt and ss_cold only | 21.44 | stopped (20.71) | 21.46 | 25.72 | 16.84 |
| supply_ua | clock_gen_current | at most 1.5 uA, tt only | 1.210 | stopped (1.402) | 1.452 | 4.269 | 1.106 |
| nonoverlap_min_ns | nonoverlap | at least 5 ns | 85.87 | stopped (85.57) | 85.83 | 31.37 | 85.42 |
| ph1_duty_pct |  |  | 34.98 | stopped (41.59) | 39.18 | 39.99 | 38.48 |
| ph2_duty_pct |  |  | 42.32 | stopped (36.04) | 38.34 | 36.97 | 39.05 |
| ck_period_ratio |  |  | 8 | stopped (8) | 8 | 8 | 8 |
| ck_gap_ns |  |  | 6.32 | stopped (3.37) | 5.16 | 4.22 | 4.24 |

At ff_cold_low the bench stopped, and the figures in parentheses come from a copy of the deck with `reltol=1e-4` added to its options (build/timing/x_cg2). The idle current was measured before the stop.

The tap stand-in runs at the period of the CI corner of the same supply (769 ns at 3.0 V, 278 ns at 3.6 V), so the gap, duty and current figures are for that period, not for the corner's own R·C. The current at ff_res_wcs is taken at 278 ns against an R·C of 570 ns.

## Misses and stops

### VSTART is far from f0

The replica is sixteen units of the VCO input device on a current that an rhigh sets from AVDD, above a drop on rhigh and rppd. At the CI corners the ring at VSTART runs +2.47 / −2.04 / −1.39 % off 1/(R·C) (tt / ss_cold / ff_hot, CI run of a2a8b63). At the crossings it runs −15.3 to +18.0 % off, against −11.3 to +33.3 % with the earlier replica, a PTAT share of the reference current on rppd.

| Corner | VSTART | VCTRL at f0 | VSTART − VCTRL at f0 | Ring at VSTART against 1/(R·C) | Earlier replica |
|---|---|---|---|---|---|
| ss_hot | 0.790 V | 0.809 V | −20 mV | −6.6 % | +29.4 % |
| ff_cold_low | 0.814 V | 0.777 V | +37 mV | +15.6 % | +11.8 % |
| ff_hot_low | 0.710 V | 0.697 V | +13 mV | +5.7 % | +33.3 % |
| ff_res_wcs | 0.775 V | 0.721 V | +54 mV | +18.0 % | +17.9 % |
| ss_res_bcs | 0.909 V | 0.956 V | −47 mV | −15.3 % | −11.3 % |

The VCTRL that the ring needs for f0 moves with three things that the earlier replica followed only along the CI diagonal:

- Temperature. From ff_cold_low to ff_hot_low (ff, 3.0 V, typical passives) the VCTRL at f0 falls by 80 mV. The rhigh ratio in the new replica is flat with temperature, so VSTART falls with VGS alone, by 104 mV, where the earlier PTAT drop on rppd held it to 19 mV.
- Supply. Every ring stage swings the whole AVDD, so the VCTRL at f0 rises with the supply, about 70 mV from 3.0 to 3.6 V at 110 C. The replica current now comes from AVDD through rhigh and follows it.
- Passives. f0 = 1/(R·C) follows rhigh and cap_cmim. The rhigh part is followed by the new replica. The cap_cmim part is not: C moves ±10 % between bcs and wcs, so the ring needs about ±10 % more or less current and VCTRL moves by about ±30 mV, which no DC replica without the capacitor can follow. At the CI corners the cap corner goes with the MOS corner and the fit absorbs it. At ff_res_wcs and ss_res_bcs it goes against it, and these two crossings stay 15 to 18 % off.

At ff_cold_low VSTART lands 37 mV high with typical passives, which the three terms above do not explain. It was not traced. Since the lock is not run at the crossings, how much longer the loop takes to lock there is not known.

### level_down at ff_cold_low

With loop_cap on VCTRL in place of the 600 pF stand-in, the run at ff_cold_low goes through, but its phase spacing is 32.8 % against 25 % (33.2 % with the 151 pF filter at the 1 ns step). The ring ran at 377 ns against an R·C of 560 ns. A variant of the deck with VCTRL taken from VSTART (build/timing/x_ld, ring at 484 ns) gave 42.0 %, and the earlier diagnostic copy at the VCTRL of f0, with the 600 pF stand-in, gave 49.1 %, so the spacing gets worse as the ring slows towards f0. The vco bench shows the ring's own 18 transitions 37.9 % off T/18 at this corner (14.8 to 19.0 % at the other crossings), so most of the spread is in the ring. We read it as rise and fall delays of the starved stages that drift apart at fast MOS and −20 C, since the PMOS and NMOS starvers take their currents from separate mirrors. This was not checked further.

The VSTART variant is not the committed deck. At ss_cold it put the ring 2 % below f0 and read 25.18 %, against 24.77 % at the VCTRL of f0, so the committed deck keeps the VCTRL of f0 at the CI corners, where the row binds.

### HOLD timer

The timer charges a cap_cmim from one unit of the clock_gen bias mirror and compares it with the drop of eight units on an rppd, so its time is set by R·C of rppd and cap_cmim and by the unit ratio. Over the CI corners HOLD lasts 16.8 to 25.1 us after READY and over the crossings 16.5 to 25.7 us, against the 15 to 35 us of the rows. The shortest are at bcs (ff_hot, ss_res_bcs) and the longest at wcs (ss_cold, ff_res_wcs), as R·C moves by about ±20 % between them. The earlier timer, whose trip sat two PMOS source-gate drops below AVDD, spread from 21.3 to 53.9 us.

At ff_cold_low the clock_gen bench stopped with "timestep too small" 16.7 us into the run, about 4 us after the tap stand-in started. At the last accepted point TAPB was rising through 2.59 V and its tap stage was regenerating while PH1 was about to rise, and the timer was idle (tmr 0.48 V below vref 0.55 V, HOLD asserted). We read it as the runaway Newton iterate recorded for the whole loop in doc/failures.md, since the timer nodes were quiet. The earlier bench started the taps 30 us after EN and did not meet it at this corner. A copy of the deck with reltol = 1e-4 ran to the end and gave HOLD 20.5 us, as its figures in parentheses show. The committed deck keeps the default tolerance, as the loop benches do. With reltol = 1e-4 the clock_gen current at tt read 2.067 uA against 2.045 uA, so the tighter tolerance would move the recorded figure of an out-of-reach row. Since the loop runs the same tap stages at the same 1 ns step and default tolerance, a lock at this corner could meet the stop too.

## Cost

Time of one ngspice run on one core, in seconds, with the machine shared by other runs. The figures of bias_start and bridge_ceff are from the e6bf5ca round, and gm_ac and loop_cap from the 19b1f55 round.

| Bench | ss_hot | ff_cold_low | ff_hot_low | ff_res_wcs | ss_res_bcs |
|---|---|---|---|---|---|
| bias_start | 33 | 28 | 34 | 33 | 32 |
| bridge_ceff | 59 | 57 | 58 | 50 | 52 |
| gm_ac | 5 | 5 | 4 | 4 | 5 |
| loop_cap | 2 | 2 | 2 | 3 | 3 |

In the round on the new circuits, one run at a time with up to seven other simulations sharing the machine, the five vco runs took 19 minutes of wall time, the five clock_gen runs 25 minutes (the one at ff_cold_low stopped after about a minute), the five level_down runs 3 minutes and the five bias_start runs under 5 minutes. In the a2a8b63 round, seven at a time, a vco run took 161 to 210 s and a level_down run at the 0.5 ns step 41 to 55 s.
