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
| excitation_noise | ss_1v98_0C | excitation_noise_uvrms = 46.726, ratio_noise_pct = 0.046843 | excitation_noise: at most 30 uVrms, ratio_noise: at most 0.03 % | **not met** (excitation_noise, ratio_noise) | excitation_noise, ss_1v98_0C, netlist: extracted excitation_core, schematic for the rest |
| excitation_noise | ff_1v62_70C | excitation_noise_uvrms = 56.826, ratio_noise_pct = 0.056943 | excitation_noise: at most 30 uVrms, ratio_noise: at most 0.03 % | **not met** (excitation_noise, ratio_noise) | excitation_noise, ff_1v62_70C, netlist: extracted excitation_core, schematic for the rest |
| excitation_noise | ss_1v62_0C_rclow | excitation_noise_uvrms = 51.456, ratio_noise_pct = 0.051592 | excitation_noise: at most 30 uVrms, ratio_noise: at most 0.03 % | **not met** (excitation_noise, ratio_noise) | excitation_noise, ss_1v62_0C_rclow, netlist: extracted excitation_core, schematic for the rest |
| excitation_noise | ff_1v98_70C_rchigh | excitation_noise_uvrms = 51.549, ratio_noise_pct = 0.051559 | excitation_noise: at most 30 uVrms, ratio_noise: at most 0.03 % | **not met** (excitation_noise, ratio_noise) | excitation_noise, ff_1v98_70C_rchigh, netlist: extracted excitation_core, schematic for the rest |
| noise | ss_1v98_0C | noise_uvrms = 7.2897 | noise: at most 10 uVrms | met | noise, ss_1v98_0C, netlist: schematic |
| noise | ff_1v62_70C | noise_uvrms = 8.9175 | noise: at most 10 uVrms | met | noise, ff_1v62_70C, netlist: schematic |
| noise | ss_1v62_0C_rclow | noise_uvrms = 7.4957 | noise: at most 10 uVrms | met | noise, ss_1v62_0C_rclow, netlist: schematic |
| noise | ff_1v98_70C_rchigh | noise_uvrms = 8.6291 | noise: at most 10 uVrms | met | noise, ff_1v98_70C_rchigh, netlist: schematic |
| ia_loop | ss_1v98_0C | pm_dm_deg = 109.12, pm_cm_deg = 85.092, gain_10mv = 3.9996, gain_100mv = 3.9996, aol_pos_db = 96.005, aol_neg_db = 96.005 | ia_differential_phase_margin: at least 55 deg, ia_common_mode_phase_margin: at least 55 deg | met | ia_loop, ss_1v98_0C, netlist: schematic |
| ia_loop | ff_1v62_70C | pm_dm_deg = 88.039, pm_cm_deg = 63.63, gain_10mv = 3.9994, gain_100mv = 3.9994, aol_pos_db = 93.882, aol_neg_db = 93.882 | ia_differential_phase_margin: at least 55 deg, ia_common_mode_phase_margin: at least 55 deg | met | ia_loop, ff_1v62_70C, netlist: schematic |
| ia_loop | ss_1v62_0C_rclow | pm_dm_deg = 91.76, pm_cm_deg = 67.784, gain_10mv = 3.9992, gain_100mv = 3.999, aol_pos_db = 92.935, aol_neg_db = 92.935 | ia_differential_phase_margin: at least 55 deg, ia_common_mode_phase_margin: at least 55 deg | met | ia_loop, ss_1v62_0C_rclow, netlist: schematic |
| ia_loop | ff_1v98_70C_rchigh | pm_dm_deg = 105.79, pm_cm_deg = 81.747, gain_10mv = 3.9995, gain_100mv = 3.9995, aol_pos_db = 95.398, aol_neg_db = 95.398 | ia_differential_phase_margin: at least 55 deg, ia_common_mode_phase_margin: at least 55 deg | met | ia_loop, ff_1v98_70C_rchigh, netlist: schematic |
| ofa_loop (rref = 10k) | ss_1v98_0C | pm_pfet_deg = 95.628 / 83.507, pm_nfet_deg = 81.71 / 93.52, cm_step_overshoot_pct = 3.1151 / 3.254, cm_step_settle_us = 15.032 / 15.797 | ofa_pfet_phase_margin: at least 55 deg, ofa_nfet_phase_margin: at least 55 deg, cm_step_settling: at most 2 % | met | ofa_loop, ss_1v98_0C, rref = 10k, netlist: extracted |
| ofa_loop (rref = 1meg) | ss_1v98_0C | pm_pfet_deg = 96.684 / 75.946, pm_nfet_deg = 73.768 / 96.598, cm_step_overshoot_pct = 143.79 / 45.64, cm_step_settle_us = 440.29 / 244.6 | ofa_pfet_phase_margin: at least 55 deg, ofa_nfet_phase_margin: at least 55 deg, cm_step_settling: at most 2 % | met | ofa_loop, ss_1v98_0C, rref = 1meg, netlist: extracted |
| ofa_loop (rref = 10k) | ff_1v62_70C | pm_pfet_deg = 92.156 / 80.468, pm_nfet_deg = 79.033 / 90.651, cm_step_overshoot_pct = 3.1923 / 3.3108, cm_step_settle_us = 15.536 / 16.138 | ofa_pfet_phase_margin: at least 55 deg, ofa_nfet_phase_margin: at least 55 deg, cm_step_settling: at most 2 % | met | ofa_loop, ff_1v62_70C, rref = 10k, netlist: extracted |
| ofa_loop (rref = 1meg) | ff_1v62_70C | pm_pfet_deg = 94.221 / 75.358, pm_nfet_deg = 72.619 / 93.378, cm_step_overshoot_pct = 107.92 / 41.505, cm_step_settle_us = 316.01 / 202.3 | ofa_pfet_phase_margin: at least 55 deg, ofa_nfet_phase_margin: at least 55 deg, cm_step_settling: at most 2 % | met | ofa_loop, ff_1v62_70C, rref = 1meg, netlist: extracted |
| ofa_loop (rref = 10k) | ss_1v62_0C_rclow | pm_pfet_deg = 91.321 / 79.671, pm_nfet_deg = 78.428 / 90.132, cm_step_overshoot_pct = 3.6024 / 3.7633, cm_step_settle_us = 15.679 / 16.203 | ofa_pfet_phase_margin: at least 55 deg, ofa_nfet_phase_margin: at least 55 deg, cm_step_settling: at most 2 % | met | ofa_loop, ss_1v62_0C_rclow, rref = 10k, netlist: extracted |
| ofa_loop (rref = 1meg) | ss_1v62_0C_rclow | pm_pfet_deg = 92.961 / 73.224, pm_nfet_deg = 72.039 / 93.856, cm_step_overshoot_pct = 150.66 / 48.791, cm_step_settle_us = 395.77 / 226.54 | ofa_pfet_phase_margin: at least 55 deg, ofa_nfet_phase_margin: at least 55 deg, cm_step_settling: at most 2 % | met | ofa_loop, ss_1v62_0C_rclow, rref = 1meg, netlist: extracted |
| ofa_loop (rref = 10k) | ff_1v98_70C_rchigh | pm_pfet_deg = 96.18 / 84.055, pm_nfet_deg = 82.016 / 93.826, cm_step_overshoot_pct = 2.7648 / 2.8667, cm_step_settle_us = 14.579 / 15.38 | ofa_pfet_phase_margin: at least 55 deg, ofa_nfet_phase_margin: at least 55 deg, cm_step_settling: at most 2 % | met | ofa_loop, ff_1v98_70C_rchigh, rref = 10k, netlist: extracted |
| ofa_loop (rref = 1meg) | ff_1v98_70C_rchigh | pm_pfet_deg = 97.743 / 77.952, pm_nfet_deg = 74.396 / 95.988, cm_step_overshoot_pct = 103.07 / 39.941, cm_step_settle_us = 353.65 / 226.02 | ofa_pfet_phase_margin: at least 55 deg, ofa_nfet_phase_margin: at least 55 deg, cm_step_settling: at most 2 % | met | ofa_loop, ff_1v98_70C_rchigh, rref = 1meg, netlist: extracted |
| ofa_loop_bias (rref = 10k) | ss_1v98_0C | vsd_tail_pfet_v = 0.82442, vsd_tail_nfet_v = 0.92384, pm_pfet_deg = 94.799 / 82.779, pm_nfet_deg = 81.11 / 92.76 | tail_headroom_pfet: at least 0.15 V, tail_headroom_nfet: at least 0.15 V | met | ofa_loop_bias, ss_1v98_0C, rref = 10k, netlist: extracted excitation_core, schematic for the rest |
| ofa_loop_bias (rref = 10k) | ff_1v62_70C | vsd_tail_pfet_v = 1.0737, vsd_tail_nfet_v = 1.1692, pm_pfet_deg = 92.583 / 80.737, pm_nfet_deg = 79.337 / 90.067 | tail_headroom_pfet: at least 0.15 V, tail_headroom_nfet: at least 0.15 V | met | ofa_loop_bias, ff_1v62_70C, rref = 10k, netlist: extracted excitation_core, schematic for the rest |
| ofa_loop_bias (rref = 10k) | ss_1v62_0C_rclow | vsd_tail_pfet_v = 0.46582, vsd_tail_nfet_v = 0.56521, pm_pfet_deg = 90.865 / 79.265, pm_nfet_deg = 78.174 / 89.764 | tail_headroom_pfet: at least 0.15 V, tail_headroom_nfet: at least 0.15 V | met | ofa_loop_bias, ss_1v62_0C_rclow, rref = 10k, netlist: extracted excitation_core, schematic for the rest |
| ofa_loop_bias (rref = 10k) | ff_1v98_70C_rchigh | vsd_tail_pfet_v = 1.4322, vsd_tail_nfet_v = 1.5279, pm_pfet_deg = 96.102 / 83.916, pm_nfet_deg = 81.587 / 92.499 | tail_headroom_pfet: at least 0.15 V, tail_headroom_nfet: at least 0.15 V | met | ofa_loop_bias, ff_1v98_70C_rchigh, rref = 10k, netlist: extracted excitation_core, schematic for the rest |
| function (rx = 50k) | ss_1v98_0C | ratio_error_pct = 0.013533, rx_measured_ohm = 49993, offset_uv = -2.7e-06, supply_ua = 5.7909, iloop_error_pct = -0.2482, loop_leakage_pa = 16.583 | ratio_error: at most 0.25 %, ratio_error_stretch: at most 0.05 % (stretch), offset: reported, loop_current: -3 to 3 %, loop_leakage: at most 200 pA | met | function, ss_1v98_0C, rx = 50k, netlist: extracted excitation_core, schematic for the rest |
| function (rx = 50k) | ff_1v62_70C | ratio_error_pct = 0.025295, rx_measured_ohm = 49987, offset_uv = 0.0008559, supply_ua = 5.8126, iloop_error_pct = -0.1935, loop_leakage_pa = 39.714 | ratio_error: at most 0.25 %, ratio_error_stretch: at most 0.05 % (stretch), offset: reported, loop_current: -3 to 3 %, loop_leakage: at most 200 pA | met | function, ff_1v62_70C, rx = 50k, netlist: extracted excitation_core, schematic for the rest |
| function (rx = 50k) | ss_1v62_0C_rclow | ratio_error_pct = 0.0098999, rx_measured_ohm = 50005, offset_uv = -1.35e-06, supply_ua = 5.7037, iloop_error_pct = -0.2616, loop_leakage_pa = 20.849 | ratio_error: at most 0.25 %, ratio_error_stretch: at most 0.05 % (stretch), offset: reported, loop_current: -3 to 3 %, loop_leakage: at most 200 pA | met | function, ss_1v62_0C_rclow, rx = 50k, netlist: extracted excitation_core, schematic for the rest |
| function (rx = 50k) | ff_1v98_70C_rchigh | ratio_error_pct = 0.0010009, rx_measured_ohm = 50000, offset_uv = 0.00073106, supply_ua = 5.9494, iloop_error_pct = -0.0195, loop_leakage_pa = 35.63 | ratio_error: at most 0.25 %, ratio_error_stretch: at most 0.05 % (stretch), offset: reported, loop_current: -3 to 3 %, loop_leakage: at most 200 pA | met | function, ff_1v98_70C_rchigh, rx = 50k, netlist: extracted excitation_core, schematic for the rest |
| testmode | ss_1v98_0C | ratio = 0.49993, offset_uv = 0.0044487 | testmode_ratio: 0.4975 to 0.5025 | met | testmode, ss_1v98_0C, netlist: extracted excitation_core, schematic for the rest |
| testmode | ff_1v62_70C | ratio = 0.49984, offset_uv = -0.0010065 | testmode_ratio: 0.4975 to 0.5025 | met | testmode, ff_1v62_70C, netlist: extracted excitation_core, schematic for the rest |
| testmode | ss_1v62_0C_rclow | ratio = 0.50014, offset_uv = -0.011266 | testmode_ratio: 0.4975 to 0.5025 | met | testmode, ss_1v62_0C_rclow, netlist: extracted excitation_core, schematic for the rest |
| testmode | ff_1v98_70C_rchigh | ratio = 0.50001, offset_uv = 1.375e-05 | testmode_ratio: 0.4975 to 0.5025 | met | testmode, ff_1v98_70C_rchigh, netlist: extracted excitation_core, schematic for the rest |

## Failures and misses

- excitation_noise, ss_1v98_0C, netlist: extracted excitation_core, schematic for the rest, in build/crossings/excitation_noise/spec/excitation_noise/ss_1v98_0C:
  - excitation_noise not met, excitation_noise_uvrms = 46.726 against at most 30 uVrms
  - ratio_noise not met, ratio_noise_pct = 0.046843 against at most 0.03 %
- excitation_noise, ff_1v62_70C, netlist: extracted excitation_core, schematic for the rest, in build/crossings/excitation_noise/spec/excitation_noise/ff_1v62_70C:
  - excitation_noise not met, excitation_noise_uvrms = 56.826 against at most 30 uVrms
  - ratio_noise not met, ratio_noise_pct = 0.056943 against at most 0.03 %
- excitation_noise, ss_1v62_0C_rclow, netlist: extracted excitation_core, schematic for the rest, in build/crossings/excitation_noise/spec/excitation_noise/ss_1v62_0C_rclow:
  - excitation_noise not met, excitation_noise_uvrms = 51.456 against at most 30 uVrms
  - ratio_noise not met, ratio_noise_pct = 0.051592 against at most 0.03 %
- excitation_noise, ff_1v98_70C_rchigh, netlist: extracted excitation_core, schematic for the rest, in build/crossings/excitation_noise/spec/excitation_noise/ff_1v98_70C_rchigh:
  - excitation_noise not met, excitation_noise_uvrms = 51.549 against at most 30 uVrms
  - ratio_noise not met, ratio_noise_pct = 0.051559 against at most 0.03 %

This file is generated by crossings/run_crossings.py with `python3 crossings/run_crossings.py -j 6`.
