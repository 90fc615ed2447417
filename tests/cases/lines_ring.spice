* A stand-in ring of five stages for the bias-line probe; not a circuit
.subckt rentrack_ring_stage inp inn outp outn nbias pbias vdd vss
Xtail ns nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3
Xhead ps pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3
.ends rentrack_ring_stage

.subckt rentrack_ring en itune irep ck vdd vss
Xd0 itune itune vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3
Xpf pbias itune vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3
Xpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3
Xrf itune nf vss sky130_fd_pr__res_xhigh_po_0p35 l=50
X1 p5 n5 p1 n1 itune pbias vdd vss rentrack_ring_stage
X2 p1 n1 p2 n2 itune pbias vdd vss rentrack_ring_stage
X3 p2 n2 p3 n3 itune pbias vdd vss
+ rentrack_ring_stage
X4 p3 n3 p4 n4 itune pbias vdd vss rentrack_ring_stage
X5 p4 n4 p5 n5 itune pbias vdd vss rentrack_ring_stage
.ends rentrack_ring
