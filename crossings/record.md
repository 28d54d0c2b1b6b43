# Crossings record

Written by scripts/crossings.py (`make crossings`), which ran `signoff sim crossings/crossings.toml caps chopper ota_op loop cmloop sfin_bw demod headroom cmsense clockgen_phases --corner ss_cold,ss_cold_1v98,ff_hot_1v62,ss_cold_rc_low,ff_hot_rc_high -j 3 --out build/crossings` and exited with 1.
The corners are defined in crossings/crossings.toml. Every row that a bench feeds is judged at every corner, so a miss here is printed as a miss.

## Printed by signoff

```
loop ss_cold: ota_idd_ua=1.9581, ota_out_cm=1.1242, ugf=73916, phase_at_ugf=-89.095, phase_margin_deg=90.905, loop_ugf_khz=73.916, loop_gain_4k_db=24.88
loop ss_cold_1v98: ota_idd_ua=2.0186, ota_out_cm=1.1234, ugf=76440, phase_at_ugf=-89.193, phase_margin_deg=90.807, loop_ugf_khz=76.44, loop_gain_4k_db=25.199
loop ff_hot_1v62: ota_idd_ua=2.0074, ota_out_cm=1.0253, ugf=76222, phase_at_ugf=-89.155, phase_margin_deg=90.845, loop_ugf_khz=76.222, loop_gain_4k_db=25.984
loop ss_cold_rc_low: ota_idd_ua=1.9581, ota_out_cm=1.1242, ugf=88433, phase_at_ugf=-89.928, phase_margin_deg=90.072, loop_ugf_khz=88.433, loop_gain_4k_db=26.056
loop ff_hot_rc_high: ota_idd_ua=2.0548, ota_out_cm=1.0245, ugf=65121, phase_at_ugf=-88.788, phase_margin_deg=91.212, loop_ugf_khz=65.121, loop_gain_4k_db=24.944
cmloop ss_cold: sf_in_cm_err_mv=-1.1344, rep_err_mv=-1.1971, int_v=0.43685, slow_cross=3197.5, slow_cross_khz=3.1975, ugf=2.4932e+05, phase_at_ugf=-112.49, phase_margin_deg=67.507, cm_ugf_khz=249.32, cm_dc_gain_db=88.274
cmloop ss_cold_1v98: sf_in_cm_err_mv=-0.88442, rep_err_mv=-0.932, int_v=0.42811, slow_cross=2536.9, slow_cross_khz=2.5369, ugf=2.7503e+05, phase_at_ugf=-114.03, phase_margin_deg=65.974, cm_ugf_khz=275.03, cm_dc_gain_db=87.355
cmloop ff_hot_1v62: sf_in_cm_err_mv=-1.5123, rep_err_mv=-1.2739, int_v=0.30368, slow_cross=2196, slow_cross_khz=2.196, ugf=3.033e+05, phase_at_ugf=-118.97, phase_margin_deg=61.032, cm_ugf_khz=303.3, cm_dc_gain_db=81.512
cmloop ss_cold_rc_low: sf_in_cm_err_mv=-1.1344, rep_err_mv=-1.1971, int_v=0.43685, slow_cross=4022.1, slow_cross_khz=4.0221, ugf=3.0343e+05, phase_at_ugf=-117.69, phase_margin_deg=62.312, cm_ugf_khz=303.43, cm_dc_gain_db=88.444
cmloop ff_hot_rc_high: sf_in_cm_err_mv=-1.1263, rep_err_mv=-0.89025, int_v=0.29177, slow_cross=1347.1, slow_cross_khz=1.3471, ugf=2.6973e+05, phase_at_ugf=-114.86, phase_margin_deg=65.143, cm_ugf_khz=269.73, cm_dc_gain_db=81.283
caps ss_cold: cin_pf=12.269, cf_ff=122.69, cpf_ff=115.84, cin_cf_db=40, pfl_loop_gain=0.92047
caps ss_cold_1v98: cin_pf=12.269, cf_ff=122.69, cpf_ff=115.84, cin_cf_db=40, pfl_loop_gain=0.92047
caps ff_hot_1v62: cin_pf=9.0969, cf_ff=90.969, cpf_ff=87.648, cin_cf_db=40, pfl_loop_gain=0.93396
caps ss_cold_rc_low: cin_pf=9.0969, cf_ff=90.969, cpf_ff=87.648, cin_cf_db=40, pfl_loop_gain=0.93396
caps ff_hot_rc_high: cin_pf=12.269, cf_ff=122.69, cpf_ff=115.84, cin_cf_db=40, pfl_loop_gain=0.92047
sfin_bw ss_cold: sfin_vcm=0.52627, sfin_out_dc=0.52522, fbw=21685, sfin_gain=0.98921, sfin_bw_khz=21.685
sfin_bw ss_cold_1v98: sfin_vcm=0.52993, sfin_out_dc=0.52888, fbw=21798, sfin_gain=0.98972, sfin_bw_khz=21.798
sfin_bw ff_hot_1v62: sfin_vcm=0.44492, sfin_out_dc=0.44405, fbw=19402, sfin_gain=0.98904, sfin_bw_khz=19.402
sfin_bw ss_cold_rc_low: sfin_vcm=0.44838, sfin_out_dc=0.44741, fbw=26056, sfin_gain=0.9892, sfin_bw_khz=26.056
sfin_bw ff_hot_rc_high: sfin_vcm=0.49395, sfin_out_dc=0.49304, fbw=17772, sfin_gain=0.98957, sfin_bw_khz=17.772
demod ss_cold: dout=0.014136..0.031203, dhold=0.014579..0.031831, dtrack=0.0098534..0.0098913, vref=0.31763..0.72894, gain_db_c0=3.0067, boost_db_c0=3.3716, vcm_c0=0.31763, gain_db_c1=3.6735, boost_db_c1=3.9632, vcm_c1=0.3445, gain_db_c2=4.3319, boost_db_c2=4.5971, vcm_c2=0.37191, gain_db_c3=4.9849, boost_db_c3=5.2399, vcm_c3=0.39911, gain_db_c4=5.5098, boost_db_c4=5.7606, vcm_c4=0.42213, gain_db_c5=6.0704, boost_db_c5=6.319, vcm_c5=0.44654, gain_db_c6=6.6059, boost_db_c6=6.8536, vcm_c6=0.4713, gain_db_c7=7.123, boost_db_c7=7.3709, vcm_c7=0.49751, gain_db_c8=7.6395, boost_db_c8=7.8886 and 29 more
demod ss_cold_1v98: dout=0.014317..0.031699, dhold=0.014673..0.032266, dtrack=0.0098859..0.0098958, vref=0.31788..0.73792, gain_db_c0=3.1171, boost_db_c0=3.424, vcm_c0=0.31788, gain_db_c1=3.751, boost_db_c1=4.0163, vcm_c1=0.34477, gain_db_c2=4.3979, boost_db_c2=4.6466, vcm_c2=0.37221, gain_db_c3=5.0437, boost_db_c3=5.2845, vcm_c3=0.39943, gain_db_c4=5.5981, boost_db_c4=5.835, vcm_c4=0.42306, gain_db_c5=6.1582, boost_db_c5=6.3928, vcm_c5=0.4481, gain_db_c6=6.6993, boost_db_c6=6.9327, vcm_c6=0.47352, gain_db_c7=7.2357, boost_db_c7=7.4689, vcm_c7=0.50042, gain_db_c8=7.7722, boost_db_c8=8.0061 and 29 more
demod ff_hot_1v62: dout=0.015926..0.033143, dhold=0.016272..0.034093, dtrack=0.0098635..0.0098857, vref=0.23129..0.69087, gain_db_c0=4.0419, boost_db_c0=4.3389, vcm_c0=0.23129, gain_db_c1=4.4384, boost_db_c1=4.7228, vcm_c1=0.25085, gain_db_c2=4.8444, boost_db_c2=5.1209, vcm_c2=0.27081, gain_db_c3=5.2545, boost_db_c3=5.5259, vcm_c3=0.29062, gain_db_c4=5.8166, boost_db_c4=6.0839, vcm_c4=0.31855, gain_db_c5=6.3966, boost_db_c5=6.6619, vcm_c5=0.34817, gain_db_c6=6.9578, boost_db_c6=7.223, vcm_c6=0.37822, gain_db_c7=7.5168, boost_db_c7=7.7833, vcm_c7=0.41003, gain_db_c8=8.0665, boost_db_c8=8.3361 and 29 more
demod ss_cold_rc_low: dout=0.013395..0.028186, dhold=0.014097..0.028694, dtrack=0.0098877..0.0098915, vref=0.29205..0.57813, gain_db_c0=2.5389, boost_db_c0=3.0804, vcm_c0=0.29205, gain_db_c1=3.2729, boost_db_c1=3.6111, vcm_c1=0.31676, gain_db_c2=3.915, boost_db_c2=4.1986, vcm_c2=0.34196, gain_db_c3=4.5458, boost_db_c3=4.8096, vcm_c3=0.36698, gain_db_c4=4.9197, boost_db_c4=5.1774, vcm_c4=0.38172, gain_db_c5=5.3133, boost_db_c5=5.5668, vcm_c5=0.39734, gain_db_c6=5.7052, boost_db_c6=5.956, vcm_c6=0.41319, gain_db_c7=6.105, boost_db_c7=6.3539, vcm_c7=0.42997, gain_db_c8=6.5449, boost_db_c8=6.7925 and 29 more
demod ff_hot_rc_high: dout=0.015872..0.033321, dhold=0.016189..0.034168, dtrack=0.0098608..0.0098886, vref=0.24263..0.79534, gain_db_c0=4.0127, boost_db_c0=4.2895, vcm_c0=0.24263, gain_db_c1=4.4077, boost_db_c1=4.675, vcm_c1=0.26315, gain_db_c2=4.8137, boost_db_c2=5.0747, vcm_c2=0.28409, gain_db_c3=5.2049, boost_db_c3=5.4618, vcm_c3=0.30487, gain_db_c4=5.8492, boost_db_c4=6.1023, vcm_c4=0.33909, gain_db_c5=6.5087, boost_db_c5=6.7605, vcm_c5=0.37539, gain_db_c6=7.1115, boost_db_c6=7.3641, vcm_c6=0.41221, gain_db_c7=7.697, boost_db_c7=7.952, vcm_c7=0.45119, gain_db_c8=8.2499, boost_db_c8=8.5092 and 29 more
chopper ss_cold: chopper_ron_kohm=12.159, chopper_ron_wide_kohm=43.956, q_p1=1.4167e-15, q_m1=1.4055e-15, q_p2=1.5521e-15, q_m2=1.5421e-15, chopper_injection_fc=1.5521, chopper_injection_diff_fc=0.011105, chopper_missing_measures=0
chopper ss_cold_1v98: chopper_ron_kohm=0.99753, chopper_ron_wide_kohm=2.7744, q_p1=2.2201e-15, q_m1=2.2051e-15, q_p2=2.269e-15, q_m2=2.2447e-15, chopper_injection_fc=2.269, chopper_injection_diff_fc=0.024282, chopper_missing_measures=0
chopper ff_hot_1v62: chopper_ron_kohm=1.5279, chopper_ron_wide_kohm=2.2566, q_p1=1.2034e-15, q_m1=1.2085e-15, q_p2=1.2973e-15, q_m2=1.3108e-15, chopper_injection_fc=1.3108, chopper_injection_diff_fc=0.013533, chopper_missing_measures=0
chopper ss_cold_rc_low: chopper_ron_kohm=12.159, chopper_ron_wide_kohm=43.956, q_p1=1.3979e-15, q_m1=1.3867e-15, q_p2=1.5346e-15, q_m2=1.5258e-15, chopper_injection_fc=1.5347, chopper_injection_diff_fc=0.011196, chopper_missing_measures=0
chopper ff_hot_rc_high: chopper_ron_kohm=0.44457, chopper_ron_wide_kohm=0.88617, q_p1=1.4582e-15, q_m1=1.4622e-15, q_p2=1.8089e-15, q_m2=1.7952e-15, chopper_injection_fc=1.8089, chopper_injection_diff_fc=0.013725, chopper_missing_measures=0
clockgen_phases ss_cold: ea=0.00015625..0.0025625, eb=0.00015625..0.0025625, sa=0.0001875..0.0025938, sb=0.0001875..0.0025938, release=2.0003e-05, trim_edge=0.0023, settle_end=0.0020313, settle_start=0.0024063, settle_end2=0.0027813, idd=-1.9974e-08, gap_ch1_ch2_ns=31249, gap_ch2_ch1_ns=31249, gap_p2_p4_ns=62501, gap_p4_p2_ns=62501, gap_p2_ch1_ns=31249, gap_p4_ch2_ns=31249, gap_ch2_p2_ns=31251, gap_p2_ch2_ns=62499, gap_ch1_p4_ns=31251, gap_p4_ch1_ns=62499, ch1_in_p2_v=1.3704, ch2_in_p4_v=1.3568, nonoverlap_ns=31249, settle_reset_periods=32.18, settle_trim_periods=6, settle_trim_delay_periods=1.7, clockgen_idd_ua=0.019974, clockgen_faults=0
clockgen_phases ss_cold_1v98: ea=0.00015625..0.0025625, eb=0.00015625..0.0025625, sa=0.0001875..0.0025938, sb=0.0001875..0.0025938, release=2.0003e-05, trim_edge=0.0023, settle_end=0.0020313, settle_start=0.0024063, settle_end2=0.0027813, idd=-2.5216e-08, gap_ch1_ch2_ns=31250, gap_ch2_ch1_ns=31249, gap_p2_p4_ns=62501, gap_p4_p2_ns=62499, gap_p2_ch1_ns=31250, gap_p4_ch2_ns=31250, gap_ch2_p2_ns=31249, gap_p2_ch2_ns=62500, gap_ch1_p4_ns=31251, gap_p4_ch1_ns=62499, ch1_in_p2_v=1.5146, ch2_in_p4_v=1.6116, nonoverlap_ns=31249, settle_reset_periods=32.18, settle_trim_periods=6, settle_trim_delay_periods=1.7, clockgen_idd_ua=0.025216, clockgen_faults=0
clockgen_phases ff_hot_1v62: ea=0.00015625..0.0025625, eb=0.00015625..0.0025625, sa=0.0001875..0.0025938, sb=0.0001875..0.0025938, release=2.0003e-05, trim_edge=0.0023, settle_end=0.0020313, settle_start=0.0024063, settle_end2=0.0027813, idd=-2.2283e-08, gap_ch1_ch2_ns=31249, gap_ch2_ch1_ns=31250, gap_p2_p4_ns=62501, gap_p4_p2_ns=62501, gap_p2_ch1_ns=31250, gap_p4_ch2_ns=31250, gap_ch2_p2_ns=31251, gap_p2_ch2_ns=62499, gap_ch1_p4_ns=31251, gap_p4_ch1_ns=62500, ch1_in_p2_v=1.3161, ch2_in_p4_v=1.2744, nonoverlap_ns=31249, settle_reset_periods=32.18, settle_trim_periods=6, settle_trim_delay_periods=1.7, clockgen_idd_ua=0.022283, clockgen_faults=0
clockgen_phases ss_cold_rc_low: ea=0.00015625..0.0025625, eb=0.00015625..0.0025625, sa=0.0001875..0.0025938, sb=0.0001875..0.0025938, release=2.0003e-05, trim_edge=0.0023, settle_end=0.0020313, settle_start=0.0024063, settle_end2=0.0027813, idd=-1.9974e-08, gap_ch1_ch2_ns=31249, gap_ch2_ch1_ns=31249, gap_p2_p4_ns=62501, gap_p4_p2_ns=62501, gap_p2_ch1_ns=31249, gap_p4_ch2_ns=31249, gap_ch2_p2_ns=31251, gap_p2_ch2_ns=62499, gap_ch1_p4_ns=31251, gap_p4_ch1_ns=62499, ch1_in_p2_v=1.3704, ch2_in_p4_v=1.3568, nonoverlap_ns=31249, settle_reset_periods=32.18, settle_trim_periods=6, settle_trim_delay_periods=1.7, clockgen_idd_ua=0.019974, clockgen_faults=0
clockgen_phases ff_hot_rc_high: ea=0.00015625..0.0025625, eb=0.00015625..0.0025625, sa=0.0001875..0.0025938, sb=0.0001875..0.0025938, release=2.0003e-05, trim_edge=0.0023, settle_end=0.0020313, settle_start=0.0024063, settle_end2=0.0027813, idd=-2.9905e-08, gap_ch1_ch2_ns=31249, gap_ch2_ch1_ns=31249, gap_p2_p4_ns=62500, gap_p4_p2_ns=62500, gap_p2_ch1_ns=31249, gap_p4_ch2_ns=31249, gap_ch2_p2_ns=31250, gap_p2_ch2_ns=62499, gap_ch1_p4_ns=31250, gap_p4_ch1_ns=62499, ch1_in_p2_v=1.5314, ch2_in_p4_v=1.4944, nonoverlap_ns=31249, settle_reset_periods=32.18, settle_trim_periods=6, settle_trim_delay_periods=1.7, clockgen_idd_ua=0.029905, clockgen_faults=0
headroom ss_cold: headroom_mv_code0=60.574, vcm_v_code0=0.32091, ota_cm_v_code0=0.84266, rep_err_mv_c0=-1.1963, headroom_mv_code8=59.499, vcm_v_code8=0.53532, ota_cm_v_code8=1.059, rep_err_mv_c8=-1.1921, headroom_mv_code15=54.604, vcm_v_code15=0.74564, ota_cm_v_code15=1.2712, rep_err_mv_c15=-1.2136, headroom_mv_code0_1v62=60.574, vcm_v_code0_1v62=0.32091, ota_cm_v_code0_1v62=0.84266, rep_err_mv_c0_1v62=-1.1963, headroom_mv=54.604
headroom ss_cold_1v98: headroom_mv_code0=63.161, vcm_v_code0=0.3234, ota_cm_v_code0=0.84456, rep_err_mv_c0=-0.86317, headroom_mv_code8=62.136, vcm_v_code8=0.54512, ota_cm_v_code8=1.0681, rep_err_mv_c8=-0.91744, headroom_mv_code15=61.161, vcm_v_code15=0.76628, ota_cm_v_code15=1.2912, rep_err_mv_c15=-0.97303, headroom_mv_code0_1v62=60.574, vcm_v_code0_1v62=0.32091, ota_cm_v_code0_1v62=0.84266, rep_err_mv_c0_1v62=-1.1963, headroom_mv=60.574
headroom ff_hot_1v62: headroom_mv_code0=50.71, vcm_v_code0=0.23672, ota_cm_v_code0=0.65813, rep_err_mv_c0=-1.8264, headroom_mv_code8=49.851, vcm_v_code8=0.45971, ota_cm_v_code8=0.8837, rep_err_mv_c8=-1.2972, headroom_mv_code15=48.442, vcm_v_code15=0.71834, ota_cm_v_code15=1.1447, rep_err_mv_c15=-1.2883, headroom_mv_code0_1v62=50.71, vcm_v_code0_1v62=0.23672, ota_cm_v_code0_1v62=0.65813, rep_err_mv_c0_1v62=-1.8264, headroom_mv=48.442
headroom ss_cold_rc_low: headroom_mv_code0=60.714, vcm_v_code0=0.29771, ota_cm_v_code0=0.81925, rep_err_mv_c0=-1.1997, headroom_mv_code8=59.837, vcm_v_code8=0.46268, ota_cm_v_code8=0.98572, rep_err_mv_c8=-1.1893, headroom_mv_code15=59.182, vcm_v_code15=0.60388, ota_cm_v_code15=1.1282, rep_err_mv_c15=-1.1974, headroom_mv_code0_1v62=60.714, vcm_v_code0_1v62=0.29771, ota_cm_v_code0_1v62=0.81925, rep_err_mv_c0_1v62=-1.1997, headroom_mv=59.182
headroom ff_hot_rc_high: headroom_mv_code0=52.192, vcm_v_code0=0.24838, ota_cm_v_code0=0.67002, rep_err_mv_c0=-0.66901, headroom_mv_code8=51.362, vcm_v_code8=0.51013, ota_cm_v_code8=0.93387, rep_err_mv_c8=-0.84468, headroom_mv_code15=50.259, vcm_v_code15=0.8258, ota_cm_v_code15=1.2521, rep_err_mv_c15=-0.99572, headroom_mv_code0_1v62=50.668, vcm_v_code0_1v62=0.24689, ota_cm_v_code0_1v62=0.66846, rep_err_mv_c0_1v62=-1.7667, headroom_mv=50.259
ota_op ss_cold: the measure gbw found nothing, and other figures rest on it; see build/crossings/spec/ota_op/ss_cold/run.log
ota_op ss_cold_1v98: ota_idd_ua_vcm45=1.9887, cmfb_idd_ua_vcm45=0.29108, out_cm_vcm45=0.97215, vgs_n_vcm45=0.63257, gm_sum_us_vcm45=44.344, vds_margin_mv_vcm45=62.6, ota_idd_ua_vcm80=2.0577, cmfb_idd_ua_vcm80=0.29765, out_cm_vcm80=1.3252, vgs_n_vcm80=0.68989, gm_sum_us_vcm80=46.226, vds_margin_mv_vcm80=61.029, ota_dc_gain_db=84.88, gbw=1.4837e+07, ota_gbw_mhz=14.837
ota_op ff_hot_1v62: ota_idd_ua_vcm45=1.9811, cmfb_idd_ua_vcm45=0.28999, out_cm_vcm45=0.87391, vgs_n_vcm45=0.54418, gm_sum_us_vcm45=36.919, vds_margin_mv_vcm45=49.89, ota_idd_ua_vcm80=2.0404, cmfb_idd_ua_vcm80=0.29558, out_cm_vcm80=1.2271, vgs_n_vcm80=0.60497, gm_sum_us_vcm80=38.391, vds_margin_mv_vcm80=32.16, ota_dc_gain_db=78.47, gbw=1.6362e+07, ota_gbw_mhz=16.362
ota_op ss_cold_rc_low: the measure gbw found nothing, and other figures rest on it; see build/crossings/spec/ota_op/ss_cold_rc_low/run.log
ota_op ff_hot_rc_high: ota_idd_ua_vcm45=2.0279, cmfb_idd_ua_vcm45=0.2967, out_cm_vcm45=0.87327, vgs_n_vcm45=0.54498, gm_sum_us_vcm45=37.756, vds_margin_mv_vcm45=51.551, ota_idd_ua_vcm80=2.0884, cmfb_idd_ua_vcm80=0.30242, out_cm_vcm80=1.2261, vgs_n_vcm80=0.60572, gm_sum_us_vcm80=39.262, vds_margin_mv_vcm80=50.361, ota_dc_gain_db=81.387, gbw=1.2841e+07, ota_gbw_mhz=12.841
cmsense ss_cold: rest_ota=1.1243, swing_ota=1.1244..1.1244, rest_sfin=0.59887, late_sfin_a=0.59895..0.59895, late_sfin_b=0.59895..0.59895, diff_top=0.098143..0.19617, ota_cm_shift_mv_side50=0.065, sfin_cm_shift_mv_side50=0.08, ota_swing_mv_side50=49.071, ota_cm_shift_mv_side100=0.057, sfin_cm_shift_mv_side100=0.0788, ota_swing_mv_side100=98.087, release_error=-0.0011064, avg_release_mv=-1.1064
cmsense ss_cold_1v98: rest_ota=1.1234, swing_ota=1.1234..1.1234, rest_sfin=0.59909, late_sfin_a=0.59909..0.59909, late_sfin_b=0.59909..0.59909, diff_top=0.098227..0.19644, ota_cm_shift_mv_side50=-0.003, sfin_cm_shift_mv_side50=0.0005, ota_swing_mv_side50=49.113, ota_cm_shift_mv_side100=-0.012, sfin_cm_shift_mv_side100=0.0002, ota_swing_mv_side100=98.218, release_error=-0.0016493, avg_release_mv=-1.6493
cmsense ff_hot_1v62: rest_ota=1.0253, swing_ota=1.0243..1.0251, rest_sfin=0.59849, late_sfin_a=0.59735..0.59832, late_sfin_b=0.5973..0.59831, diff_top=0.097269..0.19339, ota_cm_shift_mv_side50=-0.155, sfin_cm_shift_mv_side50=-0.17395, ota_swing_mv_side50=48.635, ota_cm_shift_mv_side100=-1.022, sfin_cm_shift_mv_side100=-1.1654, ota_swing_mv_side100=96.694, release_error=-0.0013056, avg_release_mv=-1.3055
cmsense ss_cold_rc_low: rest_ota=1.1243, swing_ota=1.1244..1.1244, rest_sfin=0.59887, late_sfin_a=0.59897..0.59898, late_sfin_b=0.59898..0.59898, diff_top=0.097848..0.19555, ota_cm_shift_mv_side50=0.086, sfin_cm_shift_mv_side50=0.1045, ota_swing_mv_side50=48.924, ota_cm_shift_mv_side100=0.08, sfin_cm_shift_mv_side100=0.10245, ota_swing_mv_side100=97.774, release_error=-0.001444, avg_release_mv=-1.444
cmsense ff_hot_rc_high: rest_ota=1.0245, swing_ota=1.0236..1.0243, rest_sfin=0.59887, late_sfin_a=0.59793..0.59873, late_sfin_b=0.59789..0.59873, diff_top=0.097766..0.19493, ota_cm_shift_mv_side50=-0.127, sfin_cm_shift_mv_side50=-0.1421, ota_swing_mv_side50=48.883, ota_cm_shift_mv_side100=-0.843, sfin_cm_shift_mv_side100=-0.962, ota_swing_mv_side100=97.467, release_error=-0.0015125, avg_release_mv=-1.5125
row loop_pm, met on the schematic: 90.0723 deg (at least 60) at ss_cold_rc_low; 5 values from 90.072 to 91.212
row cmloop_pm, met on the schematic: 61.0318 deg (at least 45) at ff_hot_1v62; 5 values from 61.032 to 67.507
row cin_over_cf, met: 40 dB (at least 39.99, at most 40.01) at ss_cold; 5 values from 40 to 40
row sfin_bandwidth, met on the schematic: 17.77236 kHz (at least 16, at most 28) at ff_hot_rc_high; 5 values from 17.772 to 26.056
row demod_thd, met on the schematic: -51.4717 dB (at most -40) at ss_cold_rc_low; 5 values from -52.6 to -51.472
row chopper_ron, met: 12.15916 kOhm (at most 20) at ss_cold; 5 values from 0.44457 to 12.159
row nonoverlap, met on the schematic: 31249 ns (at least 5) at ss_cold; 5 values from 31249 to 31249
row headroom, missed on the schematic: 48.442 mV (at least 50) at ff_hot_1v62; 5 values from 48.442 to 60.574, 1 outside
Not a sign-off. Schematic of bias, ota, cmfb, sf_in, sf_out and 2 more; runs in build/crossings/spec

```

## Table

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the OTA's differential capacitive feedback loop | at least 60 | 90.072 | deg | ss_cold_rc_low | 90.072 | 91.212 | met on the schematic |
| Phase margin of the common-mode feedback loop | at least 45 | 61.032 | deg | ff_hot_1v62 | 61.032 | 67.507 | met on the schematic |
| Cin/Cf from the kit's MIM model (design review R10) | at least 39.99, at most 40.01 | 40 | dB | ss_cold | 40 | 40 | met |
| sf_in bandwidth with the tracking varactor of the mid code | at least 16, at most 28 | 17.772 | kHz | ff_hot_rc_high | 17.772 | 26.056 | met on the schematic |
| Demodulator block THD at 45 mV a side, mid code (design review R12) | at most -40 | -51.472 | dB | ss_cold_rc_low | -52.6 | -51.472 | met on the schematic |
| Largest input chopper on-resistance over the input range | at most 20 | 12.159 | kOhm | ss_cold | 0.44457 | 12.159 | met |
| Smallest gap between phases that must not overlap | at least 5 | 31249 | ns | ss_cold | 31249 | 31249 | met on the schematic |
| Smallest Vds - Vdsat of the devices that must be saturated, codes 0, 8 and 15 | at least 50 | 48.442 | mV | ff_hot_1v62 | 48.442 | 60.574 | missed on the schematic |
