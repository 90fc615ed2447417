.subckt rentrack_pfd ref div en up upb dn dnb vdd vss

* INPUT BUFFERS
Xbuf_ref ref vss vss vdd vdd ref_b sky130_fd_sc_hd__buf_2 $ same cell as the bang-bang detector inputs
Xbuf_div div vss vss vdd vdd div_b sky130_fd_sc_hd__buf_2 $ same cell as the bang-bang detector inputs

* EDGE FLOPS
Xflop_up ref_b vdd rst_b vss vss vdd vdd q_up sky130_fd_sc_hd__dfrtp_4 $ strong Q keeps the split edges sharp
Xflop_dn div_b vdd rst_b vss vss vdd vdd q_dn sky130_fd_sc_hd__dfrtp_4 $ strong Q keeps the split edges sharp

* RESET PATH
Xboth q_up q_dn vss vss vdd vdd both_b sky130_fd_sc_hd__nand2_1
Xdelay both_b vss vss vdd vdd both_bd sky130_fd_sc_hd__dlygate4sd1_1 $ at least 150 ps of reset delay against dead zone
Xreset both_bd en vss vss vdd vdd rst_b sky130_fd_sc_hd__and2_1 $ en low holds both flops in reset

* The complement is split from q by an inverter on one side and an always-on
* transmission gate on the other, so up and upb both sit two stages from the flop.
* OUTPUT SPLIT, UP
Xsplit_up q_up vss vss vdd vdd up_a sky130_fd_sc_hd__inv_2
XMtg_up_n q_up vdd upb_a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ sized so upb crosses with up
XMtg_up_p q_up vss upb_a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized so upb crosses with up
Xdrv_up up_a vss vss vdd vdd up sky130_fd_sc_hd__inv_2 $ pump switch gates, a few fF
Xdrv_upb upb_a vss vss vdd vdd upb sky130_fd_sc_hd__inv_2 $ pump switch gates, a few fF

* OUTPUT SPLIT, DOWN
Xsplit_dn q_dn vss vss vdd vdd dn_a sky130_fd_sc_hd__inv_2
XMtg_dn_n q_dn vdd dnb_a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ sized so dnb crosses with dn
XMtg_dn_p q_dn vss dnb_a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized so dnb crosses with dn
Xdrv_dn dn_a vss vss vdd vdd dn sky130_fd_sc_hd__inv_2 $ pump switch gates, a few fF
Xdrv_dnb dnb_a vss vss vdd vdd dnb sky130_fd_sc_hd__inv_2 $ pump switch gates, a few fF

* WIRING
Cw_ref_b ref_b vss 1.5f $ 15 um route
Cw_div_b div_b vss 1.5f $ 15 um route
Cw_q_up q_up vss 1.0f $ 10 um route
Cw_q_dn q_dn vss 1.0f $ 10 um route
Cw_up_a up_a vss 0.5f $ 5 um route
Cw_upb_a upb_a vss 0.5f $ 5 um route
Cw_dn_a dn_a vss 0.5f $ 5 um route
Cw_dnb_a dnb_a vss 0.5f $ 5 um route
Cw_both_b both_b vss 0.5f $ 5 um route
Cw_both_bd both_bd vss 0.5f $ 5 um route
Cw_rst_b rst_b vss 2.0f $ 20 um route
.ends rentrack_pfd
