.subckt rentrack_idac en fast_start t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 d0 d1 d2 d3 d4 f0 f1 f2 ibias idac vdd vss

* REFERENCE
* The 10 uA from the bias flows through the cascode and Rc, so the cascode gate vc
* sits 0.3 V above ibias and every unit source keeps about 0.4 V of Vsd. The reference
* and every unit stay on in standby, because the 8 pF of source gates took a microsecond
* to return from the supply and ibias must wake within about 1 mV.
Xref sref ibias vdd vdd sky130_fd_pr__pfet_01v8 w=23.75 l=6.25 nf=4 ad=6.887 as=6.887 pd=48.08 ps=48.08  ; 4.75 units for a 68 nA LSB from 10 uA
Xrefc vc vc sref vdd sky130_fd_pr__pfet_01v8_lvt w=9.5 l=0.5 ad=2.755 as=2.755 pd=19.58 ps=19.58  ; 4.75x the unit cascode
Xrc1 vc vrc vss sky130_fd_pr__res_high_po_0p35 l=15.1 ; Rc half, 0.3 V at 10 uA
Xrc2 vrc ibias vss sky130_fd_pr__res_high_po_0p35 l=15.1 ; Rc half

* UNARY UNITS
* Each unit is 32 LSB. The NMOS and PMOS switches share the buffered code bit, so
* no complement is needed and the cascode drain stays near itune in both states.
Xu0 su0 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; 2.18 uA at gm/ID 6.8, 31 um2 for 0.7% sigma
Xu0c du0 vc su0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; cascode, Vsg 0.55 V
Xu0on du0 t0 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; LVT and 2 um wide: conducts with itune at 0.9 V, ss, 1.71 V, -40 C
Xu0dump du0 t0 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; dump, holds the node near itune
Xu1 su1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu1c du1 vc su1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu1on du1 t1 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu1dump du1 t1 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu2 su2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu2c du2 vc su2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu2on du2 t2 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu2dump du2 t2 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu3 su3 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu3c du3 vc su3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu3on du3 t3 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu3dump du3 t3 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu4 su4 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu4c du4 vc su4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu4on du4 t4 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu4dump du4 t4 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu5 su5 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu5c du5 vc su5 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu5on du5 t5 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu5dump du5 t5 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu6 su6 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu6c du6 vc su6 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu6on du6 t6 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu6dump du6 t6 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu7 su7 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu7c du7 vc su7 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu7on du7 t7 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu7dump du7 t7 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu8 su8 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu8c du8 vc su8 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu8on du8 t8 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu8dump du8 t8 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu9 su9 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu9c du9 vc su9 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu9on du9 t9 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu9dump du9 t9 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu10 su10 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu10c du10 vc su10 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu10on du10 t10 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu10dump du10 t10 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu11 su11 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu11c du11 vc su11 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu11on du11 t11 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu11dump du11 t11 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu12 su12 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu12c du12 vc su12 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu12on du12 t12 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu12dump du12 t12 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu13 su13 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu13c du13 vc su13 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu13on du13 t13 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu13dump du13 t13 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu14 su14 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu14c du14 vc su14 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu14on du14 t14 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu14dump du14 t14 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu15 su15 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu15c du15 vc su15 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu15on du15 t15 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu15dump du15 t15 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu16 su16 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu16c du16 vc su16 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu16on du16 t16 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu16dump du16 t16 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu17 su17 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu17c du17 vc su17 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu17on du17 t17 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu17dump du17 t17 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu18 su18 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu18c du18 vc su18 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu18on du18 t18 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu18dump du18 t18 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu19 su19 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu19c du19 vc su19 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu19on du19 t19 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu19dump du19 t19 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu20 su20 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu20c du20 vc su20 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu20on du20 t20 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu20dump du20 t20 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu21 su21 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu21c du21 vc su21 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu21on du21 t21 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu21dump du21 t21 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu22 su22 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu22c du22 vc su22 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu22on du22 t22 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu22dump du22 t22 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu23 su23 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu23c du23 vc su23 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu23on du23 t23 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu23dump du23 t23 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu24 su24 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu24c du24 vc su24 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu24on du24 t24 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu24dump du24 t24 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu25 su25 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu25c du25 vc su25 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu25on du25 t25 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu25dump du25 t25 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu26 su26 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu26c du26 vc su26 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu26on du26 t26 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu26dump du26 t26 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu27 su27 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu27c du27 vc su27 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu27on du27 t27 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu27dump du27 t27 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu28 su28 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu28c du28 vc su28 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu28on du28 t28 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu28dump du28 t28 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu29 su29 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu29c du29 vc su29 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu29on du29 t29 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu29dump du29 t29 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xu30 su30 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xu30c du30 vc su30 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu30on du30 t30 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu30dump du30 t30 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BINARY BITS
* d4 and d3 are two and four unit sources in series, d2 to d0 are stacks of a
* half-width source. Stack widths are trimmed at 27 C because stacking loses 3 to 5%
* to body effect and narrow sources run hotter per um in the kit model.
Xb4s0 mb4_1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5.21 l=6.25 ad=1.511 as=1.511 pd=11 ps=11  ; 16 LSB, two units in series
Xb4s1 sb4 ibias mb4_1 vdd sky130_fd_pr__pfet_01v8 w=5.21 l=6.25 ad=1.511 as=1.511 pd=11 ps=11
Xb4c db4 vc sb4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; cascode
Xb4on db4 d4 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; LVT and 2 um wide: conducts with itune at 0.9 V, ss, 1.71 V, -40 C
Xb4dump db4 d4 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; dump, holds the node near itune
Xb3s0 mb3_1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5.345 l=6.25 ad=1.55 as=1.55 pd=11.27 ps=11.27  ; 8 LSB, four units in series
Xb3s1 mb3_2 ibias mb3_1 vdd sky130_fd_pr__pfet_01v8 w=5.345 l=6.25 ad=1.55 as=1.55 pd=11.27 ps=11.27
Xb3s2 mb3_3 ibias mb3_2 vdd sky130_fd_pr__pfet_01v8 w=5.345 l=6.25 ad=1.55 as=1.55 pd=11.27 ps=11.27
Xb3s3 sb3 ibias mb3_3 vdd sky130_fd_pr__pfet_01v8 w=5.345 l=6.25 ad=1.55 as=1.55 pd=11.27 ps=11.27
Xb3c db3 vc sb3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xb3on db3 d3 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xb3dump db3 d3 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb2s0 mb2_1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=6.25 ad=0.667 as=0.667 pd=5.18 ps=5.18  ; 4 LSB, four half-width sources in series
Xb2s1 mb2_2 ibias mb2_1 vdd sky130_fd_pr__pfet_01v8 w=2.3 l=6.25 ad=0.667 as=0.667 pd=5.18 ps=5.18
Xb2s2 mb2_3 ibias mb2_2 vdd sky130_fd_pr__pfet_01v8 w=2.3 l=6.25 ad=0.667 as=0.667 pd=5.18 ps=5.18
Xb2s3 sb2 ibias mb2_3 vdd sky130_fd_pr__pfet_01v8 w=2.3 l=6.25 ad=0.667 as=0.667 pd=5.18 ps=5.18
Xb2c db2 vc sb2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb2on db2 d2 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xb2dump db2 d2 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb1s0 mb1_1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.335 l=6.25 ad=0.6771 as=0.6771 pd=5.25 ps=5.25  ; 2 LSB, eight half-width sources in series
Xb1s1 mb1_2 ibias mb1_1 vdd sky130_fd_pr__pfet_01v8 w=2.335 l=6.25 ad=0.6771 as=0.6771 pd=5.25 ps=5.25
Xb1s2 mb1_3 ibias mb1_2 vdd sky130_fd_pr__pfet_01v8 w=2.335 l=6.25 ad=0.6771 as=0.6771 pd=5.25 ps=5.25
Xb1s3 mb1_4 ibias mb1_3 vdd sky130_fd_pr__pfet_01v8 w=2.335 l=6.25 ad=0.6771 as=0.6771 pd=5.25 ps=5.25
Xb1s4 mb1_5 ibias mb1_4 vdd sky130_fd_pr__pfet_01v8 w=2.335 l=6.25 ad=0.6771 as=0.6771 pd=5.25 ps=5.25
Xb1s5 mb1_6 ibias mb1_5 vdd sky130_fd_pr__pfet_01v8 w=2.335 l=6.25 ad=0.6771 as=0.6771 pd=5.25 ps=5.25
Xb1s6 mb1_7 ibias mb1_6 vdd sky130_fd_pr__pfet_01v8 w=2.335 l=6.25 ad=0.6771 as=0.6771 pd=5.25 ps=5.25
Xb1s7 sb1 ibias mb1_7 vdd sky130_fd_pr__pfet_01v8 w=2.335 l=6.25 ad=0.6771 as=0.6771 pd=5.25 ps=5.25
Xb1c db1 vc sb1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb1on db1 d1 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xb1dump db1 d1 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb0s0 mb0_1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26  ; 1 LSB, sixteen half-width sources in series
Xb0s1 mb0_2 ibias mb0_1 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xb0s2 mb0_3 ibias mb0_2 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xb0s3 mb0_4 ibias mb0_3 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xb0s4 mb0_5 ibias mb0_4 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xb0s5 mb0_6 ibias mb0_5 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xb0s6 mb0_7 ibias mb0_6 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xb0s7 mb0_8 ibias mb0_7 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xb0s8 mb0_9 ibias mb0_8 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xb0s9 mb0_10 ibias mb0_9 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xb0s10 mb0_11 ibias mb0_10 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xb0s11 mb0_12 ibias mb0_11 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xb0s12 mb0_13 ibias mb0_12 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xb0s13 mb0_14 ibias mb0_13 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xb0s14 mb0_15 ibias mb0_14 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xb0s15 sb0 ibias mb0_15 vdd sky130_fd_pr__pfet_01v8 w=2.34 l=6.25 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
Xb0c db0 vc sb0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb0on db0 d0 isum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xb0dump db0 d0 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT SWITCH
* In standby Xcut opens and Xpark takes the whole sum, so every unit keeps its
* operating point and its gate charge, and wakes like a code change.
Xcut isum en idac vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 70 uA full scale with itune at 0.9 V, ss, 1.71 V, -40 C
Xpark isum en vss vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; holds isum near itune at full scale

* WIRING
Cw_vc vc vss 30f ; 300 um route along the array
Cw_vrc vrc vss 0.5f ; 5 um route
Cw_sref sref vss 0.5f ; 5 um route
Cw_ibias ibias vss 30f ; 300 um route along the array
Cw_isum isum vss 30f ; 300 um route along the array
Cw_idac idac vss 1f ; 10 um route
Cw_su0 su0 vss 0.3f ; 3 um route
Cw_du0 du0 vss 0.5f ; 5 um route
Cw_su1 su1 vss 0.3f ; 3 um route
Cw_du1 du1 vss 0.5f ; 5 um route
Cw_su2 su2 vss 0.3f ; 3 um route
Cw_du2 du2 vss 0.5f ; 5 um route
Cw_su3 su3 vss 0.3f ; 3 um route
Cw_du3 du3 vss 0.5f ; 5 um route
Cw_su4 su4 vss 0.3f ; 3 um route
Cw_du4 du4 vss 0.5f ; 5 um route
Cw_su5 su5 vss 0.3f ; 3 um route
Cw_du5 du5 vss 0.5f ; 5 um route
Cw_su6 su6 vss 0.3f ; 3 um route
Cw_du6 du6 vss 0.5f ; 5 um route
Cw_su7 su7 vss 0.3f ; 3 um route
Cw_du7 du7 vss 0.5f ; 5 um route
Cw_su8 su8 vss 0.3f ; 3 um route
Cw_du8 du8 vss 0.5f ; 5 um route
Cw_su9 su9 vss 0.3f ; 3 um route
Cw_du9 du9 vss 0.5f ; 5 um route
Cw_su10 su10 vss 0.3f ; 3 um route
Cw_du10 du10 vss 0.5f ; 5 um route
Cw_su11 su11 vss 0.3f ; 3 um route
Cw_du11 du11 vss 0.5f ; 5 um route
Cw_su12 su12 vss 0.3f ; 3 um route
Cw_du12 du12 vss 0.5f ; 5 um route
Cw_su13 su13 vss 0.3f ; 3 um route
Cw_du13 du13 vss 0.5f ; 5 um route
Cw_su14 su14 vss 0.3f ; 3 um route
Cw_du14 du14 vss 0.5f ; 5 um route
Cw_su15 su15 vss 0.3f ; 3 um route
Cw_du15 du15 vss 0.5f ; 5 um route
Cw_su16 su16 vss 0.3f ; 3 um route
Cw_du16 du16 vss 0.5f ; 5 um route
Cw_su17 su17 vss 0.3f ; 3 um route
Cw_du17 du17 vss 0.5f ; 5 um route
Cw_su18 su18 vss 0.3f ; 3 um route
Cw_du18 du18 vss 0.5f ; 5 um route
Cw_su19 su19 vss 0.3f ; 3 um route
Cw_du19 du19 vss 0.5f ; 5 um route
Cw_su20 su20 vss 0.3f ; 3 um route
Cw_du20 du20 vss 0.5f ; 5 um route
Cw_su21 su21 vss 0.3f ; 3 um route
Cw_du21 du21 vss 0.5f ; 5 um route
Cw_su22 su22 vss 0.3f ; 3 um route
Cw_du22 du22 vss 0.5f ; 5 um route
Cw_su23 su23 vss 0.3f ; 3 um route
Cw_du23 du23 vss 0.5f ; 5 um route
Cw_su24 su24 vss 0.3f ; 3 um route
Cw_du24 du24 vss 0.5f ; 5 um route
Cw_su25 su25 vss 0.3f ; 3 um route
Cw_du25 du25 vss 0.5f ; 5 um route
Cw_su26 su26 vss 0.3f ; 3 um route
Cw_du26 du26 vss 0.5f ; 5 um route
Cw_su27 su27 vss 0.3f ; 3 um route
Cw_du27 du27 vss 0.5f ; 5 um route
Cw_su28 su28 vss 0.3f ; 3 um route
Cw_du28 du28 vss 0.5f ; 5 um route
Cw_su29 su29 vss 0.3f ; 3 um route
Cw_du29 du29 vss 0.5f ; 5 um route
Cw_su30 su30 vss 0.3f ; 3 um route
Cw_du30 du30 vss 0.5f ; 5 um route
Cw_mb4_1 mb4_1 vss 0.2f ; 2 um route
Cw_sb4 sb4 vss 0.3f ; 3 um route
Cw_db4 db4 vss 0.5f ; 5 um route
Cw_mb3_1 mb3_1 vss 0.2f ; 2 um route
Cw_mb3_2 mb3_2 vss 0.2f ; 2 um route
Cw_mb3_3 mb3_3 vss 0.2f ; 2 um route
Cw_sb3 sb3 vss 0.3f ; 3 um route
Cw_db3 db3 vss 0.5f ; 5 um route
Cw_mb2_1 mb2_1 vss 0.2f ; 2 um route
Cw_mb2_2 mb2_2 vss 0.2f ; 2 um route
Cw_mb2_3 mb2_3 vss 0.2f ; 2 um route
Cw_sb2 sb2 vss 0.3f ; 3 um route
Cw_db2 db2 vss 0.5f ; 5 um route
Cw_mb1_1 mb1_1 vss 0.2f ; 2 um route
Cw_mb1_2 mb1_2 vss 0.2f ; 2 um route
Cw_mb1_3 mb1_3 vss 0.2f ; 2 um route
Cw_mb1_4 mb1_4 vss 0.2f ; 2 um route
Cw_mb1_5 mb1_5 vss 0.2f ; 2 um route
Cw_mb1_6 mb1_6 vss 0.2f ; 2 um route
Cw_mb1_7 mb1_7 vss 0.2f ; 2 um route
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
Cw_sb0 sb0 vss 0.3f ; 3 um route
Cw_db0 db0 vss 0.5f ; 5 um route

.ends rentrack_idac
