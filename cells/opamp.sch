v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {opamp    two-stage Miller op-amp of the shaper} -400 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -170 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 -140 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -300 -110 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -80 0 0 {name=p5 lab=vss}
C {devices/iopin.sym} -300 -50 0 0 {name=p6 lab=ib}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ib diode: 10 uA; 4u/2u, long L for matching} 50 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MB2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1:1 copy of ib into the PMOS reference} 350 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=pb}
C {devices/lab_pin.sym} 280 0 0 1 {name=l6 lab=ib}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MB3 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS reference: unit 4u/1u at 10 uA} 650 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 lab=pb}
C {devices/lab_pin.sym} 580 0 0 1 {name=l10 lab=pb}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M5 l=1u w=120u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail: 30 units, 300 uA} 950 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 880 0 0 1 {name=l14 lab=pbf}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=M1 l=2u w=480u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
T {input: 960 um2, Vt sigma 0.15 mV; L 2u halves the fixed 3 nm dL term; gm 1.3 mS} 50 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 430 0 0 {name=l17 lab=xd}
C {devices/lab_pin.sym} -20 400 0 1 {name=l18 lab=inn}
C {devices/lab_pin.sym} 20 370 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 20 400 0 0 {name=l20 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=M2 l=2u w=480u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
T {input: matched to M1} 350 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 430 0 0 {name=l21 lab=x}
C {devices/lab_pin.sym} 280 400 0 1 {name=l22 lab=inp}
C {devices/lab_pin.sym} 320 370 0 0 {name=l23 lab=tail}
C {devices/lab_pin.sym} 320 400 0 0 {name=l24 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=M3 l=3u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror: 72 um2, W/L 8 for a low gm against M1's; pole 60 MHz, 6x the loop crossover} 50 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 770 0 0 {name=l25 lab=xd}
C {devices/lab_pin.sym} -20 800 0 1 {name=l26 lab=xd}
C {devices/lab_pin.sym} 20 830 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 800 0 0 {name=M4 l=3u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror: matched to M3} 350 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 770 0 0 {name=l29 lab=x}
C {devices/lab_pin.sym} 280 800 0 1 {name=l30 lab=xd}
C {devices/lab_pin.sym} 320 830 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 320 800 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 800 0 0 {name=M6 l=1.5u w=37.5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2nd stage: W/L 3.1x M3 at 3.1x current, same VGS; short L keeps x light; gm 1.6 mS} 950 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 770 0 0 {name=l33 lab=out}
C {devices/lab_pin.sym} 880 800 0 1 {name=l34 lab=x}
C {devices/lab_pin.sym} 920 830 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 920 800 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 400 0 0 {name=M7 l=1u w=180u ng=45 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load: 45 units, 470 uA} 950 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 430 0 0 {name=l37 lab=out}
C {devices/lab_pin.sym} 880 400 0 1 {name=l38 lab=pbf}
C {devices/lab_pin.sym} 920 370 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 920 400 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=RZ w=1u l=3.63u model=rppd body=vss spiceprefix=X b=0 m=1}
T {nulling: 1 kohm, zero past the crossover} 650 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 470 0 0 {name=l41 lab=x}
C {devices/lab_pin.sym} 600 530 0 0 {name=l42 lab=cz}
C {sg13g2_pr/cap_cmim.sym} 600 700 0 0 {name=CC model=cap_cmim w=22.31u l=22.31u m=1 spiceprefix=X}
T {Miller 0.75 pF: unity gain 170 MHz with gm1 1.3 mS} 650 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 670 0 0 {name=l43 lab=cz}
C {devices/lab_pin.sym} 600 730 0 0 {name=l44 lab=out}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=RB w=0.5u l=123u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {0.4 Mohm bias filter: pole 67 kHz with CB and the gates of M5 and M7} 1250 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l45 lab=pb}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l46 lab=pbf}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CB model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
T {5 pF to vss; to vdd the stability bench's transient start failed at -20 C} 1550 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l47 lab=pbf}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l48 lab=vss}
