.subckt rentrack_prescaler clk mc pout vdd vss
* MODULUS INPUT
Xmip mcb mc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, mc settles two clk periods early
Xmin mcb mc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static

* FLOP 1, NEXT Z1 = NOR(Z1, Z2)
X1pa a1 z1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high stack, 2x for the clk-low window
X1pb b1 z2 a1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack
X1pc x1 clk b1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clk next to x1, so stack charge never reaches it
X1na x1 z1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR pull-down
X1nb x1 z2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR pull-down
X1pp y1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
X1ne y1 x1 c1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate, beats the 3-stage feedback race
X1nc c1 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate
X1po z1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives NOR, q1 and pout inverters
X1no z1 y1 d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output
X1nk d1 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output

* FLOP 2, NEXT Z2 = Z1 AND MC
X2pa a2 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high stack
X2pb b2 mcb a2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack
X2pc x2 clk b2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clk next to x2
X2na x2 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR pull-down
X2nb x2 mcb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR pull-down
X2pp y2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
X2ne y2 x2 c2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate
X2nc c2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate
X2po z2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives flop 1 NOR only
X2no z2 y2 d2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output
X2nk d2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output

* OUTPUT INVERTERS
* pout rises on the clk edge at which flop 2 samples mc, so the swallow counter has
* two clk periods to move mc before the next sample.
Xqp q1 z1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on z1
Xqn q1 z1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on z1
Xop pout z1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three flop clocks and 40 um of route
Xon pout z1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2:1 for equal edges

* WIRING
Cw_mcb mcb vss 0.5f $ 5 um route
Cw_a1 a1 vss 0.1f $ 1 um route
Cw_b1 b1 vss 0.1f $ 1 um route
Cw_x1 x1 vss 0.4f $ 4 um route
Cw_y1 y1 vss 0.3f $ 3 um route
Cw_c1 c1 vss 0.1f $ 1 um route
Cw_z1 z1 vss 0.8f $ 8 um route
Cw_d1 d1 vss 0.1f $ 1 um route
Cw_a2 a2 vss 0.1f $ 1 um route
Cw_b2 b2 vss 0.1f $ 1 um route
Cw_x2 x2 vss 0.4f $ 4 um route
Cw_y2 y2 vss 0.3f $ 3 um route
Cw_c2 c2 vss 0.1f $ 1 um route
Cw_z2 z2 vss 0.6f $ 6 um route
Cw_d2 d2 vss 0.1f $ 1 um route
Cw_q1 q1 vss 0.5f $ 5 um route
.ends rentrack_prescaler
