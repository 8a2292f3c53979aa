# Crossings

The four locked corners do not cover every combination that the specification's ranges allow. These runs
take each block's shortest bench to the other crossings, and the whole circuit to the input common-mode
and full-scale cases of the design review and to a supply ramp with PD low. They run outside CI with
`make crossings`, on the schematic of every block but gd_int1, which is its extraction. The tables below
were made by scripts/crossings_table.py from the logs of that run (build/crossings/*.log), with no mismatch
samples except where marked. That run predates three later changes: the comparator's inverters and NOR latch,
the OTA bias sinks at 2.3 times the core branch, and the larger VCMO reset buffer pair. comp_decide and
bias_start were run again after them (`signoff sim signoff/crossings/crossings.toml comp_decide bias_start
--corner <the five crossing corners> --samples 0`, build/crossings/blocks2.log), and their tables below are
from that run. The other tables have not been made again on this tree; the OTA and integrator benches now see
about 15% more bias current, and CI's ff_hot run at 1.62 V gives OTA 1 48.8 dB where this run gave 50.4.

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

- OTA 1's DC gain is 50.4 dB at ff_hot_lowv against the 55 dB limit: the P-side output cascode leaves
  saturation at VCMO + 0.15 V there (ota1_sat). The case is kept as row crossing_ota1_gain and listed unmet.
- review_o2_decide failed at every crossing as at every locked corner (doc/failures.md). With the inverters
  and NOR latch it holds at all five crossing corners (blocks2 run).
- At ss_cold with a 0.85 V input common mode, x1 swings 0.109 V about its common mode, past the MOSCAP
  window of 0.1 V, and at +-0.5 V of input x2 swings 0.18 V. Main_dc still holds (0.0024% and 0.067% of full
  scale). These cases are listed in signoff/pending as crossing_swing until the loop's capacitors are
  rescaled with the model.
- The mismatch samples that the tran_dc crossings ran at ss_cold (three a case) give up to 1.21% of full
  scale of DC error against main_dc's 1%; main_dc itself is held at tt's samples. The samples of the 0.85 V
  case were stopped to free the machine and have no figures.
- The supply ramp (10 us, PD low, CLK from 12 us) raised READY 9.81 us after the ramp at tt, ss_cold and
  ff_hot with READY under 0.05 V before BIASOK, and left both output common modes 10 to 13 mV from VCMO
  at the end of the 18-clock run. VREFP and the input are applied before the supply in this bench, a harsher
  case than a shared ramp.

## Figures

### ota1_loop

| corner | dc_gain_db | pm_deg | cm_pm_deg |
|---|---|---|---|
| ss_cold_rcnom | 67.567 | 88.31 | 82.79 |
| ff_hot_lowv | 50.373 | 87.57 | 86.39 |
| ss_cold_rclow | 67.282 | 88.09 | 82.44 |
| ff_hot_rchigh | 65.904 | 87.17 | 85.16 |
| ff_cold | 71.625 | 86.84 | 83.85 |

### int1_step

| corner | cs1_pf | cint1_pf | c1 | vstart | vbefore | vfinal | vcm_end | vmax_p | tlast | v_start | t_settle_us | static_err_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_rcnom | 0.99904 | 6.3299 | 0.15783 | 0.00056795 | -0.14895 | 0.14935 | 1.2313 | 1.3071 | 9.2285e-06 | 0.00056795 | 0.38256 | -0.56763 |
| ff_hot_lowv | 0.99904 | 6.2597 | 0.1596 | 0.00053037 | -0.14903 | 0.14918 | 1.2358 | 1.312 | 9.1819e-06 | 0.00053037 | 0.33592 | -0.59753 |
| ss_cold_rclow | 0.88161 | 6.3299 | 0.13928 | 0.00049341 | -0.14884 | 0.14936 | 1.2322 | 1.3097 | 9.1599e-06 | 0.00049341 | 0.31397 | -0.6009 |
| ff_hot_rchigh | 1.1234 | 6.384 | 0.17598 | 0.00064114 | -0.14891 | 0.14933 | 1.5087 | 1.5839 | 9.2124e-06 | 0.00064114 | 0.36645 | -0.58517 |
| ff_cold | 0.99904 | 6.4665 | 0.15449 | 0.00055144 | -0.14886 | 0.14936 | 1.5071 | 1.5823 | 9.1967e-06 | 0.00055144 | 0.3508 | -0.59237 |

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
| ss_cold_rcnom | 0.039918 | 9.7357 | 68.314 | 89.25 | 83.83 |
| ff_hot_lowv | 0.032503 | 13.093 | 48.749 | 89.12 | 85.42 |
| ss_cold_rclow | 0.038038 | 11.714 | 68.143 | 89.11 | 83.79 |
| ff_hot_rchigh | 0.065675 | 12.506 | 64.568 | 88.74 | 84.66 |
| ff_cold | 0.053582 | 11.121 | 71.737 | 88.65 | 83.2 |

### bias_start

| corner | t_start_ramp_us | t_start_zero_us | t_start_us | i_ib1_ua | biasok_t_us | biasok_zero_t_us |
|---|---|---|---|---|---|---|
| ss_cold_rcnom tramp=1e-05 | -0.29163 | 0.071982 | 0.071982 | 2.5741 | 5.4456 | 0.0075881 |
| ss_cold_rcnom tramp=0.001 | -25.574 | 0.071983 | 0.071983 | 2.5741 | 500.01 | 0.0075881 |
| ff_hot_lowv tramp=1e-05 | -0.48479 | 0.10459 | 0.10459 | 3.3741 | 4.9856 | 0.0067093 |
| ff_hot_lowv tramp=0.001 | -42.914 | 0.10459 | 0.10459 | 3.3741 | 499.99 | 0.0067093 |
| ss_cold_rclow tramp=1e-05 | -0.29601 | 0.069435 | 0.069435 | 3.0954 | 5.4456 | 0.0073202 |
| ss_cold_rclow tramp=0.001 | -26.334 | 0.069436 | 0.069436 | 3.0954 | 500.01 | 0.0073202 |
| ff_hot_rchigh tramp=1e-05 | -0.43534 | 0.14471 | 0.14471 | 3.2172 | 4.9847 | 0.0055584 |
| ff_hot_rchigh tramp=0.001 | -38.494 | 0.14471 | 0.14471 | 3.2172 | 499.99 | 0.0055584 |
| ff_cold tramp=1e-05 | -0.30089 | 0.080734 | 0.080734 | 2.8908 | 4.9856 | 0.0043099 |
| ff_cold tramp=0.001 | -26.294 | 0.080793 | 0.080793 | 2.8908 | 499.99 | 0.0043099 |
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
| ss_cold_rcnom | 1.1798e-06 | 1.1798e-06 | 1.2053e-06 | 1.3109e-06 | 1.3749e-08 | 3.1329e-06 | 3.1329e-06 | 3.1585e-06 | 3.264e-06 | 1.62 | 3.1349e-06 | 2.1561e-06 | 2.182e-06 | 5.086e-06 | 5.0861e-06 | 5.1116e-06 | 5.2171e-06 | 1.62 | 4.1092e-06 | 4.1352e-06 | 7.0392e-06 | 7.0392e-06 | 7.0647e-06 | 7.1703e-06 | 2.4634e-09 | 7.0409e-06 | 6.0623e-06 | 6.0883e-06 | 8.9923e-06 | 8.9923e-06 and 52 more |
| ff_hot_lowv | 1.1791e-06 | 1.1791e-06 | 1.2016e-06 | 1.2873e-06 | 3.1383e-06 | 3.1322e-06 | 3.1323e-06 | 3.1548e-06 | 3.2404e-06 | 1.62 | 3.1331e-06 | 2.1554e-06 | 2.1782e-06 | 5.0854e-06 | 5.0854e-06 | 5.1079e-06 | 5.1935e-06 | 1.62 | 4.1085e-06 | 4.1314e-06 | 7.0385e-06 | 7.0385e-06 | 7.061e-06 | 7.1467e-06 | 3.1383e-06 | 7.0392e-06 | 6.0616e-06 | 6.0845e-06 | 8.9916e-06 | 8.9916e-06 and 52 more |
| ss_cold_rclow | 1.1798e-06 | 1.1798e-06 | 1.2004e-06 | 1.2819e-06 | 2.4629e-09 | 3.1329e-06 | 3.1329e-06 | 3.1535e-06 | 3.235e-06 | 1.62 | 3.1349e-06 | 2.1561e-06 | 2.177e-06 | 5.086e-06 | 5.0861e-06 | 5.1066e-06 | 5.1881e-06 | 1.62 | 4.1092e-06 | 4.1301e-06 | 7.0392e-06 | 7.0392e-06 | 7.0598e-06 | 7.1412e-06 | 2.4634e-09 | 7.0409e-06 | 6.0623e-06 | 6.0832e-06 | 8.9923e-06 | 8.9923e-06 and 52 more |
| ff_hot_rchigh | 1.1787e-06 | 1.1787e-06 | 1.2028e-06 | 1.3093e-06 | 2.987e-06 | 3.1318e-06 | 3.1318e-06 | 3.1559e-06 | 3.2624e-06 | 1.98 | 3.1324e-06 | 2.155e-06 | 2.1794e-06 | 5.0849e-06 | 5.085e-06 | 5.109e-06 | 5.2156e-06 | 1.98 | 4.1081e-06 | 4.1326e-06 | 7.0381e-06 | 7.0381e-06 | 7.0622e-06 | 7.1687e-06 | 2.987e-06 | 7.0385e-06 | 6.0612e-06 | 6.0857e-06 | 8.9912e-06 | 8.9912e-06 and 52 more |
| ff_cold | 1.1788e-06 | 1.1788e-06 | 1.1962e-06 | 1.2817e-06 | 3.9131e-08 | 3.1319e-06 | 3.1319e-06 | 3.1493e-06 | 3.2349e-06 | 1.98 | 3.1325e-06 | 2.1549e-06 | 2.1726e-06 | 5.085e-06 | 5.085e-06 | 5.1024e-06 | 5.188e-06 | 1.98 | 4.108e-06 | 4.1257e-06 | 7.0381e-06 | 7.0382e-06 | 7.0556e-06 | 7.1411e-06 | 5.3073e-09 | 7.0386e-06 | 6.0612e-06 | 6.0788e-06 | 8.9913e-06 | 8.9913e-06 and 52 more |

### offset_comp

| corner | t_up | t_down | d_turn | comp_offset_mv | comp_hysteresis_mv |
|---|---|---|---|---|---|
| ss_cold_rcnom mismatch | 9.9544e-06..1.5053e-05(sigma 1.92e-06) | 3.3353e-05..3.8354e-05(sigma 1.88e-06) | 1.62 | 2.2516..14.438(sigma 5.24) | 0.021707..0.264(sigma 0.13) |
| ff_hot_lowv mismatch | 9.8518e-06..1.5152e-05(sigma 2.04e-06) | 3.3452e-05..3.8652e-05(sigma 2.01e-06) | 1.62..1.62(sigma 4.47e-07) | 2.2402..14.439(sigma 5.08) | 0.50715..0.75612(sigma 0.111) |
| ss_cold_rclow mismatch | 9.9544e-06..1.5053e-05(sigma 1.92e-06) | 3.3353e-05..3.8354e-05(sigma 1.88e-06) | 1.62 | 2.2516..14.438(sigma 5.24) | 0.021707..0.264(sigma 0.13) |
| ff_hot_rchigh mismatch | 9.8514e-06..1.4951e-05(sigma 1.99e-06) | 3.3552e-05..3.8652e-05(sigma 1.99e-06) | 1.98..1.98(sigma 4.47e-07) | 3.2362..13.693(sigma 4.57) | 0.50534..0.50539(sigma 2.31e-05) |
| ff_cold mismatch | 9.9514e-06..1.4651e-05(sigma 1.81e-06) | 3.3752e-05..3.8352e-05(sigma 1.78e-06) | 1.98 | 3.2367..12.448(sigma 4.09) | 0.007444..0.25621(sigma 0.136) |

### ota1_sat

| corner | sat_margin_min_v | ota_op_ua |
|---|---|---|
| ss_cold_rcnom | 0.040253 | 21.93 |
| ff_hot_lowv | 0.025422 | 29.585 |
| ss_cold_rclow | 0.038392 | 26.396 |
| ff_hot_rchigh | 0.065964 | 28.259 |
| ff_cold | 0.053992 | 24.983 |

### offset_ota1

| corner | ota1_offset_mv | ota1_out_cm_v |
|---|---|---|
| ss_cold_rcnom mismatch | 0.030489..1.9575(sigma 0.705) | 1.217..1.2211(sigma 0.00167) |
| ff_hot_lowv mismatch | 0.077825..1.8974(sigma 0.648) | 1.2221..1.2258(sigma 0.00153) |
| ss_cold_rclow mismatch | 0.040234..1.9542(sigma 0.692) | 1.2161..1.2202(sigma 0.00169) |
| ff_hot_rchigh mismatch | 0.080297..1.905(sigma 0.65) | 1.4947..1.4984(sigma 0.00169) |
| ff_cold mismatch | 0.059507..1.953(sigma 0.7) | 1.4903..1.4945(sigma 0.00182) |

### bootsw_stress

| corner | bootsw_vmax_v | gate_plate_max_v |
|---|---|---|
| ss_cold_rcnom | 1.8675 | 1.5174 |
| ff_hot_lowv | 1.7295 | 1.5166 |
| ss_cold_rclow | 1.8709 | 1.494 |
| ff_hot_rchigh | 2.0527 | 1.8721 |
| ff_cold | 2.0107 | 1.8341 |

### tran_dc

| corner | dc_estimate_v | dc_err_pct_fs | i_active_ua | x1p_swing_v | x1n_swing_v | x2p_swing_v | x2n_swing_v | x1_swing_v | x2_swing_v | noise_db | noise_ideal_db | noise_excess_db |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_cm085 | 0.29999 | 0.0024 | 32.765 | 0.1086 | 0.1088 | 0.0731 | 0.0729 | 0.1088 | 0.0731 | -51.97 | -53.67 | 1.7 |
| ss_cold_cm095 | 0.30006 | 0.0128 | 32.782 | 0.0909 | 0.0903 | 0.0548 | 0.0548 | 0.0909 | 0.0548 | -52.54 | -53.67 | 1.13 |
| ss_cold_vin_p05 | 0.50003 | 0.0061 | 32.765 | 0.1035 | 0.1042 | 0.1804 | 0.1803 | 0.1042 | 0.1804 | -47.53 | -53.91 | 6.38 |
| ss_cold_vin_m05 | -0.50034 | 0.0671 | 32.764 | 0.1035 | 0.1029 | 0.1846 | 0.1849 | 0.1035 | 0.1849 | -44.83 | -53.91 | 9.08 |
| ss_cold_cm095 mismatch | 0.29396..0.29793(sigma 0.0021) | 0.4144..1.2079(sigma 0.421) | 29.775..41.645(sigma 6.03) | 0.0976..0.1055(sigma 0.00401) | 0.097..0.1067(sigma 0.00498) | 0.0593..0.0681(sigma 0.00469) | 0.0593..0.0682(sigma 0.00447) | 0.0976..0.1067(sigma 0.00466) | 0.0593..0.0682(sigma 0.00472) | -47.82..-40.11(sigma 3.88) | -53.67 | 5.85..13.55(sigma 3.87) |
| ss_cold_vin_p05 mismatch | 0.49393..0.49774(sigma 0.002) | 0.4517..1.2146(sigma 0.401) | 29.76..41.627(sigma 6.03) | 0.084..0.1038(sigma 0.0101) | 0.0834..0.1026(sigma 0.00973) | 0.1046..0.1687(sigma 0.0321) | 0.1046..0.1686(sigma 0.032) | 0.084..0.1038(sigma 0.0101) | 0.1046..0.1687(sigma 0.0321) | -46.37..-39.46(sigma 3.46) | -53.91 | 7.54..14.45(sigma 3.46) |
| ss_cold_vin_m05 mismatch | -0.50606..-0.50186(sigma 0.00222) | 0.3723..1.2115(sigma 0.444) | 29.76..41.627(sigma 6.03) | 0.0762..0.1084(sigma 0.0166) | 0.0767..0.1069(sigma 0.0155) | 0.1245..0.2064(sigma 0.041) | 0.1253..0.2065(sigma 0.0406) | 0.0767..0.1084(sigma 0.0163) | 0.1253..0.2065(sigma 0.0406) | -45.04..-38.06(sigma 3.89) | -53.91 | 8.87..15.84(sigma 3.88) |

### supply_ramp

| corner | t_biasok | t_rst_fall | t_ready | ready_before_max_v | ready_end | t_ready_ramp_us | ready_before_biasok_v | x1_cm_err_mv | x2_cm_err_mv |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5.0003e-06 | 1.7861e-05 | 1.9814e-05 | 0.037074 | 1.8 | 9.814 | 0.037074 | 11.017 | 11.617 |
| ss_cold | 5.4849e-06 | 1.7861e-05 | 1.9815e-05 | 0.049072 | 1.62 | 9.8145 | 0.049071 | 13.357 | 12.512 |
| ff_hot | 5.0001e-06 | 1.7861e-05 | 1.9814e-05 | 0.020389 | 1.98 | 9.8138 | 0.020389 | 12.648 | 10.041 |

