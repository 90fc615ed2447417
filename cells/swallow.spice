.subckt rentrack_swallow pout s0 s1 s2 rst div mc vdd vss
* RESET
Xrstn rst vss vss vdd vdd rstn sky130_fd_sc_hd__inv_1 $ static

* JOHNSON COUNTER, SIX POUT PERIODS
* The feedback term NOR(qc, qan AND qb) steers the unused states 010 and 101 back into the loop.
Xfba qan qb qc vss vss vdd vdd da sky130_fd_sc_hd__a21oi_1 $ one gate in the only loop with logic
Xffa pout da rstn vss vss vdd vdd qa qan sky130_fd_sc_hd__dfrbp_1 $ qa is div before the buffer
Xffb pout qa rstn vss vss vdd vdd qb qbn sky130_fd_sc_hd__dfrbp_1
Xffc pout qb rstn vss vss vdd vdd qc qcn sky130_fd_sc_hd__dfrbp_1

* SWALLOW THRESHOLDS FROM S
Xge2 s1 s2 vss vss vdd vdd ge2 sky130_fd_sc_hd__or2_1 $ S >= 2
Xge3 s1 s0 s2 vss vss vdd vdd ge3 sky130_fd_sc_hd__a21o_1 $ S >= 3
Xge5 s1 s0 s2 vss vss vdd vdd ge5 sky130_fd_sc_hd__o21a_1 $ S >= 5
Xge6 s2 s1 vss vss vdd vdd ge6 sky130_fd_sc_hd__and2_1 $ S = 6

* MODULUS CONTROL
* Each state is given a rank and mc is high while the rank is below S. The ranks alternate
* between the high and low halves of div, so the extra prescaler periods split evenly.
Xr0 qa qbn vss vss vdd vdd r0 sky130_fd_sc_hd__nand2_1 $ state 100, rank 0
Xr1 qan qb ge2 vss vss vdd vdd r1 sky130_fd_sc_hd__nand3_1 $ state 011, rank 1
Xr2 qb qcn ge3 vss vss vdd vdd r2 sky130_fd_sc_hd__nand3_1 $ state 110, rank 2
Xr3 qbn qc s2 vss vss vdd vdd r3 sky130_fd_sc_hd__nand3_1 $ state 001, rank 3
Xr4 qa qc ge5 vss vss vdd vdd r4 sky130_fd_sc_hd__nand3_1 $ state 111, rank 4
Xr5 qan qcn ge6 vss vss vdd vdd r5 sky130_fd_sc_hd__nand3_1 $ state 000, rank 5
Xm0 r0 r1 r2 vss vss vdd vdd m0 sky130_fd_sc_hd__and3_1
Xm1 r3 r4 r5 vss vss vdd vdd m1 sky130_fd_sc_hd__and3_1
Xmc m0 m1 vss vss vdd vdd mc sky130_fd_sc_hd__nand2_1 $ prescaler gate only

* OUTPUT
Xout qa vss vss vdd vdd div sky130_fd_sc_hd__buf_4 $ pfd, bbpd and fvc inputs with 120 um of route

* WIRING
Cw_rstn rstn vss 2f $ 20 um route
Cw_da da vss 0.5f $ 5 um route
Cw_qa qa vss 2f $ 20 um route
Cw_qan qan vss 2f $ 20 um route
Cw_qb qb vss 2f $ 20 um route
Cw_qbn qbn vss 1.5f $ 15 um route
Cw_qc qc vss 2f $ 20 um route
Cw_qcn qcn vss 1.5f $ 15 um route
Cw_ge2 ge2 vss 1f $ 10 um route
Cw_ge3 ge3 vss 1f $ 10 um route
Cw_ge5 ge5 vss 1f $ 10 um route
Cw_ge6 ge6 vss 1f $ 10 um route
Cw_r0 r0 vss 0.5f $ 5 um route
Cw_r1 r1 vss 0.5f $ 5 um route
Cw_r2 r2 vss 0.5f $ 5 um route
Cw_r3 r3 vss 0.5f $ 5 um route
Cw_r4 r4 vss 0.5f $ 5 um route
Cw_r5 r5 vss 0.5f $ 5 um route
Cw_m0 m0 vss 0.5f $ 5 um route
Cw_m1 m1 vss 0.5f $ 5 um route
.ends rentrack_swallow
