.subckt rentrack_cp up upb dn dnb en iref vp vmid vdd vss

* ENABLE
Xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; logic inverter, static load only
Xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic inverter, static load only
Xoffp iref en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; en low: PMOS gates to vdd against irep
Xoffn na enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; en low: NMOS gates to vss
Xparkn vp enb vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; en low: vp parked at vmid
Xparkp vp en vmid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; LVT so the gate passes 0.9 V

* PMOS REFERENCE
* irep pulls I_ring/10 through Rcp, which lifts the cascode gate vcp 0.3 V above iref
* and leaves every PMOS source about 0.4 V of Vsd.
Xref sref iref vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=2 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58  ; 20 uA at gm/ID 6, 0.7% sigma
Xrefc vcp vcp sref vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; cascode, Vsg 0.6 V
Xrcp1 vcp rcp vss sky130_fd_pr__res_high_po_0p35 l=6.5 ; Rcp half, 0.3 V at 20 uA
Xrcp2 rcp iref vss sky130_fd_pr__res_high_po_0p35 l=6.5 ; Rcp half

* UP SOURCE
Xups sup iref vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=2 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58  ; 1:1 with Xref
Xupc dup vcp sup vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; as Xrefc
Xupon dup upb vp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; LVT, on with 0.7 V of Vsg at the top of vp
Xupoff dup up vmid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; dump to vmid, as Xupon

* NMOS REFERENCE
* The copy of iref comes down through Rcn, so the NMOS cascode gate vcn sits 0.15 V
* above na and the NMOS source keeps about 0.4 V of Vds.
Xcps scp iref vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=2 nf=2 ad=4.06 as=4.06 pd=28.58 ps=28.58  ; 1:1 copy for the down side
Xcpc vcn vcp scp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; as Xrefc
Xrcn1 vcn rcn vss sky130_fd_pr__res_high_po_0p35 l=3 ; Rcn half, 0.15 V at 20 uA
Xrcn2 rcn na vss sky130_fd_pr__res_high_po_0p35 l=3 ; Rcn half
Xnrc na vcn snr vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; cascode, Vgs 0.55 V
Xnrs snr na vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 20 uA at gm/ID 8, 0.7% sigma

* DOWN SOURCE
Xdns sdn na vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 1:1 with Xnrs
Xdnc ddn vcn sdn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; as Xnrc
Xdnon ddn dn vp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; LVT, on with 0.66 V of Vgs at the top of vp
Xdnoff ddn dnb vmid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; dump to vmid, as Xdnon

* RP AND CR
* Rp is twenty-one 1.6 kohm segments in series, the segment of the fine transconductor's
* resistors, so Rp times its conductance is a ratio of like parts: K near 0.23 at tt.
Xrp1 vp rp1 vss sky130_fd_pr__res_high_po_0p35 l=0.64 ; 1.6 kohm segment
Xrp2 rp1 rp2 vss sky130_fd_pr__res_high_po_0p35 l=0.64
Xrp3 rp2 rp3 vss sky130_fd_pr__res_high_po_0p35 l=0.64
Xrp4 rp3 rp4 vss sky130_fd_pr__res_high_po_0p35 l=0.64
Xrp5 rp4 rp5 vss sky130_fd_pr__res_high_po_0p35 l=0.64
Xrp6 rp5 rp6 vss sky130_fd_pr__res_high_po_0p35 l=0.64
Xrp7 rp6 rp7 vss sky130_fd_pr__res_high_po_0p35 l=0.64
Xrp8 rp7 rp8 vss sky130_fd_pr__res_high_po_0p35 l=0.64
Xrp9 rp8 rp9 vss sky130_fd_pr__res_high_po_0p35 l=0.64
Xrp10 rp9 rp10 vss sky130_fd_pr__res_high_po_0p35 l=0.64
Xrp11 rp10 rp11 vss sky130_fd_pr__res_high_po_0p35 l=0.64
Xrp12 rp11 rp12 vss sky130_fd_pr__res_high_po_0p35 l=0.64
Xrp13 rp12 rp13 vss sky130_fd_pr__res_high_po_0p35 l=0.64
Xrp14 rp13 rp14 vss sky130_fd_pr__res_high_po_0p35 l=0.64
Xrp15 rp14 rp15 vss sky130_fd_pr__res_high_po_0p35 l=0.64
Xrp16 rp15 rp16 vss sky130_fd_pr__res_high_po_0p35 l=0.64
Xrp17 rp16 rp17 vss sky130_fd_pr__res_high_po_0p35 l=0.64
Xrp18 rp17 rp18 vss sky130_fd_pr__res_high_po_0p35 l=0.64
Xrp19 rp18 rp19 vss sky130_fd_pr__res_high_po_0p35 l=0.64
Xrp20 rp19 rp20 vss sky130_fd_pr__res_high_po_0p35 l=0.64
Xrp21 rp20 vmid vss sky130_fd_pr__res_high_po_0p35 l=0.64
Xcr1 vp vmid sky130_fd_pr__cap_mim_m3_1 w=12.9 l=12.9 ; 0.33 pF, two give Cr = 0.67 pF and a 7 MHz ripple pole with 33.6 kohm
Xcr2 vp vmid sky130_fd_pr__cap_mim_m3_1 w=12.9 l=12.9

* WIRING
Cw_rp1 rp1 vss 0.3f ; 3 um route
Cw_rp2 rp2 vss 0.3f ; 3 um route
Cw_rp3 rp3 vss 0.3f ; 3 um route
Cw_rp4 rp4 vss 0.3f ; 3 um route
Cw_rp5 rp5 vss 0.3f ; 3 um route
Cw_rp6 rp6 vss 0.3f ; 3 um route
Cw_rp7 rp7 vss 0.3f ; 3 um route
Cw_rp8 rp8 vss 0.3f ; 3 um route
Cw_rp9 rp9 vss 0.3f ; 3 um route
Cw_rp10 rp10 vss 0.3f ; 3 um route
Cw_rp11 rp11 vss 0.3f ; 3 um route
Cw_rp12 rp12 vss 0.3f ; 3 um route
Cw_rp13 rp13 vss 0.3f ; 3 um route
Cw_rp14 rp14 vss 0.3f ; 3 um route
Cw_rp15 rp15 vss 0.3f ; 3 um route
Cw_rp16 rp16 vss 0.3f ; 3 um route
Cw_rp17 rp17 vss 0.3f ; 3 um route
Cw_rp18 rp18 vss 0.3f ; 3 um route
Cw_rp19 rp19 vss 0.3f ; 3 um route
Cw_rp20 rp20 vss 0.3f ; 3 um route
Cw_enb enb vss 2f ; 20 um route
Cw_sref sref vss 0.3f ; 3 um route
Cw_vcp vcp vss 3f ; 30 um route
Cw_rcp rcp vss 0.3f ; 3 um route
Cw_sup sup vss 0.3f ; 3 um route
Cw_dup dup vss 0.5f ; 5 um route
Cw_scp scp vss 0.3f ; 3 um route
Cw_vcn vcn vss 2f ; 20 um route
Cw_rcn rcn vss 0.3f ; 3 um route
Cw_na na vss 2f ; 20 um route
Cw_snr snr vss 0.3f ; 3 um route
Cw_sdn sdn vss 0.3f ; 3 um route
Cw_ddn ddn vss 0.5f ; 5 um route

.ends rentrack_cp
