.subckt rentrack_idac fast_start t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 d0 d1 d2 d3 d4 f0 f1 f2 ibias idac vdd vss

* REFERENCE
* The 10 uA from the bias flows through the cascode and Rc, so the cascode gate vc
* sits 0.3 V above ibias and every unit source keeps about 0.4 V of Vsd. The reference
* and every unit stay on in standby, so that neither gate line moves at a wake.
Xref sref ibias vdd vdd sky130_fd_pr__pfet_01v8 w=22.4 l=6.25 nf=4 ad=6.496 as=6.496 pd=45.6 ps=45.6  ; 4.48 units, so the span is 28.5% of f with the base current of this bias
Xrefc vc vc sref vdd sky130_fd_pr__pfet_01v8_lvt w=9.5 l=0.5 ad=2.755 as=2.755 pd=19.58 ps=19.58  ; 4.75x the unit cascode
Xrc1 vc vrc vss sky130_fd_pr__res_high_po_0p35 l=15.1 ; Rc half, 0.3 V at 10 uA
Xrc2 vrc ibias vss sky130_fd_pr__res_high_po_0p35 l=15.1 ; Rc half

* GATE-LINE FILTER
* Every source takes its gate from vg, ibias low-passed by 6 Mohm and about 15 pF (Xcf and
* the sources' own gates) near 1.9 kHz, so the noise of the reference and of the bias
* output feeding it stays out of itune. vc is left unfiltered, since the cascodes pass its
* noise on only through their sources' output conductance. The body of the kit's xhigh_po
* resistor is noiseless in .noise, so the tuning bench leaves out its thermal noise.
Xrf1 ibias vf1 vss sky130_fd_pr__res_xhigh_po_0p35 l=101.6 ; 0.75 Mohm, eight in series
Xrf2 vf1 vf2 vss sky130_fd_pr__res_xhigh_po_0p35 l=101.6
Xrf3 vf2 vf3 vss sky130_fd_pr__res_xhigh_po_0p35 l=101.6
Xrf4 vf3 vf4 vss sky130_fd_pr__res_xhigh_po_0p35 l=101.6
Xrf5 vf4 vf5 vss sky130_fd_pr__res_xhigh_po_0p35 l=101.6
Xrf6 vf5 vf6 vss sky130_fd_pr__res_xhigh_po_0p35 l=101.6
Xrf7 vf6 vf7 vss sky130_fd_pr__res_xhigh_po_0p35 l=101.6
Xrf8 vf7 vg vss sky130_fd_pr__res_xhigh_po_0p35 l=101.6
Xcf vdd vg vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58  ; MOS capacitor, 4.9 pF to the supply
* fast_start shorts the resistor during a cold start. On its release the half-size dummy
* takes back the short's channel charge, so vg moves by a few uV. Both sit in their own
* p-well over deep n-well, tied to ibias: with the p-well at vss their drain junctions at
* vg leaked about 60 pA at 125 C through the 6 Mohm, 0.36 mV and 0.045% of the tuning
* current, which then settled in the filter's time constant after every cold start.
Xshort ibias fast_start vg ibias sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 2 um, a small drop while the line slews; body at ibias, no bias across its junction at vg
Xshortq vg fast_startb vg ibias sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; dummy, same p-well
Xshortip fast_startb fast_start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xshortin fast_startb fast_start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* UNARY UNITS
* Every bit steers its current with an LVT NMOS pair: Xon into isum on the buffered code
* bit, Xoff into dsum on its complement from a local inverter. dsum follows isum within
* about 15 mV, so du hardly moves when the bit changes, and the pair's charges on du
* cancel. The dummy qi on the complement takes back Xon's charge on isum. Xoff turns off
* after Xon is on, so its charge on du then reaches isum, and it is made narrower than Xon
* to match. Widths are trimmed at tt, 27 C on the carries that the modulator makes.
Xu0 su0 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; 2.18 uA at gm/ID 6.8, 31 um2 for 0.7% sigma
Xu0c du0 vc su0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; cascode, Vsg 0.55 V
Xu0on du0 t0 isum vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08  ; LVT, over 2 um: conducts with itune at 0.9 V, ss, 1.71 V, -40 C
Xu0off du0 t0b dsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; dump switch
Xu0ip t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; local inverter
Xu0in t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu0qi isum t0b isum vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2  ; isum dummy
Xu1 su1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu1c du1 vc su1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu1on du1 t1 isum vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xu1off du1 t1b dsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu1ip t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu1in t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu1qi isum t1b isum vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2
Xu2 su2 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu2c du2 vc su2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu2on du2 t2 isum vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xu2off du2 t2b dsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu2ip t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu2in t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu2qi isum t2b isum vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2
Xu3 su3 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu3c du3 vc su3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu3on du3 t3 isum vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xu3off du3 t3b dsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu3ip t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu3in t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu3qi isum t3b isum vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2
Xu4 su4 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu4c du4 vc su4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu4on du4 t4 isum vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xu4off du4 t4b dsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu4ip t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu4in t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu4qi isum t4b isum vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2
Xu5 su5 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu5c du5 vc su5 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu5on du5 t5 isum vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xu5off du5 t5b dsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu5ip t5b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu5in t5b t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu5qi isum t5b isum vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2
Xu6 su6 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu6c du6 vc su6 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu6on du6 t6 isum vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xu6off du6 t6b dsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu6ip t6b t6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu6in t6b t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu6qi isum t6b isum vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2
Xu7 su7 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu7c du7 vc su7 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu7on du7 t7 isum vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xu7off du7 t7b dsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu7ip t7b t7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu7in t7b t7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu7qi isum t7b isum vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2
Xu8 su8 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu8c du8 vc su8 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu8on du8 t8 isum vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xu8off du8 t8b dsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu8ip t8b t8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu8in t8b t8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu8qi isum t8b isum vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2
Xu9 su9 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu9c du9 vc su9 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu9on du9 t9 isum vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xu9off du9 t9b dsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu9ip t9b t9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu9in t9b t9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu9qi isum t9b isum vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2
Xu10 su10 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu10c du10 vc su10 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu10on du10 t10 isum vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xu10off du10 t10b dsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu10ip t10b t10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu10in t10b t10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu10qi isum t10b isum vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2
Xu11 su11 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu11c du11 vc su11 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu11on du11 t11 isum vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xu11off du11 t11b dsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu11ip t11b t11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu11in t11b t11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu11qi isum t11b isum vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2
Xu12 su12 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu12c du12 vc su12 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu12on du12 t12 isum vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xu12off du12 t12b dsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu12ip t12b t12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu12in t12b t12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu12qi isum t12b isum vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2
Xu13 su13 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu13c du13 vc su13 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu13on du13 t13 isum vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xu13off du13 t13b dsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu13ip t13b t13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu13in t13b t13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu13qi isum t13b isum vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2
Xu14 su14 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu14c du14 vc su14 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu14on du14 t14 isum vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xu14off du14 t14b dsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu14ip t14b t14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu14in t14b t14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu14qi isum t14b isum vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2
Xu15 su15 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu15c du15 vc su15 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu15on du15 t15 isum vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xu15off du15 t15b dsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu15ip t15b t15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu15in t15b t15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu15qi isum t15b isum vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2
Xu16 su16 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu16c du16 vc su16 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu16on du16 t16 isum vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xu16off du16 t16b dsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu16ip t16b t16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu16in t16b t16 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu16qi isum t16b isum vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2
Xu17 su17 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu17c du17 vc su17 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu17on du17 t17 isum vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xu17off du17 t17b dsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu17ip t17b t17 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu17in t17b t17 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu17qi isum t17b isum vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2
Xu18 su18 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu18c du18 vc su18 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu18on du18 t18 isum vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xu18off du18 t18b dsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu18ip t18b t18 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu18in t18b t18 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu18qi isum t18b isum vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2
Xu19 su19 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu19c du19 vc su19 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu19on du19 t19 isum vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xu19off du19 t19b dsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu19ip t19b t19 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu19in t19b t19 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu19qi isum t19b isum vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2
Xu20 su20 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu20c du20 vc su20 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu20on du20 t20 isum vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xu20off du20 t20b dsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu20ip t20b t20 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu20in t20b t20 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu20qi isum t20b isum vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2
Xu21 su21 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu21c du21 vc su21 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu21on du21 t21 isum vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xu21off du21 t21b dsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu21ip t21b t21 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu21in t21b t21 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu21qi isum t21b isum vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2
Xu22 su22 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu22c du22 vc su22 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu22on du22 t22 isum vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xu22off du22 t22b dsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu22ip t22b t22 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu22in t22b t22 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu22qi isum t22b isum vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2
Xu23 su23 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu23c du23 vc su23 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu23on du23 t23 isum vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xu23off du23 t23b dsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu23ip t23b t23 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu23in t23b t23 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu23qi isum t23b isum vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2
Xu24 su24 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu24c du24 vc su24 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu24on du24 t24 isum vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xu24off du24 t24b dsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu24ip t24b t24 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu24in t24b t24 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu24qi isum t24b isum vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2
Xu25 su25 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu25c du25 vc su25 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu25on du25 t25 isum vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xu25off du25 t25b dsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu25ip t25b t25 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu25in t25b t25 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu25qi isum t25b isum vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2
Xu26 su26 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu26c du26 vc su26 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu26on du26 t26 isum vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xu26off du26 t26b dsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu26ip t26b t26 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu26in t26b t26 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu26qi isum t26b isum vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2
Xu27 su27 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu27c du27 vc su27 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu27on du27 t27 isum vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xu27off du27 t27b dsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu27ip t27b t27 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu27in t27b t27 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu27qi isum t27b isum vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2
Xu28 su28 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu28c du28 vc su28 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu28on du28 t28 isum vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xu28off du28 t28b dsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu28ip t28b t28 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu28in t28b t28 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu28qi isum t28b isum vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2
Xu29 su29 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu29c du29 vc su29 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu29on du29 t29 isum vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xu29off du29 t29b dsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu29ip t29b t29 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu29in t29b t29 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu29qi isum t29b isum vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2
Xu30 su30 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu30c du30 vc su30 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu30on du30 t30 isum vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
Xu30off du30 t30b dsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xu30ip t30b t30 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu30in t30b t30 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu30qi isum t30b isum vss sky130_fd_pr__nfet_01v8_lvt w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2

* BINARY BITS
* d4 and d3 are two and four unit sources in series, d2 to d0 are stacks of a
* half-width source. Stack widths are trimmed at 27 C because stacking loses 3 to 5%
* to body effect and narrow sources run hotter per um in the kit model. From d3 down the
* switch pairs are the smallest whose Xoff meets the kit's 0.42 um minimum.
Xb4s0 mb4_1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5.21 l=6.25 ad=1.511 as=1.511 pd=11 ps=11  ; 16 LSB, two units in series
Xb4s1 sb4 vg mb4_1 vdd sky130_fd_pr__pfet_01v8 w=5.21 l=6.25 ad=1.511 as=1.511 pd=11 ps=11
Xb4c db4 vc sb4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; cascode
Xb4on db4 d4 isum vss sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
Xb4off db4 d4b dsum vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xb4ip d4b d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb4in d4b d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb4qi isum d4b isum vss sky130_fd_pr__nfet_01v8_lvt w=0.645 l=0.15 ad=0.187 as=0.187 pd=1.87 ps=1.87
Xb3s0 mb3_1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=5.345 l=6.25 ad=1.55 as=1.55 pd=11.27 ps=11.27  ; 8 LSB, four units in series
Xb3s1 mb3_2 vg mb3_1 vdd sky130_fd_pr__pfet_01v8 w=5.345 l=6.25 ad=1.55 as=1.55 pd=11.27 ps=11.27
Xb3s2 mb3_3 vg mb3_2 vdd sky130_fd_pr__pfet_01v8 w=5.345 l=6.25 ad=1.55 as=1.55 pd=11.27 ps=11.27
Xb3s3 sb3 vg mb3_3 vdd sky130_fd_pr__pfet_01v8 w=5.345 l=6.25 ad=1.55 as=1.55 pd=11.27 ps=11.27
Xb3c db3 vc sb3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xb3on db3 d3 isum vss sky130_fd_pr__nfet_01v8_lvt w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
Xb3off db3 d3b dsum vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb3ip d3b d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb3in d3b d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb3qi isum d3b isum vss sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
Xb2s0 mb2_1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=6.25 ad=0.667 as=0.667 pd=5.18 ps=5.18  ; 4 LSB, four half-width sources in series
Xb2s1 mb2_2 vg mb2_1 vdd sky130_fd_pr__pfet_01v8 w=2.3 l=6.25 ad=0.667 as=0.667 pd=5.18 ps=5.18
Xb2s2 mb2_3 vg mb2_2 vdd sky130_fd_pr__pfet_01v8 w=2.3 l=6.25 ad=0.667 as=0.667 pd=5.18 ps=5.18
Xb2s3 sb2 vg mb2_3 vdd sky130_fd_pr__pfet_01v8 w=2.3 l=6.25 ad=0.667 as=0.667 pd=5.18 ps=5.18
Xb2c db2 vc sb2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb2on db2 d2 isum vss sky130_fd_pr__nfet_01v8_lvt w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
Xb2off db2 d2b dsum vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb2ip d2b d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb2in d2b d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb2qi isum d2b isum vss sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
Xb1s0 mb1_1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=2.335 l=6.25 ad=0.6771 as=0.6771 pd=5.25 ps=5.25  ; 2 LSB, eight half-width sources in series
Xb1s1 mb1_2 vg mb1_1 vdd sky130_fd_pr__pfet_01v8 w=2.335 l=6.25 ad=0.6771 as=0.6771 pd=5.25 ps=5.25
Xb1s2 mb1_3 vg mb1_2 vdd sky130_fd_pr__pfet_01v8 w=2.335 l=6.25 ad=0.6771 as=0.6771 pd=5.25 ps=5.25
Xb1s3 mb1_4 vg mb1_3 vdd sky130_fd_pr__pfet_01v8 w=2.335 l=6.25 ad=0.6771 as=0.6771 pd=5.25 ps=5.25
Xb1s4 mb1_5 vg mb1_4 vdd sky130_fd_pr__pfet_01v8 w=2.335 l=6.25 ad=0.6771 as=0.6771 pd=5.25 ps=5.25
Xb1s5 mb1_6 vg mb1_5 vdd sky130_fd_pr__pfet_01v8 w=2.335 l=6.25 ad=0.6771 as=0.6771 pd=5.25 ps=5.25
Xb1s6 mb1_7 vg mb1_6 vdd sky130_fd_pr__pfet_01v8 w=2.335 l=6.25 ad=0.6771 as=0.6771 pd=5.25 ps=5.25
Xb1s7 sb1 vg mb1_7 vdd sky130_fd_pr__pfet_01v8 w=2.335 l=6.25 ad=0.6771 as=0.6771 pd=5.25 ps=5.25
Xb1c db1 vc sb1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb1on db1 d1 isum vss sky130_fd_pr__nfet_01v8_lvt w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
Xb1off db1 d1b dsum vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb1ip d1b d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb1in d1b d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb1qi isum d1b isum vss sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
Xb0s0 mb0_1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26  ; 1 LSB, sixteen half-width sources in series
Xb0s1 mb0_2 vg mb0_1 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xb0s2 mb0_3 vg mb0_2 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xb0s3 mb0_4 vg mb0_3 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xb0s4 mb0_5 vg mb0_4 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xb0s5 mb0_6 vg mb0_5 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xb0s6 mb0_7 vg mb0_6 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xb0s7 mb0_8 vg mb0_7 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xb0s8 mb0_9 vg mb0_8 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xb0s9 mb0_10 vg mb0_9 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xb0s10 mb0_11 vg mb0_10 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xb0s11 mb0_12 vg mb0_11 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xb0s12 mb0_13 vg mb0_12 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xb0s13 mb0_14 vg mb0_13 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xb0s14 mb0_15 vg mb0_14 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xb0s15 sb0 vg mb0_15 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xb0c db0 vc sb0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb0on db0 d0 isum vss sky130_fd_pr__nfet_01v8_lvt w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
Xb0off db0 d0b dsum vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb0ip d0b d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb0in d0b d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb0qi isum d0b isum vss sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62

* FINE SEGMENT
* A source built like d0, sixteen half-width devices in series, ends in eight equal legs
* in parallel, so each leg carries 1/8 LSB. f2 takes four legs, f1 two, f0 one, and the
* last leg is always dumped, so the segment tracks d0 over temperature and the step from
* x.875 to x + 1 is the eighth leg. The leg cascodes are scaled with their current so
* that every leg sees the same drain voltage.
Xfs0 mf_1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26  ; 1 LSB in all, as the d0 stack
Xfs1 mf_2 vg mf_1 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xfs2 mf_3 vg mf_2 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xfs3 mf_4 vg mf_3 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xfs4 mf_5 vg mf_4 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xfs5 mf_6 vg mf_5 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xfs6 mf_7 vg mf_6 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xfs7 mf_8 vg mf_7 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xfs8 mf_9 vg mf_8 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xfs9 mf_10 vg mf_9 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xfs10 mf_11 vg mf_10 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xfs11 mf_12 vg mf_11 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xfs12 mf_13 vg mf_12 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xfs13 mf_14 vg mf_13 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xfs14 mf_15 vg mf_14 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xfs15 mf vg mf_15 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xfl0 sf2 vg mf vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26  ; leg, 1/8 LSB
Xfl1 sf2 vg mf vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xfl2 sf2 vg mf vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xfl3 sf2 vg mf vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xfl4 sf1 vg mf vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xfl5 sf1 vg mf vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xfl6 sf0 vg mf vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xfl7 sft vg mf vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xf2c df2 vc sf2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; cascodes at 20 nA/um
Xf1c df1 vc sf1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xf0c df0 vc sf0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xftc dsum vc sft vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; the last leg, always dumped
Xf2on df2 f2 isum vss sky130_fd_pr__nfet_01v8_lvt w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
Xf2off df2 f2b dsum vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xf2ip f2b f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xf2in f2b f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xf2qi isum f2b isum vss sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
Xf1on df1 f1 isum vss sky130_fd_pr__nfet_01v8_lvt w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
Xf1off df1 f1b dsum vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xf1ip f1b f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xf1in f1b f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xf1qi isum f1b isum vss sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
Xf0on df0 f0 isum vss sky130_fd_pr__nfet_01v8_lvt w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
Xf0off df0 f0b dsum vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xf0ip f0b f0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xf0in f0b f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xf0qi isum f0b isum vss sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62

* DUMP
* The bits that are off, and the fine segment's last leg, run into dsum. Xdcut and two of
* the ring's diode units give it the path that isum has to itune, at about the same current
* density at mid code, so dsum tracks isum over corner and temperature.
Xdcut dsum vdd dtune vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; as Xcut, always on
Xdd0 dtune dtune vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 4.4 uA/um at mid code, the ring's 4.3
Xdd1 dtune dtune vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT
* The sum runs into itune in standby too, so the ring's filtered lines stay charged and a wake is
* no code change for them.
Xcut isum vdd idac vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; always on, as Xdcut; 70 uA full scale with itune at 0.9 V, ss, 1.71 V, -40 C

* WIRING
Cw_vc vc vss 30f ; 300 um route along the array
Cw_vg vg vss 30f ; 300 um route along the array
Cw_ibias ibias vss 5f ; 50 um route to the filter
Cw_vrc vrc vss 0.5f ; 5 um route
Cw_sref sref vss 0.5f ; 5 um route
Cw_isum isum vss 30f ; 300 um route along the array
Cw_dsum dsum vss 30f ; 300 um route along the array
Cw_dtune dtune vss 1f ; 10 um route
Cw_idac idac vss 1f ; 10 um route
Cw_vf1 vf1 vss 1.5f ; 15 um route
Cw_vf2 vf2 vss 1.5f ; 15 um route
Cw_vf3 vf3 vss 1.5f ; 15 um route
Cw_vf4 vf4 vss 1.5f ; 15 um route
Cw_vf5 vf5 vss 1.5f ; 15 um route
Cw_vf6 vf6 vss 1.5f ; 15 um route
Cw_vf7 vf7 vss 1.5f ; 15 um route
Cw_fast_startb fast_startb vss 0.3f ; 3 um route
Cw_t0b t0b vss 0.3f ; 3 um route
Cw_su0 su0 vss 0.3f ; 3 um route
Cw_du0 du0 vss 0.5f ; 5 um route
Cw_t1b t1b vss 0.3f ; 3 um route
Cw_su1 su1 vss 0.3f ; 3 um route
Cw_du1 du1 vss 0.5f ; 5 um route
Cw_t2b t2b vss 0.3f ; 3 um route
Cw_su2 su2 vss 0.3f ; 3 um route
Cw_du2 du2 vss 0.5f ; 5 um route
Cw_t3b t3b vss 0.3f ; 3 um route
Cw_su3 su3 vss 0.3f ; 3 um route
Cw_du3 du3 vss 0.5f ; 5 um route
Cw_t4b t4b vss 0.3f ; 3 um route
Cw_su4 su4 vss 0.3f ; 3 um route
Cw_du4 du4 vss 0.5f ; 5 um route
Cw_t5b t5b vss 0.3f ; 3 um route
Cw_su5 su5 vss 0.3f ; 3 um route
Cw_du5 du5 vss 0.5f ; 5 um route
Cw_t6b t6b vss 0.3f ; 3 um route
Cw_su6 su6 vss 0.3f ; 3 um route
Cw_du6 du6 vss 0.5f ; 5 um route
Cw_t7b t7b vss 0.3f ; 3 um route
Cw_su7 su7 vss 0.3f ; 3 um route
Cw_du7 du7 vss 0.5f ; 5 um route
Cw_t8b t8b vss 0.3f ; 3 um route
Cw_su8 su8 vss 0.3f ; 3 um route
Cw_du8 du8 vss 0.5f ; 5 um route
Cw_t9b t9b vss 0.3f ; 3 um route
Cw_su9 su9 vss 0.3f ; 3 um route
Cw_du9 du9 vss 0.5f ; 5 um route
Cw_t10b t10b vss 0.3f ; 3 um route
Cw_su10 su10 vss 0.3f ; 3 um route
Cw_du10 du10 vss 0.5f ; 5 um route
Cw_t11b t11b vss 0.3f ; 3 um route
Cw_su11 su11 vss 0.3f ; 3 um route
Cw_du11 du11 vss 0.5f ; 5 um route
Cw_t12b t12b vss 0.3f ; 3 um route
Cw_su12 su12 vss 0.3f ; 3 um route
Cw_du12 du12 vss 0.5f ; 5 um route
Cw_t13b t13b vss 0.3f ; 3 um route
Cw_su13 su13 vss 0.3f ; 3 um route
Cw_du13 du13 vss 0.5f ; 5 um route
Cw_t14b t14b vss 0.3f ; 3 um route
Cw_su14 su14 vss 0.3f ; 3 um route
Cw_du14 du14 vss 0.5f ; 5 um route
Cw_t15b t15b vss 0.3f ; 3 um route
Cw_su15 su15 vss 0.3f ; 3 um route
Cw_du15 du15 vss 0.5f ; 5 um route
Cw_t16b t16b vss 0.3f ; 3 um route
Cw_su16 su16 vss 0.3f ; 3 um route
Cw_du16 du16 vss 0.5f ; 5 um route
Cw_t17b t17b vss 0.3f ; 3 um route
Cw_su17 su17 vss 0.3f ; 3 um route
Cw_du17 du17 vss 0.5f ; 5 um route
Cw_t18b t18b vss 0.3f ; 3 um route
Cw_su18 su18 vss 0.3f ; 3 um route
Cw_du18 du18 vss 0.5f ; 5 um route
Cw_t19b t19b vss 0.3f ; 3 um route
Cw_su19 su19 vss 0.3f ; 3 um route
Cw_du19 du19 vss 0.5f ; 5 um route
Cw_t20b t20b vss 0.3f ; 3 um route
Cw_su20 su20 vss 0.3f ; 3 um route
Cw_du20 du20 vss 0.5f ; 5 um route
Cw_t21b t21b vss 0.3f ; 3 um route
Cw_su21 su21 vss 0.3f ; 3 um route
Cw_du21 du21 vss 0.5f ; 5 um route
Cw_t22b t22b vss 0.3f ; 3 um route
Cw_su22 su22 vss 0.3f ; 3 um route
Cw_du22 du22 vss 0.5f ; 5 um route
Cw_t23b t23b vss 0.3f ; 3 um route
Cw_su23 su23 vss 0.3f ; 3 um route
Cw_du23 du23 vss 0.5f ; 5 um route
Cw_t24b t24b vss 0.3f ; 3 um route
Cw_su24 su24 vss 0.3f ; 3 um route
Cw_du24 du24 vss 0.5f ; 5 um route
Cw_t25b t25b vss 0.3f ; 3 um route
Cw_su25 su25 vss 0.3f ; 3 um route
Cw_du25 du25 vss 0.5f ; 5 um route
Cw_t26b t26b vss 0.3f ; 3 um route
Cw_su26 su26 vss 0.3f ; 3 um route
Cw_du26 du26 vss 0.5f ; 5 um route
Cw_t27b t27b vss 0.3f ; 3 um route
Cw_su27 su27 vss 0.3f ; 3 um route
Cw_du27 du27 vss 0.5f ; 5 um route
Cw_t28b t28b vss 0.3f ; 3 um route
Cw_su28 su28 vss 0.3f ; 3 um route
Cw_du28 du28 vss 0.5f ; 5 um route
Cw_t29b t29b vss 0.3f ; 3 um route
Cw_su29 su29 vss 0.3f ; 3 um route
Cw_du29 du29 vss 0.5f ; 5 um route
Cw_t30b t30b vss 0.3f ; 3 um route
Cw_su30 su30 vss 0.3f ; 3 um route
Cw_du30 du30 vss 0.5f ; 5 um route
Cw_mb4_1 mb4_1 vss 0.2f ; 2 um route
Cw_d4b d4b vss 0.3f ; 3 um route
Cw_sb4 sb4 vss 0.3f ; 3 um route
Cw_db4 db4 vss 0.5f ; 5 um route
Cw_mb3_1 mb3_1 vss 0.2f ; 2 um route
Cw_mb3_2 mb3_2 vss 0.2f ; 2 um route
Cw_mb3_3 mb3_3 vss 0.2f ; 2 um route
Cw_d3b d3b vss 0.3f ; 3 um route
Cw_sb3 sb3 vss 0.3f ; 3 um route
Cw_db3 db3 vss 0.5f ; 5 um route
Cw_mb2_1 mb2_1 vss 0.2f ; 2 um route
Cw_mb2_2 mb2_2 vss 0.2f ; 2 um route
Cw_mb2_3 mb2_3 vss 0.2f ; 2 um route
Cw_d2b d2b vss 0.3f ; 3 um route
Cw_sb2 sb2 vss 0.3f ; 3 um route
Cw_db2 db2 vss 0.5f ; 5 um route
Cw_mb1_1 mb1_1 vss 0.2f ; 2 um route
Cw_mb1_2 mb1_2 vss 0.2f ; 2 um route
Cw_mb1_3 mb1_3 vss 0.2f ; 2 um route
Cw_mb1_4 mb1_4 vss 0.2f ; 2 um route
Cw_mb1_5 mb1_5 vss 0.2f ; 2 um route
Cw_mb1_6 mb1_6 vss 0.2f ; 2 um route
Cw_mb1_7 mb1_7 vss 0.2f ; 2 um route
Cw_d1b d1b vss 0.3f ; 3 um route
Cw_sb1 sb1 vss 0.3f ; 3 um route
Cw_db1 db1 vss 0.5f ; 5 um route
Cw_mb0_1 mb0_1 vss 0.2f ; 2 um route
Cw_mb0_2 mb0_2 vss 0.2f ; 2 um route
Cw_mb0_3 mb0_3 vss 0.2f ; 2 um route
Cw_mb0_4 mb0_4 vss 0.2f ; 2 um route
Cw_mb0_5 mb0_5 vss 0.2f ; 2 um route
Cw_mb0_6 mb0_6 vss 0.2f ; 2 um route
Cw_mb0_7 mb0_7 vss 0.2f ; 2 um route
Cw_mb0_8 mb0_8 vss 0.2f ; 2 um route
Cw_mb0_9 mb0_9 vss 0.2f ; 2 um route
Cw_mb0_10 mb0_10 vss 0.2f ; 2 um route
Cw_mb0_11 mb0_11 vss 0.2f ; 2 um route
Cw_mb0_12 mb0_12 vss 0.2f ; 2 um route
Cw_mb0_13 mb0_13 vss 0.2f ; 2 um route
Cw_mb0_14 mb0_14 vss 0.2f ; 2 um route
Cw_mb0_15 mb0_15 vss 0.2f ; 2 um route
Cw_d0b d0b vss 0.3f ; 3 um route
Cw_sb0 sb0 vss 0.3f ; 3 um route
Cw_db0 db0 vss 0.5f ; 5 um route
Cw_mf_1 mf_1 vss 0.2f ; 2 um route
Cw_mf_2 mf_2 vss 0.2f ; 2 um route
Cw_mf_3 mf_3 vss 0.2f ; 2 um route
Cw_mf_4 mf_4 vss 0.2f ; 2 um route
Cw_mf_5 mf_5 vss 0.2f ; 2 um route
Cw_mf_6 mf_6 vss 0.2f ; 2 um route
Cw_mf_7 mf_7 vss 0.2f ; 2 um route
Cw_mf_8 mf_8 vss 0.2f ; 2 um route
Cw_mf_9 mf_9 vss 0.2f ; 2 um route
Cw_mf_10 mf_10 vss 0.2f ; 2 um route
Cw_mf_11 mf_11 vss 0.2f ; 2 um route
Cw_mf_12 mf_12 vss 0.2f ; 2 um route
Cw_mf_13 mf_13 vss 0.2f ; 2 um route
Cw_mf_14 mf_14 vss 0.2f ; 2 um route
Cw_mf_15 mf_15 vss 0.2f ; 2 um route
Cw_mf mf vss 1f ; 10 um route
Cw_sf2 sf2 vss 0.3f ; 3 um route
Cw_df2 df2 vss 0.5f ; 5 um route
Cw_sf1 sf1 vss 0.3f ; 3 um route
Cw_df1 df1 vss 0.5f ; 5 um route
Cw_sf0 sf0 vss 0.3f ; 3 um route
Cw_df0 df0 vss 0.5f ; 5 um route
Cw_sft sft vss 0.3f ; 3 um route
Cw_f2b f2b vss 0.3f ; 3 um route
Cw_f1b f1b vss 0.3f ; 3 um route
Cw_f0b f0b vss 0.3f ; 3 um route

.ends rentrack_idac
