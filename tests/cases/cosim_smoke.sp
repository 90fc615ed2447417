rentrack loop logic through d_cosim, smoke run

* Models, vdd, temperature and the kit's cells come from the bench under signoff.

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* STIMULUS
* Sources drive kit inverters, so each source is the complement of its net.
* ref starts high and falls at 2.5 ns with rst_n low, so the outputs take their
* reset values on that edge. d_cosim sets its inputs before the Verilog processes
* start, and a reset edge at time zero is lost. ref rises at 15 ns + k * 25 ns.
* rst_n is released at 20 ns. early moves after ref's falling edge, as the
* retime flop does: low for the rising edges up to 215 ns, high from 240 ns.
Vref_n ref_n 0 pulse(0 {vdd} 2.5n 100p 100p 12.4n 25n)
Xref ref_n vss vss vdd vdd ref sky130_fd_sc_hd__inv_2
Vrst rst 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Xrst rst vss vss vdd vdd rst_n sky130_fd_sc_hd__inv_2
Vearly_n early_n 0 pwl(0 {vdd} 230n {vdd} 230.1n 0)
Xearly early_n vss vss vdd vdd early sky130_fd_sc_hd__inv_2
* div stays low, so the lock detector counts no divider edge.
Vdiv_n div_n 0 {vdd}
Xdiv div_n vss vss vdd vdd div sky130_fd_sc_hd__inv_2

* LOGIC
Ain [ref rst_n early div] [ref_d rst_n_d early_d div_d] logic_in
.model logic_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

* Vector ports map most significant bit first, in the module's port order.
Alogic [ref_d rst_n_d early_d div_d]
+ [band3_d band2_d band1_d band0_d
+ therm30_d therm29_d therm28_d therm27_d therm26_d therm25_d therm24_d therm23_d therm22_d therm21_d therm20_d therm19_d therm18_d therm17_d therm16_d therm15_d therm14_d therm13_d therm12_d therm11_d therm10_d therm9_d therm8_d therm7_d therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d therm0_d
+ bin4_d bin3_d bin2_d bin1_d bin0_d
+ fine2_d fine1_d fine0_d] loop_logic
.model loop_logic d_cosim simulation="ivlng" sim_args=["rentrack_loop_logic.vvp"] delay=10p

Aout [band3_d band2_d band1_d band0_d
+ therm30_d therm29_d therm28_d therm27_d therm26_d therm25_d therm24_d therm23_d therm22_d therm21_d therm20_d therm19_d therm18_d therm17_d therm16_d therm15_d therm14_d therm13_d therm12_d therm11_d therm10_d therm9_d therm8_d therm7_d therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d therm0_d
+ bin4_d bin3_d bin2_d bin1_d bin0_d
+ fine2_d fine1_d fine0_d]
+ [band3_a band2_a band1_a band0_a
+ therm30_a therm29_a therm28_a therm27_a therm26_a therm25_a therm24_a therm23_a therm22_a therm21_a therm20_a therm19_a therm18_a therm17_a therm16_a therm15_a therm14_a therm13_a therm12_a therm11_a therm10_a therm9_a therm8_a therm7_a therm6_a therm5_a therm4_a therm3_a therm2_a therm1_a therm0_a
+ bin4_a bin3_a bin2_a bin1_a bin0_a
+ fine2_a fine1_a fine0_a] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* OUTPUT BUFFERS
Xband3 band3_a vss vss vdd vdd band3 sky130_fd_sc_hd__buf_2
Xband2 band2_a vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
Xband1 band1_a vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
Xband0 band0_a vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2
Xtherm30 therm30_a vss vss vdd vdd therm30 sky130_fd_sc_hd__buf_2
Xtherm29 therm29_a vss vss vdd vdd therm29 sky130_fd_sc_hd__buf_2
Xtherm28 therm28_a vss vss vdd vdd therm28 sky130_fd_sc_hd__buf_2
Xtherm27 therm27_a vss vss vdd vdd therm27 sky130_fd_sc_hd__buf_2
Xtherm26 therm26_a vss vss vdd vdd therm26 sky130_fd_sc_hd__buf_2
Xtherm25 therm25_a vss vss vdd vdd therm25 sky130_fd_sc_hd__buf_2
Xtherm24 therm24_a vss vss vdd vdd therm24 sky130_fd_sc_hd__buf_2
Xtherm23 therm23_a vss vss vdd vdd therm23 sky130_fd_sc_hd__buf_2
Xtherm22 therm22_a vss vss vdd vdd therm22 sky130_fd_sc_hd__buf_2
Xtherm21 therm21_a vss vss vdd vdd therm21 sky130_fd_sc_hd__buf_2
Xtherm20 therm20_a vss vss vdd vdd therm20 sky130_fd_sc_hd__buf_2
Xtherm19 therm19_a vss vss vdd vdd therm19 sky130_fd_sc_hd__buf_2
Xtherm18 therm18_a vss vss vdd vdd therm18 sky130_fd_sc_hd__buf_2
Xtherm17 therm17_a vss vss vdd vdd therm17 sky130_fd_sc_hd__buf_2
Xtherm16 therm16_a vss vss vdd vdd therm16 sky130_fd_sc_hd__buf_2
Xtherm15 therm15_a vss vss vdd vdd therm15 sky130_fd_sc_hd__buf_2
Xtherm14 therm14_a vss vss vdd vdd therm14 sky130_fd_sc_hd__buf_2
Xtherm13 therm13_a vss vss vdd vdd therm13 sky130_fd_sc_hd__buf_2
Xtherm12 therm12_a vss vss vdd vdd therm12 sky130_fd_sc_hd__buf_2
Xtherm11 therm11_a vss vss vdd vdd therm11 sky130_fd_sc_hd__buf_2
Xtherm10 therm10_a vss vss vdd vdd therm10 sky130_fd_sc_hd__buf_2
Xtherm9 therm9_a vss vss vdd vdd therm9 sky130_fd_sc_hd__buf_2
Xtherm8 therm8_a vss vss vdd vdd therm8 sky130_fd_sc_hd__buf_2
Xtherm7 therm7_a vss vss vdd vdd therm7 sky130_fd_sc_hd__buf_2
Xtherm6 therm6_a vss vss vdd vdd therm6 sky130_fd_sc_hd__buf_2
Xtherm5 therm5_a vss vss vdd vdd therm5 sky130_fd_sc_hd__buf_2
Xtherm4 therm4_a vss vss vdd vdd therm4 sky130_fd_sc_hd__buf_2
Xtherm3 therm3_a vss vss vdd vdd therm3 sky130_fd_sc_hd__buf_2
Xtherm2 therm2_a vss vss vdd vdd therm2 sky130_fd_sc_hd__buf_2
Xtherm1 therm1_a vss vss vdd vdd therm1 sky130_fd_sc_hd__buf_2
Xtherm0 therm0_a vss vss vdd vdd therm0 sky130_fd_sc_hd__buf_2
Xbin4 bin4_a vss vss vdd vdd bin4 sky130_fd_sc_hd__buf_2
Xbin3 bin3_a vss vss vdd vdd bin3 sky130_fd_sc_hd__buf_2
Xbin2 bin2_a vss vss vdd vdd bin2 sky130_fd_sc_hd__buf_2
Xbin1 bin1_a vss vss vdd vdd bin1 sky130_fd_sc_hd__buf_2
Xbin0 bin0_a vss vss vdd vdd bin0 sky130_fd_sc_hd__buf_2
Xfine2 fine2_a vss vss vdd vdd fine2 sky130_fd_sc_hd__buf_2
Xfine1 fine1_a vss vss vdd vdd fine1 sky130_fd_sc_hd__buf_2
Xfine0 fine0_a vss vss vdd vdd fine0 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=6
tran 100p 500n
wrdata cosim_smoke.txt v(ref) v(rst_n) v(early) band3 band2 band1 band0 therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 bin4 bin3 bin2 bin1 bin0 fine2 fine1 fine0
.endc

.end
