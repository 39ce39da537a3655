# Crossings of the ranges

The locked corners pair slow devices with low supply, cold and high passives, and fast devices with high supply, hot and low passives. The ranges of the specification (1.62 V to 1.98 V and 0 C to 70 C, with the kit's res and cap spreads) also allow the crossings below. Before the corners count as closed, we run the shortest bench of every block once at each of them, outside CI. The crossings are defined in crossings/julion_crossings.toml, which includes signoff/julion.toml and stays out of signoff/, so CI never runs them.

| Crossing | Process | Supply | Temperature | Res and cap |
|---|---|---|---|---|
| ss_1v98_0C | ss | 1.98 V | 0 C | high |
| ff_1v62_70C | ff | 1.62 V | 70 C | low |
| ss_1v62_0C_rclow | ss | 1.62 V | 0 C | low |
| ff_1v98_70C_rchigh | ff | 1.98 V | 70 C | high |

| Bench | Block |
|---|---|
| excitation_noise | excitation loop noise estimate |
| noise | IA and its input mux |
| ia_loop | IA |
| ofa_loop (rref = 10k and 1meg) | OFAs, chopper and reset switches (excitation core) |
| ofa_loop_bias (rref = 10k) | bias cell driving the excitation core |
| function (rx = 50k) | whole circuit |
| testmode | test pair |

## Results

Each run uses the netlists that signoff picks for the configuration, the extracted layout of a drawn cell and the schematic of every other one, as named in the Run column. A row of signoff/julion.limits.toml or signoff/julion.toml is judged when the bench prints its figure, it names no corners of its own, and its `at` values contain the run's point or span it (Rx = 50 kohm lies inside the 10 to 100 kohm of the function rows). Stretch rows are shown but gate nothing. A figure printed twice (the OFA benches in their two chop states) is listed in print order, and every value must hold.

Rows kept to named corners are not judged here (function_typical, supply_current, supply_current_stretch), although their figures are in the table.

The test pair runs on nominal devices, without mismatch samples. Each sample is a whole test-mode transient, the longest bench of the set, so ten samples at four crossings would cost several times the rest of the set.

| Bench | Crossing | Figures | Rows | Result | Run |
|---|---|---|---|---|---|
| excitation_noise | ss_1v98_0C | excitation_noise_uvrms = 46.221, ratio_noise_pct = 0.04633 | excitation_noise: at most 30 uVrms, ratio_noise: at most 0.03 % | **not met** (excitation_noise, ratio_noise) | excitation_noise, ss_1v98_0C, netlist: extracted excitation_core, schematic for the rest |
| excitation_noise | ff_1v62_70C | excitation_noise_uvrms = 59.241, ratio_noise_pct = 0.059091 | excitation_noise: at most 30 uVrms, ratio_noise: at most 0.03 % | **not met** (excitation_noise, ratio_noise) | excitation_noise, ff_1v62_70C, netlist: extracted excitation_core, schematic for the rest |
| excitation_noise | ss_1v62_0C_rclow | excitation_noise_uvrms = 50.803, ratio_noise_pct = 0.050937 | excitation_noise: at most 30 uVrms, ratio_noise: at most 0.03 % | **not met** (excitation_noise, ratio_noise) | excitation_noise, ss_1v62_0C_rclow, netlist: extracted excitation_core, schematic for the rest |
| excitation_noise | ff_1v98_70C_rchigh | excitation_noise_uvrms = 54.1, ratio_noise_pct = 0.053473 | excitation_noise: at most 30 uVrms, ratio_noise: at most 0.03 % | **not met** (excitation_noise, ratio_noise) | excitation_noise, ff_1v98_70C_rchigh, netlist: extracted excitation_core, schematic for the rest |
| noise | ss_1v98_0C | noise_uvrms = 7.2897 | noise: at most 10 uVrms | met | noise, ss_1v98_0C, netlist: schematic |
| noise | ff_1v62_70C | noise_uvrms = 8.9175 | noise: at most 10 uVrms | met | noise, ff_1v62_70C, netlist: schematic |
| noise | ss_1v62_0C_rclow | noise_uvrms = 7.4957 | noise: at most 10 uVrms | met | noise, ss_1v62_0C_rclow, netlist: schematic |
| noise | ff_1v98_70C_rchigh | noise_uvrms = 8.6291 | noise: at most 10 uVrms | met | noise, ff_1v98_70C_rchigh, netlist: schematic |
| ia_loop | ss_1v98_0C | pm_dm_deg = 109.12, pm_cm_deg = 85.092, gain_10mv = 3.9996, gain_100mv = 3.9996, aol_pos_db = 96.005, aol_neg_db = 96.005 | ia_differential_phase_margin: at least 55 deg, ia_common_mode_phase_margin: at least 55 deg | met | ia_loop, ss_1v98_0C, netlist: schematic |
| ia_loop | ff_1v62_70C | pm_dm_deg = 88.039, pm_cm_deg = 63.63, gain_10mv = 3.9994, gain_100mv = 3.9994, aol_pos_db = 93.882, aol_neg_db = 93.882 | ia_differential_phase_margin: at least 55 deg, ia_common_mode_phase_margin: at least 55 deg | met | ia_loop, ff_1v62_70C, netlist: schematic |
| ia_loop | ss_1v62_0C_rclow | pm_dm_deg = 91.76, pm_cm_deg = 67.784, gain_10mv = 3.9992, gain_100mv = 3.999, aol_pos_db = 92.935, aol_neg_db = 92.935 | ia_differential_phase_margin: at least 55 deg, ia_common_mode_phase_margin: at least 55 deg | met | ia_loop, ss_1v62_0C_rclow, netlist: schematic |
| ia_loop | ff_1v98_70C_rchigh | pm_dm_deg = 105.79, pm_cm_deg = 81.747, gain_10mv = 3.9995, gain_100mv = 3.9995, aol_pos_db = 95.398, aol_neg_db = 95.398 | ia_differential_phase_margin: at least 55 deg, ia_common_mode_phase_margin: at least 55 deg | met | ia_loop, ff_1v98_70C_rchigh, netlist: schematic |
| ofa_loop (rref = 10k) | ss_1v98_0C | pm_pfet_deg = 96.214 / 83.755, pm_nfet_deg = 81.85 / 93.932, cm_step_overshoot_pct = 3.1934 / 3.3348, cm_step_settle_us = 14.813 / 15.563 | ofa_pfet_phase_margin: at least 55 deg, ofa_nfet_phase_margin: at least 55 deg, cm_step_settling: at most 2 % | met | ofa_loop, ss_1v98_0C, rref = 10k, netlist: extracted |
| ofa_loop (rref = 1meg) | ss_1v98_0C | pm_pfet_deg = 96.723 / 74.791, pm_nfet_deg = 72.295 / 96.579, cm_step_overshoot_pct = 158.03 / 48.198, cm_step_settle_us = 445.74 / 248.77 | ofa_pfet_phase_margin: at least 55 deg, ofa_nfet_phase_margin: at least 55 deg, cm_step_settling: at most 2 % | met | ofa_loop, ss_1v98_0C, rref = 1meg, netlist: extracted |
| ofa_loop (rref = 10k) | ff_1v62_70C | pm_pfet_deg = 92.795 / 80.931, pm_nfet_deg = 79.505 / 91.084, cm_step_overshoot_pct = 3.2347 / 3.3498, cm_step_settle_us = 15.167 / 15.765 | ofa_pfet_phase_margin: at least 55 deg, ofa_nfet_phase_margin: at least 55 deg, cm_step_settling: at most 2 % | met | ofa_loop, ff_1v62_70C, rref = 10k, netlist: extracted |
| ofa_loop (rref = 1meg) | ff_1v62_70C | pm_pfet_deg = 94.458 / 75.105, pm_nfet_deg = 72.391 / 93.388, cm_step_overshoot_pct = 112.41 / 42.167, cm_step_settle_us = 312.87 / 200.04 | ofa_pfet_phase_margin: at least 55 deg, ofa_nfet_phase_margin: at least 55 deg, cm_step_settling: at most 2 % | met | ofa_loop, ff_1v62_70C, rref = 1meg, netlist: extracted |
| ofa_loop (rref = 10k) | ss_1v62_0C_rclow | pm_pfet_deg = 91.874 / 79.917, pm_nfet_deg = 78.582 / 90.545, cm_step_overshoot_pct = 3.6927 / 3.8556, cm_step_settle_us = 15.384 / 15.9 | ofa_pfet_phase_margin: at least 55 deg, ofa_nfet_phase_margin: at least 55 deg, cm_step_settling: at most 2 % | met | ofa_loop, ss_1v62_0C_rclow, rref = 10k, netlist: extracted |
| ofa_loop (rref = 1meg) | ss_1v62_0C_rclow | pm_pfet_deg = 92.983 / 72.285, pm_nfet_deg = 70.67 / 93.863, cm_step_overshoot_pct = 164.36 / 51.537, cm_step_settle_us = 398.72 / 228.9 | ofa_pfet_phase_margin: at least 55 deg, ofa_nfet_phase_margin: at least 55 deg, cm_step_settling: at most 2 % | met | ofa_loop, ss_1v62_0C_rclow, rref = 1meg, netlist: extracted |
| ofa_loop (rref = 10k) | ff_1v98_70C_rchigh | pm_pfet_deg = 96.787 / 84.466, pm_nfet_deg = 82.4 / 94.184, cm_step_overshoot_pct = 2.7997 / 2.9019, cm_step_settle_us = 14.245 / 15.046 | ofa_pfet_phase_margin: at least 55 deg, ofa_nfet_phase_margin: at least 55 deg, cm_step_settling: at most 2 % | met | ofa_loop, ff_1v98_70C_rchigh, rref = 10k, netlist: extracted |
| ofa_loop (rref = 1meg) | ff_1v98_70C_rchigh | pm_pfet_deg = 97.954 / 77.529, pm_nfet_deg = 74.031 / 95.926, cm_step_overshoot_pct = 107.38 / 40.48, cm_step_settle_us = 351.28 / 223.28 | ofa_pfet_phase_margin: at least 55 deg, ofa_nfet_phase_margin: at least 55 deg, cm_step_settling: at most 2 % | met | ofa_loop, ff_1v98_70C_rchigh, rref = 1meg, netlist: extracted |
| ofa_loop_bias (rref = 10k) | ss_1v98_0C | vsd_tail_pfet_v = 0.87248, vsd_tail_nfet_v = 0.97112, pm_pfet_deg = 95.374 / 82.998, pm_nfet_deg = 81.223 / 93.17 | tail_headroom_pfet: at least 0.15 V, tail_headroom_nfet: at least 0.15 V | met | ofa_loop_bias, ss_1v98_0C, rref = 10k, netlist: extracted excitation_core, schematic for the rest |
| ofa_loop_bias (rref = 10k) | ff_1v62_70C | vsd_tail_pfet_v = 1.1205, vsd_tail_nfet_v = 1.2023, pm_pfet_deg = 95.185 / 83.498, pm_nfet_deg = 84.513 / 91.028 | tail_headroom_pfet: at least 0.15 V, tail_headroom_nfet: at least 0.15 V | met | ofa_loop_bias, ff_1v62_70C, rref = 10k, netlist: extracted excitation_core, schematic for the rest |
| ofa_loop_bias (rref = 10k) | ss_1v62_0C_rclow | vsd_tail_pfet_v = 0.51382, vsd_tail_nfet_v = 0.61244, pm_pfet_deg = 91.36 / 79.431, pm_nfet_deg = 78.247 / 90.127 | tail_headroom_pfet: at least 0.15 V, tail_headroom_nfet: at least 0.15 V | met | ofa_loop_bias, ss_1v62_0C_rclow, rref = 10k, netlist: extracted excitation_core, schematic for the rest |
| ofa_loop_bias (rref = 10k) | ff_1v98_70C_rchigh | vsd_tail_pfet_v = 1.479, vsd_tail_nfet_v = 1.5617, pm_pfet_deg = 98.519 / 86.432, pm_nfet_deg = 85.689 / 92.571 | tail_headroom_pfet: at least 0.15 V, tail_headroom_nfet: at least 0.15 V | met | ofa_loop_bias, ff_1v98_70C_rchigh, rref = 10k, netlist: extracted excitation_core, schematic for the rest |
| function (rx = 50k) | ss_1v98_0C | ratio_error_pct = 0.0082697, rx_measured_ohm = 49996, offset_uv = -2e-06, supply_ua = 5.7912, iloop_error_pct = -0.2354, loop_leakage_pa = 16.411 | ratio_error: at most 0.25 %, ratio_error_stretch: at most 0.05 % (stretch), offset: reported, loop_current: -3 to 3 %, loop_leakage: at most 200 pA | met | function, ss_1v98_0C, rx = 50k, netlist: extracted excitation_core, schematic for the rest |
| function (rx = 50k) | ff_1v62_70C | ratio_error_pct = 0.034488, rx_measured_ohm = 49983, offset_uv = 0.00086794, supply_ua = 5.8206, iloop_error_pct = 0.447, loop_leakage_pa = 39.927 | ratio_error: at most 0.25 %, ratio_error_stretch: at most 0.05 % (stretch), offset: reported, loop_current: -3 to 3 %, loop_leakage: at most 200 pA | met | function, ff_1v62_70C, rx = 50k, netlist: extracted excitation_core, schematic for the rest |
| function (rx = 50k) | ss_1v62_0C_rclow | ratio_error_pct = 0.0075178, rx_measured_ohm = 49996, offset_uv = -3.8125e-06, supply_ua = 5.7012, iloop_error_pct = -0.2602, loop_leakage_pa = 20.663 | ratio_error: at most 0.25 %, ratio_error_stretch: at most 0.05 % (stretch), offset: reported, loop_current: -3 to 3 %, loop_leakage: at most 200 pA | met | function, ss_1v62_0C_rclow, rx = 50k, netlist: extracted excitation_core, schematic for the rest |
| function (rx = 50k) | ff_1v98_70C_rchigh | ratio_error_pct = 0.0061739, rx_measured_ohm = 49997, offset_uv = 0.00074961, supply_ua = 5.9646, iloop_error_pct = 1.314, loop_leakage_pa = 36.181 | ratio_error: at most 0.25 %, ratio_error_stretch: at most 0.05 % (stretch), offset: reported, loop_current: -3 to 3 %, loop_leakage: at most 200 pA | met | function, ff_1v98_70C_rchigh, rx = 50k, netlist: extracted excitation_core, schematic for the rest |
| testmode | ss_1v98_0C | ratio = 0.49996, offset_uv = 0.0051262 | testmode_ratio: 0.4975 to 0.5025 | met | testmode, ss_1v98_0C, netlist: extracted excitation_core, schematic for the rest |
| testmode | ff_1v62_70C | ratio = 0.4998, offset_uv = -0.02294 | testmode_ratio: 0.4975 to 0.5025 | met | testmode, ff_1v62_70C, netlist: extracted excitation_core, schematic for the rest |
| testmode | ss_1v62_0C_rclow | ratio = 0.49973, offset_uv = -0.020874 | testmode_ratio: 0.4975 to 0.5025 | met | testmode, ss_1v62_0C_rclow, netlist: extracted excitation_core, schematic for the rest |
| testmode | ff_1v98_70C_rchigh | ratio = 0.49999, offset_uv = 0.0012137 | testmode_ratio: 0.4975 to 0.5025 | met | testmode, ff_1v98_70C_rchigh, netlist: extracted excitation_core, schematic for the rest |

## Failures and misses

- excitation_noise, ss_1v98_0C, netlist: extracted excitation_core, schematic for the rest, in build/crossings/excitation_noise/spec/excitation_noise/ss_1v98_0C:
  - excitation_noise not met, excitation_noise_uvrms = 46.221 against at most 30 uVrms
  - ratio_noise not met, ratio_noise_pct = 0.04633 against at most 0.03 %
- excitation_noise, ff_1v62_70C, netlist: extracted excitation_core, schematic for the rest, in build/crossings/excitation_noise/spec/excitation_noise/ff_1v62_70C:
  - excitation_noise not met, excitation_noise_uvrms = 59.241 against at most 30 uVrms
  - ratio_noise not met, ratio_noise_pct = 0.059091 against at most 0.03 %
- excitation_noise, ss_1v62_0C_rclow, netlist: extracted excitation_core, schematic for the rest, in build/crossings/excitation_noise/spec/excitation_noise/ss_1v62_0C_rclow:
  - excitation_noise not met, excitation_noise_uvrms = 50.803 against at most 30 uVrms
  - ratio_noise not met, ratio_noise_pct = 0.050937 against at most 0.03 %
- excitation_noise, ff_1v98_70C_rchigh, netlist: extracted excitation_core, schematic for the rest, in build/crossings/excitation_noise/spec/excitation_noise/ff_1v98_70C_rchigh:
  - excitation_noise not met, excitation_noise_uvrms = 54.1 against at most 30 uVrms
  - ratio_noise not met, ratio_noise_pct = 0.053473 against at most 0.03 %

This file is generated by crossings/run_crossings.py with `make crossings`, which runs `python3 crossings/run_crossings.py -j 2`.
