# Crossings

The four locked corners do not cover every combination that the specification's ranges allow. These runs
take each block's shortest bench to the other crossings, and the whole circuit to the input common-mode
and full-scale cases of the design review and to a supply ramp with PD low. They run outside CI with
`make crossings JOBS=6` (2026-12-24, on the tree of commit 676773f: Cs1 at 0.67 pF and Cs2 at 0.25 pF with
their summer weights, tran_dc with the model's agreement), on the schematic of every block but gd_int1, which is its extraction. The
tables below were made by scripts/crossings_table.py from the logs of that run (build/crossings/blocks.log,
tran_dc.log and supply_ramp.log), with no mismatch samples.

| corner | process | VDD | temperature | passives |
|---|---|---|---|---|
| ss_cold_rcnom | ss | 1.62 V | -40 C | nominal |
| ff_hot_lowv | ff | 1.62 V | 105 C | nominal |
| ss_cold_rclow | ss | 1.62 V | -40 C | low |
| ff_hot_rchigh | ff | 1.98 V | 105 C | high |
| ff_cold | ff | 1.98 V | -40 C | nominal |
| ss_cold_cm085, ss_cold_cm095 | ss | 1.62 V | -40 C | high, input common mode 0.85 V and 0.95 V |
| ss_cold_vin_p05, ss_cold_vin_m05 | ss | 1.62 V | -40 C | high, input +0.5 V and -0.5 V |

## What failed

- OTA 1's DC gain is 49.5 dB at ff_hot_lowv against the 55 dB limit: the P-side output cascode leaves
  saturation at VCMO + 0.15 V there (ota1_sat gives 0.0099 V of margin there). The case is kept as row
  crossing_ota1_gain and listed unmet.
- bootsw_stress gives 2.053 V at ff_hot_rchigh and 2.011 V at ff_cold, both at a 1.98 V supply, against
  2.002 V at ff_hot in CI. review_bootsw_stress is listed unmet in signoff/pending with these figures.
- Every other row held at every crossing of the blocks and of tran_dc. At +-0.5 V of input at ss_cold x1 swings at most 0.0712 V and x2
  0.0623 V about their common modes, inside the MOSCAP window of 0.1 V (x2 was 0.157 V with Cs2 at 0.5 pF),
  main_dc is at most 0.067% of full scale and the model agrees with the transistors within 0.076% (dc_agree).
  No decision went against the summer input and no held decision changed in the four 268-clock runs.
- The supply ramp (10 us, PD low, CLK from 12 us) failed at ss_cold: READY rose at 13.96 us, on the second
  CLK edge, before RST had fallen for the last time (17.86 us), so the loop ran before the preset was
  released. BIASOK had risen at 5.49 us, when the supply was at 0.89 V, and the sequencer's flops did not all
  hold the reset there. The run before this one, on commit 0565767 with the same sequencer, bias block and
  bench, passed at ss_cold. The run detector has no supply threshold, so the release depends on where the
  ramp leaves the flops. The pin table now asks for PD high until the supply has reached 1.62 V, and
  supply_ramp, since rewritten as a 100 us ramp with CLK running and moved into CI (row
  review_l4_supply_ramp at ss_cold), holds that rule; the figures here are of the 10 us deck.
- At tt and ff_hot the same ramp raised READY 9.81 us after the ramp with READY under 0.05 V before BIASOK,
  and left both output common modes 10 to 14 mV from VCMO at the end of the 18-clock run. VREFP and the input
  are applied before the supply in this bench, a harsher case than a shared ramp.

## Figures

### ota1_loop

| corner | dc_gain_db | pm_deg | cm_pm_deg |
|---|---|---|---|
| ss_cold_rcnom | 68.401 | 87.44 | 81.83 |
| ff_hot_lowv | 49.489 | 87.19 | 84.99 |
| ss_cold_rclow | 68.01 | 87.06 | 81.47 |
| ff_hot_rchigh | 66.047 | 86.58 | 83.62 |
| ff_cold | 72.616 | 86.28 | 82.47 |
| ss_cold_rcnom vdd=1.62 | 68.401 | 87.44 | 81.83 |
| ff_hot_lowv vdd=1.62 | 49.489 | 87.19 | 84.99 |
| ss_cold_rclow vdd=1.62 | 68.01 | 87.06 | 81.47 |
| ff_hot_rchigh vdd=1.62 | 49.681 | 87.44 | 84.97 |
| ff_cold vdd=1.62 | 68.58 | 86.72 | 82.64 |

### int1_step

| corner | cs1_pf | cint1_pf | c1 | vstart | vbefore | vfinal | vcm_end | vmax_p | tlast | v_start | t_settle_us | static_err_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_rcnom | 0.66685 | 6.3299 | 0.10535 | 0.00051442 | -0.14886 | 0.14938 | 1.2322 | 1.3122 | 9.1517e-06 | 0.00051442 | 0.30574 | -0.5876 |
| ff_hot_lowv | 0.66685 | 6.2597 | 0.10653 | 0.00049623 | -0.14902 | 0.14795 | 1.2372 | 1.3145 | 9.1188e-06 | 0.00049623 | 0.27285 | -1.0091 |
| ss_cold_rclow | 0.58734 | 6.3299 | 0.092789 | 0.00046517 | -0.14876 | 0.14938 | 1.233 | 1.3178 | 9.098e-06 | 0.00046517 | 0.25207 | -0.619 |
| ff_hot_rchigh | 0.7513 | 6.384 | 0.11768 | 0.00059413 | -0.14885 | 0.14929 | 1.5104 | 1.587 | 9.1453e-06 | 0.00059413 | 0.29937 | -0.6182 |
| ff_cold | 0.66685 | 6.4665 | 0.10312 | 0.00051998 | -0.14877 | 0.14938 | 1.5081 | 1.5859 | 9.1315e-06 | 0.00051998 | 0.28555 | -0.61483 |

### moscap_cv

| corner | vcmo_v | vcmi_v | vdrive_v | c_var_pct | c_bias_pf | vov_min_v | c_var_cm085_pct | vov_min_cm085_v |
|---|---|---|---|---|---|---|---|---|
| ss_cold_rcnom | 1.2151 | 0.34718 | 0.86796 | 2.6615 | 0.70315 | 0.2667 | 3.3462 | 0.2167 |
| ff_hot_lowv | 1.2186 | 0.34814 | 0.87045 | 2.7675 | 0.69557 | 0.42818 | 3.3209 | 0.37818 |
| ss_cold_rclow | 1.2141 | 0.34688 | 0.86721 | 2.67 | 0.70308 | 0.26595 | 3.3586 | 0.21595 |
| ff_hot_rchigh | 1.4912 | 0.42602 | 1.0652 | 1.567 | 0.70943 | 0.62289 | 1.7771 | 0.57289 |
| ff_cold | 1.4885 | 0.4253 | 1.0632 | 1.3377 | 0.7185 | 0.49966 | 1.4937 | 0.44966 |

### ota2_loop

| corner | sat_margin_min_v | ota_op_ua | dc_gain_db | pm_deg | cm_pm_deg |
|---|---|---|---|---|---|
| ss_cold_rcnom | 0.047435 | 11.448 | 69.307 | 87.74 | 80.58 |
| ff_hot_lowv | 0.016897 | 14.962 | 48.538 | 87.9 | 82.66 |
| ss_cold_rclow | 0.045556 | 13.765 | 69.082 | 87.39 | 80.51 |
| ff_hot_rchigh | 0.076621 | 14.275 | 64.792 | 87.63 | 81.72 |
| ff_cold | 0.062346 | 12.87 | 72.716 | 87.45 | 80.36 |

### bias_start

| corner | t_start_ramp_us | t_start_zero_us | t_start_us | i_ib1_ua | biasok_t_us | biasok_zero_t_us |
|---|---|---|---|---|---|---|
| ss_cold_rcnom tramp=1e-05 | -0.29163 | 0.071982 | 0.071982 | 2.5741 | 5.4456 | 0.0075881 |
| ss_cold_rcnom tramp=0.001 | -25.595 | 0.072047 | 0.072047 | 2.5741 | 500 | 0.0075881 |
| ff_hot_lowv tramp=1e-05 | -0.48479 | 0.10459 | 0.10459 | 3.3741 | 4.9856 | 0.0067093 |
| ff_hot_lowv tramp=0.001 | -42.995 | 0.10464 | 0.10464 | 3.3741 | 499.81 | 0.0067092 |
| ss_cold_rclow tramp=1e-05 | -0.29601 | 0.069435 | 0.069435 | 3.0954 | 5.4456 | 0.0073202 |
| ss_cold_rclow tramp=0.001 | -26.395 | 0.069433 | 0.069433 | 3.0954 | 500 | 0.0073202 |
| ff_hot_rchigh tramp=1e-05 | -0.43534 | 0.14471 | 0.14471 | 3.2172 | 4.9847 | 0.0055584 |
| ff_hot_rchigh tramp=0.001 | -38.595 | 0.14498 | 0.14498 | 3.2172 | 499.81 | 0.0055584 |
| ff_cold tramp=1e-05 | -0.30089 | 0.080734 | 0.080734 | 2.8908 | 4.9856 | 0.0043099 |
| ff_cold tramp=0.001 | -26.395 | 0.08305 | 0.08305 | 2.8908 | 499.81 | 0.0043099 |
| ss_cold_rcnom | -0.29163 | 0.071982 | 0.071982 | 2.5741 | 5.4456 | 0.0075881 |
| ff_hot_lowv | -0.48479 | 0.10459 | 0.10459 | 3.3741 | 4.9856 | 0.0067093 |
| ss_cold_rclow | -0.29601 | 0.069435 | 0.069435 | 3.0954 | 5.4456 | 0.0073202 |
| ff_hot_rchigh | -0.43534 | 0.14471 | 0.14471 | 3.2172 | 4.9847 | 0.0055584 |
| ff_cold | -0.30089 | 0.080734 | 0.080734 | 2.8908 | 4.9856 | 0.0043099 |

### switch_ron

| corner | ron_tg_kohm | ron_nlvt1_kohm | ron_nlvt2_kohm | ron_nlvt_kohm | ron_plvt_kohm | ron_cmfb_p_kohm | ron_cmfb_n_kohm | ron_vrefn_kohm | ron_vrefp_kohm | ron_boot_kohm |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_rcnom | 29.141 | 0.75384 | 1.7067 | 1.7067 | 2.5535 | 13.522 | 19.681 | 1.0359 | 1.9334 | 0.24065 |
| ff_hot_lowv | 6.9926 | 0.78074 | 1.5611 | 1.5611 | 2.0498 | 9.7404 | 6.6567 | 0.93084 | 1.7556 | 0.28714 |
| ss_cold_rclow | 29.141 | 0.75384 | 1.7067 | 1.7067 | 2.5535 | 13.522 | 19.681 | 1.0359 | 1.9334 | 0.28403 |
| ff_hot_rchigh | 4.7305 | 0.51376 | 1.0366 | 1.0366 | 2.1116 | 10.004 | 3.2457 | 0.55755 | 1.7985 | 0.21819 |
| ff_cold | 4.2424 | 0.33306 | 0.68222 | 0.68222 | 1.7522 | 8.7635 | 2.21 | 0.36035 | 1.4203 | 0.1388 |

### comp_decide

| corner | ts0 | tp1f0 | tp2r0 | tp2d0 | dend0 | ts1 | tp1f1 | tp2r1 | tp2d1 | dend1 | td1 | tp2f1 | tp1r1 | ts2 | tp1f2 | tp2r2 | tp2d2 | dend2 | tp2f2 | tp1r2 | ts3 | tp1f3 | tp2r3 | tp2d3 | dend3 | td3 | tp2f3 | tp1r3 | ts4 | tp1f4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_rcnom | 1.1798e-06 | 1.1798e-06 | 1.2053e-06 | 1.3109e-06 | 2.4636e-09 | 3.1329e-06 | 3.1329e-06 | 3.1585e-06 | 3.264e-06 | 1.62 | 3.1349e-06 | 2.1561e-06 | 2.182e-06 | 5.086e-06 | 5.0861e-06 | 5.1116e-06 | 5.2171e-06 | 1.62 | 4.1092e-06 | 4.1352e-06 | 7.0392e-06 | 7.0392e-06 | 7.0647e-06 | 7.1703e-06 | 2.4615e-09 | 7.0409e-06 | 6.0623e-06 | 6.0883e-06 | 8.9923e-06 | 8.9923e-06 and 52 more |
| ff_hot_lowv | 1.1791e-06 | 1.1791e-06 | 1.2016e-06 | 1.2873e-06 | 3.1383e-06 | 3.1322e-06 | 3.1323e-06 | 3.1548e-06 | 3.2404e-06 | 1.62 | 3.1331e-06 | 2.1554e-06 | 2.1782e-06 | 5.0854e-06 | 5.0854e-06 | 5.1079e-06 | 5.1935e-06 | 1.62 | 4.1085e-06 | 4.1314e-06 | 7.0385e-06 | 7.0385e-06 | 7.061e-06 | 7.1467e-06 | 3.1383e-06 | 7.0392e-06 | 6.0616e-06 | 6.0845e-06 | 8.9916e-06 | 8.9916e-06 and 52 more |
| ss_cold_rclow | 1.1798e-06 | 1.1798e-06 | 1.2004e-06 | 1.2819e-06 | 1.2686e-08 | 3.1329e-06 | 3.1329e-06 | 3.1535e-06 | 3.235e-06 | 1.62 | 3.1349e-06 | 2.1561e-06 | 2.177e-06 | 5.086e-06 | 5.0861e-06 | 5.1066e-06 | 5.1881e-06 | 1.62 | 4.1092e-06 | 4.1301e-06 | 7.0392e-06 | 7.0392e-06 | 7.0598e-06 | 7.1412e-06 | 2.4623e-09 | 7.0409e-06 | 6.0623e-06 | 6.0832e-06 | 8.9923e-06 | 8.9923e-06 and 52 more |
| ff_hot_rchigh | 1.1787e-06 | 1.1787e-06 | 1.2028e-06 | 1.3093e-06 | 2.987e-06 | 3.1318e-06 | 3.1318e-06 | 3.1559e-06 | 3.2624e-06 | 1.98 | 3.1324e-06 | 2.155e-06 | 2.1794e-06 | 5.0849e-06 | 5.085e-06 | 5.109e-06 | 5.2156e-06 | 1.98 | 4.1081e-06 | 4.1326e-06 | 7.0381e-06 | 7.0381e-06 | 7.0622e-06 | 7.1687e-06 | 2.987e-06 | 7.0385e-06 | 6.0612e-06 | 6.0857e-06 | 8.9912e-06 | 8.9912e-06 and 52 more |
| ff_cold | 1.1788e-06 | 1.1788e-06 | 1.1962e-06 | 1.2817e-06 | 3.9115e-08 | 3.1319e-06 | 3.1319e-06 | 3.1493e-06 | 3.2349e-06 | 1.98 | 3.1325e-06 | 2.1549e-06 | 2.1726e-06 | 5.085e-06 | 5.085e-06 | 5.1024e-06 | 5.188e-06 | 1.98 | 4.108e-06 | 4.1257e-06 | 7.0381e-06 | 7.0382e-06 | 7.0556e-06 | 7.1411e-06 | 5.3069e-09 | 7.0386e-06 | 6.0612e-06 | 6.0788e-06 | 8.9913e-06 | 8.9913e-06 and 52 more |

### ota1_sat

| corner | sat_margin_min_v | ota_op_ua |
|---|---|---|
| ss_cold_rcnom | 0.047776 | 25.783 |
| ff_hot_lowv | 0.0098528 | 33.807 |
| ss_cold_rclow | 0.045912 | 31.018 |
| ff_hot_rchigh | 0.076911 | 32.256 |
| ff_cold | 0.062773 | 28.914 |

### bootsw_stress

| corner | bootsw_vmax_v | gate_plate_max_v |
|---|---|---|
| ss_cold_rcnom | 1.8672 | 1.5084 |
| ff_hot_lowv | 1.7294 | 1.5072 |
| ss_cold_rclow | 1.8707 | 1.4838 |
| ff_hot_rchigh | 2.0528 | 1.8651 |
| ff_cold | 2.0105 | 1.8283 |

### offset_comp

| corner | t_up | t_down | d_turn | comp_offset_mv | comp_hysteresis_mv |
|---|---|---|---|---|---|
| ss_cold_rcnom | 1.2153e-05 | 3.6253e-05 | 1.62 | 0.00094606 | 0.2646 |
| ff_hot_lowv | 1.2152e-05 | 3.6252e-05 | 1.62 | 0.00049792 | 0.25852 |
| ss_cold_rclow | 1.2153e-05 | 3.6253e-05 | 1.62 | 0.00094606 | 0.2646 |
| ff_hot_rchigh | 1.2152e-05 | 3.6251e-05 | 1.98 | 0.00039834 | 0.25658 |
| ff_cold | 1.2152e-05 | 3.6251e-05 | 1.98 | 0.00042324 | 0.25631 |

### tran_dc

| corner | dc_estimate_v | dc_err_pct_fs | i_active_ua | x1p_swing_v | x1n_swing_v | x2p_swing_v | x2n_swing_v | x1_swing_v | x2_swing_v | decisions | decisions_wrong | decisions_flipped | noise_db | noise_ideal_db | noise_excess_db | ota1_offset_blocks_mv | ota1_offset_loop_mv | dc_model_v | dc_agree_pct_fs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_cm085 | 0.30006 | 0.0128 | 37.597 | 0.0618 | 0.0619 | 0.0187 | 0.0186 | 0.0619 | 0.0187 | 261 | 0 | 0 | -52.91 | -53.67 | 0.76 | -0 | -0.0001 | 0.30006 | 0 |
| ss_cold_cm095 | 0.29991 | 0.0177 | 37.617 | 0.0682 | 0.0679 | 0.0225 | 0.0226 | 0.0682 | 0.0226 | 261 | 0 | 0 | -50.34 | -53.67 | 3.33 | -0 | -0.0001 | 0.30006 | 0.0305 |
| ss_cold_vin_p05 | 0.49995 | 0.0092 | 37.599 | 0.0707 | 0.0712 | 0.0605 | 0.0605 | 0.0712 | 0.0605 | 261 | 0 | 0 | -46.93 | -53.91 | 6.97 | -0 | 0.0001 | 0.49995 | 0 |
| ss_cold_vin_m05 | -0.50034 | 0.0671 | 37.598 | 0.0704 | 0.0701 | 0.0623 | 0.0623 | 0.0704 | 0.0623 | 261 | 0 | 0 | -44.7 | -53.91 | 9.21 | -0 | -0.0003 | -0.49995 | 0.0763 |

### supply_ramp

| corner | t_biasok | t_rst_fall | t_ready | ready_before_max_v | ready_end | t_ready_ramp_us | ready_before_biasok_v | x1_cm_err_mv | x2_cm_err_mv |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5.0003e-06 | 1.7861e-05 | 1.9814e-05 | 0.036633 | 1.8 | 9.814 | 0.036633 | 12.337 | 11.682 |
| ff_hot | 5.0001e-06 | 1.7861e-05 | 1.9814e-05 | 0.020684 | 1.98 | 9.8138 | 0.020684 | 14.004 | 9.8641 |

ss_cold printed no figures, because the deck stopped on its own check (What failed). Its measures before the
check were t_biasok = 5.487 us, t_rst_fall = 17.86 us and t_ready = 13.96 us.
