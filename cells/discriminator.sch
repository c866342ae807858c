v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {discriminator.sch    continuous-time comparator with release-side hysteresis} -860 -520 0 0 0.4 0.4 {}
T {hysteresis: MN6, a copy of ihyst, sinks from n1 only while dout is high,} -860 -470 0 0 0.25 0.25 {}
T {so only the release trip moves down (about ihyst / gm of MP2)} -860 -445 0 0 0.25 0.25 {}
C {devices/ipin.sym} -60 -50 0 0 {name=p1 lab=aout}
C {devices/ipin.sym} 340 -50 2 0 {name=p2 lab=vth}
C {devices/ipin.sym} -380 130 0 0 {name=p3 lab=ihyst}
C {devices/opin.sym} 1160 125 0 0 {name=p4 lab=dout}
C {devices/iopin.sym} -860 -320 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -860 420 0 1 {name=p6 lab=vss}
C {devices/ipin.sym} -820 220 0 0 {name=p7 lab=ib}
C {devices/iopin.sym} -860 520 0 1 {name=p8 lab=sub}
T {sub: every NMOS body. vss carries no substrate tap;
the channel ties sub to its vss, the net that taps} -860 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -720 300 0 1 {name=MN0 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MN0: ib_disc 10 uA diode,
L 2u: mirror accuracy} -920 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 300 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MN1: 1:1, 10 uA into
PMOS bias diode} -630 350 0 0 0.2 0.2 {}
N -820 220 -740 220 {}
N -740 220 -740 270 {}
N -740 220 -660 220 {}
N -660 220 -660 300 {}
N -700 300 -660 300 {}
N -660 300 -620 300 {}
N -740 300 -770 300 {}
N -740 330 -740 420 {}
N -580 300 -550 300 {}
N -580 330 -580 420 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -560 -230 0 1 {name=MP0 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MP0: PMOS unit 10 uA,
wide: low Vdsat} -750 -190 0 0 0.2 0.2 {}
N -580 -200 -580 -150 {}
N -580 -150 -580 0 {}
N -580 0 -580 270 {}
N -580 -150 -510 -150 {}
N -510 -230 -510 -150 {}
N -580 -260 -580 -230 {}
N -580 -320 -580 -260 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -270 0 0 {name=MC1 l=2u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MC1: gate capacitor, holds PMOS Vsg
through dout supply bounce; a MOS
device: Metal5 and TopMetal1 stay
free over the block} -360 -200 0 0 0.2 0.2 {}
N -380 -320 -380 -300 {}
N -380 -300 -380 -270 {}
N -380 -270 -380 -240 {}
N -440 -270 -420 -270 {}
N -440 -270 -440 -230 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -230 0 0 {name=MP1 l=1u w=150u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MP1: tail 7.5 units 75
uA: gm for speed,
low Vdsat} 210 -260 0 0 0.2 0.2 {}
N -540 -230 -510 -230 {}
N -510 -230 -440 -230 {}
N -440 -230 100 -230 {}
N 140 -260 140 -230 {}
N 140 -320 140 -260 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -260 200 0 1 {name=MN5 l=2u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MN5: ihyst
diode, 5 fingers} -490 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 200 0 0 {name=MN6 l=2u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MN6: 1:1 copy: about 4 mV/uA;
drain fixed on n1} -190 90 0 0 0.2 0.2 {}
N -380 130 -280 130 {}
N -280 130 -280 170 {}
N -280 130 -210 130 {}
N -210 130 -210 200 {}
N -240 200 -210 200 {}
N -210 200 -180 200 {}
N -330 200 -280 200 {}
C {devices/lab_pin.sym} -330 200 0 0 {name=l1 sig_type=std_logic lab=sub}
N -140 200 -90 200 {}
C {devices/lab_pin.sym} -90 200 0 1 {name=l2 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 330 0 0 {name=MN9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MN9: always on: matches
MN7 drop, 1u like it} -500 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 330 0 0 {name=MN7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MN7: source switch, 1u:
half the charge kick
into n1} -120 380 0 0 0.2 0.2 {}
N -280 230 -280 265 {}
N -280 265 -280 300 {}
C {devices/lab_pin.sym} -320 330 0 0 {name=l3 sig_type=std_logic lab=vdd}
N -280 330 -250 330 {}
N -280 360 -280 420 {}
N -140 230 -140 265 {}
N -140 265 -140 300 {}
N -140 330 -110 330 {}
N -140 360 -140 420 {}
N -140 150 -140 170 {}
N -140 150 60 150 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -50 0 0 {name=MP2 l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MP2: 40 um2: pair offset
sigma about 1 mV} -110 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -50 0 1 {name=MP3 l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MP3: 40 um2: pair offset
sigma about 1 mV} 300 -140 0 0 0.2 0.2 {}
N 140 -200 140 -160 {}
N 140 -160 140 -120 {}
N 60 -80 60 -50 {}
N 60 -120 60 -80 {}
N 60 -120 140 -120 {}
N 140 -120 240 -120 {}
N 240 -120 240 -80 {}
N 240 -80 240 -50 {}
N -60 -50 20 -50 {}
N 280 -50 340 -50 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 250 0 1 {name=MN2 l=4u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MN2: load diode 30 uA,
96 um2: offset 0.55 mV} -30 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 250 0 0 {name=MN3 l=4u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MN3: load mirror, equal to MN2;
2 fingers each: a short row
keeps x's wiring short} 240 310 0 0 0.2 0.2 {}
N 60 -20 60 100 {}
N 60 100 60 150 {}
N 60 150 60 170 {}
N 60 170 60 220 {}
N 60 170 150 170 {}
N 150 170 150 250 {}
N 100 250 150 250 {}
N 150 250 200 250 {}
N 60 250 30 250 {}
N 60 280 60 420 {}
N 240 250 270 250 {}
N 240 280 240 420 {}
N 240 -20 240 40 {}
N 240 40 240 100 {}
N 240 100 240 220 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -230 0 0 {name=MP4 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MP4: 2 units
20 uA} 450 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 250 0 0 {name=MN4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MN4: current density
of MN3, small: low cap
on x} 390 295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 -230 0 0 {name=l4 sig_type=std_logic lab=pb}
N 380 -260 380 -230 {}
N 380 -320 380 -260 {}
N 380 250 410 250 {}
N 380 280 380 420 {}
N 240 100 300 100 {}
N 300 100 300 250 {}
N 300 250 340 250 {}
N 380 -200 380 40 {}
N 380 40 380 125 {}
N 380 125 380 220 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 50 0 0 {name=MP10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MP10: inverter
1} 650 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 200 0 0 {name=MN10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MN10: inverter
1} 650 210 0 0 0.2 0.2 {}
N 520 50 540 50 {}
N 520 50 520 125 {}
N 520 125 520 200 {}
N 520 200 540 200 {}
N 380 125 520 125 {}
N 580 80 580 125 {}
N 580 125 580 170 {}
N 580 20 580 50 {}
N 580 -320 580 20 {}
N 580 200 610 200 {}
N 580 230 580 420 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 50 0 0 {name=MP11 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MP11: taper x2} 870 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 200 0 0 {name=MN11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MN11: taper x2} 870 210 0 0 0.2 0.2 {}
N 740 50 760 50 {}
N 740 50 740 125 {}
N 740 125 740 200 {}
N 740 200 760 200 {}
N 580 125 640 125 {}
N 640 125 740 125 {}
N 800 80 800 125 {}
N 800 125 800 170 {}
N 800 20 800 50 {}
N 800 -320 800 20 {}
N 800 200 830 200 {}
N 800 230 800 420 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 50 0 0 {name=MP12 l=0.45u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MP12: 1 pF in
about 1.5 ns:
limits supply
di/dt} 1090 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MN12 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MN12: 1 pF in
about 1.5 ns:
limits supply
di/dt} 1090 210 0 0 0.2 0.2 {}
N 960 50 980 50 {}
N 960 50 960 125 {}
N 960 125 960 200 {}
N 960 200 980 200 {}
N 800 125 880 125 {}
N 880 125 960 125 {}
N 1020 80 1020 125 {}
N 1020 125 1020 170 {}
N 1020 20 1020 50 {}
N 1020 -320 1020 20 {}
N 1020 200 1050 200 {}
N 1020 230 1020 420 {}
N 1020 125 1160 125 {}
N 640 125 640 300 {}
N 640 300 640 470 {}
N -200 470 640 470 {}
N -200 330 -200 470 {}
N -200 330 -180 330 {}
C {devices/lab_wire.sym} -580 0 0 0 {name=l5 sig_type=std_logic lab=pb}
C {devices/lab_wire.sym} 140 -160 0 0 {name=l6 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 60 100 0 0 {name=l7 sig_type=std_logic lab=n1}
C {devices/lab_wire.sym} 240 40 0 0 {name=l8 sig_type=std_logic lab=x}
C {devices/lab_wire.sym} 380 40 0 0 {name=l9 sig_type=std_logic lab=y}
C {devices/lab_wire.sym} -280 265 0 0 {name=l10 sig_type=std_logic lab=hd}
C {devices/lab_wire.sym} -140 265 0 0 {name=l11 sig_type=std_logic lab=hs}
C {devices/lab_wire.sym} 640 300 0 0 {name=l12 sig_type=std_logic lab=hon}
C {devices/lab_wire.sym} 880 125 0 0 {name=l13 sig_type=std_logic lab=hoff}
N -860 -320 -580 -320 {}
N -580 -320 -440 -320 {}
N -440 -320 -380 -320 {}
N -380 -320 140 -320 {}
N 140 -320 380 -320 {}
N 380 -320 580 -320 {}
N 580 -320 800 -320 {}
N 800 -320 1020 -320 {}
N -860 420 -740 420 {}
N -740 420 -580 420 {}
N -580 420 -280 420 {}
N -280 420 -140 420 {}
N -140 420 60 420 {}
N 60 420 240 420 {}
N 240 420 380 420 {}
N 380 420 580 420 {}
N 580 420 800 420 {}
N 800 420 1020 420 {}
C {devices/lab_pin.sym} -770 300 0 0 {name=l20 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} -550 300 0 1 {name=l21 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} -250 330 0 1 {name=l22 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} -110 330 0 1 {name=l23 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} 30 250 0 0 {name=l24 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} 270 250 0 1 {name=l25 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} 410 250 0 1 {name=l26 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} 610 200 0 1 {name=l27 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} 830 200 0 1 {name=l28 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} 1050 200 0 1 {name=l29 sig_type=std_logic lab=sub}
