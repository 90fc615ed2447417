* three kit devices: an inverter and its load
.subckt cell a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMp y a vdd vdd
+ sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ continued on a second line
Xr y vss sky130_fd_pr__res_xhigh_po_0p35 l = 10
.ends cell
