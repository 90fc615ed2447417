.subckt rentrack_bias en ibase ibias_dac ibias_gm ibias_fvc vmid vdd vss

* ENABLE
Xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; logic inverter, static load only
Xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic inverter, static load only
Xoffp vpg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; standby: mirror gates to vdd
Xoffn vn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; standby: mirror gates to vss

* BETA MULTIPLIER
Xn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 10 uA at gm/ID 12, 2x L for output mirrors
Xn2 vpg vn vr vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; K = 4 against Xn1
Xrs1 vr vrs vss sky130_fd_pr__res_high_po_0p35 l=3.5 ; Rs half, 10 uA core
Xrs2 vrs vss vss sky130_fd_pr__res_high_po_0p35 l=3.5 ; Rs half
Xp1 vn vpg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 10 uA at gm/ID 6
Xp2 vpg vpg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; diode of the PMOS mirror

* START-UP
Xsu_pull xs enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; bleed of about 0.3 uA
Xsu_sense xs vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; pulls xs low once vn is up
Xsu_kick vpg xs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; pulls vpg down while the core is off
Xsu_off xs enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; keeps xs low in standby

* OUTPUT MIRRORS
Xbase ibase vpg vdd vdd sky130_fd_pr__pfet_01v8 w=76 l=2 nf=8 ad=22.04 as=22.04 pd=152.6 ps=152.6  ; 9.5x Xp1 for 95 uA, so I_base + I0 stays 165 uA
Xdac ibias_dac vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 1x Xn1
Xgm ibias_gm vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 1x Xn1
Xfvc ibias_fvc vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 1x Xn1

* MID-SUPPLY REFERENCE
Xdivp vdt enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; standby cut
Xdivt vdt vref vss sky130_fd_pr__res_xhigh_po_0p35 l=40 ; 230 kohm, 4 uA divider
Xdivb vref vdb vss sky130_fd_pr__res_xhigh_po_0p35 l=40 ; 230 kohm
Xdivn vdb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; standby cut
Xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF, divider noise pole near 0.8 MHz

* VMID BUFFER
* A flipped voltage follower gives the low output impedance, and a slow PMOS-input
* amplifier sets its gate so that vmid equals vref at every temperature and corner.
* Xcx1 and Xcx2 make vx the dominant pole of the follower loop. It must stay above twice the
* load on vmid times gm(Xshunt)/gm(Xfol), about 1 pF of gates here.
Xtail vt vpg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 2.5 uA tail, a slow outer loop
Xina vad vref vt vt sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; input pair, own n-well
Xinb vg vmid vt vt sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; input pair
Xlda vad vad vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; mirror load, long for gain
Xldb vg vad vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; mirror load
Xcg vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF, outer loop near 3 MHz
Xfol vx vg vmid vmid sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; follower at 20 uA, own n-well
Xfolb vx vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 20 uA sink, 2x Xn1
Xshunt vmid vx vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; 40 uA idle at Vgs 0.6 V, 1 um to keep gm near Xfol
Xcx1 vx vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 1.3 pF, two give the 2.5 pF above
Xcx2 vx vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
Xtop vmid vpg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=4 ad=13.92 as=13.92 pd=96.58 ps=96.58  ; 60 uA, 6x Xp1, covers 30 uA sourced

* WIRING
Cw_vn vn vss 3f ; 30 um route
Cw_vpg vpg vss 4f ; 40 um route
Cw_vr vr vss 0.5f ; 5 um route
Cw_vrs vrs vss 0.5f ; 5 um route
Cw_xs xs vss 0.5f ; 5 um route
Cw_enb enb vss 2f ; 20 um route
Cw_vdt vdt vss 0.5f ; 5 um route
Cw_vdb vdb vss 0.5f ; 5 um route
Cw_vref vref vss 1f ; 10 um route
Cw_vg vg vss 1f ; 10 um route
Cw_vt vt vss 0.5f ; 5 um route
Cw_vad vad vss 0.5f ; 5 um route
Cw_vx vx vss 1f ; 10 um route

.ends rentrack_bias
