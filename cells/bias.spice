.subckt rentrack_bias en fast_start ibase ibias_dac ibias_gm ibias_fvc vmid vdd vss

* ENABLE
Xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; logic inverter for the output switches
Xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic inverter
* The core, the divider and the vmid buffer stay on in standby, about 120 uA, and en only
* switches the outputs. A woken core took 150 ns to start and vmid 0.6 us to settle with the
* pump and fine transconductor on it, which the relock budget cannot carry.

* BETA MULTIPLIER
* Biases the threshold stage below. Its own current rises about 50% from -40 to 125 C.
Xn1 vnb vnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 10 uA at gm/ID 12
Xn2 vpb vnb vr vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; K = 4 against Xn1
Xrs1 vr vrs vss sky130_fd_pr__res_high_po_0p35 l=3.5 ; Rs half, 10 uA core
Xrs2 vrs vss vss sky130_fd_pr__res_high_po_0p35 l=3.5 ; Rs half
Xp1 vnb vpb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 10 uA at gm/ID 6
Xp2 vpb vpb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; diode of the PMOS mirror

* THRESHOLD STAGE
* Xm1 takes the beta multiplier's current I_b, and the follower Xm2 holds vth at its Vgs,
* so I = Vgs(Xm1) / R. Vgs falls when hot, so the current falls about 10% from 27 to 125 C
* and rises 7% at -40 C, about what the ring gains and loses at fixed current. Every output
* is a copy of this current.
Xc1 va vpb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; I_b into Xm1
Xm1 va vth vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=3 ad=17.4 as=17.4 pd=120.58 ps=120.58  ; low density, so Vgs falls about 1 mV/C; 1.5 pF of gate puts the vth pole near 30 MHz
Xm2 vpc va vth vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; follower
Xrc1 vth vrc vss sky130_fd_pr__res_high_po_0p35 l=25 ; R half, 46 kohm in all for 10 uA
Xrc2 vrc vss vss sky130_fd_pr__res_high_po_0p35 l=25 ; R half
Xc2 vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; LVT diode, leaves room for Vgs(Xm1) at ss, 1.71 V, -40 C
Xc3 vn vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; 1:1 into the output diode
Xca va vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 ; 2.6 pF, the follower loop crosses near 18 MHz, below the vth pole

* OUTPUT DIODES
Xn3 vn vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; gate of every NMOS output
Xn4 vpg vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 1:1 into the PMOS diode
Xp4 vpg vpg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; gate of every PMOS output

* START-UP
Xsu_pull xs vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; bleed of about 0.3 uA
Xsu_sense xs vnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; pulls xs low once vnb is up
Xsu_kick vpb xs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; pulls the core on, about 20 uA so it starts in a few ns

* OUTPUT MIRRORS
Xbase ibs vpg vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=8 ad=18.56 as=18.56 pd=128.6 ps=128.6  ; 8x Xp4 for 80 uA, so I_base + I0 is 150 uA and the DAC spans 28% of f
Xbsw ibase enb ibs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; standby switch, 20 mV at 95 uA
Xdac ids vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 1x Xn3
Xdsw ibias_dac vdd ids vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; always on, the idac reference runs in standby
Xgm igs vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 1x Xn3
Xgsw ibias_gm en igs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; standby switch
* In standby Xgkeep holds the fine transconductor's reference near threshold, so its 2 pF
* of source gates wake from about 0.2 V above their level instead of from the supply.
Xgkeep igk vn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; about 0.5 uA
Xgksw ibias_gm enb igk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; standby only
Xfvc ifs vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 1x Xn3
Xfsw ibias_fvc en ifs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; standby switch

* MID-SUPPLY REFERENCE
Xdivt vdd vref vss sky130_fd_pr__res_xhigh_po_0p35 l=40 ; 230 kohm, 4 uA divider
Xdivb vref vss vss sky130_fd_pr__res_xhigh_po_0p35 l=40 ; 230 kohm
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
Xfolb vx vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 20 uA sink, 2x Xn3
Xshunt vmid vx vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; 40 uA idle at Vgs 0.6 V, 1 um to keep gm near Xfol
Xcx1 vx vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 1.3 pF, two give the 2.5 pF above
Xcx2 vx vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
Xtop vmid vpg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=4 ad=13.92 as=13.92 pd=96.58 ps=96.58  ; 60 uA, 6x Xp4, covers 30 uA sourced

* WIRING
Cw_vn vn vss 3f ; 30 um route
Cw_vpg vpg vss 4f ; 40 um route
Cw_vnb vnb vss 1f ; 10 um route
Cw_vpb vpb vss 1f ; 10 um route
Cw_va va vss 1f ; 10 um route
Cw_vpc vpc vss 2f ; 20 um route
Cw_vth vth vss 1f ; 10 um route
Cw_vrc vrc vss 0.5f ; 5 um route
Cw_vr vr vss 0.5f ; 5 um route
Cw_vrs vrs vss 0.5f ; 5 um route
Cw_xs xs vss 0.5f ; 5 um route
Cw_ibs ibs vss 1f ; 10 um route
Cw_ids ids vss 0.5f ; 5 um route
Cw_igs igs vss 0.5f ; 5 um route
Cw_ifs ifs vss 0.5f ; 5 um route
Cw_igk igk vss 0.2f ; 2 um route
Cw_enb enb vss 2f ; 20 um route
Cw_vref vref vss 1f ; 10 um route
Cw_vg vg vss 1f ; 10 um route
Cw_vt vt vss 0.5f ; 5 um route
Cw_vad vad vss 0.5f ; 5 um route
Cw_vx vx vss 1f ; 10 um route

.ends rentrack_bias
