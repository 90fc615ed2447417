memory count case: 2 pairs of 7, one cell of 3 and one device, 18 kit devices
.include cell.spice
.subckt pair a y vdd vss
X1 a m vdd vss cell
X2 m y vdd vss cell
XC y vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends pair
* a second definition of cell, which ngspice ignores
.subckt cell a y vdd vss
X1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X6 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X7 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X8 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X9 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X10 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends cell
Vdd vdd 0 1.8
XP1 in m1 vdd 0 pair
XP2 m1 m2 vdd 0 PAIR
XC1 m2 out vdd 0 cell
XM1 out 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.control
tran 1n 10n
.endc
.end
