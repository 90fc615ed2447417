.subckt rentrack_cmp inp inn clk q vdd vss

* INPUT PAIR AND TAIL
Xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ fast tail, pair sets the gain
Xin_p dp inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 12 um2 for 1.4 mV pair sigma at 3.36 mV um
Xin_n dn inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 12 um2 for 1.4 mV pair sigma at 3.36 mV um

* CROSS-COUPLED LATCH
Xln_p outn outp dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.5 um long for matching, gain of the pair divides it
Xln_n outp outn dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.5 um long for matching, gain of the pair divides it
Xlp_p outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 0.5 um long for matching
Xlp_n outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 0.5 um long for matching

* PRECHARGE
* The tail is parked at vdd while clk is low. A floating tail coupled the two inputs
* through the pair's gate capacitance, so C2y charging moved C2x by about 2 mV.
Xpre_tail tail clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ only has to hold the tail, no current path
Xpre_op outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ resets within a ns
Xpre_on outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ resets within a ns
Xpre_dp dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clears the pair drains, no memory
Xpre_dn dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clears the pair drains, no memory

* OUTPUT ISOLATION
* The NAND inputs load the latch nodes differently in each stored state, which showed
* as 3 mV of hysteresis, so each side is buffered by two inverters.
Xiso1_pp outpi outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum load, same state on both sides at the decision
Xiso1_pn outpi outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum load
Xiso2_pp spb outpi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives one NAND input
Xiso2_pn spb outpi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ drives one NAND input
Xiso1_np outni outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum load, same state on both sides at the decision
Xiso1_nn outni outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum load
Xiso2_np snb outni vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives one NAND input
Xiso2_nn snb outni vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ drives one NAND input

* SR LATCH
* outn low sets q, outp low clears it, both high during precharge holds it.
Xset_pa q snb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum NAND, equal load on both latch nodes
Xset_pb q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum NAND
Xset_na q snb set_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum NAND
Xset_nb set_m qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum NAND
Xclr_pa qb spb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum NAND, equal load on both latch nodes
Xclr_pb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum NAND
Xclr_na qb spb clr_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum NAND
Xclr_nb clr_m q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum NAND

* WIRING
Cw_tail tail vss 0.5f $ 5 um route
Cw_dp dp vss 0.6f $ 6 um route
Cw_dn dn vss 0.6f $ 6 um route
Cw_outp outp vss 0.8f $ 8 um route
Cw_outn outn vss 0.8f $ 8 um route
Cw_qb qb vss 0.5f $ 5 um route
Cw_set_m set_m vss 0.1f $ 1 um route
Cw_clr_m clr_m vss 0.1f $ 1 um route
Cw_outpi outpi vss 0.2f $ 2 um route
Cw_outni outni vss 0.2f $ 2 um route
Cw_spb spb vss 0.3f $ 3 um route
Cw_snb snb vss 0.3f $ 3 um route
.ends rentrack_cmp
