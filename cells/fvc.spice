.subckt rentrack_fvc ref div start en ibias faster done vdd vss

* INPUT GATING
Xgate_ref ref en vss vss vdd vdd refg sky130_fd_sc_hd__and2_1 $ en low stops every flop
Xgate_div div en vss vss vdd vdd divg sky130_fd_sc_hd__and2_1 $ same cell as the reference side
Xinv_en en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1

* START RETIMING
* start is launched by a reference rising edge, so it is sampled on the falling edge
* and the reset is released half a period away from any counting edge.
Xstart_ff refg start en vss vss vdd vdd s1 sky130_fd_sc_hd__dfrtn_1
Xrst_nor s1 enb vss vss vdd vdd rstb sky130_fd_sc_hd__nor2_1
Xrst_inv rstb vss vss vdd vdd rst sky130_fd_sc_hd__inv_2 $ drives the three reset switches

* REFERENCE COUNTER
* Ripple count k = 0..17 of refg rising edges. Odd k integrates, even k shares
* while the input is high and empties C1 while it is low, and k = 17 halts.
Xrun_x q4 q0 vss vss vdd vdd runx sky130_fd_sc_hd__nand2_1
Xgate_x refg runx vss vss vdd vdd gx sky130_fd_sc_hd__and2_1
Xq0_ff gx q0b rstb vss vss vdd vdd q0 q0b sky130_fd_sc_hd__dfrbp_1
Xq1_ff q0b q1b rstb vss vss vdd vdd q1 q1b sky130_fd_sc_hd__dfrbp_1
Xq2_ff q1b q2b rstb vss vss vdd vdd q2 q2b sky130_fd_sc_hd__dfrbp_1
Xq3_ff q2b q3b rstb vss vss vdd vdd q3 q3b sky130_fd_sc_hd__dfrbp_1
Xq4_ff q3b vdd rstb vss vss vdd vdd q4 sky130_fd_sc_hd__dfrtp_1
Xend_x runx vss vss vdd vdd xend sky130_fd_sc_hd__inv_1
Xhalf_x refg q0 rstb vss vss vdd vdd hx sky130_fd_sc_hd__dfrtn_1 $ marks the half period after an integration
* Four inverters hold off the discharge until the share switch has opened. The kit's
* dlygate4sd3_1 was tried here and its hvt PMOS has no valid ss model.
Xhalfd_x1 hx vss vss vdd vdd hxd1 sky130_fd_sc_hd__inv_1
Xhalfd_x2 hxd1 vss vss vdd vdd hxd2 sky130_fd_sc_hd__inv_1
Xhalfd_x3 hxd2 vss vss vdd vdd hxd3 sky130_fd_sc_hd__inv_1
Xhalfd_x4 hxd3 vss vss vdd vdd hxd sky130_fd_sc_hd__inv_1
Xchg_x q4 q0 vss vss vdd vdd chx sky130_fd_sc_hd__and2b_1
Xshr_x q0 hx vss vss vdd vdd shx sky130_fd_sc_hd__and2b_1
Xdis_x q0 hxd refg vss vss vdd vdd disx sky130_fd_sc_hd__nor3_1

* DIVIDER COUNTER
* Release is synchronised to the divider falling edge, two flops deep, because
* the end of the reference phase is asynchronous to div.
Xsync_y1 divg xend rstb vss vss vdd vdd ysync sky130_fd_sc_hd__dfrtn_1
Xsync_y2 divg ysync rstb vss vss vdd vdd yact sky130_fd_sc_hd__dfrtn_1
* Ripple count k = 0..17 of divg rising edges. Odd k integrates, even k shares
* as on the reference side.
Xrun_y p4 p0 vss vss vdd vdd runy sky130_fd_sc_hd__nand2_1
Xgate_y divg runy vss vss vdd vdd gy sky130_fd_sc_hd__and2_1
Xp0_ff gy p0b yact vss vss vdd vdd p0 p0b sky130_fd_sc_hd__dfrbp_1
Xp1_ff p0b p1b yact vss vss vdd vdd p1 p1b sky130_fd_sc_hd__dfrbp_1
Xp2_ff p1b p2b yact vss vss vdd vdd p2 p2b sky130_fd_sc_hd__dfrbp_1
Xp3_ff p2b p3b yact vss vss vdd vdd p3 p3b sky130_fd_sc_hd__dfrbp_1
Xp4_ff p3b vdd yact vss vss vdd vdd p4 sky130_fd_sc_hd__dfrtp_1
Xend_y runy vss vss vdd vdd yend sky130_fd_sc_hd__inv_1
Xhalf_y divg p0 yact vss vss vdd vdd hy sky130_fd_sc_hd__dfrtn_1 $ marks the half period after an integration
* Four inverters hold off the discharge until the share switch has opened. The kit's
* dlygate4sd3_1 was tried here and its hvt PMOS has no valid ss model.
Xhalfd_y1 hy vss vss vdd vdd hyd1 sky130_fd_sc_hd__inv_1
Xhalfd_y2 hyd1 vss vss vdd vdd hyd2 sky130_fd_sc_hd__inv_1
Xhalfd_y3 hyd2 vss vss vdd vdd hyd3 sky130_fd_sc_hd__inv_1
Xhalfd_y4 hyd3 vss vss vdd vdd hyd sky130_fd_sc_hd__inv_1
Xchg_y p4 p0 vss vss vdd vdd chy sky130_fd_sc_hd__and2b_1
Xshr_y p0 hy vss vss vdd vdd shy sky130_fd_sc_hd__and2b_1
Xdis_y p0 hyd divg vss vss vdd vdd disy sky130_fd_sc_hd__nor3_1

* SWITCH CONTROL
Xchg_or chx chy vss vss vdd vdd ch sky130_fd_sc_hd__or2_1
Xchg_p ch vss vss vdd vdd chb sky130_fd_sc_hd__inv_1
Xchg_n chb vss vss vdd vdd chn sky130_fd_sc_hd__inv_1
Xdis_sel rstb disx yact disy vss vss vdd vdd disc sky130_fd_sc_hd__a22o_1
Xdis_or disc rst vss vss vdd vdd dis sky130_fd_sc_hd__or2_1
Xshr_x_p shx vss vss vdd vdd shxb sky130_fd_sc_hd__inv_1
Xshr_x_n shxb vss vss vdd vdd shxn sky130_fd_sc_hd__inv_1
Xshr_y_p shy vss vss vdd vdd shyb sky130_fd_sc_hd__inv_1
Xshr_y_n shyb vss vss vdd vdd shyn sky130_fd_sc_hd__inv_1

* CURRENT SOURCE
* Ic = 2 x 10 uA; Ic and C1 are shared by both conversions, so their spread cancels.
Xen_pass bg en ibias vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pass switch, 20 mV drop at 10 uA
Xen_off bg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parks the mirror gate at vdd
Xref_dio bg bg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ sizing/tables/pfet_01v8_lvt_tt_vds0p9.csv at L=1 and 2.5 uA/um, scaled to L=2: gm/ID 6.5, 0.75 V drop
Xsrc_a ic bg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same size as the diode, saturated up to vdd - 0.35 V
Xsrc_b ic bg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ second unit, Ic = 20 uA
Xdump ic dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ empties ic while C1 is emptied

* INTEGRATOR
* C1 = C2 so eight shares reach 1 - 1/256 of the final value.
Xchg_sn ic chn c1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 20 uA with under 10 mV drop
Xchg_sp ic chb c1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ covers the top of the ramp
Xdis_s c1 dis vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.5 ns time constant with C1
XC1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 590 fF plus wiring: 20 uA over 25 ns gives 0.85 V at tt, 11 to 12 mV at 1.5%

* HOLDING CAPACITORS
Xshr_x_sn c1 shxn c2x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ share settles in 1 ns against 300 fF
Xshr_x_sp c1 shxb c2x vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mid-rail conduction at ss
Xrst_x c2x rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.5 um long for low leakage during the hold
XC2x c2x vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ equal to C1
Xshr_y_sn c1 shyn c2y vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ share settles in 1 ns against 300 fF
Xshr_y_sp c1 shyb c2y vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mid-rail conduction at ss
Xrst_y c2y rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.5 um long for low leakage during the hold
XC2y c2y vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ equal to C1

* COMPARATOR AND OUTPUTS
Xcmp_clk runy vss vss vdd vdd cmpclk sky130_fd_sc_hd__inv_2 $ sharp edge for the latch tail
Xcmp c2x c2y cmpclk fq vdd vss rentrack_cmp
* done follows the comparator clock by two reference falling edges, 12 ns at least.
Xdone_s1 refg yend rstb vss vss vdd vdd dsync sky130_fd_sc_hd__dfrtn_1
Xdone_s2 refg dsync rstb vss vss vdd vdd donei sky130_fd_sc_hd__dfrtn_1
Xout_done donei vss vss vdd vdd done sky130_fd_sc_hd__buf_2
Xout_fast fq vss vss vdd vdd faster sky130_fd_sc_hd__buf_2

* WIRING
Cw_refg refg vss 2.0f $ 20 um route
Cw_divg divg vss 2.0f $ 20 um route
Cw_enb enb vss 1.0f $ 10 um route
Cw_s1 s1 vss 0.5f $ 5 um route
Cw_rstb rstb vss 4.0f $ 40 um route
Cw_rst rst vss 3.0f $ 30 um route
Cw_ysync ysync vss 0.5f $ 5 um route
Cw_yact yact vss 3.0f $ 30 um route
Cw_chx chx vss 1.0f $ 10 um route
Cw_chy chy vss 1.0f $ 10 um route
Cw_shx shx vss 1.0f $ 10 um route
Cw_shy shy vss 1.0f $ 10 um route
Cw_disx disx vss 1.0f $ 10 um route
Cw_disy disy vss 1.0f $ 10 um route
Cw_hx hx vss 0.5f $ 5 um route
Cw_hy hy vss 0.5f $ 5 um route
Cw_hxd hxd vss 0.5f $ 5 um route
Cw_hyd hyd vss 0.5f $ 5 um route
Cw_hxd1 hxd1 vss 0.2f $ 2 um route
Cw_hxd2 hxd2 vss 0.2f $ 2 um route
Cw_hxd3 hxd3 vss 0.2f $ 2 um route
Cw_hyd1 hyd1 vss 0.2f $ 2 um route
Cw_hyd2 hyd2 vss 0.2f $ 2 um route
Cw_hyd3 hyd3 vss 0.2f $ 2 um route
Cw_ch ch vss 1.5f $ 15 um route
Cw_chb chb vss 2.0f $ 20 um route
Cw_chn chn vss 2.0f $ 20 um route
Cw_disc disc vss 0.5f $ 5 um route
Cw_dis dis vss 3.0f $ 30 um route
Cw_shxb shxb vss 2.0f $ 20 um route
Cw_shxn shxn vss 2.0f $ 20 um route
Cw_shyb shyb vss 2.0f $ 20 um route
Cw_shyn shyn vss 2.0f $ 20 um route
Cw_cmpclk cmpclk vss 2.0f $ 20 um route
Cw_dsync dsync vss 0.5f $ 5 um route
Cw_donei donei vss 0.5f $ 5 um route
Cw_fq fq vss 1.0f $ 10 um route
Cw_xend xend vss 1.5f $ 15 um route
Cw_yend yend vss 1.5f $ 15 um route
Cw_runx runx vss 0.5f $ 5 um route
Cw_runy runy vss 1.0f $ 10 um route
Cw_gx gx vss 0.5f $ 5 um route
Cw_gy gy vss 0.5f $ 5 um route
Cw_bg bg vss 2.0f $ 20 um route
Cw_ic ic vss 2.0f $ 20 um route
Cw_c1 c1 vss 4.0f $ 40 um route
Cw_c2x c2x vss 3.0f $ 30 um route
Cw_c2y c2y vss 3.0f $ 30 um route
Cw_q0 q0 vss 0.8f $ 8 um route
Cw_q0b q0b vss 0.8f $ 8 um route
Cw_q1 q1 vss 0.8f $ 8 um route
Cw_q1b q1b vss 0.8f $ 8 um route
Cw_q2 q2 vss 0.8f $ 8 um route
Cw_q2b q2b vss 0.8f $ 8 um route
Cw_q3 q3 vss 0.8f $ 8 um route
Cw_q3b q3b vss 0.8f $ 8 um route
Cw_q4 q4 vss 0.8f $ 8 um route
Cw_p0 p0 vss 0.8f $ 8 um route
Cw_p0b p0b vss 0.8f $ 8 um route
Cw_p1 p1 vss 0.8f $ 8 um route
Cw_p1b p1b vss 0.8f $ 8 um route
Cw_p2 p2 vss 0.8f $ 8 um route
Cw_p2b p2b vss 0.8f $ 8 um route
Cw_p3 p3 vss 0.8f $ 8 um route
Cw_p3b p3b vss 0.8f $ 8 um route
Cw_p4 p4 vss 0.8f $ 8 um route
.ends rentrack_fvc
