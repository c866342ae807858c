v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {discriminator.sch    continuous-time comparator with release-side hysteresis} -300 -400 0 0 0.4 0.4 {}
T {hysteresis: MN6, a copy of ihyst, sinks from n1 only while dout is high,} -300 -360 0 0 0.25 0.25 {}
T {so only the release trip moves down (about ihyst / gm of MP2)} -300 -335 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=aout}
C {devices/ipin.sym} -200 -170 0 0 {name=p2 lab=vth}
C {devices/ipin.sym} -200 -140 0 0 {name=p3 lab=ihyst}
C {devices/opin.sym} -200 -110 0 0 {name=p4 lab=dout}
C {devices/iopin.sym} -200 -80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -50 0 0 {name=p6 lab=vss}
C {devices/ipin.sym} -200 -20 0 0 {name=p7 lab=ib}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 600 0 0 {name=MN0 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MN0: ib_disc 10 uA diode, L 2u: mirror accuracy} 40 655 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 570 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} 80 600 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 120 630 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 120 600 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MN1: 1:1, 10 uA into PMOS bias diode} 340 655 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 570 0 1 {name=l5 lab=pb}
C {devices/lab_pin.sym} 380 600 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 420 630 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 600 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP0 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MP0: PMOS unit 10 uA, wide: low Vdsat} 340 55 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 30 0 1 {name=l9 lab=pb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=pb}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MP1 l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MP1: tail 6 units 60 uA: gm for speed, low Vdsat} 640 55 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 30 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 680 0 0 0 {name=l14 lab=pb}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 300 0 0 {name=MP2 l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MP2: 40 um2: pair offset sigma about 1 mV} 640 355 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 330 0 1 {name=l17 lab=n1}
C {devices/lab_pin.sym} 680 300 0 0 {name=l18 lab=aout}
C {devices/lab_pin.sym} 720 270 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 720 300 0 1 {name=l20 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 300 0 0 {name=MP3 l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MP3: 40 um2: pair offset sigma about 1 mV} 940 355 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l21 lab=x}
C {devices/lab_pin.sym} 980 300 0 0 {name=l22 lab=vth}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l24 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 600 0 0 {name=MN2 l=4u w=24u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MN2: load diode 30 uA, 96 um2: offset 0.55 mV} 640 655 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 570 0 1 {name=l25 lab=n1}
C {devices/lab_pin.sym} 680 600 0 0 {name=l26 lab=n1}
C {devices/lab_pin.sym} 720 630 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 720 600 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=MN3 l=4u w=24u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MN3: load mirror, equal to MN2} 940 655 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l29 lab=x}
C {devices/lab_pin.sym} 980 600 0 0 {name=l30 lab=n1}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MP4 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MP4: 2 units 20 uA} 1240 55 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l33 lab=y}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l34 lab=pb}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 600 0 0 {name=MN4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MN4: current density of MN3, small: low cap on x} 1240 655 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l37 lab=y}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l38 lab=x}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 900 0 0 {name=MN5 l=2u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MN5: ihyst diode, 5 fingers} 1540 955 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l41 lab=ihyst}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l42 lab=ihyst}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l43 lab=hd}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=MN9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MN9: always on: matches MN7 drop, 1u like it} 1540 1255 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l45 lab=hd}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 900 0 0 {name=MN6 l=2u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MN6: 1:1 copy: about 4 mV/uA; drain fixed on n1} 1840 955 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1920 870 0 1 {name=l49 lab=n1}
C {devices/lab_pin.sym} 1880 900 0 0 {name=l50 lab=ihyst}
C {devices/lab_pin.sym} 1920 930 0 1 {name=l51 lab=hs}
C {devices/lab_pin.sym} 1920 900 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1200 0 0 {name=MN7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MN7: source switch, 1u: half the charge kick into n1} 1840 1255 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1920 1170 0 1 {name=l53 lab=hs}
C {devices/lab_pin.sym} 1880 1200 0 0 {name=l54 lab=hon}
C {devices/lab_pin.sym} 1920 1230 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1920 1200 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 0 0 0 {name=MP10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MP10: inverter 1} 2440 55 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l57 lab=hon}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l58 lab=y}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 600 0 0 {name=MN10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MN10: inverter 1} 2440 655 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2520 570 0 1 {name=l61 lab=hon}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l62 lab=y}
C {devices/lab_pin.sym} 2520 630 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2520 600 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MP11 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MP11: taper x2} 2740 55 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l65 lab=hoff}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l66 lab=hon}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 600 0 0 {name=MN11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MN11: taper x2} 2740 655 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l69 lab=hoff}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l70 lab=hon}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 0 0 0 {name=MP12 l=0.45u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MP12: 1 pF in about 1.5 ns: limits supply di/dt} 3040 55 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l73 lab=dout}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l74 lab=hoff}
C {devices/lab_pin.sym} 3120 -30 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 3120 0 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 600 0 0 {name=MN12 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MN12: 1 pF in about 1.5 ns: limits supply di/dt} 3040 655 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3120 570 0 1 {name=l77 lab=dout}
C {devices/lab_pin.sym} 3080 600 0 0 {name=l78 lab=hoff}
C {devices/lab_pin.sym} 3120 630 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 3120 600 0 1 {name=l80 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {C1: holds PMOS Vsg through dout supply bounce} 40 55 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 100 -30 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 100 30 0 1 {name=l82 lab=pb}
