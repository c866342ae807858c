v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
csa.sch    charge-sensitive amplifier, folded cascode
------------------------------------------------------------} -320 -580 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -280 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -100 -120 0 0 {name=p6 lab=fb}
C {devices/opin.sym} 1620 0 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -320 -400 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -320 420 0 1 {name=p4 lab=vss}
C {devices/ipin.sym} -300 1040 0 0 {name=p5 lab=ib}
C {devices/lab_pin.sym} -320 620 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -320 620 500 620 {}
N 500 620 790 620 {}
N 790 620 920 620 {}
N 920 620 1460 620 {}
N 1460 620 1720 620 {}
C {devices/lab_pin.sym} -320 1440 0 0 {name=l2 sig_type=std_logic lab=vss}
N -320 1440 -240 1440 {}
N -240 1440 -100 1440 {}
N -100 1440 40 1440 {}
N 40 1440 220 1440 {}
N 220 1440 500 1440 {}
N 500 1440 920 1440 {}
N 920 1440 1040 1440 {}
N 1040 1440 1180 1440 {}
N 1180 1440 1320 1440 {}
N 1320 1440 1460 1440 {}
N 1460 1440 1720 1440 {}
C {sg13g2_pr/rhigh.sym} -240 1110 0 0 {name=Rf1 w=0.5u l=13.75u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {45 kohm filter: with Cf1 to Cf1c and the
sink gate (25 pF), pole 140 kHz, still a
decade under the shaper's band (+2 e- at
ss_hot); a 1.1 us time constant lets the
sink gate settle after the restore's release} -300 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=Mb1 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bias diode 10 uA,
two 5 um fingers} 310 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 1320 0 0 {name=Rb1 w=0.5u l=103.1u model=rppd body=vss spiceprefix=X b=0 m=1}
T {52.5 kohm: 210 x Rdeg,
keeps the mirror ratio} 240 1370 0 0 0.2 0.2 {}
N -300 1040 -240 1040 {}
N -240 1040 220 1040 {}
N 220 1040 220 1120 {}
N 220 1120 220 1170 {}
N 160 1120 220 1120 {}
N 160 1120 160 1200 {}
N 160 1200 180 1200 {}
N -240 1040 -240 1080 {}
N 220 1230 220 1260 {}
N 220 1260 220 1290 {}
N 220 1350 220 1440 {}
N 220 1200 270 1200 {}
C {devices/lab_pin.sym} 270 1200 0 1 {name=l3 sig_type=std_logic lab=vss}
N -240 1140 -240 1220 {}
N -240 1220 -100 1220 {}
N -100 1220 40 1220 {}
N -300 1220 -240 1220 {}
C {devices/lab_pin.sym} -300 1220 0 0 {name=l4 sig_type=std_logic lab=vbn}
C {sg13g2_pr/cap_cmim.sym} -240 1280 0 0 {name=Cf1 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
T {5 pF filter of the sink
gate, one of three: the
sink's gate-drain
capacitance kicks vbn when
the fold node falls at the
restore's release, and the
kick is smaller on a
larger capacitor} -290 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 1280 0 0 {name=Cf1b model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
T {5 pF, as Cf1} -130 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 40 1280 0 0 {name=Cf1c model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
T {5 pF, as Cf1} 10 1340 0 0 0.2 0.2 {}
N -240 1220 -240 1250 {}
N -240 1310 -240 1440 {}
N -100 1220 -100 1250 {}
N -100 1310 -100 1440 {}
N 40 1220 40 1250 {}
N 40 1310 40 1440 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1200 0 0 {name=Mb2 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {10 uA into the
PMOS bias diode} 590 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1320 0 0 {name=Rb2 w=0.5u l=103.1u model=rppd body=vss spiceprefix=X b=0 m=1}
T {52.5 kohm: as
Rb1} 520 1370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l5 sig_type=std_logic lab=ib}
N 500 1230 500 1260 {}
N 500 1260 500 1290 {}
N 500 1350 500 1440 {}
N 500 1200 550 1200 {}
C {devices/lab_pin.sym} 550 1200 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 720 0 1 {name=Mp1 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS bias diode 10
uA: 0.5 uA/um} 330 760 0 0 0.2 0.2 {}
N 500 750 500 800 {}
N 500 800 500 920 {}
N 500 920 500 1170 {}
N 500 690 500 720 {}
N 500 620 500 690 {}
N 500 800 560 800 {}
N 560 720 560 800 {}
C {sg13g2_pr/rhigh.sym} 620 720 3 0 {name=Rf2 w=0.5u l=247u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {0.8 Mohm filter of the
load gate: 7 pF in
all, pole 28 kHz} 580 760 0 0 0.2 0.2 {}
N 540 720 560 720 {}
N 560 720 590 720 {}
C {sg13g2_pr/cap_cmim.sym} 790 660 2 0 {name=Cf2 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
T {5 pF filter of
the load gate,
to vdd} 830 640 0 0 0.2 0.2 {}
N 790 620 790 630 {}
N 790 690 790 720 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 720 0 0 {name=Mp2 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {40 uA into the
NMOS cascode
bias} 990 690 0 0 0.2 0.2 {}
N 650 720 790 720 {}
N 790 720 820 720 {}
N 820 720 880 720 {}
N 920 690 920 720 {}
N 920 620 920 690 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1200 0 0 {name=Mcnb l=1.5u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode bias diode
40 uA: 0.5 uA/um
as Mcn} 1010 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 1320 0 0 {name=Rcn w=0.5u l=41.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {21 kohm: 0.85 V sets the
fold node near 0.85 V,
sink Vds 0.33 V; low
impedance for vcn} 940 1370 0 0 0.2 0.2 {}
N 920 750 920 870 {}
N 920 870 920 960 {}
N 920 960 920 1120 {}
N 920 1120 920 1170 {}
N 860 1120 920 1120 {}
N 860 1120 860 1200 {}
N 860 1200 880 1200 {}
N 920 1230 920 1260 {}
N 920 1260 920 1290 {}
N 920 1350 920 1440 {}
N 920 1200 970 1200 {}
C {devices/lab_pin.sym} 970 1200 0 1 {name=l7 sig_type=std_logic lab=vss}
N 920 960 1040 960 {}
N 1040 960 1180 960 {}
N 1180 960 1320 960 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1020 0 0 {name=Cvcn model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
T {8 pF, one of three:
holds the cascode
gate against the
fold node} 1010 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1180 1020 0 0 {name=Cvcn2 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
T {8 pF, as Cvcn: 24 pF
in all puts the
feed's noise under
100 e-} 1150 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1320 1020 0 0 {name=Cvcn3 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
T {8 pF, as Cvcn: the
kit's largest single
cmim} 1290 1080 0 0 0.2 0.2 {}
N 1040 960 1040 990 {}
N 1040 1050 1040 1440 {}
N 1180 960 1180 990 {}
N 1180 1050 1180 1440 {}
N 1320 960 1320 990 {}
N 1320 1050 1320 1440 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1200 0 0 {name=Mb3 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {10 uA out of the
PMOS cascode
bias} 1550 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 1320 0 0 {name=Rb3 w=0.5u l=103.1u model=rppd body=vss spiceprefix=X b=0 m=1}
T {52.5 kohm: as
Rb1} 1480 1370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l8 sig_type=std_logic lab=ib}
N 1460 1230 1460 1260 {}
N 1460 1260 1460 1290 {}
N 1460 1350 1460 1440 {}
N 1460 1200 1510 1200 {}
C {devices/lab_pin.sym} 1510 1200 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 870 0 0 {name=Mpcb l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS cascode bias
diode: 1 uA/um as
Mpc} 1550 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 760 0 0 {name=Rcp w=0.5u l=39.1u model=rppd body=vss spiceprefix=X b=0 m=1}
T {20 kohm: 0.2 V
across the
cascode load} 1560 730 0 0 0.2 0.2 {}
N 1460 900 1460 940 {}
N 1460 940 1460 1020 {}
N 1460 1020 1460 1170 {}
N 1400 940 1460 940 {}
N 1400 870 1400 940 {}
N 1400 870 1420 870 {}
N 1460 620 1460 730 {}
N 1460 790 1460 815 {}
N 1460 815 1460 840 {}
N 1460 870 1510 870 {}
C {devices/lab_pin.sym} 1510 870 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 720 0 0 {name=Mp3 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {10 uA into the
follower bias
diode} 1790 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1680 720 0 0 {name=l11 sig_type=std_logic lab=vbp}
N 1720 690 1720 720 {}
N 1720 620 1720 690 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1200 0 0 {name=Mnfd l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower bias
diode 10 uA} 1790 1170 0 0 0.2 0.2 {}
N 1720 750 1720 1020 {}
N 1720 1020 1720 1120 {}
N 1720 1120 1720 1170 {}
N 1660 1120 1720 1120 {}
N 1660 1120 1660 1200 {}
N 1660 1200 1680 1200 {}
N 1720 1200 1720 1230 {}
N 1720 1230 1720 1440 {}
C {devices/lab_wire.sym} 220 1260 0 0 {name=l12 sig_type=std_logic lab=sb1}
C {devices/lab_wire.sym} 500 1260 0 0 {name=l13 sig_type=std_logic lab=sb2}
C {devices/lab_wire.sym} 1460 1260 0 0 {name=l14 sig_type=std_logic lab=sb3}
C {devices/lab_wire.sym} 500 920 0 0 {name=l15 sig_type=std_logic lab=pbd}
C {devices/lab_wire.sym} 820 720 0 0 {name=l16 sig_type=std_logic lab=vbp}
C {devices/lab_wire.sym} 920 870 0 0 {name=l17 sig_type=std_logic lab=vcn}
C {devices/lab_wire.sym} 920 1260 0 0 {name=l18 sig_type=std_logic lab=rcn}
C {devices/lab_wire.sym} 1460 1020 0 0 {name=l19 sig_type=std_logic lab=vcp}
C {devices/lab_wire.sym} 1460 815 0 0 {name=l20 sig_type=std_logic lab=rcp}
C {devices/lab_wire.sym} 1720 1020 0 0 {name=l21 sig_type=std_logic lab=nfd}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -280 0 0 {name=M1a l=0.45u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
N -80 -310 -80 -280 {}
N -80 -400 -80 -310 {}
N -80 -250 -80 -200 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -280 0 0 {name=M1b l=0.45u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
N 40 -310 40 -280 {}
N 40 -400 40 -310 {}
N 40 -250 40 -200 {}
C {devices/lab_pin.sym} 0 -280 0 0 {name=l22 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -280 0 0 {name=M1c l=0.45u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
N 160 -310 160 -280 {}
N 160 -400 160 -310 {}
N 160 -250 160 -200 {}
C {devices/lab_pin.sym} 120 -280 0 0 {name=l23 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -280 0 0 {name=M1d l=0.45u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 -310 280 -280 {}
N 280 -400 280 -310 {}
N 280 -250 280 -200 {}
C {devices/lab_pin.sym} 240 -280 0 0 {name=l24 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -280 0 0 {name=M1e l=0.45u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
N 400 -310 400 -280 {}
N 400 -400 400 -310 {}
N 400 -250 400 -200 {}
C {devices/lab_pin.sym} 360 -280 0 0 {name=l25 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -280 0 0 {name=M1f l=0.45u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 -310 520 -280 {}
N 520 -400 520 -310 {}
N 520 -250 520 -200 {}
C {devices/lab_pin.sym} 480 -280 0 0 {name=l26 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -280 0 0 {name=M1g l=0.45u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
N 640 -310 640 -280 {}
N 640 -400 640 -310 {}
N 640 -250 640 -200 {}
C {devices/lab_pin.sym} 600 -280 0 0 {name=l27 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -280 0 0 {name=M1h l=0.45u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
N 760 -310 760 -280 {}
N 760 -400 760 -310 {}
N 760 -250 760 -200 {}
C {devices/lab_pin.sym} 720 -280 0 0 {name=l28 sig_type=std_logic lab=in}
N -300 -280 -220 -280 {}
N -220 -280 -120 -280 {}
N -80 -200 40 -200 {}
N 40 -200 160 -200 {}
N 160 -200 280 -200 {}
N 280 -200 400 -200 {}
N 400 -200 520 -200 {}
N 520 -200 640 -200 {}
N 640 -200 760 -200 {}
N 760 -200 860 -200 {}
N 860 -200 860 30 {}
T {M1a to M1h, each an input unit 1/8: 400 um x 0.45 um, 40 fingers; 3.2 mm in all, gm 24 mS at 2 mA, Cgg 3.7 pF} -80 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -190 -120 1 0 {name=Cf model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
T {feedback 100 fF: 10 mV/fC; its top plate
is the pin fb, joined to out in the
core, so that a bench can break the loop
there} -270 -10 0 0 0.2 0.2 {}
N -220 -280 -220 -120 {}
N -160 -120 -100 -120 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 130 0 0 {name=Mcl l=0.45u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fold clamp near 1.3 V:
keeps the fold node off
vdd when in is low} 650 210 0 0 0.2 0.2 {}
N 800 30 800 100 {}
N 800 30 860 30 {}
N 860 30 900 30 {}
N 900 30 1020 30 {}
N 800 160 800 190 {}
N 800 190 800 420 {}
N 740 130 760 130 {}
N 740 130 740 190 {}
N 740 190 800 190 {}
N 800 130 850 130 {}
C {devices/lab_pin.sym} 850 130 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -330 0 0 {name=Mpl l=2u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode load 0.1 mA: 10
x bias diode, 2 um long} 1090 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -220 0 0 {name=Mpc l=0.45u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS cascode 0.1 mA: 1
uA/um as its bias
diode} 1120 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -60 0 0 {name=Mcn l=1.5u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS cascode 0.1 mA:
1.5 um long, 0.5
uA/um; gate cap kept
small against vcn
coupling} 1120 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 130 0 0 {name=Msink l=2u w=2100u ng=420 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fold sink 2.1 mA: 420
x 5 um fingers, 2 um
long, 210 x bias diode} 1120 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 250 0 0 {name=Rdeg w=20u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
T {250 ohm
degeneration: 0.52
V, cuts sink noise} 1120 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -330 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 980 -220 0 0 {name=l31 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l32 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 980 130 0 0 {name=l33 sig_type=std_logic lab=vbn}
N 1020 -360 1020 -330 {}
N 1020 -400 1020 -360 {}
N 1020 -300 1020 -275 {}
N 1020 -275 1020 -250 {}
N 1020 -190 1020 -140 {}
N 1020 -140 1020 -120 {}
N 1020 -120 1020 -90 {}
N 1020 -30 1020 30 {}
N 1020 30 1020 100 {}
N 1020 160 1020 190 {}
N 1020 190 1020 220 {}
N 1020 280 1020 420 {}
N 1020 -220 1070 -220 {}
C {devices/lab_pin.sym} 1070 -220 0 1 {name=l34 sig_type=std_logic lab=vdd}
N 1020 -60 1070 -60 {}
C {devices/lab_pin.sym} 1070 -60 0 1 {name=l35 sig_type=std_logic lab=vss}
N 1020 130 1070 130 {}
C {devices/lab_pin.sym} 1070 130 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1280 -110 0 0 {name=Cc model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {compensation of
the high-
impedance node} 1300 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 -140 0 0 {name=Mof l=0.45u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output follower 50 uA:
wide, weak inversion,
for a low gate-source
drop} 1580 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 130 0 0 {name=Mofs l=1u w=20u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower sink 50
uA: 5 x its
diode} 1560 100 0 0 0.2 0.2 {}
N 1020 -140 1280 -140 {}
N 1280 -140 1440 -140 {}
N 1280 -80 1280 420 {}
N 1480 -400 1480 -170 {}
N 1480 -110 1480 0 {}
N 1480 0 1480 100 {}
N 1480 -140 1530 -140 {}
C {devices/lab_pin.sym} 1530 -140 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 130 0 0 {name=l38 sig_type=std_logic lab=nfd}
N 1480 130 1480 160 {}
N 1480 160 1480 420 {}
N 1480 0 1620 0 {}
C {devices/lab_wire.sym} 900 30 0 0 {name=l39 sig_type=std_logic lab=fold}
C {devices/lab_wire.sym} 1020 -275 0 0 {name=l40 sig_type=std_logic lab=pl}
C {devices/lab_wire.sym} 1020 -120 0 0 {name=l41 sig_type=std_logic lab=hz}
C {devices/lab_wire.sym} 1020 190 0 0 {name=l42 sig_type=std_logic lab=sdeg}
N -320 -400 -80 -400 {}
N -80 -400 40 -400 {}
N 40 -400 160 -400 {}
N 160 -400 280 -400 {}
N 280 -400 400 -400 {}
N 400 -400 520 -400 {}
N 520 -400 640 -400 {}
N 640 -400 760 -400 {}
N 760 -400 1020 -400 {}
N 1020 -400 1480 -400 {}
N -320 420 800 420 {}
N 800 420 1020 420 {}
N 1020 420 1280 420 {}
N 1280 420 1480 420 {}
