# Crossings record

Written by scripts/crossings.py (`make crossings`), which ran `signoff sim crossings/crossings.toml caps chopper ota_op loop cmloop sfin_bw demod headroom clockgen_phases --corner ss_cold,ss_cold_1v98,ff_hot_1v62,ss_cold_rc_low,ff_hot_rc_high -j 3 --out build/crossings` and exited with 0.
The corners are defined in crossings/crossings.toml. Every row that a bench feeds is judged at every corner, so a miss here is printed as a miss.

## Printed by signoff

```
loop ss_cold: ota_idd_ua=1.9501, ota_out_cm=1.0824, ugf=81646, phase_at_ugf=-87.152, loop_gain_4k_db=25.612, phase_margin_deg=92.848, loop_ugf_khz=81.646
loop ss_cold_1v98: ota_idd_ua=2.0154, ota_out_cm=1.1072, ugf=84843, phase_at_ugf=-87.087, loop_gain_4k_db=25.955, phase_margin_deg=92.913, loop_ugf_khz=84.843
loop ff_hot_1v62: ota_idd_ua=2.0044, ota_out_cm=1.007, ugf=86303, phase_at_ugf=-88.3, loop_gain_4k_db=27.224, phase_margin_deg=91.7, loop_ugf_khz=86.303
loop ss_cold_rc_low: ota_idd_ua=1.9501, ota_out_cm=1.0824, ugf=99325, phase_at_ugf=-88.791, loop_gain_4k_db=26.801, phase_margin_deg=91.209, loop_ugf_khz=99.325
loop ff_hot_rc_high: ota_idd_ua=2.0551, ota_out_cm=1.0267, ugf=72647, phase_at_ugf=-87.048, loop_gain_4k_db=26.011, phase_margin_deg=92.952, loop_ugf_khz=72.647
cmloop ss_cold: sf_in_cm_err_mv=-42.536, ugf=2.48e+05, phase_at_ugf=-107.18, phase_margin_deg=72.82, cm_ugf_khz=248, cm_dc_gain_db=46.18
cmloop ss_cold_1v98: sf_in_cm_err_mv=-17.019, ugf=3.0054e+05, phase_at_ugf=-113.03, phase_margin_deg=66.974, cm_ugf_khz=300.54, cm_dc_gain_db=47.993
cmloop ff_hot_1v62: sf_in_cm_err_mv=-19.553, ugf=3.3601e+05, phase_at_ugf=-118.3, phase_margin_deg=61.699, cm_ugf_khz=336.01, cm_dc_gain_db=43.674
cmloop ss_cold_rc_low: sf_in_cm_err_mv=-42.536, ugf=3.0901e+05, phase_at_ugf=-111.93, phase_margin_deg=68.07, cm_ugf_khz=309.01, cm_dc_gain_db=46.182
cmloop ff_hot_rc_high: sf_in_cm_err_mv=1.1178, ugf=2.9135e+05, phase_at_ugf=-116.3, phase_margin_deg=63.702, cm_ugf_khz=291.35, cm_dc_gain_db=46.049
caps ss_cold: cin_pf=12.269, cf_ff=122.69, cpf_ff=102.96, cin_cf_db=40, pfl_loop_gain=0.81896
caps ss_cold_1v98: cin_pf=12.269, cf_ff=122.69, cpf_ff=102.96, cin_cf_db=40, pfl_loop_gain=0.81896
caps ff_hot_1v62: cin_pf=9.0969, cf_ff=90.969, cpf_ff=77.654, cin_cf_db=40, pfl_loop_gain=0.82835
caps ss_cold_rc_low: cin_pf=9.0969, cf_ff=90.969, cpf_ff=77.654, cin_cf_db=40, pfl_loop_gain=0.82835
caps ff_hot_rc_high: cin_pf=12.269, cf_ff=122.69, cpf_ff=102.96, cin_cf_db=40, pfl_loop_gain=0.81896
sfin_bw ss_cold: sfin_vcm=0.54148, sfin_out_dc=0.54041, fbw=21186, sfin_gain=0.98921, sfin_bw_khz=21.186
sfin_bw ss_cold_1v98: sfin_vcm=0.54148, sfin_out_dc=0.54042, fbw=21447, sfin_gain=0.98973, sfin_bw_khz=21.447
sfin_bw ff_hot_1v62: sfin_vcm=0.42473, sfin_out_dc=0.42389, fbw=19924, sfin_gain=0.98901, sfin_bw_khz=19.924
sfin_bw ss_cold_rc_low: sfin_vcm=0.50582, sfin_out_dc=0.50479, fbw=23257, sfin_gain=0.98922, sfin_bw_khz=23.257
sfin_bw ff_hot_rc_high: sfin_vcm=0.45354, sfin_out_dc=0.45267, fbw=18564, sfin_gain=0.98952, sfin_bw_khz=18.564
demod ss_cold: dout=0.014076..0.031793, dhold=0.01453..0.032479, dtrack=0.0097763..0.0098913, vref=0.31624..0.77135, gain_db_c0=2.9698, boost_db_c0=3.3421, vcm_c0=0.31624, gain_db_c1=3.6367, boost_db_c1=3.9286, vcm_c1=0.34297, gain_db_c2=4.2921, boost_db_c2=4.5582, vcm_c2=0.37024, gain_db_c3=4.9417, boost_db_c3=5.1972, vcm_c3=0.3973, gain_db_c4=5.539, boost_db_c4=5.7896, vcm_c4=0.42339, gain_db_c5=6.169, boost_db_c5=6.4173, vcm_c5=0.45103, gain_db_c6=6.7717, boost_db_c6=7.0194, vcm_c6=0.47908, gain_db_c7=7.3256, boost_db_c7=7.5738, vcm_c7=0.50876, gain_db_c8=7.9345, boost_db_c8=8.1847 and 29 more
demod ss_cold_1v98: dout=0.014254..0.032469, dhold=0.014615..0.033068, dtrack=0.0098848..0.0098958, vref=0.31625..0.77135, gain_db_c0=3.0785, boost_db_c0=3.3897, vcm_c0=0.31625, gain_db_c1=3.7094, boost_db_c1=3.9764, vcm_c1=0.34298, gain_db_c2=4.3511, boost_db_c2=4.6006, vcm_c2=0.37024, gain_db_c3=4.9934, boost_db_c3=5.2346, vcm_c3=0.39731, gain_db_c4=5.6059, boost_db_c4=5.8428, vcm_c4=0.42339, gain_db_c5=6.224, boost_db_c5=6.4585, vcm_c5=0.45104, gain_db_c6=6.8166, boost_db_c6=7.0499, vcm_c6=0.47908, gain_db_c7=7.3572, boost_db_c7=7.5905, vcm_c7=0.50876, gain_db_c8=7.9549, boost_db_c8=8.1892 and 29 more
demod ff_hot_1v62: dout=0.016035..0.031688, dhold=0.01638..0.032424, dtrack=0.0098682..0.0098858, vref=0.23419..0.63283, gain_db_c0=4.1012, boost_db_c0=4.3958, vcm_c0=0.23419, gain_db_c1=4.5026, boost_db_c1=4.7854, vcm_c1=0.25399, gain_db_c2=4.9158, boost_db_c2=5.1912, vcm_c2=0.27418, gain_db_c3=5.3269, boost_db_c3=5.5976, vcm_c3=0.29422, gain_db_c4=5.8, boost_db_c4=6.0674, vcm_c4=0.31783, gain_db_c5=6.2947, boost_db_c5=6.5602, vcm_c5=0.34286, gain_db_c6=6.7771, boost_db_c6=7.0421, vcm_c6=0.36825, gain_db_c7=7.2773, boost_db_c7=7.543, vcm_c7=0.39512, gain_db_c8=7.7655, boost_db_c8=8.0331 and 29 more
demod ss_cold_rc_low: dout=0.014137..0.032849, dhold=0.014616..0.033501, dtrack=0.0098745..0.0098915, vref=0.30688..0.69759, gain_db_c0=3.0074, boost_db_c0=3.3941, vcm_c0=0.30688, gain_db_c1=3.6856, boost_db_c1=3.9824, vcm_c1=0.33282, gain_db_c2=4.3522, boost_db_c2=4.6203, vcm_c2=0.35929, gain_db_c3=5.0165, boost_db_c3=5.273, vcm_c3=0.38555, gain_db_c4=5.5595, boost_db_c4=5.8111, vcm_c4=0.40731, gain_db_c5=6.1147, boost_db_c5=6.3636, vcm_c5=0.43037, gain_db_c6=6.67, boost_db_c6=6.9175, vcm_c6=0.45377, gain_db_c7=7.2276, boost_db_c7=7.4747, vcm_c7=0.47852, gain_db_c8=7.7777, boost_db_c8=8.0254 and 29 more
demod ff_hot_rc_high: dout=0.015676..0.031821, dhold=0.015994..0.032485, dtrack=0.0098658..0.0098888, vref=0.23672..0.70251, gain_db_c0=3.9047, boost_db_c0=4.1851, vcm_c0=0.23672, gain_db_c1=4.2795, boost_db_c1=4.5492, vcm_c1=0.25673, gain_db_c2=4.6806, boost_db_c2=4.9434, vcm_c2=0.27714, gain_db_c3=5.0622, boost_db_c3=5.3204, vcm_c3=0.29739, gain_db_c4=5.5882, boost_db_c4=5.8424, vcm_c4=0.32564, gain_db_c5=6.1589, boost_db_c5=6.4111, vcm_c5=0.35559, gain_db_c6=6.6836, boost_db_c6=6.9354, vcm_c6=0.38597, gain_db_c7=7.1966, boost_db_c7=7.4494, vcm_c7=0.41811, gain_db_c8=7.7313, boost_db_c8=7.9865 and 29 more
chopper ss_cold: chopper_ron_kohm=12.159, chopper_ron_wide_kohm=43.956, q_p1=2.2023e-15, q_m1=2.2023e-15, q_p2=2.1669e-15, q_m2=2.1669e-15, chopper_injection_fc=2.2023, chopper_injection_diff_fc=1e-06, chopper_missing_measures=0
chopper ss_cold_1v98: chopper_ron_kohm=0.99753, chopper_ron_wide_kohm=2.7744, q_p1=2.4599e-15, q_m1=2.4599e-15, q_p2=2.4297e-15, q_m2=2.4297e-15, chopper_injection_fc=2.4599, chopper_injection_diff_fc=0, chopper_missing_measures=0
chopper ff_hot_1v62: chopper_ron_kohm=1.5278, chopper_ron_wide_kohm=2.2566, q_p1=1.2239e-15, q_m1=1.2239e-15, q_p2=1.2259e-15, q_m2=1.2259e-15, chopper_injection_fc=1.2259, chopper_injection_diff_fc=0, chopper_missing_measures=0
chopper ss_cold_rc_low: chopper_ron_kohm=12.159, chopper_ron_wide_kohm=43.956, q_p1=2.1875e-15, q_m1=2.1875e-15, q_p2=2.1523e-15, q_m2=2.1523e-15, chopper_injection_fc=2.1875, chopper_injection_diff_fc=0, chopper_missing_measures=0
chopper ff_hot_rc_high: chopper_ron_kohm=0.44457, chopper_ron_wide_kohm=0.88617, q_p1=1.3234e-15, q_m1=1.3234e-15, q_p2=1.3288e-15, q_m2=1.3288e-15, chopper_injection_fc=1.3288, chopper_injection_diff_fc=0, chopper_missing_measures=0
clockgen_phases ss_cold: ea=0.00015625..0.0025625, eb=0.00015625..0.0025625, sa=0.0001875..0.0025938, sb=0.0001875..0.0025938, release=2.0003e-05, trim_edge=0.0023, settle_end=0.0020313, settle_start=0.0024063, settle_end2=0.0027813, idd=-2.0056e-08, gap_ch1_ch2_ns=31249, gap_ch2_ch1_ns=31249, gap_p2_p4_ns=62501, gap_p4_p2_ns=62501, gap_p2_ch1_ns=31249, gap_p4_ch2_ns=31249, gap_ch2_p2_ns=31251, gap_p2_ch2_ns=62499, gap_ch1_p4_ns=31251, gap_p4_ch1_ns=62499, ch1_in_p2_v=1.3752, ch2_in_p4_v=1.3594, nonoverlap_ns=31249, settle_reset_periods=32.18, settle_trim_periods=6, settle_trim_delay_periods=1.7, clockgen_idd_ua=0.020056, clockgen_faults=0
clockgen_phases ss_cold_1v98: ea=0.00015625..0.0025625, eb=0.00015625..0.0025625, sa=0.0001875..0.0025938, sb=0.0001875..0.0025938, release=2.0003e-05, trim_edge=0.0023, settle_end=0.0020313, settle_start=0.0024063, settle_end2=0.0027813, idd=-2.5327e-08, gap_ch1_ch2_ns=31249, gap_ch2_ch1_ns=31249, gap_p2_p4_ns=62499, gap_p4_p2_ns=62499, gap_p2_ch1_ns=31250, gap_p4_ch2_ns=31250, gap_ch2_p2_ns=31249, gap_p2_ch2_ns=62499, gap_ch1_p4_ns=31249, gap_p4_ch1_ns=62499, ch1_in_p2_v=1.4972, ch2_in_p4_v=1.5294, nonoverlap_ns=31249, settle_reset_periods=32.18, settle_trim_periods=6, settle_trim_delay_periods=1.7, clockgen_idd_ua=0.025327, clockgen_faults=0
clockgen_phases ff_hot_1v62: ea=0.00015625..0.0025625, eb=0.00015625..0.0025625, sa=0.0001875..0.0025938, sb=0.0001875..0.0025938, release=2.0003e-05, trim_edge=0.0023, settle_end=0.0020313, settle_start=0.0024063, settle_end2=0.0027813, idd=-2.2321e-08, gap_ch1_ch2_ns=31249, gap_ch2_ch1_ns=31250, gap_p2_p4_ns=62501, gap_p4_p2_ns=62501, gap_p2_ch1_ns=31250, gap_p4_ch2_ns=31250, gap_ch2_p2_ns=31251, gap_p2_ch2_ns=62499, gap_ch1_p4_ns=31251, gap_p4_ch1_ns=62500, ch1_in_p2_v=1.3008, ch2_in_p4_v=1.2698, nonoverlap_ns=31249, settle_reset_periods=32.18, settle_trim_periods=6, settle_trim_delay_periods=1.7, clockgen_idd_ua=0.022321, clockgen_faults=0
clockgen_phases ss_cold_rc_low: ea=0.00015625..0.0025625, eb=0.00015625..0.0025625, sa=0.0001875..0.0025938, sb=0.0001875..0.0025938, release=2.0003e-05, trim_edge=0.0023, settle_end=0.0020313, settle_start=0.0024063, settle_end2=0.0027813, idd=-2.0056e-08, gap_ch1_ch2_ns=31249, gap_ch2_ch1_ns=31249, gap_p2_p4_ns=62501, gap_p4_p2_ns=62501, gap_p2_ch1_ns=31249, gap_p4_ch2_ns=31249, gap_ch2_p2_ns=31251, gap_p2_ch2_ns=62499, gap_ch1_p4_ns=31251, gap_p4_ch1_ns=62499, ch1_in_p2_v=1.3752, ch2_in_p4_v=1.3594, nonoverlap_ns=31249, settle_reset_periods=32.18, settle_trim_periods=6, settle_trim_delay_periods=1.7, clockgen_idd_ua=0.020056, clockgen_faults=0
clockgen_phases ff_hot_rc_high: ea=0.00015625..0.0025625, eb=0.00015625..0.0025625, sa=0.0001875..0.0025938, sb=0.0001875..0.0025938, release=2.0003e-05, trim_edge=0.0023, settle_end=0.0020313, settle_start=0.0024063, settle_end2=0.0027813, idd=-2.9892e-08, gap_ch1_ch2_ns=31249, gap_ch2_ch1_ns=31249, gap_p2_p4_ns=62500, gap_p4_p2_ns=62500, gap_p2_ch1_ns=31249, gap_p4_ch2_ns=31249, gap_ch2_p2_ns=31250, gap_p2_ch2_ns=62499, gap_ch1_p4_ns=31250, gap_p4_ch1_ns=62499, ch1_in_p2_v=1.5304, ch2_in_p4_v=1.5025, nonoverlap_ns=31249, settle_reset_periods=32.18, settle_trim_periods=6, settle_trim_delay_periods=1.7, clockgen_idd_ua=0.029892, clockgen_faults=0
headroom ss_cold: headroom_mv_code0=60.824, vcm_v_code0=0.31782, ota_cm_v_code0=0.81767, headroom_mv_code8=59.714, vcm_v_code8=0.54657, ota_cm_v_code8=1.0323, headroom_mv_code15=58.719, vcm_v_code15=0.78141, ota_cm_v_code15=1.2516, headroom_mv=58.719
headroom ss_cold_1v98: headroom_mv_code0=63.289, vcm_v_code0=0.31916, ota_cm_v_code0=0.83963, headroom_mv_code8=62.305, vcm_v_code8=0.55101, ota_cm_v_code8=1.0606, headroom_mv_code15=61.297, vcm_v_code15=0.79026, ota_cm_v_code15=1.2878, headroom_mv=61.297
headroom ff_hot_1v62: headroom_mv_code0=54.613, vcm_v_code0=0.23754, ota_cm_v_code0=0.66303, headroom_mv_code8=56.783, vcm_v_code8=0.43571, ota_cm_v_code8=0.85038, headroom_mv_code15=57.137, vcm_v_code15=0.6546, ota_cm_v_code15=1.0591, headroom_mv=54.613
headroom ss_cold_rc_low: headroom_mv_code0=60.867, vcm_v_code0=0.30945, ota_cm_v_code0=0.80989, headroom_mv_code8=59.866, vcm_v_code8=0.5122, ota_cm_v_code8=1, headroom_mv_code15=59.018, vcm_v_code15=0.70899, ota_cm_v_code15=1.1844, headroom_mv=59.018
headroom ff_hot_rc_high: headroom_mv_code0=64.508, vcm_v_code0=0.24003, ota_cm_v_code0=0.68524, headroom_mv_code8=63.826, vcm_v_code8=0.46682, ota_cm_v_code8=0.89943, headroom_mv_code15=62.975, vcm_v_code15=0.73033, ota_cm_v_code15=1.1515, headroom_mv=62.975
ota_op ss_cold: ota_idd_ua_vcm45=1.9219, cmfb_idd_ua_vcm45=0.27702, out_cm_vcm45=0.94154, vgs_n_vcm45=0.62518, gm_sum_us_vcm45=42.853, vds_margin_mv_vcm45=60.146, ota_idd_ua_vcm80=1.9855, cmfb_idd_ua_vcm80=0.28282, out_cm_vcm80=1.2687, vgs_n_vcm80=0.67948, gm_sum_us_vcm80=44.585, vds_margin_mv_vcm80=45.241, ota_dc_gain_db=83.471, gbw=1.4601e+07, ota_gbw_mhz=14.601
ota_op ss_cold_1v98: ota_idd_ua_vcm45=1.9871, cmfb_idd_ua_vcm45=0.28579, out_cm_vcm45=0.96459, vgs_n_vcm45=0.63129, gm_sum_us_vcm45=44.302, vds_margin_mv_vcm45=62.736, ota_idd_ua_vcm80=2.0523, cmfb_idd_ua_vcm80=0.29199, out_cm_vcm80=1.297, vgs_n_vcm80=0.68546, gm_sum_us_vcm80=46.065, vds_margin_mv_vcm80=61.271, ota_dc_gain_db=86.086, gbw=1.5142e+07, ota_gbw_mhz=15.142
ota_op ff_hot_1v62: ota_idd_ua_vcm45=1.9793, cmfb_idd_ua_vcm45=0.28475, out_cm_vcm45=0.864, vgs_n_vcm45=0.54238, gm_sum_us_vcm45=36.898, vds_margin_mv_vcm45=62.118, ota_idd_ua_vcm80=2.0357, cmfb_idd_ua_vcm80=0.29006, out_cm_vcm80=1.1976, vgs_n_vcm80=0.60011, gm_sum_us_vcm80=38.306, vds_margin_mv_vcm80=48.427, ota_dc_gain_db=80.287, gbw=1.6883e+07, ota_gbw_mhz=16.883
ota_op ss_cold_rc_low: ota_idd_ua_vcm45=1.9219, cmfb_idd_ua_vcm45=0.27702, out_cm_vcm45=0.94154, vgs_n_vcm45=0.62518, gm_sum_us_vcm45=42.853, vds_margin_mv_vcm45=60.146, ota_idd_ua_vcm80=1.9855, cmfb_idd_ua_vcm80=0.28282, out_cm_vcm80=1.2687, vgs_n_vcm80=0.67948, gm_sum_us_vcm80=44.585, vds_margin_mv_vcm80=45.241, ota_dc_gain_db=83.471, gbw=1.9133e+07, ota_gbw_mhz=19.133
ota_op ff_hot_rc_high: ota_idd_ua_vcm45=2.0298, cmfb_idd_ua_vcm45=0.29171, out_cm_vcm45=0.88338, vgs_n_vcm45=0.5468, gm_sum_us_vcm45=37.828, vds_margin_mv_vcm45=63.877, ota_idd_ua_vcm80=2.0871, cmfb_idd_ua_vcm80=0.29713, out_cm_vcm80=1.2182, vgs_n_vcm80=0.60442, gm_sum_us_vcm80=39.257, vds_margin_mv_vcm80=62.723, ota_dc_gain_db=82.95, gbw=1.3164e+07, ota_gbw_mhz=13.164
row loop_pm, met on the schematic: 91.209 deg (at least 60) at ss_cold_rc_low; 5 values from 91.209 to 92.952
row cmloop_pm, met on the schematic: 61.6993 deg (at least 45) at ff_hot_1v62; 5 values from 61.699 to 72.82
row cin_over_cf, met: 40 dB (at least 39.99, at most 40.01) at ss_cold; 5 values from 40 to 40
row sfin_bandwidth, met on the schematic: 18.56382 kHz (at least 16, at most 28) at ff_hot_rc_high; 5 values from 18.564 to 23.257
row demod_thd, met on the schematic: -51.7311 dB (at most -40) at ss_cold; 5 values from -52.632 to -51.731
row chopper_ron, met on the schematic: 12.15916 kOhm (at most 20) at ss_cold; 5 values from 0.44457 to 12.159
row nonoverlap, met on the schematic: 31249 ns (at least 5) at ss_cold; 5 values from 31249 to 31249
row headroom, met on the schematic: 54.6129 mV (at least 50) at ff_hot_1v62; 5 values from 54.613 to 62.975
Not a sign-off. Schematic of chopper_in, bias, ota, cmfb, sf_in and 3 more; runs in build/crossings/spec

```

## Table

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the OTA's differential capacitive feedback loop | at least 60 | 91.209 | deg | ss_cold_rc_low | 91.209 | 92.952 | met on the schematic |
| Phase margin of the common-mode feedback loop | at least 45 | 61.699 | deg | ff_hot_1v62 | 61.699 | 72.82 | met on the schematic |
| Cin/Cf from the kit's MIM model (design review R10) | at least 39.99, at most 40.01 | 40 | dB | ss_cold | 40 | 40 | met |
| sf_in bandwidth with the tracking varactor of the mid code | at least 16, at most 28 | 18.564 | kHz | ff_hot_rc_high | 18.564 | 23.257 | met on the schematic |
| Demodulator block THD at 45 mV a side, mid code (design review R12) | at most -40 | -51.731 | dB | ss_cold | -52.632 | -51.731 | met on the schematic |
| Largest input chopper on-resistance over the input range | at most 20 | 12.159 | kOhm | ss_cold | 0.44457 | 12.159 | met on the schematic |
| Smallest gap between phases that must not overlap | at least 5 | 31249 | ns | ss_cold | 31249 | 31249 | met on the schematic |
| Smallest Vds - Vdsat of the devices that must be saturated, codes 0, 8 and 15 | at least 50 | 54.613 | mV | ff_hot_1v62 | 54.613 | 62.975 | met on the schematic |
