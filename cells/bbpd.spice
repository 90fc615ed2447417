.subckt rentrack_bbpd ref div early vdd vss

* INPUT BUFFERS
Xbuf_ref ref vss vss vdd vdd clk sky130_fd_sc_hd__buf_2 $ same cell as the PFD inputs
Xbuf_div div vss vss vdd vdd div_b sky130_fd_sc_hd__buf_2 $ same cell as the PFD inputs

* DIFFERENTIAL DIVIDER
Xsplit_div div_b vss vss vdd vdd div_n sky130_fd_sc_hd__inv_1
XMtg_div_n div_b vdd div_p vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ matches inv_1 delay
XMtg_div_p div_b vss div_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches inv_1 delay
XMk_div_an div_n div_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long so the driver wins
XMk_div_ap div_n div_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long so the driver wins
XMk_div_bn div_p div_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long so the driver wins
XMk_div_bp div_p div_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, long so the driver wins

* SAMPLER CLOCK TRIM
XMtrim vss clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load delays the sampling clock onto the PFD zero

* STRONGARM SAMPLER
XMtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast turn-on sets a short aperture
XMin_div xp div_p tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair, gain over latch offset
XMin_divb xn div_n tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair, gain over latch offset
XMn_m outm outp xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch pair
XMn_p outp outm xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch pair
XMp_m outm outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch pair
XMp_p outp outm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch pair
XMr_outm outm clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge within half a cycle
XMr_outp outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge within half a cycle
XMr_xp xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge within half a cycle
XMr_xn xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge within half a cycle

* SR LATCH
XMsp_a q outm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the sampler
XMsp_b q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the sampler
XMsn_a q outm sq vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the sampler
XMsn_b sq qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the sampler
XMrp_a qb outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the sampler
XMrp_b qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the sampler
XMrn_a qb outp rq vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the sampler
XMrn_b rq q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the sampler
XMd_n vss qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the D load of the retiming flop on q
XMd_p vdd qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the D load of the retiming flop on q

* RETIMING
Xretime clk q vdd vss vss vdd vdd early sky130_fd_sc_hd__dfrtn_1 $ falling edge of ref, away from the PFD edge

* WIRING
Cw_div_b div_b vss 1.5f $ 15 um route
Cw_div_p div_p vss 0.5f $ 5 um route
Cw_div_n div_n vss 0.5f $ 5 um route
Cw_clk clk vss 2.0f $ 20 um route
Cw_tail tail vss 0.3f $ 3 um route
Cw_xp xp vss 0.3f $ 3 um route
Cw_xn xn vss 0.3f $ 3 um route
Cw_outm outm vss 0.5f $ 5 um route
Cw_outp outp vss 0.5f $ 5 um route
Cw_q q vss 1.0f $ 10 um route
Cw_qb qb vss 0.5f $ 5 um route
Cw_sq sq vss 0.1f $ 1 um route
Cw_rq rq vss 0.1f $ 1 um route
.ends rentrack_bbpd
