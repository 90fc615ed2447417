.subckt rentrack_fine_gm fast_start vp vmid ibias ifine vdd vss

* BIAS
Xref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 10 uA reference diode, gm/ID 6
Xsrca da ibias vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=2 nf=4 ad=16.24 as=16.24 pd=112.6 ps=112.6  ; 70 uA into the vp follower, 7x Xref
Xsrcb db ibias vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=2 nf=4 ad=16.24 as=16.24 pd=112.6 ps=112.6  ; 70 uA, sets I0 above 150 mV / R_g at -40 C and ss

* LINEARISED FOLLOWERS
* Xina and Xinb carry a fixed current, so sa and sb copy vp and vmid one Vgs down and
* the whole difference appears across R_g. Xfba and Xfbb take the signal current.
Xina da vp sa sa sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  ; Vgs 0.6 V at 70 uA, body tied to source in its own deep n-well
Xinb db vmid sb sb sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  ; matches Xina
Xfba sa da vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; 23 to 117 uA, Vgs held above 0.6 V so Xina stays saturated
Xfbb sb db vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; carries I0 + (vp - vmid)/R_g, Vdsat below sb at 117 uA

* R_G
* Four units of 800 ohm, each a parallel pair of the 1.6 kohm segment that Rp in the
* pump also uses, so Rp/R_g is a count of like parts.
Xrg1a sa rg1 vss sky130_fd_pr__res_high_po_0p35 l=0.64 ; 1.6 kohm segment
Xrg1b sa rg1 vss sky130_fd_pr__res_high_po_0p35 l=0.64 ; 1.6 kohm segment
Xrg2a rg1 rg2 vss sky130_fd_pr__res_high_po_0p35 l=0.64 ; 1.6 kohm segment
Xrg2b rg1 rg2 vss sky130_fd_pr__res_high_po_0p35 l=0.64 ; 1.6 kohm segment
Xrg3a rg2 rg3 vss sky130_fd_pr__res_high_po_0p35 l=0.64 ; 1.6 kohm segment
Xrg3b rg2 rg3 vss sky130_fd_pr__res_high_po_0p35 l=0.64 ; 1.6 kohm segment
Xrg4a rg3 sb vss sky130_fd_pr__res_high_po_0p35 l=0.64 ; 1.6 kohm segment
Xrg4b rg3 sb vss sky130_fd_pr__res_high_po_0p35 l=0.64 ; 1.6 kohm segment

* OUTPUT
* Xcasc has Xinb's size and nearly its current, so Xcopy sees the drain voltage of Xfbb.
Xcopy mc db vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; copy of Xfbb
Xcasc md vmid mc mc sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  ; holds mc at sb
Xdiode md md vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; output mirror, pole near 200 MHz at 70 uA
Xout ifine md vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; 1:1 into itune

* WIRING
Cw_da da vss 1f ; 10 um route
Cw_db db vss 1f ; 10 um route
Cw_sa sa vss 1f ; 10 um route
Cw_sb sb vss 1f ; 10 um route
Cw_rg1 rg1 vss 0.3f ; 3 um route
Cw_rg2 rg2 vss 0.3f ; 3 um route
Cw_rg3 rg3 vss 0.3f ; 3 um route
Cw_mc mc vss 0.5f ; 5 um route
Cw_md md vss 1f ; 10 um route

.ends rentrack_fine_gm
