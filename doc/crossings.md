# Crossings

The four locked corners do not cover every combination that the specification's ranges allow. These runs
take each block's shortest bench to the other crossings, the whole circuit to the input common-mode and
full-scale cases of the design review, and supply_ramp to tt and ff_hot beside CI's ss_cold. They run outside
CI with `make crossings JOBS=6` (2026-12-24, on the tree of commit efeb6f3: VCMO at 0.723 VDD, the whole-circuit
decks with rshunt = 1e14), on the schematic of every block but gd_int1, which is its extraction. The tables
below were made by scripts/crossings_table.py from the logs of that run (build/crossings/blocks.log,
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

- bootsw_stress gives 2.053 V at ff_hot_rchigh and 2.017 V at ff_cold, both at a 1.98 V supply, against
  2.002 V at ff_hot in CI. review_bootsw_stress is listed unmet in signoff/pending with these figures.
- Every other row held at every crossing of the blocks, of tran_dc and of supply_ramp. OTA 1's DC gain is
  at least 59.88 dB and OTA 2's 57.99 dB at every crossing (rows crossing_ota1_gain and crossing_ota2_gain
  hold ff_hot at 1.62 V in CI); with VCMO at 0.753 VDD OTA 1 gave 49.5 dB at ff_hot_lowv. At +-0.5 V of input
  at ss_cold x1 swings at most 0.0709 V and x2 0.0633 V about their common modes (x1 0.0719 V at an input
  common mode of 0.95 V), inside the MOSCAP window of 0.1 V, main_dc is at most 0.067% of full scale and the model agrees with the transistors within 0.076%
  (dc_agree). No decision went against the summer input and no held decision changed in the four 268-clock
  runs.
- supply_ramp ramps the supply over 100 us with CLK running. With PD low READY first rises at a supply of
  0.71 V (tt), 0.95 V (ss_cold) and 0.47 V (ff_hot); under the pin table's rule (PD high until 1.62 V) READY
  rises 8.1 to 9.7 us after PD falls and the loop converts at all three.

## Figures

### ota1_loop

| corner | dc_gain_db | loop_gain_db | pm_deg | cm_pm_deg |
|---|---|---|---|---|
| ss_cold_rcnom | 70.516 | 67.75 | 87.41 | 81.98 |
| ff_hot_lowv | 59.932 | 58.117 | 86.81 | 83.91 |
| ss_cold_rclow | 70.43 | 67.759 | 87.02 | 81.54 |
| ff_hot_rchigh | 70.014 | 67.226 | 86.57 | 83.46 |
| ff_cold | 73.211 | 70.039 | 86.33 | 82.45 |
| ss_cold_rcnom vdd=1.62 | 70.516 | 67.75 | 87.41 | 81.98 |
| ff_hot_lowv vdd=1.62 | 59.932 | 58.117 | 86.81 | 83.91 |
| ss_cold_rclow vdd=1.62 | 70.43 | 67.759 | 87.02 | 81.54 |
| ff_hot_rchigh vdd=1.62 | 59.881 | 57.975 | 87.16 | 84.12 |
| ff_cold vdd=1.62 | 70.68 | 67.898 | 86.68 | 82.56 |

### int1_step

| corner | cs1_pf | cint1_pf | c1 | t2 | tp2 | tdn | vstart | vbefore | vfinal | vcm_end | vmax_p | tlast | v_start | p2_delay_ns | dn_delay_ns | step_v | t_settle_us | static_err_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_rcnom | 0.66685 | 6.2871 | 0.10607 | 8.8369e-06 | 8.8622e-06 | 8.9624e-06 | 0.0011798 | -0.14878 | 0.1492 | 1.1807 | 1.2589 | 9.227e-06 | 0.0011798 | 25.244 | 100.2 | 0.29798 | 0.3901 | 0.67307 |
| ff_hot_lowv | 0.66685 | 6.2151 | 0.1073 | 8.8369e-06 | 8.8592e-06 | 8.9426e-06 | 0.0012 | -0.14876 | 0.14787 | 1.1811 | 1.2574 | 9.1733e-06 | 0.0012 | 22.282 | 83.408 | 0.29663 | 0.3364 | 1.123 |
| ss_cold_rclow | 0.58734 | 6.2871 | 0.09342 | 8.8369e-06 | 8.8576e-06 | 8.935e-06 | 0.0010212 | -0.14879 | 0.14922 | 1.1813 | 1.2641 | 9.1455e-06 | 0.0010212 | 20.662 | 77.441 | 0.29802 | 0.30858 | 0.66047 |
| ff_hot_rchigh | 0.7513 | 6.3524 | 0.11827 | 8.8369e-06 | 8.8608e-06 | 8.9656e-06 | 0.0014559 | -0.14854 | 0.14914 | 1.4443 | 1.5201 | 9.2252e-06 | 0.0014559 | 23.9 | 104.76 | 0.29769 | 0.38827 | 0.77073 |
| ff_cold | 0.66685 | 6.4396 | 0.10356 | 8.8369e-06 | 8.854e-06 | 8.9372e-06 | 0.00124 | -0.14858 | 0.14922 | 1.4471 | 1.5233 | 9.1834e-06 | 0.00124 | 17.105 | 83.189 | 0.2978 | 0.34647 | 0.73443 |

### moscap_cv

| corner | vcmo_v | vcmi_v | vdrive_v | c_var_pct | c_bias_pf | vov_min_v | c_var_cm085_pct | vov_min_cm085_v |
|---|---|---|---|---|---|---|---|---|
| ss_cold_rcnom | 1.1655 | 0.34718 | 0.81836 | 3.3394 | 0.69824 | 0.2171 | 4.3681 | 0.1671 |
| ff_hot_lowv | 1.1691 | 0.34822 | 0.82093 | 3.3149 | 0.69052 | 0.37866 | 4.0358 | 0.32866 |
| ss_cold_rclow | 1.1645 | 0.34688 | 0.81765 | 3.3512 | 0.69816 | 0.21639 | 4.3859 | 0.16639 |
| ff_hot_rchigh | 1.4307 | 0.42613 | 1.0046 | 1.8282 | 0.70587 | 0.56228 | 2.1077 | 0.51228 |
| ff_cold | 1.4278 | 0.4253 | 1.0025 | 1.5324 | 0.71543 | 0.4389 | 1.7448 | 0.3889 |

### ota2_loop

| corner | sat_margin_min_v | ota_op_ua | dc_gain_db | loop_gain_db | pm_deg | cm_pm_deg |
|---|---|---|---|---|---|---|
| ss_cold_rcnom | 0.04773 | 11.448 | 70.809 | 68.538 | 87.79 | 80.6 |
| ff_hot_lowv | 0.065069 | 14.964 | 58.409 | 56.069 | 87.57 | 81.88 |
| ss_cold_rclow | 0.045861 | 13.766 | 70.78 | 68.657 | 87.43 | 80.5 |
| ff_hot_rchigh | 0.077152 | 14.275 | 69.269 | 66.811 | 87.62 | 81.65 |
| ff_cold | 0.062581 | 12.871 | 73.219 | 70.989 | 87.46 | 80.36 |
| ss_cold_rcnom vdd=1.62 | 0.04773 | 11.448 | 70.809 | 68.538 | 87.79 | 80.6 |
| ff_hot_lowv vdd=1.62 | 0.065069 | 14.964 | 58.409 | 56.069 | 87.57 | 81.88 |
| ss_cold_rclow vdd=1.62 | 0.045861 | 13.766 | 70.78 | 68.657 | 87.43 | 80.5 |
| ff_hot_rchigh vdd=1.62 | 0.067768 | 12.916 | 57.997 | 55.504 | 87.89 | 82.03 |
| ff_cold vdd=1.62 | 0.053335 | 11.086 | 70.853 | 68.59 | 87.61 | 80.52 |

### bias_start

| corner | t_start_ramp_us | t_start_zero_us | t_start_us | i_ib1_ua | biasok_t_us | biasok_zero_t_us |
|---|---|---|---|---|---|---|
| ss_cold_rcnom tramp=1e-05 | -0.29094 | 0.071989 | 0.071989 | 2.5741 | 5.4456 | 0.007588 |
| ss_cold_rcnom tramp=0.001 | -25.595 | 0.072053 | 0.072053 | 2.5741 | 500 | 0.007588 |
| ff_hot_lowv tramp=1e-05 | -0.48394 | 0.10452 | 0.10452 | 3.3741 | 4.9856 | 0.006707 |
| ff_hot_lowv tramp=0.001 | -42.995 | 0.10456 | 0.10456 | 3.3741 | 499.81 | 0.006707 |
| ss_cold_rclow tramp=1e-05 | -0.29372 | 0.069416 | 0.069416 | 3.0954 | 5.4456 | 0.0073197 |
| ss_cold_rclow tramp=0.001 | -26.395 | 0.069414 | 0.069414 | 3.0954 | 500 | 0.0073197 |
| ff_hot_rchigh tramp=1e-05 | -0.43505 | 0.14531 | 0.14531 | 3.2172 | 4.985 | 0.0055582 |
| ff_hot_rchigh tramp=0.001 | -38.595 | 0.14524 | 0.14524 | 3.2172 | 499.81 | 0.0055582 |
| ff_cold tramp=1e-05 | -0.3007 | 0.079605 | 0.079605 | 2.8908 | 4.9856 | 0.0043097 |
| ff_cold tramp=0.001 | -26.395 | 0.079828 | 0.079828 | 2.8908 | 499.81 | 0.0043097 |
| ss_cold_rcnom | -0.29094 | 0.071989 | 0.071989 | 2.5741 | 5.4456 | 0.007588 |
| ff_hot_lowv | -0.48394 | 0.10452 | 0.10452 | 3.3741 | 4.9856 | 0.006707 |
| ss_cold_rclow | -0.29372 | 0.069416 | 0.069416 | 3.0954 | 5.4456 | 0.0073197 |
| ff_hot_rchigh | -0.43505 | 0.14531 | 0.14531 | 3.2172 | 4.985 | 0.0055582 |
| ff_cold | -0.3007 | 0.079605 | 0.079605 | 2.8908 | 4.9856 | 0.0043097 |

### switch_ron

| corner | ron_tg_kohm | ron_nlvt1_kohm | ron_nlvt2_kohm | ron_nlvt_kohm | ron_plvt_kohm | ron_cmfb_p_kohm | ron_cmfb_n_kohm | ron_vrefn_kohm | ron_vrefp_kohm | ron_boot_kohm |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_rcnom | 29.141 | 0.75384 | 1.7067 | 1.7067 | 3.6269 | 18.794 | 19.681 | 1.0359 | 1.9334 | 0.24065 |
| ff_hot_lowv | 6.9926 | 0.78074 | 1.5611 | 1.5611 | 2.407 | 11.387 | 6.6567 | 0.93084 | 1.7556 | 0.28714 |
| ss_cold_rclow | 29.141 | 0.75384 | 1.7067 | 1.7067 | 3.6269 | 18.794 | 19.681 | 1.0359 | 1.9334 | 0.28403 |
| ff_hot_rchigh | 4.7305 | 0.51376 | 1.0366 | 1.0366 | 2.499 | 11.785 | 3.2457 | 0.55755 | 1.7985 | 0.21819 |
| ff_cold | 4.2424 | 0.33306 | 0.68222 | 0.68222 | 2.2277 | 10.972 | 2.21 | 0.36035 | 1.4203 | 0.1388 |

### comp_decide

| corner | ts0 | tp1f0 | tp2r0 | tp2d0 | dend0 | ts1 | tp1f1 | tp2r1 | tp2d1 | dend1 | td1 | tp2f1 | tp1r1 | ts2 | tp1f2 | tp2r2 | tp2d2 | dend2 | tp2f2 | tp1r2 | ts3 | tp1f3 | tp2r3 | tp2d3 | dend3 | td3 | tp2f3 | tp1r3 | ts4 | tp1f4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_rcnom | 1.1798e-06 | 1.1798e-06 | 1.2053e-06 | 1.3109e-06 | 1.1619e-08 | 3.1329e-06 | 3.1329e-06 | 3.1585e-06 | 3.264e-06 | 1.62 | 3.1349e-06 | 2.1561e-06 | 2.182e-06 | 5.086e-06 | 5.0861e-06 | 5.1116e-06 | 5.2171e-06 | 1.62 | 4.1092e-06 | 4.1352e-06 | 7.0392e-06 | 7.0392e-06 | 7.0647e-06 | 7.1703e-06 | 2.4639e-09 | 7.0408e-06 | 6.0623e-06 | 6.0883e-06 | 8.9923e-06 | 8.9923e-06 and 52 more |
| ff_hot_lowv | 1.1791e-06 | 1.1791e-06 | 1.2016e-06 | 1.2873e-06 | 3.1383e-06 | 3.1322e-06 | 3.1323e-06 | 3.1548e-06 | 3.2404e-06 | 1.62 | 3.1331e-06 | 2.1554e-06 | 2.1782e-06 | 5.0854e-06 | 5.0854e-06 | 5.1079e-06 | 5.1935e-06 | 1.62 | 4.1085e-06 | 4.1314e-06 | 7.0385e-06 | 7.0385e-06 | 7.061e-06 | 7.1467e-06 | 3.1383e-06 | 7.0392e-06 | 6.0616e-06 | 6.0845e-06 | 8.9916e-06 | 8.9916e-06 and 52 more |
| ss_cold_rclow | 1.1798e-06 | 1.1798e-06 | 1.2004e-06 | 1.2819e-06 | 2.4623e-09 | 3.1329e-06 | 3.1329e-06 | 3.1535e-06 | 3.235e-06 | 1.62 | 3.1349e-06 | 2.1561e-06 | 2.177e-06 | 5.086e-06 | 5.0861e-06 | 5.1066e-06 | 5.1881e-06 | 1.62 | 4.1092e-06 | 4.1301e-06 | 7.0392e-06 | 7.0392e-06 | 7.0598e-06 | 7.1412e-06 | 2.4626e-09 | 7.0408e-06 | 6.0623e-06 | 6.0832e-06 | 8.9923e-06 | 8.9923e-06 and 52 more |
| ff_hot_rchigh | 1.1787e-06 | 1.1787e-06 | 1.2028e-06 | 1.3093e-06 | 2.987e-06 | 3.1318e-06 | 3.1318e-06 | 3.1559e-06 | 3.2624e-06 | 1.98 | 3.1324e-06 | 2.155e-06 | 2.1794e-06 | 5.0849e-06 | 5.085e-06 | 5.109e-06 | 5.2156e-06 | 1.98 | 4.1081e-06 | 4.1326e-06 | 7.0381e-06 | 7.0381e-06 | 7.0622e-06 | 7.1687e-06 | 2.987e-06 | 7.0385e-06 | 6.0612e-06 | 6.0857e-06 | 8.9912e-06 | 8.9912e-06 and 52 more |
| ff_cold | 1.1788e-06 | 1.1788e-06 | 1.1962e-06 | 1.2817e-06 | 3.9128e-08 | 3.1319e-06 | 3.1319e-06 | 3.1493e-06 | 3.2349e-06 | 1.98 | 3.1325e-06 | 2.1549e-06 | 2.1726e-06 | 5.085e-06 | 5.085e-06 | 5.1024e-06 | 5.188e-06 | 1.98 | 4.108e-06 | 4.1257e-06 | 7.0381e-06 | 7.0382e-06 | 7.0556e-06 | 7.1411e-06 | 5.3072e-09 | 7.0386e-06 | 6.0612e-06 | 6.0788e-06 | 8.9913e-06 | 8.9913e-06 and 52 more |

### ota1_sat

| corner | sat_margin_min_v | ota_op_ua |
|---|---|---|
| ss_cold_rcnom | 0.048105 | 25.785 |
| ff_hot_lowv | 0.057929 | 33.814 |
| ss_cold_rclow | 0.046258 | 31.02 |
| ff_hot_rchigh | 0.077485 | 32.257 |
| ff_cold | 0.063017 | 28.915 |

### bootsw_stress

| corner | bootsw_vmax_v | gate_plate_max_v |
|---|---|---|
| ss_cold_rcnom | 1.8594 | 1.5084 |
| ff_hot_lowv | 1.7267 | 1.5068 |
| ss_cold_rclow | 1.8631 | 1.4839 |
| ff_hot_rchigh | 2.0527 | 1.8644 |
| ff_cold | 2.0172 | 1.8304 |

### offset_comp

| corner | t_up | t_down | d_turn | comp_offset_mv | comp_hysteresis_mv |
|---|---|---|---|---|---|
| ss_cold_rcnom | 1.2153e-05 | 3.6253e-05 | 1.62 | 0.00094606 | 0.26495 |
| ff_hot_lowv | 1.2152e-05 | 3.6252e-05 | 1.62 | 0.00049792 | 0.25857 |
| ss_cold_rclow | 1.2153e-05 | 3.6253e-05 | 1.62 | 0.00094606 | 0.26495 |
| ff_hot_rchigh | 1.2152e-05 | 3.6251e-05 | 1.98 | 0.00039834 | 0.25663 |
| ff_cold | 1.2152e-05 | 3.6251e-05 | 1.98 | 0.00039834 | 0.25633 |

### tran_dc

| corner | dc_estimate_v | dc_err_pct_fs | i_active_ua | x1p_swing_v | x1n_swing_v | x2p_swing_v | x2n_swing_v | x1_swing_v | x2_swing_v | decisions | decisions_wrong | decisions_flipped | noise_db | noise_ideal_db | noise_excess_db | ota1_offset_blocks_mv | ota1_offset_loop_mv | dc_model_v | dc_agree_pct_fs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_cm085 | 0.30006 | 0.0128 | 37.595 | 0.0623 | 0.0624 | 0.0189 | 0.0188 | 0.0624 | 0.0189 | 261 | 0 | 0 | -52.92 | -53.67 | 0.75 | -0 | -0.0001 | 0.30006 | 0 |
| ss_cold_cm095 | 0.29991 | 0.0177 | 37.615 | 0.0719 | 0.0718 | 0.0243 | 0.0243 | 0.0719 | 0.0243 | 261 | 0 | 0 | -49.1 | -53.67 | 4.57 | -0 | -0.0001 | 0.30006 | 0.0305 |
| ss_cold_vin_p05 | 0.50003 | 0.0061 | 37.598 | 0.0561 | 0.0566 | 0.0403 | 0.0403 | 0.0566 | 0.0403 | 261 | 0 | 0 | -47.37 | -53.91 | 6.54 | -0 | 0.0003 | 0.49995 | 0.0153 |
| ss_cold_vin_m05 | -0.50034 | 0.0671 | 37.598 | 0.0709 | 0.0706 | 0.0632 | 0.0633 | 0.0709 | 0.0633 | 261 | 0 | 0 | -44.7 | -53.91 | 9.21 | -0 | -0.0003 | -0.49995 | 0.0763 |

### supply_ramp

| corner | t_ready_low | ready_vdd_pd_low_v | t_ready | ready_vdd_v | t_rst_fall | ready_pd_max_v | ready_after_pd_us | ready_min_v | bs_high_v | bs_low_v | x1_dm_max_v | x2_dm_max_v | x1_cm_err_mv | x2_cm_err_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.9259e-05 | 0.70665 | 9.9711e-05 | 1.7948 | 9.7758e-05 | 0.02525 | 9.7107 | 1.7952 | 1.8189 | -0.011182 | 0.057974 | 0.017868 | 1.1591 | 16.006 |
| ss_cold | 5.8758e-05 | 0.95188 | 0.00010948 | 1.62 | 0.00010752 | 0.038881 | 9.4767 | 1.618 | 1.6372 | -0.022678 | 0.09817 | 0.01385 | 3.2955 | 15.304 |
| ff_hot | 2.3635e-05 | 0.46797 | 8.9945e-05 | 1.7809 | 8.7992e-05 | 0.014719 | 8.1266 | 1.7813 | 2.0029 | -0.0074697 | 0.076566 | 0.0085384 | 18.847 | 30.975 |
