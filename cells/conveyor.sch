v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
conveyor.sch    attenuating current conveyor with restore path
------------------------------------------------------------} -400 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mcd l=2u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {bias diode 10 uA: five 2 um fingers} -20 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=Mn1 l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 lab=pb}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {4 uA into the PMOS bias diode} 300 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=Mpd l=4u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 30 0 0 {name=l9 lab=pb}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=pb}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {PMOS bias diode 4 uA: 4 units of 2/4 um} 620 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=Mls l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=sense}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l15 lab=s1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=s1}
T {input shift 1 uA, own well: s1 = sense + Vsg cancels most of Mf's Vgs} 940 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=Mlsb l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l17 lab=s1}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=pb}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdd}
T {shift bias 1 uA: one bias unit} 1260 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=Mf l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l21 lab=d}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=s1}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l23 lab=x}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {follower 2 uA, weak inversion, 10 um fingers} 1580 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 0 0 0 {name=Mfb l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l25 lab=d}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l26 lab=pb}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l28 lab=vdd}
T {follower bias 2 uA: two bias units; sets x near 0.6 V} 1900 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2240 0 0 0 {name=R w=0.5u l=393.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2240 -30 0 0 {name=l29 lab=x}
C {devices/lab_pin.sym} 2240 30 0 0 {name=l30 lab=vss}
T {200 kohm: N x R = 20 Mohm with N = 100} 2220 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=Ms l=6u w=200u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l31 lab=x}
C {devices/lab_pin.sym} -20 260 0 0 {name=l32 lab=d}
C {devices/lab_pin.sym} 20 230 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 20 260 0 0 {name=l34 lab=vdd}
T {shunt: 100 units of 2/6 um carry the R current less 2 uA; its gate cap is the loop's dominant pole} -20 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 260 0 0 {name=Mo1 l=6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 290 0 0 {name=l35 lab=in}
C {devices/lab_pin.sym} 300 260 0 0 {name=l36 lab=d}
C {devices/lab_pin.sym} 340 230 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 340 260 0 0 {name=l38 lab=vdd}
T {out1: one unit, 1/N of the shunt current} 300 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 260 0 0 {name=Mo2 l=6u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 290 0 0 {name=l39 lab=pz}
C {devices/lab_pin.sym} 620 260 0 0 {name=l40 lab=d}
C {devices/lab_pin.sym} 660 230 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 660 260 0 0 {name=l42 lab=vdd}
T {out2: ten units, M/N of the shunt current} 620 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 260 0 0 {name=Mq1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 290 0 0 {name=l43 lab=q1}
C {devices/lab_pin.sym} 940 260 0 0 {name=l44 lab=pb}
C {devices/lab_pin.sym} 980 230 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 980 260 0 0 {name=l46 lab=vdd}
T {1 uA: one bias unit} 940 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 260 0 0 {name=Mnq1 l=10u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l47 lab=q1}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l48 lab=q1}
C {devices/lab_pin.sym} 1300 290 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1300 260 0 0 {name=l50 lab=vss}
T {diode: ten units of 2/10 um} 1260 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 260 0 0 {name=Mnq2 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l51 lab=q2}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l52 lab=q1}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1620 260 0 0 {name=l54 lab=vss}
T {100 nA: one unit} 1580 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 260 0 0 {name=Mpq2 l=6u w=40u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 290 0 0 {name=l55 lab=q2}
C {devices/lab_pin.sym} 1900 260 0 0 {name=l56 lab=q2}
C {devices/lab_pin.sym} 1940 230 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1940 260 0 0 {name=l58 lab=vdd}
T {diode: twenty units of 2/6 um, 5 nA each} 1900 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 260 0 0 {name=Mpq3 l=6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 290 0 0 {name=l59 lab=q3}
C {devices/lab_pin.sym} 2220 260 0 0 {name=l60 lab=q2}
C {devices/lab_pin.sym} 2260 230 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 2260 260 0 0 {name=l62 lab=vdd}
T {5 nA: one unit, as out1} 2220 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=Mnq3 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l63 lab=q3}
C {devices/lab_pin.sym} -20 520 0 0 {name=l64 lab=q3}
C {devices/lab_pin.sym} 20 550 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 20 520 0 0 {name=l66 lab=vss}
T {diode 5 nA: one unit} -20 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 520 0 0 {name=Mbal l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 490 0 0 {name=l67 lab=in}
C {devices/lab_pin.sym} 300 520 0 0 {name=l68 lab=q3}
C {devices/lab_pin.sym} 340 550 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 340 520 0 0 {name=l70 lab=vss}
T {5 nA sink at in: equals out1 at the operating point} 300 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 520 0 0 {name=Mbpz l=10u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 490 0 0 {name=l71 lab=pz}
C {devices/lab_pin.sym} 620 520 0 0 {name=l72 lab=q3}
C {devices/lab_pin.sym} 660 550 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 660 520 0 0 {name=l74 lab=vss}
T {50 nA sink at pz: equals out2, keeps pz at vref} 620 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 520 0 0 {name=Mtr l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 490 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1260 520 0 0 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 1300 550 0 0 {name=l81 lab=ta}
C {devices/lab_pin.sym} 1300 520 0 0 {name=l82 lab=vss}
T {replica of the output follower Mof at its 0.25 uA/um, gate at vdd: ta is the ceiling of csa_out} 1260 565 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 520 0 0 {name=Rt w=0.5u l=585u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 490 0 0 {name=l83 lab=ta}
C {devices/lab_pin.sym} 1600 550 0 0 {name=l84 lab=vts}
T {300 kohm: trip 0.3 V under the ceiling, 1.05 V above the baseline at ss_cold, more wherever the supply is higher} 1580 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 520 0 0 {name=Mtps l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 490 0 0 {name=l89 lab=vts}
C {devices/lab_pin.sym} 2220 520 0 0 {name=l90 lab=ib}
C {devices/lab_pin.sym} 2260 550 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2260 520 0 0 {name=l92 lab=vss}
T {1 uA through the replica and Rt} 2220 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=Mtail l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 0 {name=l93 lab=tail}
C {devices/lab_pin.sym} -20 780 0 0 {name=l94 lab=pb}
C {devices/lab_pin.sym} 20 750 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 20 780 0 0 {name=l96 lab=vdd}
T {comparator tail 8/1 um against the bias diode's 8/4 um, 19.4 uA at tt on the drawn core: ca and co carry about 100 fF each of drawn wiring, and at 2/1 um the restore stayed on 0.12 us past the trip, long enough at 10 V/us on csa_out to throw it under its baseline} -20 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 780 0 0 {name=Mca l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 810 0 0 {name=l97 lab=ca}
C {devices/lab_pin.sym} 300 780 0 0 {name=l98 lab=sense}
C {devices/lab_pin.sym} 340 750 0 0 {name=l99 lab=tail}
C {devices/lab_pin.sym} 340 780 0 0 {name=l100 lab=tail}
T {comparator input on sense} 300 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 780 0 0 {name=Mcb l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 810 0 0 {name=l101 lab=co}
C {devices/lab_pin.sym} 620 780 0 0 {name=l102 lab=vts}
C {devices/lab_pin.sym} 660 750 0 0 {name=l103 lab=tail}
C {devices/lab_pin.sym} 660 780 0 0 {name=l104 lab=tail}
T {comparator input on the trip level} 620 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 780 0 0 {name=Mna l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 750 0 0 {name=l105 lab=ca}
C {devices/lab_pin.sym} 940 780 0 0 {name=l106 lab=ca}
C {devices/lab_pin.sym} 980 810 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 980 780 0 0 {name=l108 lab=vss}
T {mirror load diode} 940 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 780 0 0 {name=Mnb l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 750 0 0 {name=l109 lab=co}
C {devices/lab_pin.sym} 1260 780 0 0 {name=l110 lab=ca}
C {devices/lab_pin.sym} 1300 810 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1300 780 0 0 {name=l112 lab=vss}
T {mirror load: co high when sense is above the trip} 1260 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 780 0 0 {name=Mgn l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l113 lab=restore_gate}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l114 lab=co}
C {devices/lab_pin.sym} 1620 810 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1620 780 0 0 {name=l116 lab=vss}
T {gain stage: pulls restore_gate low when tripped} 1580 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 780 0 0 {name=Mgp l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 810 0 0 {name=l117 lab=restore_gate}
C {devices/lab_pin.sym} 1900 780 0 0 {name=l118 lab=pb}
C {devices/lab_pin.sym} 1940 750 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 1940 780 0 0 {name=l120 lab=vdd}
T {gain stage load sized as the tail, its current drawn only while the restore is on: holds restore_gate at vdd when off, and lifts it with its 55 fF of drawn wiring past the switches' threshold within about 15 ns} 1900 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 780 0 0 {name=Mrs l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 810 0 0 {name=l121 lab=rs}
C {devices/lab_pin.sym} 2220 780 0 0 {name=l122 lab=restore_gate}
C {devices/lab_pin.sym} 2260 750 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 2260 780 0 0 {name=l124 lab=vdd}
T {restore switch: gate at vdd when off} 2220 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=Mrl l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l125 lab=in}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l126 lab=pb}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l127 lab=rs}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l128 lab=vdd}
T {restore limit 1 uA: one bias unit; in climbs slowly enough that the biases have settled when it is released, so that the recovery sink is not left to track them} -20 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1040 0 0 {name=Mtl l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1070 0 0 {name=l129 lab=la}
C {devices/lab_pin.sym} 300 1040 0 0 {name=l130 lab=pb}
C {devices/lab_pin.sym} 340 1010 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 340 1040 0 0 {name=l132 lab=vdd}
T {2 uA: two bias units; 1 uA into each replica} 300 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1040 0 0 {name=Mtlr l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1010 0 0 {name=l133 lab=la}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l134 lab=la}
C {devices/lab_pin.sym} 660 1070 0 0 {name=l135 lab=vl}
C {devices/lab_pin.sym} 660 1040 0 0 {name=l136 lab=vss}
T {replica of Mf at its current density} 620 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 1040 0 0 {name=Rtl w=0.5u l=433u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 1010 0 0 {name=l137 lab=vl}
C {devices/lab_pin.sym} 960 1070 0 0 {name=l138 lab=vss}
T {220 kohm: low trip 0.3 V below the baseline} 940 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1040 0 0 {name=Mtlp l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1070 0 0 {name=l139 lab=vls}
C {devices/lab_pin.sym} 1260 1040 0 0 {name=l140 lab=vls}
C {devices/lab_pin.sym} 1300 1010 0 0 {name=l141 lab=la}
C {devices/lab_pin.sym} 1300 1040 0 0 {name=l142 lab=la}
T {replica of Mls, own well: vls is the low trip on sense} 1260 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1040 0 0 {name=Mtlps l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1010 0 0 {name=l143 lab=vls}
C {devices/lab_pin.sym} 1580 1040 0 0 {name=l144 lab=ib}
C {devices/lab_pin.sym} 1620 1070 0 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} 1620 1040 0 0 {name=l146 lab=vss}
T {1 uA out of the replica} 1580 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 1040 0 0 {name=Mtail2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 1070 0 0 {name=l147 lab=tail2}
C {devices/lab_pin.sym} 1900 1040 0 0 {name=l148 lab=pb}
C {devices/lab_pin.sym} 1940 1010 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 1940 1040 0 0 {name=l150 lab=vdd}
T {comparator tail 8/1 um as the restore comparator's: at 1 uA the drawn wiring on dm and do held the recovery sink on past its trip, and csa_out was thrown from under the low trip to 1.2 V after start-up} 1900 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 1040 0 0 {name=Mda l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 1070 0 0 {name=l151 lab=dm}
C {devices/lab_pin.sym} 2220 1040 0 0 {name=l152 lab=sense}
C {devices/lab_pin.sym} 2260 1010 0 0 {name=l153 lab=tail2}
C {devices/lab_pin.sym} 2260 1040 0 0 {name=l154 lab=tail2}
T {low comparator input on sense} 2220 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=Mdb l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l155 lab=do}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l156 lab=vls}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l157 lab=tail2}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l158 lab=tail2}
T {low comparator input on the low trip} -20 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1300 0 0 {name=Mdm1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1270 0 0 {name=l159 lab=dm}
C {devices/lab_pin.sym} 300 1300 0 0 {name=l160 lab=dm}
C {devices/lab_pin.sym} 340 1330 0 0 {name=l161 lab=vss}
C {devices/lab_pin.sym} 340 1300 0 0 {name=l162 lab=vss}
T {mirror load diode} 300 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1300 0 0 {name=Mdm2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1270 0 0 {name=l163 lab=do}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l164 lab=dm}
C {devices/lab_pin.sym} 660 1330 0 0 {name=l165 lab=vss}
C {devices/lab_pin.sym} 660 1300 0 0 {name=l166 lab=vss}
T {mirror load: do low when sense is below the low trip} 620 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1300 0 0 {name=Mhn l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1270 0 0 {name=l167 lab=recovery_gate}
C {devices/lab_pin.sym} 940 1300 0 0 {name=l168 lab=do}
C {devices/lab_pin.sym} 980 1330 0 0 {name=l169 lab=vss}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l170 lab=vss}
T {gain stage: holds recovery_gate at vss when off} 940 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1300 0 0 {name=Mhp l=40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1330 0 0 {name=l171 lab=recovery_gate}
C {devices/lab_pin.sym} 1260 1300 0 0 {name=l172 lab=pb}
C {devices/lab_pin.sym} 1300 1270 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 1300 1300 0 0 {name=l174 lab=vdd}
T {gain stage load 0.1 uA} 1260 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1300 0 0 {name=Mds l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1270 0 0 {name=l175 lab=in}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l176 lab=recovery_gate}
C {devices/lab_pin.sym} 1620 1330 0 0 {name=l177 lab=ds}
C {devices/lab_pin.sym} 1620 1300 0 0 {name=l178 lab=vss}
T {recovery switch: gate at vss when off} 1580 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1300 0 0 {name=Mdl l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 1270 0 0 {name=l179 lab=ds}
C {devices/lab_pin.sym} 1900 1300 0 0 {name=l180 lab=ib}
C {devices/lab_pin.sym} 1940 1330 0 0 {name=l181 lab=vss}
C {devices/lab_pin.sym} 1940 1300 0 0 {name=l182 lab=vss}
T {recovery limit 1 uA: long device on the bias diode} 1900 1345 0 0 0.15 0.15 {}
T {M copies into pz of the restore and recovery currents: every current returned to in reaches pz ten times, so the pole-zero cancellation holds through overloads} -20 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=Mrs2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l183 lab=rs2}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l184 lab=restore_gate}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l186 lab=vdd}
T {restore switch copy: short, so that restore_gate sees little more gate; the limit below sets the current} -20 1605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1560 0 0 {name=Mrl2 l=4u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1590 0 0 {name=l187 lab=pz}
C {devices/lab_pin.sym} 300 1560 0 0 {name=l188 lab=pb}
C {devices/lab_pin.sym} 340 1530 0 0 {name=l189 lab=rs2}
C {devices/lab_pin.sym} 340 1560 0 0 {name=l190 lab=vdd}
T {restore limit copy: 10 x Mrl, 10 uA into pz} 300 1605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1560 0 0 {name=Mds2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1530 0 0 {name=l191 lab=pz}
C {devices/lab_pin.sym} 620 1560 0 0 {name=l192 lab=recovery_gate}
C {devices/lab_pin.sym} 660 1590 0 0 {name=l193 lab=ds2}
C {devices/lab_pin.sym} 660 1560 0 0 {name=l194 lab=vss}
T {recovery switch copy: short, so that recovery_gate sees little more gate} 620 1605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1560 0 0 {name=Mdl2 l=8u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1530 0 0 {name=l195 lab=ds2}
C {devices/lab_pin.sym} 940 1560 0 0 {name=l196 lab=ib}
C {devices/lab_pin.sym} 980 1590 0 0 {name=l197 lab=vss}
C {devices/lab_pin.sym} 980 1560 0 0 {name=l198 lab=vss}
T {recovery limit copy: 10 x Mdl} 940 1605 0 0 0.15 0.15 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=sense}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=in}
C {devices/opin.sym} -400 -260 0 0 {name=p3 lab=pz}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=vss}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=ib}
