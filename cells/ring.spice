.subckt rentrack_ring_stage inp inn outp outn nbias pbias fbias vsn vdp s0 s1 s2 s3 pb0 pb1 pb2 pb3 vdd vss
* STARVING SOURCES
Xtail ns nbias vsn vss sky130_fd_pr__nfet_01v8 w=98 l=0.3 nf=49 ad=14.21 as=14.21 pd=102 ps=102 $ with Xtailf 2.55 diode units, 440 uA at mid code, so the top band reaches 950 MHz at ss, 2x Lmin for flicker
Xtailf ns fbias vsn vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=0.58 pd=8.58 ps=8.58 $ fine tail, the same 2 um fingers: a 25th of the tail current, which the fine current moves in lock
Xhead ps pbias vdp vdd sky130_fd_pr__pfet_01v8 w=204 l=0.3 nf=51 ad=29.58 as=29.58 pd=212 ps=212 $ 2.55x the PMOS diode, 2x Lmin for flicker
Cw_ns ns vss 3f $ 30 um route
Cw_ps ps vss 3f $ 30 um route

* CORE INVERTERS
Xnap outp inp ns vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ LVT, Lmin for speed
Xpap outp inp ps vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice the NMOS for equal edges
Xnan outn inn ns vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ LVT, Lmin for speed
Xpan outn inn ps vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice the NMOS for equal edges

* CROSS-COUPLED PAIR
Xnlp outp outn ns vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a sixth of the core, keeps outputs complementary
Xplp outp outn ps vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a sixth of the core
Xnln outn outp ns vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a sixth of the core
Xpln outn outp ps vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a sixth of the core

* BAND CAPACITORS, OUTP
Xcp0 outp cp0 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ 6 fF band LSB, 16 bands over a 3.3:1 range
Xcp1 outp cp1 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 $ 2 LSB
Xcp2 outp cp2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ 4 LSB
Xcp3 outp cp3 sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 $ 8 LSB
Xsp0 cp0 s0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, on resistance well below stage delay
Xsp1 cp1 s1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, scaled with its capacitor
Xsp2 cp2 s2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, scaled with its capacitor
Xsp3 cp3 s3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch, scaled with its capacitor

* BAND CAPACITORS, OUTN
Xcn0 outn cn0 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ 6 fF band LSB, 16 bands over a 3.3:1 range
Xcn1 outn cn1 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 $ 2 LSB
Xcn2 outn cn2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ 4 LSB
Xcn3 outn cn3 sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95 $ 8 LSB
Xsn0 cn0 s0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, on resistance well below stage delay
Xsn1 cn1 s1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, scaled with its capacitor
Xsn2 cn2 s2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, scaled with its capacitor
Xsn3 cn3 s3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch, scaled with its capacitor

* PLATE LEVELS
* An off plate is held near half supply through a resistor, so it swings clear of both
* junctions and the ring starts the same from any state. R C is 1.8 ns for every bit: the
* plate settles within a few ns of a start, and at 600 MHz under 3% of the capacitor stays.
Xrp0 cp0 pb0 vss sky130_fd_pr__res_xhigh_po_0p35 l=45 $ 300 kohm
Xrp1 cp1 pb1 vss sky130_fd_pr__res_xhigh_po_0p35 l=22.5 $ 150 kohm
Xrp2 cp2 pb2 vss sky130_fd_pr__res_xhigh_po_0p35 l=11.2 $ 75 kohm
Xrp3 cp3 pb3 vss sky130_fd_pr__res_xhigh_po_0p35 l=5.6 $ 38 kohm
Xrn0 cn0 pb0 vss sky130_fd_pr__res_xhigh_po_0p35 l=45 $ 300 kohm
Xrn1 cn1 pb1 vss sky130_fd_pr__res_xhigh_po_0p35 l=22.5 $ 150 kohm
Xrn2 cn2 pb2 vss sky130_fd_pr__res_xhigh_po_0p35 l=11.2 $ 75 kohm
Xrn3 cn3 pb3 vss sky130_fd_pr__res_xhigh_po_0p35 l=5.6 $ 38 kohm

* WIRING
Cw_outp outp vss 2f $ 20 um route
Cw_outn outn vss 2f $ 20 um route
Cw_cp0 cp0 vss 0.3f $ 3 um route
Cw_cp1 cp1 vss 0.3f $ 3 um route
Cw_cp2 cp2 vss 0.4f $ 4 um route
Cw_cp3 cp3 vss 0.5f $ 5 um route
Cw_cn0 cn0 vss 0.3f $ 3 um route
Cw_cn1 cn1 vss 0.3f $ 3 um route
Cw_cn2 cn2 vss 0.4f $ 4 um route
Cw_cn3 cn3 vss 0.5f $ 5 um route
.ends rentrack_ring_stage

.subckt rentrack_ring_tap_input in en x vdd vss
* NAND INPUT STAGE, shared by the taps and the dummies so that every ring node sees one load
Xpa x in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, sets the load on the ring node
Xpb x en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds x high when stopped
Xna x in m vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ LVT, threshold near mid swing
Xnb m en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ en gate
Cw_x x vss 0.5f $ 5 um route
Cw_m m vss 0.1f $ 1 um route
.ends rentrack_ring_tap_input

.subckt rentrack_ring_tap in en out vdd vss
Xin in en x vdd vss rentrack_ring_tap_input $ the load on the ring node

* DRIVERS
Xp1 y x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 2
Xn1 y x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout 2
Xp2 out y vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout 3, drives about 30 fF
Xn2 out y vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout 3
Cw_y y vss 0.5f $ 5 um route
.ends rentrack_ring_tap

.subckt rentrack_ring_dummy in en vdd vss
* The tap's input stage and the gate load of its first driver, so that the ring node sees the tap's
* load and x swings as in the tap. No drivers: their edges on a few fF cost the loop's transistor
* runs short time steps at ff and -40 C, and their power bought nothing.
Xin in en x vdd vss rentrack_ring_tap_input $ as in the tap
Xp1 vdd x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the tap's first driver as a gate load
Xn1 vss x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the same
.ends rentrack_ring_dummy

.subckt rentrack_ring en b0 b1 b2 b3 itune ifine irep short ck_div ck_out vdd vss
* ITUNE DIODE AND REPLICA
* The base and DAC currents keep flowing into the diode in standby, so the filtered lines below
* stay charged and a wake disturbs them only by the stages' own gate charge.
Xd0 itune itune dsrc vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, 20 uA at mid code, 5 uA/um: gm/ID 14.7, Vgs 0.75 V (nfet_01v8_tt_vds0p3 table)
Xd1 itune itune dsrc vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
Xd2 itune itune dsrc vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
Xd3 itune itune dsrc vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
Xd4 itune itune dsrc vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
Xd5 itune itune dsrc vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
Xd6 itune itune dsrc vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
Xd7 itune itune dsrc vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
Xd8 itune itune dsrc vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
Xd9 itune itune dsrc vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
Xrep irep nf rsrc vss sky130_fd_pr__nfet_01v8 w=4.05 l=0.3 ad=1.175 as=1.175 pd=8.68 ps=8.68 $ I_ring/10 into the pump diode, which sits higher than itune: 0.094 measured with 3.8, 0.110 with 4.3

* LINE FILTERS
* The diodes' flicker and thermal noise reached every stage at once: 147 ppb of f per rtHz at
* 1 MHz, 38 ppb of it thermal, which no area removes. 80 Mohm into 14 pF puts the corner near
* 140 Hz. The resistor's own 4kTR is then the largest part left, and it falls as 1/sqrt(R) above
* the corner, where the loop's filtered integral path no longer suppresses it. Shorted, the
* 14 pF settles with the diodes' gm: a DAC step at ss and 125 C was still 0.06% off 40 ns on.
* Outside lock the logic shorts both filters, so band search, pull-in and wake see the lines as
* if unfiltered. R_f is never shorted: the standing fine current crosses it before the lines open
* as after, so opening them leaves the fine tails where they were (outside lock the fine path
* adds its share to the full gain).
Xrfn1 itune nf vss sky130_fd_pr__res_xhigh_po_0p35 l=10880 $ 80 Mohm in one device: as ten 8 Mohm segments, with seven MOS capacitors, it cost a fifth of each ring time step, for f within 2 ppm
Xcfn1 vss nf vss vss sky130_fd_pr__nfet_01v8 w=140 l=12 nf=7 ad=5.8 as=5.8 pd=42 ps=42 $ 14 pF in seven 20/12 fingers, inverted at the line's 0.7 V
Xshn itune short nf itune sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ about 150 ohm; own p-well at itune, so no junction leaks into nf
Xshnq nf shortb nf itune sky130_fd_pr__nfet_01v8 w=10.7 l=0.15 nf=2 ad=1.552 as=1.552 pd=11.28 ps=11.28 $ dummy at 0.535 of the short takes back its charge: nf within 0.02 mV as the lines open (tt, ss, ff), where half the short left it 0.07 to 0.11 mV low

* FINE INPUT
* The fine current crosses R_f into the diode. Its DC part reaches every stage through the
* filtered lines, and in lock its fast part moves only the fine tails, a 25th of the tail
* current, by i_fine * R_f on their gates. The fast gain is then gm_d R_f over the full gain,
* gm_d being the diodes'. A poly R_f made it 128% at -40 C and 77% at 125 C (tt), as the
* diodes' gm/ID falls with temperature, which took the bandwidth out of its window. R_f is
* therefore a channel: Xfr sits at Vds = 0 with the gate-source voltage of Xfg, which runs at
* the diodes' current density on a copy of the head current, so its conductance is n gm of Xfg
* and follows gm_d by sizes alone. Its noise is that of a resistor of the same value; the gate
* line's own noise only modulates a conductance that carries the small fine current.
Xfs vg pf vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.3 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ the heads' density, about 2% of the diodes' current, so it follows the code
Xfg vg vg itune itune sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.3 ad=0.23 as=0.23 pd=2.18 ps=2.18 $ the diodes' density; LVT and its own p-well at itune, so vg stays below vdd at ss and -40 C
Xfr ifine vg itune itune sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.3 ad=0.23 as=0.23 pd=2.18 ps=2.18 $ Xfg's twin: R_f = 1 / (n gm of Xfg); at this width the fast gain is 98.7 to 103.7% of the full gain (lines bench)
Cw_vg vg vss 1f $ 10 um route
Cw_ifine ifine vss 2f $ 20 um route

* PMOS BIAS
Xpf pd nf fsrc vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=10 ad=5.8 as=5.8 pd=42 ps=42 $ copies I_ring into the PMOS diode
Xpd pd pd psrc vdd sky130_fd_pr__pfet_01v8 w=80 l=0.3 nf=10 ad=11.6 as=11.6 pd=82 ps=82 $ PMOS diode, 2.5 uA/um: gm/ID 10.9 (pfet_01v8_tt_vds0p3 table), 2x Lmin for flicker
Xrfp1 pd pf vss sky130_fd_pr__res_xhigh_po_0p35 l=10880 $ 80 Mohm in one device, as Xrfn1
Xcfp1 vdd pf vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=12 nf=3 ad=5.8 as=5.8 pd=42 ps=42 $ 6 pF in three 20/12 fingers; the heads' line moves f a quarter as much as the tails'
Xshp pd short pf pd sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ NMOS, since the line sits near 0.75 V, where a PMOS short barely conducts; own p-well at pd; about 300 ohm beside the PMOS diode's 540, so its charge is half that of 20 um
Xshpq pf shortb pf pd sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ dummy at 0.55 of the short: pf rises 0.03 to 0.08 mV as the lines open (tt, ss, ff); the share that nulls it runs from 0.52 (ss) to 0.58 (ff)
Xccomp pf enb sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ MIM, 150 fF at tt (171 at ss, 130 at ff, the kit's capacitor corners): cancels most of the heads' gate charge at the wake, when vdp returns from about 1.2 V
Xccompn nf enb sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ MIM, 20 fF at tt (24 at ss, 17 at ff): and most of the tails' gate charge, as they leave triode
Cw_itune itune vss 5f $ 50 um route
Cw_nf nf vss 5f $ 50 um route
Cw_pd pd vss 3f $ 30 um route
Cw_pf pf vss 5f $ 50 um route

* STAGE SUPPLY SWITCHES
* Standby opens the stages' common source rails and leaves every bias line as it is. Each copy
* of the lines carries an always-on switch, the rail's width scaled by its current. These drop
* 1.8 times as much as the rails (tt, band 8, code 512, 27 C: 8.6 mV under the diodes against
* 4.9 mV on vsn, 18.8 mV under the PMOS diode against 10.7 mV on vdp), so the stages run 5 to 9%
* above the copies' ratio. Kept: with the drops matched the lowest band came back 5.5% lower,
* but drift spare at ss fell from 17.8% to 8.3% (the rail-switch failure note).
Xcsn vsn en vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.2 mA of tails at about 2 ohm
Xcsp vdp enb vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=80 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the heads' rail
Xdsw dsrc vdd vss vss sky130_fd_pr__nfet_01v8 w=15.7 l=0.15 nf=3 ad=1.52 as=1.52 pd=11.1 ps=11.1 $ always on, Xcsn over 12.75: 8.6 mV against vsn's 4.9 mV
Xfsw fsrc vdd vss vss sky130_fd_pr__nfet_01v8 w=15.7 l=0.15 nf=3 ad=1.52 as=1.52 pd=11.1 ps=11.1 $ always on, as Xdsw
Xrsw rsrc vdd vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ always on, a tenth of Xdsw
Xpsw psrc vss vdd vdd sky130_fd_pr__pfet_01v8 w=31.4 l=0.15 nf=6 ad=1.52 as=1.52 pd=11.1 ps=11.1 $ always on, Xcsp over 12.75: 18.8 mV against vdp's 10.7 mV
Cw_vsn vsn vss 20f $ 200 um route along the stages
Cw_vdp vdp vss 20f $ 200 um route along the stages

* ENABLE
Xeip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the 400 um rail switch
Xein enb en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable inverter
Xsip shortb short vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short inverter, for the dummies
Xsin shortb short vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short inverter
Cw_enb enb vss 5f $ 20 um route, and the two MIM capacitors' lower plates over the substrate, about 3 fF
Cw_shortb shortb vss 1f $ 10 um route

* BAND SWITCH DRIVERS
Xs0p s0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ high band bit removes its capacitor
Xs0n s0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
Xs1p s1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverter
Xs1n s1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
Xs2p s2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverter
Xs2n s2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
Xs3p s3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverter
Xs3n s3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
Cw_s0 s0 vss 10f $ 100 um route
Cw_s1 s1 vss 10f $ 100 um route
Cw_s2 s2 vss 10f $ 100 um route
Cw_s3 s3 vss 10f $ 100 um route

* PLATE LEVEL LINES
* Each line follows its switch gate inverted, at vh instead of vdd, so an off plate sits
* near half supply and an on plate draws nothing through its resistor.
Xpb0p pb0 s0 vh vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ plate line to vh, scaled with its plates
Xpb0n pb0 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate line to vss
Xpb1p pb1 s1 vh vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ plate line to vh
Xpb1n pb1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate line to vss
Xpb2p pb2 s2 vh vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ plate line to vh
Xpb2n pb2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate line to vss
Xpb3p pb3 s3 vh vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ plate line to vh
Xpb3n pb3 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plate line to vss

* PLATE LEVEL
* vh takes back the common charge of every off plate, which a start or a band change moves by
* up to 1 V. A push-pull follower returns it with a time constant near 5 ns at 19 uA, where a
* divider took 200 ns.
Xvrt gn vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4 $ 16 kohm, 4 uA reference
Xvrb gp vss vss sky130_fd_pr__res_xhigh_po_0p35 l=16 $ 107 kohm, sets vr near 1.0 V
Xvnd gn gn vr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ LVT for headroom
Xvpd gp gp vr vr sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ own well at its source, for headroom
Xvno vdd gn vh vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sources, 4x the diode
Xvpo vss gp vh vh sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sinks, 4x the diode, own well at vh
Cw_vr vr vss 1f $ 10 um route
Cw_vh vh vss 2f $ 20 um route
Cw_pb0 pb0 vss 10f $ 100 um route
Cw_pb1 pb1 vss 10f $ 100 um route
Cw_pb2 pb2 vss 10f $ 100 um route
Cw_pb3 pb3 vss 10f $ 100 um route

* FIVE STAGES, LAST ONE CLOSES THE LOOP
X1 p5 n5 p1 n1 nf pf ifine vsn vdp s0 s1 s2 s3 pb0 pb1 pb2 pb3 vdd vss rentrack_ring_stage
X2 p1 n1 p2 n2 nf pf ifine vsn vdp s0 s1 s2 s3 pb0 pb1 pb2 pb3 vdd vss rentrack_ring_stage
X3 p2 n2 p3 n3 nf pf ifine vsn vdp s0 s1 s2 s3 pb0 pb1 pb2 pb3 vdd vss rentrack_ring_stage
X4 p3 n3 p4 n4 nf pf ifine vsn vdp s0 s1 s2 s3 pb0 pb1 pb2 pb3 vdd vss rentrack_ring_stage
X5 p4 n4 p5 n5 nf pf ifine vsn vdp s0 s1 s2 s3 pb0 pb1 pb2 pb3 vdd vss rentrack_ring_stage

* START STATE WHILE STOPPED
* While en is low, p1 n2 p3 n4 p5 are pulled low, so en rising starts the ring from a defined differential state
* instead of waiting for the balanced state to break. Nothing is pulled high, because a high node would feed the
* conflicting first stage through the shared PMOS rail. Every node carries one NMOS and one PMOS of the same size.
Xkp1n p1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls low while stopped
Xkp1p p1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always off, equal load
Xkn1p n1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always off, equal load
Xkn1n n1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always off, equal load
Xkp2p p2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always off, equal load
Xkp2n p2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always off, equal load
Xkn2n n2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls low while stopped
Xkn2p n2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always off, equal load
Xkp3n p3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls low while stopped
Xkp3p p3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always off, equal load
Xkn3p n3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always off, equal load
Xkn3n n3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always off, equal load
Xkp4p p4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always off, equal load
Xkp4n p4 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always off, equal load
Xkn4n n4 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls low while stopped
Xkn4p n4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always off, equal load
Xkp5n p5 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls low while stopped
Xkp5p p5 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always off, equal load
Xkn5p n5 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always off, equal load
Xkn5n n5 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always off, equal load

* TAPS AND DUMMIES
Xtdiv p2 en ck_div vdd vss rentrack_ring_tap
Xtout p4 en ck_out vdd vss rentrack_ring_tap
Xdn2 n2 en vdd vss rentrack_ring_dummy
Xdn4 n4 en vdd vss rentrack_ring_dummy
Xdp1 p1 en vdd vss rentrack_ring_dummy
Xdn1 n1 en vdd vss rentrack_ring_dummy
Xdp3 p3 en vdd vss rentrack_ring_dummy
Xdn3 n3 en vdd vss rentrack_ring_dummy
Xdp5 p5 en vdd vss rentrack_ring_dummy
Xdn5 n5 en vdd vss rentrack_ring_dummy
Cw_ck_div ck_div vss 3f $ 30 um route
Cw_ck_out ck_out vss 3f $ 30 um route
.ends rentrack_ring
