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
| excitation_noise | ss_1v98_0C | excitation_noise_uvrms = 44.743, ratio_noise_pct = 0.04485 | excitation_noise: at most 30 uVrms, ratio_noise: at most 0.03 % | **not met** (excitation_noise, ratio_noise) | excitation_noise, ss_1v98_0C, netlist: extracted excitation_core, schematic for the rest |
| excitation_noise | ff_1v62_70C | excitation_noise_uvrms = 58.536, ratio_noise_pct = 0.058387 | excitation_noise: at most 30 uVrms, ratio_noise: at most 0.03 % | **not met** (excitation_noise, ratio_noise) | excitation_noise, ff_1v62_70C, netlist: extracted excitation_core, schematic for the rest |
| excitation_noise | ss_1v62_0C_rclow | excitation_noise_uvrms = 49.307, ratio_noise_pct = 0.049437 | excitation_noise: at most 30 uVrms, ratio_noise: at most 0.03 % | **not met** (excitation_noise, ratio_noise) | excitation_noise, ss_1v62_0C_rclow, netlist: extracted excitation_core, schematic for the rest |
| excitation_noise | ff_1v98_70C_rchigh | excitation_noise_uvrms = 53.371, ratio_noise_pct = 0.052752 | excitation_noise: at most 30 uVrms, ratio_noise: at most 0.03 % | **not met** (excitation_noise, ratio_noise) | excitation_noise, ff_1v98_70C_rchigh, netlist: extracted excitation_core, schematic for the rest |
| noise | ss_1v98_0C | noise_uvrms = 7.2897 | noise: at most 10 uVrms | met | noise, ss_1v98_0C, netlist: schematic |
| noise | ff_1v62_70C | noise_uvrms = 8.9175 | noise: at most 10 uVrms | met | noise, ff_1v62_70C, netlist: schematic |
| noise | ss_1v62_0C_rclow | noise_uvrms = 7.4957 | noise: at most 10 uVrms | met | noise, ss_1v62_0C_rclow, netlist: schematic |
| noise | ff_1v98_70C_rchigh | noise_uvrms = 8.6291 | noise: at most 10 uVrms | met | noise, ff_1v98_70C_rchigh, netlist: schematic |
| ia_loop | ss_1v98_0C | pm_dm_deg = 109.12, pm_cm_deg = 85.092, gain_10mv = 3.9996, gain_100mv = 3.9996, aol_pos_db = 96.005, aol_neg_db = 96.005 | ia_differential_phase_margin: at least 55 deg, ia_common_mode_phase_margin: at least 55 deg | met | ia_loop, ss_1v98_0C, netlist: schematic |
| ia_loop | ff_1v62_70C | pm_dm_deg = 88.039, pm_cm_deg = 63.63, gain_10mv = 3.9994, gain_100mv = 3.9994, aol_pos_db = 93.882, aol_neg_db = 93.882 | ia_differential_phase_margin: at least 55 deg, ia_common_mode_phase_margin: at least 55 deg | met | ia_loop, ff_1v62_70C, netlist: schematic |
| ia_loop | ss_1v62_0C_rclow | pm_dm_deg = 91.76, pm_cm_deg = 67.784, gain_10mv = 3.9992, gain_100mv = 3.999, aol_pos_db = 92.935, aol_neg_db = 92.935 | ia_differential_phase_margin: at least 55 deg, ia_common_mode_phase_margin: at least 55 deg | met | ia_loop, ss_1v62_0C_rclow, netlist: schematic |
| ia_loop | ff_1v98_70C_rchigh | pm_dm_deg = 105.79, pm_cm_deg = 81.747, gain_10mv = 3.9995, gain_100mv = 3.9995, aol_pos_db = 95.398, aol_neg_db = 95.398 | ia_differential_phase_margin: at least 55 deg, ia_common_mode_phase_margin: at least 55 deg | met | ia_loop, ff_1v98_70C_rchigh, netlist: schematic |
| ofa_loop (rref = 10k) | ss_1v98_0C | pm_pfet_deg = 105.52 / 91.771, pm_nfet_deg = 89.729 / 103.01, cm_step_overshoot_pct = 3.4297 / 3.5986, cm_step_settle_us = 14.959 / 15.651 | ofa_pfet_phase_margin: at least 55 deg, ofa_nfet_phase_margin: at least 55 deg | met | ofa_loop, ss_1v98_0C, rref = 10k, netlist: extracted |
| ofa_loop (rref = 1meg) | ss_1v98_0C | pm_pfet_deg = 0 / 79.432, pm_nfet_deg = 0 / 104.03, cm_step_overshoot_pct = 228.82 / 62.767, cm_step_settle_us = 609.64 / 318.6 | ofa_pfet_phase_margin: at least 55 deg, ofa_nfet_phase_margin: at least 55 deg | **not met** (ofa_pfet_phase_margin, ofa_nfet_phase_margin) | ofa_loop, ss_1v98_0C, rref = 1meg, netlist: extracted |
| ofa_loop (rref = 10k) | ff_1v62_70C | pm_pfet_deg = 99.484 / 86.744, pm_nfet_deg = 85.158 / 97.571, cm_step_overshoot_pct = 3.3862 / 3.5221, cm_step_settle_us = 15.215 / 15.801 | ofa_pfet_phase_margin: at least 55 deg, ofa_nfet_phase_margin: at least 55 deg | met | ofa_loop, ff_1v62_70C, rref = 10k, netlist: extracted |
| ofa_loop (rref = 1meg) | ff_1v62_70C | pm_pfet_deg = 100.51 / 79.412, pm_nfet_deg = 75.987 / 99.263, cm_step_overshoot_pct = 130.9 / 48.115, cm_step_settle_us = 385.86 / 206.38 | ofa_pfet_phase_margin: at least 55 deg, ofa_nfet_phase_margin: at least 55 deg | met | ofa_loop, ff_1v62_70C, rref = 1meg, netlist: extracted |
| ofa_loop (rref = 10k) | ss_1v62_0C_rclow | pm_pfet_deg = 98.805 / 85.943, pm_nfet_deg = 84.536 / 97.392, cm_step_overshoot_pct = 3.8688 / 4.0595, cm_step_settle_us = 15.223 / 15.713 | ofa_pfet_phase_margin: at least 55 deg, ofa_nfet_phase_margin: at least 55 deg | met | ofa_loop, ss_1v62_0C_rclow, rref = 10k, netlist: extracted |
| ofa_loop (rref = 1meg) | ss_1v62_0C_rclow | pm_pfet_deg = 99.171 / 76.512, pm_nfet_deg = 74.046 / 100.2, cm_step_overshoot_pct = 209.66 / 62.494, cm_step_settle_us = 484.74 / 269.35 | ofa_pfet_phase_margin: at least 55 deg, ofa_nfet_phase_margin: at least 55 deg | met | ofa_loop, ss_1v62_0C_rclow, rref = 1meg, netlist: extracted |
| ofa_loop (rref = 10k) | ff_1v98_70C_rchigh | pm_pfet_deg = 105.75 / 92.204, pm_nfet_deg = 89.853 / 102.76, cm_step_overshoot_pct = 3.0047 / 3.125, cm_step_settle_us = 14.759 / 15.513 | ofa_pfet_phase_margin: at least 55 deg, ofa_nfet_phase_margin: at least 55 deg | met | ofa_loop, ff_1v98_70C_rchigh, rref = 10k, netlist: extracted |
| ofa_loop (rref = 1meg) | ff_1v98_70C_rchigh | pm_pfet_deg = 105.23 / 82.389, pm_nfet_deg = 77.93 / 102.86, cm_step_overshoot_pct = 133.37 / 48.283, cm_step_settle_us = 462.22 / 230.11 | ofa_pfet_phase_margin: at least 55 deg, ofa_nfet_phase_margin: at least 55 deg | met | ofa_loop, ff_1v98_70C_rchigh, rref = 1meg, netlist: extracted |
| ofa_loop_bias (rref = 10k) | ss_1v98_0C | vsd_tail_pfet_v = 0.87248, vsd_tail_nfet_v = 0.97112, pm_pfet_deg = 103.99 / 90.43, pm_nfet_deg = 88.539 / 101.6 | tail_headroom_pfet: at least 0.15 V, tail_headroom_nfet: at least 0.15 V | met | ofa_loop_bias, ss_1v98_0C, rref = 10k, netlist: extracted excitation_core, schematic for the rest |
| ofa_loop_bias (rref = 10k) | ff_1v62_70C | vsd_tail_pfet_v = 1.1205, vsd_tail_nfet_v = 1.2023, pm_pfet_deg = 101.35 / 88.748, pm_nfet_deg = 87.167 / 94.525 | tail_headroom_pfet: at least 0.15 V, tail_headroom_nfet: at least 0.15 V | met | ofa_loop_bias, ff_1v62_70C, rref = 10k, netlist: extracted excitation_core, schematic for the rest |
| ofa_loop_bias (rref = 10k) | ss_1v62_0C_rclow | vsd_tail_pfet_v = 0.51382, vsd_tail_nfet_v = 0.61244, pm_pfet_deg = 97.875 / 85.122, pm_nfet_deg = 83.882 / 96.581 | tail_headroom_pfet: at least 0.15 V, tail_headroom_nfet: at least 0.15 V | met | ofa_loop_bias, ss_1v62_0C_rclow, rref = 10k, netlist: extracted excitation_core, schematic for the rest |
| ofa_loop_bias (rref = 10k) | ff_1v98_70C_rchigh | vsd_tail_pfet_v = 1.479, vsd_tail_nfet_v = 1.5617, pm_pfet_deg = 106.72 / 93.387, pm_nfet_deg = 89.271 / 97.26 | tail_headroom_pfet: at least 0.15 V, tail_headroom_nfet: at least 0.15 V | met | ofa_loop_bias, ff_1v98_70C_rchigh, rref = 10k, netlist: extracted excitation_core, schematic for the rest |
| function (rx = 50k) | ss_1v98_0C | ratio_error_pct = 0.0086456, rx_measured_ohm = 49996, offset_uv = -1.2375e-06, supply_ua = 5.7906, iloop_error_pct = -0.2354, loop_leakage_pa = 17 | ratio_error: at most 0.25 %, ratio_error_stretch: at most 0.05 % (stretch), offset: reported, loop_current: -3 to 3 %, loop_leakage: at most 200 pA | met | function, ss_1v98_0C, rx = 50k, netlist: extracted excitation_core, schematic for the rest |
| function (rx = 50k) | ff_1v62_70C | ratio_error_pct = 0.033617, rx_measured_ohm = 49983, offset_uv = 0.00086649, supply_ua = 5.8202, iloop_error_pct = 0.447, loop_leakage_pa = 40 | ratio_error: at most 0.25 %, ratio_error_stretch: at most 0.05 % (stretch), offset: reported, loop_current: -3 to 3 %, loop_leakage: at most 200 pA | met | function, ff_1v62_70C, rx = 50k, netlist: extracted excitation_core, schematic for the rest |
| function (rx = 50k) | ss_1v62_0C_rclow | ratio_error_pct = 0.018291, rx_measured_ohm = 49991, offset_uv = -1.075e-06, supply_ua = 5.7007, iloop_error_pct = -0.2601, loop_leakage_pa = 20 | ratio_error: at most 0.25 %, ratio_error_stretch: at most 0.05 % (stretch), offset: reported, loop_current: -3 to 3 %, loop_leakage: at most 200 pA | met | function, ss_1v62_0C_rclow, rx = 50k, netlist: extracted excitation_core, schematic for the rest |
| function (rx = 50k) | ff_1v98_70C_rchigh | ratio_error_pct = 0.0061739, rx_measured_ohm = 49997, offset_uv = 0.00074717, supply_ua = 5.964, iloop_error_pct = 1.314, loop_leakage_pa = 30 | ratio_error: at most 0.25 %, ratio_error_stretch: at most 0.05 % (stretch), offset: reported, loop_current: -3 to 3 %, loop_leakage: at most 200 pA | met | function, ff_1v98_70C_rchigh, rx = 50k, netlist: extracted excitation_core, schematic for the rest |
| testmode | ss_1v98_0C | ratio = 0.49996, offset_uv = 0.0051262 | testmode_ratio: 0.4975 to 0.5025 | met | testmode, ss_1v98_0C, netlist: extracted excitation_core, schematic for the rest |
| testmode | ff_1v62_70C | ratio = 0.4998, offset_uv = -0.02294 | testmode_ratio: 0.4975 to 0.5025 | met | testmode, ff_1v62_70C, netlist: extracted excitation_core, schematic for the rest |
| testmode | ss_1v62_0C_rclow | ratio = 0.49973, offset_uv = -0.020874 | testmode_ratio: 0.4975 to 0.5025 | met | testmode, ss_1v62_0C_rclow, netlist: extracted excitation_core, schematic for the rest |
| testmode | ff_1v98_70C_rchigh | ratio = 0.49999, offset_uv = 0.0012137 | testmode_ratio: 0.4975 to 0.5025 | met | testmode, ff_1v98_70C_rchigh, netlist: extracted excitation_core, schematic for the rest |

## Failures and misses

- excitation_noise, ss_1v98_0C, netlist: extracted excitation_core, schematic for the rest, in build/crossings/excitation_noise/spec/excitation_noise/ss_1v98_0C:
  - excitation_noise not met, excitation_noise_uvrms = 44.743 against at most 30 uVrms
  - ratio_noise not met, ratio_noise_pct = 0.04485 against at most 0.03 %
- excitation_noise, ff_1v62_70C, netlist: extracted excitation_core, schematic for the rest, in build/crossings/excitation_noise/spec/excitation_noise/ff_1v62_70C:
  - excitation_noise not met, excitation_noise_uvrms = 58.536 against at most 30 uVrms
  - ratio_noise not met, ratio_noise_pct = 0.058387 against at most 0.03 %
- excitation_noise, ss_1v62_0C_rclow, netlist: extracted excitation_core, schematic for the rest, in build/crossings/excitation_noise/spec/excitation_noise/ss_1v62_0C_rclow:
  - excitation_noise not met, excitation_noise_uvrms = 49.307 against at most 30 uVrms
  - ratio_noise not met, ratio_noise_pct = 0.049437 against at most 0.03 %
- excitation_noise, ff_1v98_70C_rchigh, netlist: extracted excitation_core, schematic for the rest, in build/crossings/excitation_noise/spec/excitation_noise/ff_1v98_70C_rchigh:
  - excitation_noise not met, excitation_noise_uvrms = 53.371 against at most 30 uVrms
  - ratio_noise not met, ratio_noise_pct = 0.052752 against at most 0.03 %
- ofa_loop, ss_1v98_0C, rref = 1meg, netlist: extracted, in build/crossings/ofa_loop/spec/ofa_loop/ss_1v98_0C_rref_1meg:
  - ofa_pfet_phase_margin not met, pm_pfet_deg = 0 / 79.432 against at least 55 deg
  - ofa_nfet_phase_margin not met, pm_nfet_deg = 0 / 104.03 against at least 55 deg
  - log: note: state 1 common-mode step has not settled, margins set to 0
  - log: note: state 1 pfet break crosses at 3109.8 Hz
  - log: note: state 1 nfet break crosses at 3014.05 Hz
  - log: note: state 1 common-mode margin 0 deg
  - log: note: state 2 pfet break crosses at 2815.73 Hz
  - log: note: state 2 nfet break crosses at 3086.01 Hz
  - log: note: state 2 common-mode margin 76.8104 deg

This file is generated by crossings/run_crossings.py with `make crossings`, which runs `python3 crossings/run_crossings.py -j 2`.
