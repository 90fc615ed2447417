* A stand-in ring of five stages for the impulse-sensitivity bench; not a circuit
.subckt rentrack_ring_stage inp inn outp outn nbias pbias fbias vsn vdp s0 vdd vss
Xtail ns nbias vsn vss sky130_fd_pr__nfet_01v8 w=8 l=0.3
Xtailf ns fbias vsn vss sky130_fd_pr__nfet_01v8 w=1 l=0.3
Xhead ps pbias vdp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.3
Xnap outp inp ns vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
Xpap outp inp ps vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
Xnan outn inn ns vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
Xpan outn inn ps vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
Xnlp outp outn ns vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
Xplp outp outn ps vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xnln outn outp ns vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
Xpln outn outp ps vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xcp0 outp cp0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xsp0 cp0 s0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xrp0 cp0 vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends rentrack_ring_stage

.subckt rentrack_ring en b0 b1 b2 b3 itune ifine irep short ck_div ck_out vdd vss
Xd0 itune itune vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3
Xpf pf itune vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3
Xs0 s0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
X1 p5 n5 p1 n1 itune pf ifine vsn vdp s0 vdd vss rentrack_ring_stage
X2 p1 n1 p2 n2 itune pf ifine vsn vdp s0 vdd vss rentrack_ring_stage
X3 p2 n2 p3 n3 itune pf ifine vsn vdp s0 vdd vss
+ rentrack_ring_stage
X4 p3 n3 p4 n4 itune pf ifine vsn vdp s0 vdd vss rentrack_ring_stage
X5 p4 n4 p5 n5 itune pf ifine vsn vdp s0 vdd vss rentrack_ring_stage
.ends rentrack_ring
