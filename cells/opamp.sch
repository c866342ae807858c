v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {opamp    two-stage Miller op-amp of the shaper} -480 -460 0 0 0.4 0.4 {}
C {devices/ipin.sym} 380 -50 2 0 {name=p1 lab=inp}
C {devices/ipin.sym} 0 -50 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 760 0 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -480 -320 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -480 320 0 1 {name=p5 lab=vss}
C {devices/ipin.sym} -460 140 0 0 {name=p6 lab=ib}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 200 0 1 {name=MB1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ib diode: 10 uA; 4u/2u,
long L for matching} -500 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 200 0 0 {name=MB2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1:1 copy of ib into
the PMOS reference} -250 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -280 -200 0 0 {name=MB3 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS reference: unit
4u/1u at 10 uA} -490 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -180 -100 3 0 {name=RB w=0.5u l=123u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {0.4 Mohm bias filter:
pole 67 kHz with CB and
the gates of M5 and M7} -240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 100 0 0 {name=CB model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
T {5 pF to vss; to vdd the
stability bench's
transient start failed
at -20 C} -110 140 0 0 0.2 0.2 {}
N -460 140 -400 140 {}
N -400 140 -400 170 {}
N -400 140 -330 140 {}
N -330 140 -330 200 {}
N -360 200 -330 200 {}
N -330 200 -300 200 {}
N -400 200 -400 230 {}
N -400 230 -400 320 {}
N -260 200 -260 230 {}
N -260 230 -260 320 {}
N -260 -170 -260 -140 {}
N -260 -140 -260 -100 {}
N -260 -100 -260 40 {}
N -260 40 -260 170 {}
N -320 -200 -300 -200 {}
N -320 -200 -320 -140 {}
N -320 -140 -260 -140 {}
N -260 -230 -260 -200 {}
N -260 -320 -260 -230 {}
N -260 -100 -210 -100 {}
N -150 -100 -100 -100 {}
N -100 -100 -100 70 {}
N -100 130 -100 320 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -250 0 0 {name=M5 l=1u w=120u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail: 30 units, 300
uA} 290 -280 0 0 0.2 0.2 {}
N -100 -250 -100 -180 {}
N -100 -180 -100 -100 {}
N -100 -250 180 -250 {}
N 220 -280 220 -250 {}
N 220 -320 220 -280 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -50 0 0 {name=M1 l=2u w=480u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
T {input: 960 um2, Vt sigma
0.15 mV; L 2u halves the
fixed 3 nm dL term; gm 1.3
mS} -90 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -50 0 1 {name=M2 l=2u w=480u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
T {input: matched to M1} 350 -125 0 0 0.2 0.2 {}
N 220 -220 220 -150 {}
N 220 -150 220 -120 {}
N 100 -80 100 -50 {}
N 100 -120 100 -80 {}
N 100 -120 220 -120 {}
N 220 -120 280 -120 {}
N 280 -120 280 -80 {}
N 280 -80 280 -50 {}
N 0 -50 60 -50 {}
N 320 -50 380 -50 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 200 0 1 {name=M3 l=3u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror: 72 um2, W/L 8 for a
low gm against M1's; pole 60
MHz, 6x the loop crossover} -80 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 200 0 0 {name=M4 l=3u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror: matched to M3} 290 250 0 0 0.2 0.2 {}
N 100 -20 100 40 {}
N 100 40 100 120 {}
N 100 120 100 170 {}
N 100 120 190 120 {}
N 190 120 190 200 {}
N 140 200 190 200 {}
N 190 200 240 200 {}
N 100 200 100 230 {}
N 100 230 100 320 {}
N 280 200 280 230 {}
N 280 230 280 320 {}
N 280 -20 280 40 {}
N 280 40 280 80 {}
N 280 80 280 170 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 200 0 0 {name=M6 l=1.5u w=37.5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2nd stage: W/L 3.1x M3 at
3.1x current, same VGS;
short L keeps x light; gm
1.6 mS} 710 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -250 0 0 {name=M7 l=1u w=180u ng=45 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load: 45 units, 470
uA} 710 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -250 0 0 {name=l1 sig_type=std_logic lab=pbf}
N 640 -280 640 -250 {}
N 640 -320 640 -280 {}
N 640 200 640 230 {}
N 640 230 640 320 {}
N 280 80 400 80 {}
N 400 80 560 80 {}
N 560 80 560 200 {}
N 560 200 600 200 {}
N 640 -220 640 0 {}
N 640 0 640 20 {}
N 640 20 640 170 {}
C {sg13g2_pr/rppd.sym} 450 20 3 0 {name=RZ w=1u l=3.63u model=rppd body=vss spiceprefix=X b=0 m=1}
T {nulling: 1 kohm, zero
past the crossover} 340 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 530 20 3 0 {name=CC model=cap_cmim w=22.31u l=22.31u m=1 spiceprefix=X}
T {Miller 0.75 pF:
unity gain 170 MHz
with gm1 1.3 mS} 660 50 0 0 0.2 0.2 {}
N 400 20 400 80 {}
N 400 20 420 20 {}
N 480 20 490 20 {}
N 490 20 500 20 {}
N 560 20 640 20 {}
N 640 0 760 0 {}
C {devices/lab_wire.sym} -260 40 0 0 {name=l2 sig_type=std_logic lab=pb}
C {devices/lab_wire.sym} -100 -180 0 0 {name=l3 sig_type=std_logic lab=pbf}
C {devices/lab_wire.sym} 220 -150 0 0 {name=l4 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 100 40 0 0 {name=l5 sig_type=std_logic lab=xd}
C {devices/lab_wire.sym} 280 40 0 0 {name=l6 sig_type=std_logic lab=x}
C {devices/lab_wire.sym} 490 20 0 0 {name=l7 sig_type=std_logic lab=cz}
N -480 -320 -260 -320 {}
N -260 -320 220 -320 {}
N 220 -320 640 -320 {}
N -480 320 -400 320 {}
N -400 320 -260 320 {}
N -260 320 -100 320 {}
N -100 320 100 320 {}
N 100 320 280 320 {}
N 280 320 640 320 {}
