.subckt rentrack ref_in ref_logic en fast_start line_short pd_en div_rst fvc_en fvc_start b0 b1 b2 b3 s0 s1 s2 t0 t1 t2 t3
+ t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26
+ t27 t28 t29 t30 d0 d1 d2 d3 d4 f0 f1 f2 early faster done div_logic clk_out vdd vss

* REFERENCE BUFFER
Xref1 ref_in vss vss vdd vdd ref_n sky130_fd_sc_hd__clkinv_4
Xref2 ref_n vss vss vdd vdd ref sky130_fd_sc_hd__clkinv_4 $ drives pfd, bbpd and fvc alike
Xref3 ref_n vss vss vdd vdd ref_logic sky130_fd_sc_hd__clkinv_4 $ clock of the logic

* CONTROL INPUTS FROM THE LOGIC
Xk_en en vss vss vdd vdd en_k sky130_fd_sc_hd__buf_2
Xk_fast_start fast_start vss vss vdd vdd fast_start_k sky130_fd_sc_hd__buf_2
Xk_line_short line_short vss vss vdd vdd line_short_k sky130_fd_sc_hd__buf_2
Xk_pd_en pd_en vss vss vdd vdd pd_en_k sky130_fd_sc_hd__buf_2
Xk_div_rst div_rst vss vss vdd vdd div_rst_k sky130_fd_sc_hd__buf_2
Xk_fvc_en fvc_en vss vss vdd vdd fvc_en_k sky130_fd_sc_hd__buf_2
Xk_fvc_start fvc_start vss vss vdd vdd fvc_start_k sky130_fd_sc_hd__buf_2
Xk_b0 b0 vss vss vdd vdd b0_k sky130_fd_sc_hd__buf_2
Xk_b1 b1 vss vss vdd vdd b1_k sky130_fd_sc_hd__buf_2
Xk_b2 b2 vss vss vdd vdd b2_k sky130_fd_sc_hd__buf_2
Xk_b3 b3 vss vss vdd vdd b3_k sky130_fd_sc_hd__buf_2
Xk_s0 s0 vss vss vdd vdd s0_k sky130_fd_sc_hd__buf_2
Xk_s1 s1 vss vss vdd vdd s1_k sky130_fd_sc_hd__buf_2
Xk_s2 s2 vss vss vdd vdd s2_k sky130_fd_sc_hd__buf_2
Xk_t0 t0 vss vss vdd vdd t0_k sky130_fd_sc_hd__buf_2
Xk_t1 t1 vss vss vdd vdd t1_k sky130_fd_sc_hd__buf_2
Xk_t2 t2 vss vss vdd vdd t2_k sky130_fd_sc_hd__buf_2
Xk_t3 t3 vss vss vdd vdd t3_k sky130_fd_sc_hd__buf_2
Xk_t4 t4 vss vss vdd vdd t4_k sky130_fd_sc_hd__buf_2
Xk_t5 t5 vss vss vdd vdd t5_k sky130_fd_sc_hd__buf_2
Xk_t6 t6 vss vss vdd vdd t6_k sky130_fd_sc_hd__buf_2
Xk_t7 t7 vss vss vdd vdd t7_k sky130_fd_sc_hd__buf_2
Xk_t8 t8 vss vss vdd vdd t8_k sky130_fd_sc_hd__buf_2
Xk_t9 t9 vss vss vdd vdd t9_k sky130_fd_sc_hd__buf_2
Xk_t10 t10 vss vss vdd vdd t10_k sky130_fd_sc_hd__buf_2
Xk_t11 t11 vss vss vdd vdd t11_k sky130_fd_sc_hd__buf_2
Xk_t12 t12 vss vss vdd vdd t12_k sky130_fd_sc_hd__buf_2
Xk_t13 t13 vss vss vdd vdd t13_k sky130_fd_sc_hd__buf_2
Xk_t14 t14 vss vss vdd vdd t14_k sky130_fd_sc_hd__buf_2
Xk_t15 t15 vss vss vdd vdd t15_k sky130_fd_sc_hd__buf_2
Xk_t16 t16 vss vss vdd vdd t16_k sky130_fd_sc_hd__buf_2
Xk_t17 t17 vss vss vdd vdd t17_k sky130_fd_sc_hd__buf_2
Xk_t18 t18 vss vss vdd vdd t18_k sky130_fd_sc_hd__buf_2
Xk_t19 t19 vss vss vdd vdd t19_k sky130_fd_sc_hd__buf_2
Xk_t20 t20 vss vss vdd vdd t20_k sky130_fd_sc_hd__buf_2
Xk_t21 t21 vss vss vdd vdd t21_k sky130_fd_sc_hd__buf_2
Xk_t22 t22 vss vss vdd vdd t22_k sky130_fd_sc_hd__buf_2
Xk_t23 t23 vss vss vdd vdd t23_k sky130_fd_sc_hd__buf_2
Xk_t24 t24 vss vss vdd vdd t24_k sky130_fd_sc_hd__buf_2
Xk_t25 t25 vss vss vdd vdd t25_k sky130_fd_sc_hd__buf_2
Xk_t26 t26 vss vss vdd vdd t26_k sky130_fd_sc_hd__buf_2
Xk_t27 t27 vss vss vdd vdd t27_k sky130_fd_sc_hd__buf_2
Xk_t28 t28 vss vss vdd vdd t28_k sky130_fd_sc_hd__buf_2
Xk_t29 t29 vss vss vdd vdd t29_k sky130_fd_sc_hd__buf_2
Xk_t30 t30 vss vss vdd vdd t30_k sky130_fd_sc_hd__buf_2
Xk_d0 d0 vss vss vdd vdd d0_k sky130_fd_sc_hd__buf_2
Xk_d1 d1 vss vss vdd vdd d1_k sky130_fd_sc_hd__buf_2
Xk_d2 d2 vss vss vdd vdd d2_k sky130_fd_sc_hd__buf_2
Xk_d3 d3 vss vss vdd vdd d3_k sky130_fd_sc_hd__buf_2
Xk_d4 d4 vss vss vdd vdd d4_k sky130_fd_sc_hd__buf_2
Xk_f0 f0 vss vss vdd vdd f0_k sky130_fd_sc_hd__buf_2
Xk_f1 f1 vss vss vdd vdd f1_k sky130_fd_sc_hd__buf_2
Xk_f2 f2 vss vss vdd vdd f2_k sky130_fd_sc_hd__buf_2

* BIAS AND OSCILLATOR
Xbias en_k fast_start_k itune ibias_dac ibias_fvc vmid vdd vss rentrack_bias
Xring en_k b0_k b1_k b2_k b3_k itune ifine irep line_short_k ck_div ck_out vdd vss rentrack_ring
Xidac fast_start_k t0_k t1_k t2_k t3_k t4_k t5_k t6_k t7_k t8_k t9_k t10_k t11_k t12_k t13_k t14_k
+ t15_k t16_k t17_k t18_k t19_k t20_k t21_k t22_k t23_k t24_k t25_k t26_k t27_k t28_k
+ t29_k t30_k d0_k d1_k d2_k d3_k d4_k f0_k f1_k f2_k ibias_dac itune vdd vss rentrack_idac
Xgm vp vmid ifine vdd vss rentrack_fine_gm

* PROPORTIONAL PATH
Xpfd ref div pd_en_k up upb dn dnb vdd vss rentrack_pfd
Xcp up upb dn dnb pd_en_k irep vp vmid vdd vss rentrack_cp

* INTEGRAL PATH DETECTOR
Xbbpd ref div early_i vdd vss rentrack_bbpd
Xearly early_i vss vss vdd vdd early sky130_fd_sc_hd__buf_2 $ to the logic

* DIVIDER
Xpre ck_div mc pout vdd vss rentrack_prescaler
Xswal pout s0_k s1_k s2_k div_rst_k div mc vdd vss rentrack_swallow
Xdivlog div vss vss vdd vdd div_logic sky130_fd_sc_hd__buf_2 $ to the logic's lock detector

* FREQUENCY ACQUISITION
Xfvc ref div fvc_start_k fvc_en_k ibias_fvc faster_i done_i vdd vss rentrack_fvc
Xfaster faster_i vss vss vdd vdd faster sky130_fd_sc_hd__buf_2
Xdone done_i vss vss vdd vdd done sky130_fd_sc_hd__buf_2

* OUTPUT
Xout ck_out clk_out vdd vss rentrack_outbuf

* ROUTE ESTIMATES, 0.1 fF/um
Cw_ref ref vss 12.0f $ 120 um
Cw_div div vss 12.0f $ 120 um
Cw_up up vss 3.0f $ 30 um
Cw_upb upb vss 3.0f $ 30 um
Cw_dn dn vss 3.0f $ 30 um
Cw_dnb dnb vss 3.0f $ 30 um
Cw_vp vp vss 6.0f $ 60 um
Cw_vmid vmid vss 15.0f $ 150 um
Cw_itune itune vss 8.0f $ 80 um
Cw_ifine ifine vss 6.0f $ 60 um
Cw_line_short line_short_k vss 4.0f $ 40 um
Cw_irep irep vss 6.0f $ 60 um
Cw_ck_div ck_div vss 4.0f $ 40 um
Cw_ck_out ck_out vss 6.0f $ 60 um
Cw_mc mc vss 2.0f $ 20 um
Cw_pout pout vss 2.0f $ 20 um
Cw_early_i early_i vss 2.0f $ 20 um
Cw_ibias_dac ibias_dac vss 6.0f $ 60 um
Cw_ibias_fvc ibias_fvc vss 10.0f $ 100 um
Cw_ref_n ref_n vss 1.0f $ 10 um

.ends rentrack
