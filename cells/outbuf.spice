.subckt rentrack_outbuf in out vdd vss
* STAGE 1
Xp1 a in vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ about 3 fF on the tap, 2.7:1 so rise matches fall
Xn1 a in vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* STAGE 2
Xp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ taper 4.3, 2:1 to offset the odd stages
Xn2 b a vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ taper 4.3

* STAGE 3, FOUR FINGERS
Xp30 out b vdd vdd sky130_fd_pr__pfet_01v8 w=6.25 l=0.15 ad=1.813 as=1.813 pd=13.08 ps=13.08 $ 25 um in all, 2.3:1 centres the duty over corners
Xp31 out b vdd vdd sky130_fd_pr__pfet_01v8 w=6.25 l=0.15 ad=1.813 as=1.813 pd=13.08 ps=13.08 $ 25 um in all, 2.3:1 centres the duty over corners
Xp32 out b vdd vdd sky130_fd_pr__pfet_01v8 w=6.25 l=0.15 ad=1.813 as=1.813 pd=13.08 ps=13.08 $ 25 um in all, 2.3:1 centres the duty over corners
Xp33 out b vdd vdd sky130_fd_pr__pfet_01v8 w=6.25 l=0.15 ad=1.813 as=1.813 pd=13.08 ps=13.08 $ 25 um in all, 2.3:1 centres the duty over corners
Xn30 out b vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=0.15 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 $ 11 um in all, fanout 6 into 300 fF
Xn31 out b vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=0.15 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 $ 11 um in all, fanout 6 into 300 fF
Xn32 out b vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=0.15 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 $ 11 um in all, fanout 6 into 300 fF
Xn33 out b vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=0.15 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 $ 11 um in all, fanout 6 into 300 fF

* WIRING
Cw_a a vss 0.5f $ 5 um route
Cw_b b vss 1f $ 10 um route
.ends rentrack_outbuf
