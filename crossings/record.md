# Crossings record

Written by scripts/crossings.py (`make crossings`), which ran `signoff sim crossings/crossings.toml caps chopper ota_op loop cmloop sfin_bw demod headroom cmsense clockgen_phases --corner ss_cold,ss_cold_1v98,ff_hot_1v62,ss_cold_rc_low,ff_hot_rc_high -j 3 --out build/crossings` and exited with 0.
The corners are defined in crossings/crossings.toml. Every row that a bench feeds is judged at every corner, so a miss here is printed as a miss.

## Printed by signoff

```
loop ss_cold: ota_idd_ua=1.9501, ota_out_cm=1.0825, ugf=75581, phase_at_ugf=-85.199, loop_gain_4k_db=24.995, phase_margin_deg=94.801, loop_ugf_khz=75.581
loop ss_cold_1v98: ota_idd_ua=2.0155, ota_out_cm=1.1072, ugf=78256, phase_at_ugf=-85.462, loop_gain_4k_db=25.332, phase_margin_deg=94.538, loop_ugf_khz=78.256
loop ff_hot_1v62: ota_idd_ua=2.0044, ota_out_cm=1.007, ugf=78159, phase_at_ugf=-86.36, loop_gain_4k_db=26.457, phase_margin_deg=93.64, loop_ugf_khz=78.159
loop ss_cold_rc_low: ota_idd_ua=1.9501, ota_out_cm=1.0825, ugf=90312, phase_at_ugf=-86.298, loop_gain_4k_db=26.168, phase_margin_deg=93.702, loop_ugf_khz=90.312
loop ff_hot_rc_high: ota_idd_ua=2.0551, ota_out_cm=1.0267, ugf=67009, phase_at_ugf=-85.665, loop_gain_4k_db=25.237, phase_margin_deg=94.335, loop_ugf_khz=67.009
cmloop ss_cold: sf_in_cm_err_mv=-42.484, ugf=2.3565e+05, phase_at_ugf=-106.21, phase_margin_deg=73.791, cm_ugf_khz=235.65, cm_dc_gain_db=45.977
cmloop ss_cold_1v98: sf_in_cm_err_mv=-16.96, ugf=2.8627e+05, phase_at_ugf=-111.87, phase_margin_deg=68.13, cm_ugf_khz=286.27, cm_dc_gain_db=47.802
cmloop ff_hot_1v62: sf_in_cm_err_mv=-19.553, ugf=3.1543e+05, phase_at_ugf=-116.51, phase_margin_deg=63.494, cm_ugf_khz=315.43, cm_dc_gain_db=44.117
cmloop ss_cold_rc_low: sf_in_cm_err_mv=-42.484, ugf=2.8957e+05, phase_at_ugf=-110.41, phase_margin_deg=69.592, cm_ugf_khz=289.57, cm_dc_gain_db=45.917
cmloop ff_hot_rc_high: sf_in_cm_err_mv=1.1181, ugf=2.7769e+05, phase_at_ugf=-115.04, phase_margin_deg=64.96, cm_ugf_khz=277.69, cm_dc_gain_db=46.336
caps ss_cold: cin_pf=12.269, cf_ff=122.69, cpf_ff=102.96, cin_cf_db=40, pfl_loop_gain=0.81896
caps ss_cold_1v98: cin_pf=12.269, cf_ff=122.69, cpf_ff=102.96, cin_cf_db=40, pfl_loop_gain=0.81896
caps ff_hot_1v62: cin_pf=9.0969, cf_ff=90.969, cpf_ff=77.654, cin_cf_db=40, pfl_loop_gain=0.82835
caps ss_cold_rc_low: cin_pf=9.0969, cf_ff=90.969, cpf_ff=77.654, cin_cf_db=40, pfl_loop_gain=0.82835
caps ff_hot_rc_high: cin_pf=12.269, cf_ff=122.69, cpf_ff=102.96, cin_cf_db=40, pfl_loop_gain=0.81896
sfin_bw ss_cold: sfin_vcm=0.53982, sfin_out_dc=0.53875, fbw=21239, sfin_gain=0.98921, sfin_bw_khz=21.239
sfin_bw ss_cold_1v98: sfin_vcm=0.54379, sfin_out_dc=0.54273, fbw=21380, sfin_gain=0.98973, sfin_bw_khz=21.38
sfin_bw ff_hot_1v62: sfin_vcm=0.45509, sfin_out_dc=0.45421, fbw=19157, sfin_gain=0.98905, sfin_bw_khz=19.157
sfin_bw ss_cold_rc_low: sfin_vcm=0.45711, sfin_out_dc=0.45613, fbw=25575, sfin_gain=0.98921, sfin_bw_khz=25.575
sfin_bw ff_hot_rc_high: sfin_vcm=0.50766, sfin_out_dc=0.50674, fbw=17541, sfin_gain=0.98959, sfin_bw_khz=17.541
demod ss_cold: dout=0.014136..0.031275, dhold=0.014579..0.031907, dtrack=0.0098524..0.0098913, vref=0.31763..0.73109, gain_db_c0=3.0063, boost_db_c0=3.3712, vcm_c0=0.31763, gain_db_c1=3.6735, boost_db_c1=3.9632, vcm_c1=0.3445, gain_db_c2=4.332, boost_db_c2=4.5971, vcm_c2=0.37191, gain_db_c3=4.9849, boost_db_c3=5.2399, vcm_c3=0.39912, gain_db_c4=5.567, boost_db_c4=5.8175, vcm_c4=0.42459, gain_db_c5=6.1814, boost_db_c5=6.4296, vcm_c5=0.4516, gain_db_c6=6.7698, boost_db_c6=7.0175, vcm_c6=0.479, gain_db_c7=7.3088, boost_db_c7=7.5571, vcm_c7=0.508, gain_db_c8=7.8984, boost_db_c8=8.1485 and 29 more
demod ss_cold_1v98: dout=0.014317..0.031667, dhold=0.014673..0.032235, dtrack=0.0098859..0.0098958, vref=0.31787..0.74004, gain_db_c0=3.1172, boost_db_c0=3.4241, vcm_c0=0.31787, gain_db_c1=3.751, boost_db_c1=4.0163, vcm_c1=0.34476, gain_db_c2=4.3975, boost_db_c2=4.6462, vcm_c2=0.3722, gain_db_c3=5.0436, boost_db_c3=5.2843, vcm_c3=0.39942, gain_db_c4=5.654, boost_db_c4=5.8906, vcm_c4=0.42556, gain_db_c5=6.2735, boost_db_c5=6.5078, vcm_c5=0.45327, gain_db_c6=6.8633, boost_db_c6=7.0966, vcm_c6=0.48139, gain_db_c7=7.4059, boost_db_c7=7.6393, vcm_c7=0.51115, gain_db_c8=7.996, boost_db_c8=8.2305 and 29 more
demod ff_hot_1v62: dout=0.015926..0.031928, dhold=0.016273..0.032649, dtrack=0.0098602..0.0098858, vref=0.23129..0.67865, gain_db_c0=4.0422, boost_db_c0=4.3391, vcm_c0=0.2313, gain_db_c1=4.4386, boost_db_c1=4.723, vcm_c1=0.25086, gain_db_c2=4.8446, boost_db_c2=5.1211, vcm_c2=0.27082, gain_db_c3=5.2547, boost_db_c3=5.5261, vcm_c3=0.29063, gain_db_c4=5.8525, boost_db_c4=6.1195, vcm_c4=0.3204, gain_db_c5=6.4742, boost_db_c5=6.7394, vcm_c5=0.35197, gain_db_c6=7.0776, boost_db_c6=7.3429, vcm_c6=0.384, gain_db_c7=7.6503, boost_db_c7=7.9174, vcm_c7=0.4179, gain_db_c8=8.2252, boost_db_c8=8.4959 and 29 more
demod ss_cold_rc_low: dout=0.013395..0.028257, dhold=0.014097..0.028767, dtrack=0.0098876..0.0098915, vref=0.29205..0.57964, gain_db_c0=2.5389, boost_db_c0=3.0803, vcm_c0=0.29205, gain_db_c1=3.2729, boost_db_c1=3.6111, vcm_c1=0.31676, gain_db_c2=3.915, boost_db_c2=4.1985, vcm_c2=0.34196, gain_db_c3=4.5458, boost_db_c3=4.8095, vcm_c3=0.36698, gain_db_c4=4.9596, boost_db_c4=5.2168, vcm_c4=0.38329, gain_db_c5=5.3925, boost_db_c5=5.6454, vcm_c5=0.40059, gain_db_c6=5.8249, boost_db_c6=6.075, vcm_c6=0.41815, gain_db_c7=6.2784, boost_db_c7=6.5267, vcm_c7=0.43673, gain_db_c8=6.7369, boost_db_c8=6.9843 and 29 more
demod ff_hot_rc_high: dout=0.015876..0.032652, dhold=0.016193..0.033412, dtrack=0.0098604..0.0098887, vref=0.24264..0.78332, gain_db_c0=4.0148, boost_db_c0=4.2915, vcm_c0=0.24264, gain_db_c1=4.4095, boost_db_c1=4.6767, vcm_c1=0.26316, gain_db_c2=4.8153, boost_db_c2=5.0763, vcm_c2=0.2841, gain_db_c3=5.2062, boost_db_c3=5.463, vcm_c3=0.30488, gain_db_c4=5.8964, boost_db_c4=6.1493, vcm_c4=0.34159, gain_db_c5=6.6015, boost_db_c5=6.8533, vcm_c5=0.38051, gain_db_c6=7.2257, boost_db_c6=7.4787, vcm_c6=0.42001, gain_db_c7=7.8489, boost_db_c7=8.1048, vcm_c7=0.46181, gain_db_c8=8.4258, boost_db_c8=8.6868 and 29 more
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
headroom ss_cold: headroom_mv_code0=60.798, vcm_v_code0=0.32091, ota_cm_v_code0=0.82058, headroom_mv_code8=59.696, vcm_v_code8=0.54924, ota_cm_v_code8=1.0349, headroom_mv_code15=58.85, vcm_v_code15=0.74771, ota_cm_v_code15=1.2204, headroom_mv_code0_1v62=60.798, vcm_v_code0_1v62=0.32091, ota_cm_v_code0_1v62=0.82058, headroom_mv=58.85
headroom ss_cold_1v98: headroom_mv_code0=63.24, vcm_v_code0=0.32339, ota_cm_v_code0=0.84372, headroom_mv_code8=62.237, vcm_v_code8=0.55975, ota_cm_v_code8=1.069, headroom_mv_code15=61.361, vcm_v_code15=0.76828, ota_cm_v_code15=1.267, headroom_mv_code0_1v62=60.798, vcm_v_code0_1v62=0.32091, ota_cm_v_code0_1v62=0.82058, headroom_mv=60.798
headroom ff_hot_1v62: headroom_mv_code0=54.558, vcm_v_code0=0.23672, ota_cm_v_code0=0.66228, headroom_mv_code8=56.831, vcm_v_code8=0.47051, ota_cm_v_code8=0.88355, headroom_mv_code15=57.236, vcm_v_code15=0.70576, ota_cm_v_code15=1.1079, headroom_mv_code0_1v62=54.558, vcm_v_code0_1v62=0.23672, ota_cm_v_code0_1v62=0.66228, headroom_mv=54.558
headroom ss_cold_rc_low: headroom_mv_code0=60.928, vcm_v_code0=0.29771, ota_cm_v_code0=0.799, headroom_mv_code8=60.043, vcm_v_code8=0.47209, ota_cm_v_code8=0.96235, headroom_mv_code15=59.453, vcm_v_code15=0.60532, ota_cm_v_code15=1.0875, headroom_mv_code0_1v62=60.928, vcm_v_code0_1v62=0.29771, ota_cm_v_code0_1v62=0.799, headroom_mv=59.453
headroom ff_hot_rc_high: headroom_mv_code0=64.482, vcm_v_code0=0.24838, ota_cm_v_code0=0.69292, headroom_mv_code8=63.65, vcm_v_code8=0.52458, ota_cm_v_code8=0.95459, headroom_mv_code15=62.672, vcm_v_code15=0.81342, ota_cm_v_code15=1.231, headroom_mv_code0_1v62=55.124, vcm_v_code0_1v62=0.24689, ota_cm_v_code0_1v62=0.67166, headroom_mv=55.124
ota_op ss_cold: ota_idd_ua_vcm45=1.9219, cmfb_idd_ua_vcm45=0.27702, out_cm_vcm45=0.94163, vgs_n_vcm45=0.6252, gm_sum_us_vcm45=42.853, vds_margin_mv_vcm45=60.15, ota_idd_ua_vcm80=1.9855, cmfb_idd_ua_vcm80=0.28282, out_cm_vcm80=1.2688, vgs_n_vcm80=0.6795, gm_sum_us_vcm80=44.586, vds_margin_mv_vcm80=45.046, ota_dc_gain_db=83.47, gbw=1.4423e+07, ota_gbw_mhz=14.423
ota_op ss_cold_1v98: ota_idd_ua_vcm45=1.9872, cmfb_idd_ua_vcm45=0.2858, out_cm_vcm45=0.96465, vgs_n_vcm45=0.63133, gm_sum_us_vcm45=44.303, vds_margin_mv_vcm45=62.74, ota_idd_ua_vcm80=2.0523, cmfb_idd_ua_vcm80=0.292, out_cm_vcm80=1.2971, vgs_n_vcm80=0.68549, gm_sum_us_vcm80=46.066, vds_margin_mv_vcm80=61.263, ota_dc_gain_db=86.086, gbw=1.4961e+07, ota_gbw_mhz=14.961
ota_op ff_hot_1v62: ota_idd_ua_vcm45=1.9793, cmfb_idd_ua_vcm45=0.28475, out_cm_vcm45=0.864, vgs_n_vcm45=0.54238, gm_sum_us_vcm45=36.898, vds_margin_mv_vcm45=62.118, ota_idd_ua_vcm80=2.0357, cmfb_idd_ua_vcm80=0.29006, out_cm_vcm80=1.1976, vgs_n_vcm80=0.60011, gm_sum_us_vcm80=38.306, vds_margin_mv_vcm80=48.427, ota_dc_gain_db=80.287, gbw=1.6607e+07, ota_gbw_mhz=16.607
ota_op ss_cold_rc_low: ota_idd_ua_vcm45=1.9219, cmfb_idd_ua_vcm45=0.27702, out_cm_vcm45=0.94163, vgs_n_vcm45=0.6252, gm_sum_us_vcm45=42.853, vds_margin_mv_vcm45=60.15, ota_idd_ua_vcm80=1.9855, cmfb_idd_ua_vcm80=0.28282, out_cm_vcm80=1.2688, vgs_n_vcm80=0.6795, gm_sum_us_vcm80=44.586, vds_margin_mv_vcm80=45.046, ota_dc_gain_db=83.47, gbw=1.8873e+07, ota_gbw_mhz=18.873
ota_op ff_hot_rc_high: ota_idd_ua_vcm45=2.0298, cmfb_idd_ua_vcm45=0.29171, out_cm_vcm45=0.88338, vgs_n_vcm45=0.5468, gm_sum_us_vcm45=37.828, vds_margin_mv_vcm45=63.877, ota_idd_ua_vcm80=2.0871, cmfb_idd_ua_vcm80=0.29713, out_cm_vcm80=1.2182, vgs_n_vcm80=0.60442, gm_sum_us_vcm80=39.257, vds_margin_mv_vcm80=62.723, ota_dc_gain_db=82.95, gbw=1.2973e+07, ota_gbw_mhz=12.973
cmsense ss_cold: rest_ota=1.0825, swing_ota=1.0825..1.0825, rest_sfin=0.55755, late_sfin_a=0.55755..0.55755, late_sfin_b=0.55755..0.55755, diff_top=0.098142..0.19625, ota_cm_shift_mv_side50=-0.002, sfin_cm_shift_mv_side50=0.0005, ota_swing_mv_side50=49.071, ota_cm_shift_mv_side100=-0.01, sfin_cm_shift_mv_side100=0.0003, ota_swing_mv_side100=98.124, release_error=-0.001139, avg_release_mv=-1.1389
cmsense ss_cold_1v98: rest_ota=1.1072, swing_ota=1.1072..1.1072, rest_sfin=0.58304, late_sfin_a=0.58304..0.58304, late_sfin_b=0.58304..0.58304, diff_top=0.098677..0.19691, ota_cm_shift_mv_side50=-0.002, sfin_cm_shift_mv_side50=0.0008, ota_swing_mv_side50=49.338, ota_cm_shift_mv_side100=-0.011, sfin_cm_shift_mv_side100=0.0003, ota_swing_mv_side100=98.454, release_error=-0.001598, avg_release_mv=-1.598
cmsense ff_hot_1v62: rest_ota=1.007, swing_ota=1.006..1.0069, rest_sfin=0.58045, late_sfin_a=0.5793..0.58028, late_sfin_b=0.57925..0.58027, diff_top=0.097544..0.19399, ota_cm_shift_mv_side50=-0.155, sfin_cm_shift_mv_side50=-0.1736, ota_swing_mv_side50=48.772, ota_cm_shift_mv_side100=-1.028, sfin_cm_shift_mv_side100=-1.1707, ota_swing_mv_side100=96.995, release_error=-0.0013235, avg_release_mv=-1.3236
cmsense ss_cold_rc_low: rest_ota=1.0825, swing_ota=1.0825..1.0825, rest_sfin=0.55755, late_sfin_a=0.55755..0.55755, late_sfin_b=0.55755..0.55755, diff_top=0.097851..0.19562, ota_cm_shift_mv_side50=-0.002, sfin_cm_shift_mv_side50=0.0004, ota_swing_mv_side50=48.925, ota_cm_shift_mv_side100=-0.007, sfin_cm_shift_mv_side100=-5e-05, ota_swing_mv_side100=97.812, release_error=-0.0014807, avg_release_mv=-1.4807
cmsense ff_hot_rc_high: rest_ota=1.0267, swing_ota=1.0259..1.0266, rest_sfin=0.60112, late_sfin_a=0.60018..0.60098, late_sfin_b=0.60013..0.60097, diff_top=0.097908..0.19524, ota_cm_shift_mv_side50=-0.126, sfin_cm_shift_mv_side50=-0.1421, ota_swing_mv_side50=48.954, ota_cm_shift_mv_side100=-0.842, sfin_cm_shift_mv_side100=-0.96255, ota_swing_mv_side100=97.619, release_error=-0.0014339, avg_release_mv=-1.4339
row loop_pm, met on the schematic: 93.64003 deg (at least 60) at ff_hot_1v62; 5 values from 93.64 to 94.801
row cmloop_pm, met on the schematic: 63.4944 deg (at least 45) at ff_hot_1v62; 5 values from 63.494 to 73.791
row cin_over_cf, met: 40 dB (at least 39.99, at most 40.01) at ss_cold; 5 values from 40 to 40
row sfin_bandwidth, met on the schematic: 17.54113 kHz (at least 16, at most 28) at ff_hot_rc_high; 5 values from 17.541 to 25.575
row demod_thd, met on the schematic: -51.2872 dB (at most -40) at ss_cold_rc_low; 5 values from -53.122 to -51.287
row chopper_ron, met: 12.15916 kOhm (at most 20) at ss_cold; 5 values from 0.44457 to 12.159
row nonoverlap, met on the schematic: 31249 ns (at least 5) at ss_cold; 5 values from 31249 to 31249
row headroom, met on the schematic: 54.5578 mV (at least 50) at ff_hot_1v62; 5 values from 54.558 to 60.798
Not a sign-off. Schematic of bias, ota, cmfb, sf_in, sf_out and 2 more; runs in build/crossings/spec

```

## Table

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the OTA's differential capacitive feedback loop | at least 60 | 93.64 | deg | ff_hot_1v62 | 93.64 | 94.801 | met on the schematic |
| Phase margin of the common-mode feedback loop | at least 45 | 63.494 | deg | ff_hot_1v62 | 63.494 | 73.791 | met on the schematic |
| Cin/Cf from the kit's MIM model (design review R10) | at least 39.99, at most 40.01 | 40 | dB | ss_cold | 40 | 40 | met |
| sf_in bandwidth with the tracking varactor of the mid code | at least 16, at most 28 | 17.541 | kHz | ff_hot_rc_high | 17.541 | 25.575 | met on the schematic |
| Demodulator block THD at 45 mV a side, mid code (design review R12) | at most -40 | -51.287 | dB | ss_cold_rc_low | -53.122 | -51.287 | met on the schematic |
| Largest input chopper on-resistance over the input range | at most 20 | 12.159 | kOhm | ss_cold | 0.44457 | 12.159 | met |
| Smallest gap between phases that must not overlap | at least 5 | 31249 | ns | ss_cold | 31249 | 31249 | met on the schematic |
| Smallest Vds - Vdsat of the devices that must be saturated, codes 0, 8 and 15 | at least 50 | 54.558 | mV | ff_hot_1v62 | 54.558 | 60.798 | met on the schematic |
