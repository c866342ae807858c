v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
csa.sch    charge-sensitive amplifier, folded cascode
------------------------------------------------------------} -400 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1a l=0.45u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=fold}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {input unit 1/8: 400 um x 0.45 um, 40 fingers; 3.2 mm in all, gm 24 mS at 2 mA, Cgg 3.7 pF} -20 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=M1b l=0.45u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 30 0 0 {name=l5 lab=fold}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
T {input unit 1/8: 400 um x 0.45 um, 40 fingers; 3.2 mm in all, gm 24 mS at 2 mA, Cgg 3.7 pF} 300 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=M1c l=0.45u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 30 0 0 {name=l9 lab=fold}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {input unit 1/8: 400 um x 0.45 um, 40 fingers; 3.2 mm in all, gm 24 mS at 2 mA, Cgg 3.7 pF} 620 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=M1d l=0.45u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 0 {name=l13 lab=fold}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
T {input unit 1/8: 400 um x 0.45 um, 40 fingers; 3.2 mm in all, gm 24 mS at 2 mA, Cgg 3.7 pF} 940 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=M1e l=0.45u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l17 lab=fold}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=in}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdd}
T {input unit 1/8: 400 um x 0.45 um, 40 fingers; 3.2 mm in all, gm 24 mS at 2 mA, Cgg 3.7 pF} 1260 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M1f l=0.45u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l21 lab=fold}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=in}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdd}
T {input unit 1/8: 400 um x 0.45 um, 40 fingers; 3.2 mm in all, gm 24 mS at 2 mA, Cgg 3.7 pF} 1580 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 0 0 0 {name=M1g l=0.45u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l25 lab=fold}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l26 lab=in}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l28 lab=vdd}
T {input unit 1/8: 400 um x 0.45 um, 40 fingers; 3.2 mm in all, gm 24 mS at 2 mA, Cgg 3.7 pF} 1900 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 0 0 0 {name=M1h l=0.45u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 30 0 0 {name=l29 lab=fold}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l30 lab=in}
C {devices/lab_pin.sym} 2260 -30 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l32 lab=vdd}
T {input unit 1/8: 400 um x 0.45 um, 40 fingers; 3.2 mm in all, gm 24 mS at 2 mA, Cgg 3.7 pF} 2220 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=Msink l=2u w=2100u ng=420 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l33 lab=fold}
C {devices/lab_pin.sym} -20 260 0 0 {name=l34 lab=vbn}
C {devices/lab_pin.sym} 20 290 0 0 {name=l35 lab=sdeg}
C {devices/lab_pin.sym} 20 260 0 0 {name=l36 lab=vss}
T {fold sink 2.1 mA: 420 x 5 um fingers, 2 um long, 210 x bias diode} -20 305 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 260 0 0 {name=Rdeg w=20u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 230 0 0 {name=l37 lab=sdeg}
C {devices/lab_pin.sym} 320 290 0 0 {name=l38 lab=vss}
T {250 ohm degeneration: 0.52 V, cuts sink noise} 300 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 260 0 0 {name=Mcl l=0.45u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 290 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 620 260 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 660 230 0 0 {name=l41 lab=fold}
C {devices/lab_pin.sym} 660 260 0 0 {name=l42 lab=vdd}
T {fold clamp near 1.3 V: keeps the fold node off vdd when in is low} 620 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 260 0 0 {name=Mcn l=1.5u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 230 0 0 {name=l43 lab=hz}
C {devices/lab_pin.sym} 940 260 0 0 {name=l44 lab=vcn}
C {devices/lab_pin.sym} 980 290 0 0 {name=l45 lab=fold}
C {devices/lab_pin.sym} 980 260 0 0 {name=l46 lab=vss}
T {NMOS cascode 0.1 mA: 1.5 um long, 0.5 uA/um; gate cap kept small against vcn coupling} 940 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 260 0 0 {name=Mpc l=0.45u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 290 0 0 {name=l47 lab=hz}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l48 lab=vcp}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l49 lab=pl}
C {devices/lab_pin.sym} 1300 260 0 0 {name=l50 lab=vdd}
T {PMOS cascode 0.1 mA: 1 uA/um as its bias diode} 1260 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 260 0 0 {name=Mpl l=2u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l51 lab=pl}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l52 lab=vbp}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1620 260 0 0 {name=l54 lab=vdd}
T {cascode load 0.1 mA: 10 x bias diode, 2 um long} 1580 305 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1920 260 0 0 {name=Cc model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l55 lab=hz}
C {devices/lab_pin.sym} 1920 290 0 0 {name=l56 lab=vss}
T {compensation of the high-impedance node} 1900 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 260 0 0 {name=Mof l=0.45u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 230 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 2220 260 0 0 {name=l58 lab=hz}
C {devices/lab_pin.sym} 2260 290 0 0 {name=l59 lab=out}
C {devices/lab_pin.sym} 2260 260 0 0 {name=l60 lab=vss}
T {output follower 50 uA: wide, weak inversion, for a low gate-source drop} 2220 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=Mofs l=1u w=20u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l61 lab=out}
C {devices/lab_pin.sym} -20 520 0 0 {name=l62 lab=nfd}
C {devices/lab_pin.sym} 20 550 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 20 520 0 0 {name=l64 lab=vss}
T {follower sink 50 uA: 5 x its diode} -20 565 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 520 0 0 {name=Cf model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 0 {name=l65 lab=fb}
C {devices/lab_pin.sym} 320 550 0 0 {name=l66 lab=in}
T {feedback 100 fF: 10 mV/fC; its top plate is the pin fb, joined to out in the core, so that a bench can break the loop there} 300 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 520 0 0 {name=Mb1 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 490 0 0 {name=l67 lab=ib}
C {devices/lab_pin.sym} 620 520 0 0 {name=l68 lab=ib}
C {devices/lab_pin.sym} 660 550 0 0 {name=l69 lab=sb1}
C {devices/lab_pin.sym} 660 520 0 0 {name=l70 lab=vss}
T {bias diode 10 uA, two 5 um fingers} 620 565 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 520 0 0 {name=Rb1 w=0.5u l=103.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 490 0 0 {name=l71 lab=sb1}
C {devices/lab_pin.sym} 960 550 0 0 {name=l72 lab=vss}
T {52.5 kohm: 210 x Rdeg, keeps the mirror ratio} 940 565 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1280 520 0 0 {name=Rf1 w=0.5u l=13.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 490 0 0 {name=l73 lab=ib}
C {devices/lab_pin.sym} 1280 550 0 0 {name=l74 lab=vbn}
T {45 kohm filter: with Cf1 to Cf1c and the sink gate (25 pF), pole 140 kHz, still a decade under the shaper's band (+2 e- at ss_hot); a 1.1 us time constant lets the sink gate settle after the restore's release} 1260 565 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 520 0 0 {name=Cf1 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 490 0 0 {name=l75 lab=vbn}
C {devices/lab_pin.sym} 1600 550 0 0 {name=l76 lab=vss}
T {5 pF filter of the sink gate, one of three: the sink's gate-drain capacitance kicks vbn when the fold node falls at the restore's release, and the kick is smaller on a larger capacitor} 1580 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 520 0 0 {name=Mb2 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 490 0 0 {name=l77 lab=pbd}
C {devices/lab_pin.sym} 1900 520 0 0 {name=l78 lab=ib}
C {devices/lab_pin.sym} 1940 550 0 0 {name=l79 lab=sb2}
C {devices/lab_pin.sym} 1940 520 0 0 {name=l80 lab=vss}
T {10 uA into the PMOS bias diode} 1900 565 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2240 520 0 0 {name=Rb2 w=0.5u l=103.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2240 490 0 0 {name=l81 lab=sb2}
C {devices/lab_pin.sym} 2240 550 0 0 {name=l82 lab=vss}
T {52.5 kohm: as Rb1} 2220 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=Mp1 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 0 {name=l83 lab=pbd}
C {devices/lab_pin.sym} -20 780 0 0 {name=l84 lab=pbd}
C {devices/lab_pin.sym} 20 750 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 20 780 0 0 {name=l86 lab=vdd}
T {PMOS bias diode 10 uA: 0.5 uA/um} -20 825 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 320 780 0 0 {name=Rf2 w=0.5u l=247u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 750 0 0 {name=l87 lab=pbd}
C {devices/lab_pin.sym} 320 810 0 0 {name=l88 lab=vbp}
T {0.8 Mohm filter of the load gate: 7 pF in all, pole 28 kHz} 300 825 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 640 780 0 0 {name=Cf2 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 750 0 0 {name=l89 lab=vbp}
C {devices/lab_pin.sym} 640 810 0 0 {name=l90 lab=vdd}
T {5 pF filter of the load gate, to vdd} 620 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 780 0 0 {name=Mp2 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 810 0 0 {name=l91 lab=vcn}
C {devices/lab_pin.sym} 940 780 0 0 {name=l92 lab=vbp}
C {devices/lab_pin.sym} 980 750 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 980 780 0 0 {name=l94 lab=vdd}
T {40 uA into the NMOS cascode bias} 940 825 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1280 780 0 0 {name=Cvcn model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l95 lab=vcn}
C {devices/lab_pin.sym} 1280 810 0 0 {name=l96 lab=vss}
T {8 pF, one of three: holds the cascode gate against the fold node} 1260 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 780 0 0 {name=Mcnb l=1.5u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l97 lab=vcn}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l98 lab=vcn}
C {devices/lab_pin.sym} 1620 810 0 0 {name=l99 lab=rcn}
C {devices/lab_pin.sym} 1620 780 0 0 {name=l100 lab=vss}
T {cascode bias diode 40 uA: 0.5 uA/um as Mcn} 1580 825 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1920 780 0 0 {name=Rcn w=0.5u l=41.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1920 750 0 0 {name=l101 lab=rcn}
C {devices/lab_pin.sym} 1920 810 0 0 {name=l102 lab=vss}
T {21 kohm: 0.85 V sets the fold node near 0.85 V, sink Vds 0.33 V; low impedance for vcn} 1900 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 780 0 0 {name=Mp3 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 810 0 0 {name=l103 lab=nfd}
C {devices/lab_pin.sym} 2220 780 0 0 {name=l104 lab=vbp}
C {devices/lab_pin.sym} 2260 750 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 2260 780 0 0 {name=l106 lab=vdd}
T {10 uA into the follower bias diode} 2220 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=Mnfd l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l107 lab=nfd}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l108 lab=nfd}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l110 lab=vss}
T {follower bias diode 10 uA} -20 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1040 0 0 {name=Mb3 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1010 0 0 {name=l111 lab=vcp}
C {devices/lab_pin.sym} 300 1040 0 0 {name=l112 lab=ib}
C {devices/lab_pin.sym} 340 1070 0 0 {name=l113 lab=sb3}
C {devices/lab_pin.sym} 340 1040 0 0 {name=l114 lab=vss}
T {10 uA out of the PMOS cascode bias} 300 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 640 1040 0 0 {name=Rb3 w=0.5u l=103.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 1010 0 0 {name=l115 lab=sb3}
C {devices/lab_pin.sym} 640 1070 0 0 {name=l116 lab=vss}
T {52.5 kohm: as Rb1} 620 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1040 0 0 {name=Mpcb l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1070 0 0 {name=l117 lab=vcp}
C {devices/lab_pin.sym} 940 1040 0 0 {name=l118 lab=vcp}
C {devices/lab_pin.sym} 980 1010 0 0 {name=l119 lab=rcp}
C {devices/lab_pin.sym} 980 1040 0 0 {name=l120 lab=vdd}
T {PMOS cascode bias diode: 1 uA/um as Mpc} 940 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1280 1040 0 0 {name=Rcp w=0.5u l=39.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 1010 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1280 1070 0 0 {name=l122 lab=rcp}
T {20 kohm: 0.2 V across the cascode load} 1260 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1040 0 0 {name=Cvcn2 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1010 0 0 {name=l123 lab=vcn}
C {devices/lab_pin.sym} 1600 1070 0 0 {name=l124 lab=vss}
T {8 pF, as Cvcn: 24 pF in all puts the feed's noise under 100 e-} 1580 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1920 1040 0 0 {name=Cvcn3 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1010 0 0 {name=l125 lab=vcn}
C {devices/lab_pin.sym} 1920 1070 0 0 {name=l126 lab=vss}
T {8 pF, as Cvcn: the kit's largest single cmim} 1900 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2240 1040 0 0 {name=Cf1b model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 1010 0 0 {name=l127 lab=vbn}
C {devices/lab_pin.sym} 2240 1070 0 0 {name=l128 lab=vss}
T {5 pF, as Cf1} 2220 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2560 1040 0 0 {name=Cf1c model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2560 1010 0 0 {name=l129 lab=vbn}
C {devices/lab_pin.sym} 2560 1070 0 0 {name=l130 lab=vss}
T {5 pF, as Cf1} 2540 1085 0 0 0.15 0.15 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -400 -290 0 0 {name=p6 lab=fb}
C {devices/opin.sym} -400 -280 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=vss}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=ib}
