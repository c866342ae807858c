v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
conveyor.sch    attenuating current conveyor with restore path
------------------------------------------------------------} -1640 -580 0 0 0.3 0.3 {}
T {M copies into pz of the restore and recovery currents: every current returned to in reaches pz ten times, so the pole-zero cancellation holds through overloads} -1640 1580 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -60 0 0 {name=p1 lab=sense}
C {devices/iopin.sym} 900 -100 0 0 {name=p2 lab=in}
C {devices/opin.sym} 900 -160 0 0 {name=p3 lab=pz}
C {devices/iopin.sym} -1640 -400 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -1640 420 0 1 {name=p5 lab=vss}
C {devices/ipin.sym} -1600 20 0 0 {name=p6 lab=ib}
C {sg13g2_pr/sg13_hv_nmos.sym} -1440 180 0 1 {name=Mcd l=2u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bias diode 10 uA:
five 2 um fingers} -1610 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1320 180 0 0 {name=Mn1 l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4 uA into the
PMOS bias diode} -1340 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1280 -300 0 1 {name=Mpd l=4u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS bias diode 4
uA: 4 units of 2/4
um} -1460 -250 0 0 0.2 0.2 {}
N -1600 20 -1460 20 {}
N -1460 20 -1460 100 {}
N -1460 100 -1460 150 {}
N -1460 100 -1390 100 {}
N -1390 100 -1390 180 {}
N -1420 180 -1390 180 {}
N -1390 180 -1340 180 {}
N -1460 180 -1460 210 {}
N -1460 210 -1460 420 {}
N -1300 180 -1300 210 {}
N -1300 210 -1300 420 {}
N -1300 -270 -1300 -220 {}
N -1300 -220 -1300 -100 {}
N -1300 -100 -1300 150 {}
N -1300 -220 -1240 -220 {}
N -1240 -300 -1240 -220 {}
N -1260 -300 -1240 -300 {}
N -1300 -330 -1300 -300 {}
N -1300 -400 -1300 -330 {}
C {devices/lab_wire.sym} -1300 -100 0 0 {name=l1 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 -300 0 0 {name=Mq1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1 uA: one
bias unit} -1070 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1060 180 0 1 {name=Mnq1 l=10u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
T {diode: ten units
of 2/10 um} -1160 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -920 180 0 0 {name=Mnq2 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {100 nA: one
unit} -940 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -880 -300 0 1 {name=Mpq2 l=6u w=40u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
T {diode: twenty
units of 2/6 um, 5
nA each} -830 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -740 -300 0 0 {name=Mpq3 l=6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {5 nA: one
unit, as
out1} -710 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 180 0 1 {name=Mnq3 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {diode 5 nA:
one unit} -780 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 180 0 0 {name=Mbal l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {5 nA sink at in:
equals out1 at the
operating point} -620 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -440 180 0 0 {name=Mbpz l=10u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
T {50 nA sink at pz:
equals out2, keeps
pz at vref} -400 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1120 -300 0 0 {name=l2 sig_type=std_logic lab=pb}
N -1080 -330 -1080 -300 {}
N -1080 -400 -1080 -330 {}
N -1080 -270 -1080 0 {}
N -1080 0 -1080 100 {}
N -1080 100 -1080 150 {}
N -1080 100 -1020 100 {}
N -1020 100 -1020 180 {}
N -1040 180 -1020 180 {}
N -1020 180 -940 180 {}
N -900 -270 -900 -220 {}
N -900 -220 -900 0 {}
N -900 0 -900 150 {}
N -900 -220 -840 -220 {}
N -840 -300 -840 -220 {}
N -860 -300 -840 -300 {}
N -840 -300 -760 -300 {}
N -720 -270 -720 0 {}
N -720 0 -720 100 {}
N -720 100 -720 150 {}
N -720 100 -660 100 {}
N -660 100 -660 180 {}
N -680 180 -660 180 {}
N -660 180 -620 180 {}
N -660 180 -660 260 {}
N -660 260 -480 260 {}
N -480 180 -480 260 {}
N -480 180 -460 180 {}
N -1080 180 -1080 210 {}
N -1080 210 -1080 420 {}
N -900 180 -900 210 {}
N -900 210 -900 420 {}
N -720 180 -720 210 {}
N -720 210 -720 420 {}
N -580 180 -580 210 {}
N -580 210 -580 420 {}
N -420 180 -420 210 {}
N -420 210 -420 420 {}
N -900 -330 -900 -300 {}
N -900 -400 -900 -330 {}
N -720 -330 -720 -300 {}
N -720 -400 -720 -330 {}
N -580 100 -580 150 {}
C {devices/lab_pin.sym} -580 100 0 1 {name=l3 sig_type=std_logic lab=in}
N -420 100 -420 150 {}
C {devices/lab_pin.sym} -420 100 0 1 {name=l4 sig_type=std_logic lab=pz}
C {devices/lab_wire.sym} -1080 0 0 0 {name=l5 sig_type=std_logic lab=q1}
C {devices/lab_wire.sym} -900 0 0 0 {name=l6 sig_type=std_logic lab=q2}
C {devices/lab_wire.sym} -720 0 0 0 {name=l7 sig_type=std_logic lab=q3}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -300 0 0 {name=Mlsb l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {shift bias 1
uA: one bias
unit} -120 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -60 0 0 {name=Mls l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {input shift 1 uA, own
well: s1 = sense + Vsg
cancels most of Mf's Vgs} -280 20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l8 sig_type=std_logic lab=pb}
N -180 -330 -180 -300 {}
N -180 -400 -180 -330 {}
N -300 -60 -220 -60 {}
N -180 -270 -180 -150 {}
N -180 -150 -180 -110 {}
N -180 -110 -180 -90 {}
N -180 -90 -180 -60 {}
N -180 -30 -180 420 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -300 0 0 {name=Mfb l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {follower bias 2
uA: two bias
units; sets x near
0.6 V} 120 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -150 0 0 {name=Mf l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower 2 uA,
weak inversion,
10 um fingers} 150 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 120 0 0 {name=R w=0.5u l=393.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {200 kohm: N x R = 20
Mohm with N = 100} 80 178 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l9 sig_type=std_logic lab=pb}
N 60 -330 60 -300 {}
N 60 -400 60 -330 {}
N -180 -150 20 -150 {}
N 60 -270 60 -250 {}
N 60 -250 60 -225 {}
N 60 -225 60 -180 {}
N 60 -120 60 0 {}
N 60 0 60 40 {}
N 60 40 60 90 {}
N 60 150 60 420 {}
N 60 -150 110 -150 {}
C {devices/lab_pin.sym} 110 -150 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -300 0 1 {name=Ms l=6u w=200u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X}
T {shunt: 100 units of 2/6 um
carry the R current less 2
uA; its gate cap is the
loop's dominant pole} 110 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -300 0 0 {name=Mo1 l=6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {out1: one unit, 1/N
of the shunt current} 510 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -300 0 0 {name=Mo2 l=6u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {out2: ten units,
M/N of the shunt
current} 770 -330 0 0 0.2 0.2 {}
N 360 -300 400 -300 {}
N 400 -300 460 -300 {}
N 60 -225 400 -225 {}
N 400 -300 400 -225 {}
N 400 -360 400 -300 {}
N 400 -360 640 -360 {}
N 640 -360 640 -300 {}
N 640 -300 660 -300 {}
N 60 0 320 0 {}
N 320 -270 320 0 {}
N 320 -330 320 -300 {}
N 320 -400 320 -330 {}
N 500 -330 500 -300 {}
N 500 -400 500 -330 {}
N 700 -330 700 -300 {}
N 700 -400 700 -330 {}
N 500 -270 500 -100 {}
N 500 -100 900 -100 {}
N 700 -270 700 -160 {}
N 700 -160 900 -160 {}
C {devices/lab_wire.sym} -180 -110 0 0 {name=l11 sig_type=std_logic lab=s1}
C {devices/lab_wire.sym} 60 -250 0 0 {name=l12 sig_type=std_logic lab=d}
C {devices/lab_wire.sym} 60 40 0 0 {name=l13 sig_type=std_logic lab=x}
N -1640 -400 -1300 -400 {}
N -1300 -400 -1080 -400 {}
N -1080 -400 -900 -400 {}
N -900 -400 -720 -400 {}
N -720 -400 -180 -400 {}
N -180 -400 60 -400 {}
N 60 -400 320 -400 {}
N 320 -400 500 -400 {}
N 500 -400 700 -400 {}
N -1640 420 -1460 420 {}
N -1460 420 -1300 420 {}
N -1300 420 -1080 420 {}
N -1080 420 -900 420 {}
N -900 420 -720 420 {}
N -720 420 -580 420 {}
N -580 420 -420 420 {}
N -420 420 -180 420 {}
N -180 420 60 420 {}
N 60 420 320 420 {}
C {devices/lab_pin.sym} -1640 580 0 0 {name=l14 sig_type=std_logic lab=vdd}
N -1640 580 -1440 580 {}
N -1440 580 -1380 580 {}
N -1380 580 -1040 580 {}
N -1040 580 -620 580 {}
N -620 580 -340 580 {}
N -340 580 -140 580 {}
N -140 580 420 580 {}
N 420 580 860 580 {}
N 860 580 1180 580 {}
N 1180 580 1560 580 {}
C {devices/lab_pin.sym} -1640 1500 0 0 {name=l15 sig_type=std_logic lab=vss}
N -1640 1500 -1380 1500 {}
N -1380 1500 -1140 1500 {}
N -1140 1500 -940 1500 {}
N -940 1500 -620 1500 {}
N -620 1500 420 1500 {}
N 420 1500 560 1500 {}
N 560 1500 760 1500 {}
N 760 1500 960 1500 {}
N 960 1500 1180 1500 {}
N 1180 1500 1360 1500 {}
N 1360 1500 1520 1500 {}
N 1520 1500 1560 1500 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1400 830 0 0 {name=Mtr l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {replica of the output
follower Mof at its 0.25
uA/um, gate at vdd: ta
is the ceiling of
csa_out} -1270 800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1380 980 0 0 {name=Rt w=0.5u l=585u model=rppd body=vss spiceprefix=X b=0 m=1}
T {300 kohm: trip 0.3 V under
the ceiling, 1.05 V above
the baseline at ss_cold,
more wherever the supply
is higher} -1360 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1400 1260 0 0 {name=Mtps l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1 uA through the
replica and Rt} -1510 1310 0 0 0.2 0.2 {}
N -1380 580 -1380 800 {}
N -1440 830 -1420 830 {}
N -1440 580 -1440 830 {}
N -1380 830 -1330 830 {}
C {devices/lab_pin.sym} -1330 830 0 1 {name=l16 sig_type=std_logic lab=vss}
N -1380 860 -1380 900 {}
N -1380 900 -1380 950 {}
N -1380 1010 -1380 1060 {}
N -1380 1060 -1380 1140 {}
N -1380 1140 -1380 1230 {}
C {devices/lab_pin.sym} -1420 1260 0 0 {name=l17 sig_type=std_logic lab=ib}
N -1380 1260 -1380 1290 {}
N -1380 1290 -1380 1500 {}
C {devices/lab_wire.sym} -1380 900 0 0 {name=l18 sig_type=std_logic lab=ta}
C {devices/lab_wire.sym} -1380 1140 0 0 {name=l19 sig_type=std_logic lab=vts}
C {sg13g2_pr/sg13_hv_pmos.sym} -1060 780 0 0 {name=Mtail l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {comparator tail 8/1 um against the bias
diode's 8/4 um, 19.4 uA at tt on the drawn
core: ca and co carry about 100 fF each of
drawn wiring, and at 2/1 um the restore
stayed on 0.12 us past the trip, long enough
at 10 V/us on csa_out to throw it under its
baseline} -1030 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1160 960 0 0 {name=Mcb l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {comparator
input on the
trip level} -1130 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -920 960 0 1 {name=Mca l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {comparator
input on sense} -860 1000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1080 780 0 0 {name=l20 sig_type=std_logic lab=pb}
N -1040 750 -1040 780 {}
N -1040 580 -1040 750 {}
N -1040 810 -1040 850 {}
N -1040 850 -1040 880 {}
N -1140 930 -1140 960 {}
N -1140 880 -1140 930 {}
N -1140 880 -1040 880 {}
N -1040 880 -940 880 {}
N -940 880 -940 930 {}
N -940 930 -940 960 {}
N -1380 1060 -1220 1060 {}
N -1220 960 -1220 1060 {}
N -1220 960 -1180 960 {}
C {devices/lab_pin.sym} -900 960 0 1 {name=l21 sig_type=std_logic lab=sense}
C {sg13g2_pr/sg13_hv_nmos.sym} -1120 1260 0 1 {name=Mnb l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror load: co high
when sense is above
the trip} -1190 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -960 1260 0 0 {name=Mna l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror load
diode} -920 1310 0 0 0.2 0.2 {}
N -1140 990 -1140 1080 {}
N -1140 1080 -1140 1130 {}
N -1140 1130 -1140 1230 {}
N -940 990 -940 1080 {}
N -940 1080 -940 1180 {}
N -940 1180 -940 1230 {}
N -1100 1260 -1000 1260 {}
N -1000 1260 -980 1260 {}
N -1000 1180 -940 1180 {}
N -1000 1180 -1000 1260 {}
N -1140 1260 -1140 1290 {}
N -1140 1290 -1140 1500 {}
N -940 1260 -940 1290 {}
N -940 1290 -940 1500 {}
C {devices/lab_wire.sym} -1040 850 0 0 {name=l22 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} -1140 1080 0 0 {name=l23 sig_type=std_logic lab=co}
C {devices/lab_wire.sym} -940 1080 0 0 {name=l24 sig_type=std_logic lab=ca}
C {sg13g2_pr/sg13_hv_nmos.sym} -640 1260 0 0 {name=Mgn l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gain stage: pulls
restore_gate low
when tripped} -600 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -640 780 0 0 {name=Mgp l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gain stage load sized as the tail, its
current drawn only while the restore is
on: holds restore_gate at vdd when off,
and lifts it with its 55 fF of drawn
wiring past the switches' threshold
within about 15 ns} -610 595 0 0 0.2 0.2 {}
N -1140 1130 -680 1130 {}
N -680 1130 -680 1260 {}
N -680 1260 -660 1260 {}
C {devices/lab_pin.sym} -660 780 0 0 {name=l25 sig_type=std_logic lab=pb}
N -620 750 -620 780 {}
N -620 580 -620 750 {}
N -620 1260 -620 1290 {}
N -620 1290 -620 1500 {}
N -620 810 -620 880 {}
N -620 880 -620 1180 {}
N -620 1180 -620 1230 {}
C {devices/lab_wire.sym} -620 1180 0 0 {name=l26 sig_type=std_logic lab=restore_gate}
C {sg13g2_pr/sg13_hv_pmos.sym} -360 880 0 0 {name=Mrs l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {restore
switch: gate
at vdd when
off} -490 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -360 1040 0 0 {name=Mrl l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {restore limit 1 uA: one bias unit; in
climbs slowly enough that the biases
have settled when it is released, so
that the recovery sink is not left to
track them} -380 1150 0 0 0.2 0.2 {}
N -620 880 -420 880 {}
N -420 880 -380 880 {}
N -340 850 -340 880 {}
N -340 580 -340 850 {}
N -340 910 -340 960 {}
N -340 960 -340 1010 {}
C {devices/lab_pin.sym} -380 1040 0 0 {name=l27 sig_type=std_logic lab=pb}
N -340 1040 -290 1040 {}
C {devices/lab_pin.sym} -290 1040 0 1 {name=l28 sig_type=std_logic lab=vdd}
N -340 1070 -340 1110 {}
C {devices/lab_pin.sym} -340 1110 0 1 {name=l29 sig_type=std_logic lab=in}
C {devices/lab_wire.sym} -340 960 0 0 {name=l30 sig_type=std_logic lab=rs}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 880 0 0 {name=Mrs2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {restore switch copy:
short, so that
restore_gate sees little
more gate; the limit below
sets the current} -70 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 1040 0 0 {name=Mrl2 l=4u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {restore limit copy:
10 x Mrl, 10 uA into
pz} -70 1080 0 0 0.2 0.2 {}
N -420 820 -420 880 {}
N -420 820 -200 820 {}
N -200 820 -200 880 {}
N -200 880 -180 880 {}
N -140 850 -140 880 {}
N -140 580 -140 850 {}
N -140 910 -140 960 {}
N -140 960 -140 1010 {}
C {devices/lab_pin.sym} -180 1040 0 0 {name=l31 sig_type=std_logic lab=pb}
N -140 1040 -90 1040 {}
C {devices/lab_pin.sym} -90 1040 0 1 {name=l32 sig_type=std_logic lab=vdd}
N -140 1070 -140 1110 {}
C {devices/lab_pin.sym} -140 1110 0 1 {name=l33 sig_type=std_logic lab=pz}
C {devices/lab_wire.sym} -140 960 0 0 {name=l34 sig_type=std_logic lab=rs2}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 780 0 0 {name=Mtl l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 uA: two bias
units; 1 uA
into each
replica} 480 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1020 0 0 {name=Mtlr l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {replica of Mf
at its current
density} 240 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1140 0 0 {name=Rtl w=0.5u l=433u model=rppd body=vss spiceprefix=X b=0 m=1}
T {220 kohm: low trip
0.3 V below the
baseline} 440 1190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 780 0 0 {name=l35 sig_type=std_logic lab=pb}
N 420 750 420 780 {}
N 420 580 420 750 {}
N 420 810 420 850 {}
N 420 850 420 880 {}
N 420 880 420 930 {}
N 420 930 420 990 {}
N 360 930 420 930 {}
N 360 930 360 1020 {}
N 360 1020 380 1020 {}
N 420 1020 470 1020 {}
C {devices/lab_pin.sym} 470 1020 0 1 {name=l36 sig_type=std_logic lab=vss}
N 420 1050 420 1080 {}
N 420 1080 420 1110 {}
N 420 1170 420 1500 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 960 0 0 {name=Mtlp l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {replica of Mls, own
well: vls is the low
trip on sense} 560 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 1260 0 0 {name=Mtlps l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1 uA out of
the replica} 520 1310 0 0 0.2 0.2 {}
N 420 880 560 880 {}
N 560 880 560 930 {}
N 560 930 560 960 {}
N 500 960 520 960 {}
N 500 960 500 1020 {}
N 500 1020 560 1020 {}
N 560 990 560 1020 {}
N 560 1020 560 1080 {}
N 560 1080 560 1180 {}
N 560 1180 560 1230 {}
C {devices/lab_pin.sym} 520 1260 0 0 {name=l37 sig_type=std_logic lab=ib}
N 560 1260 560 1290 {}
N 560 1290 560 1500 {}
C {devices/lab_wire.sym} 420 850 0 0 {name=l38 sig_type=std_logic lab=la}
C {devices/lab_wire.sym} 420 1080 0 0 {name=l39 sig_type=std_logic lab=vl}
C {devices/lab_wire.sym} 560 1180 0 0 {name=l40 sig_type=std_logic lab=vls}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 780 0 0 {name=Mtail2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {comparator tail 8/1 um as the restore
comparator's: at 1 uA the drawn wiring on dm
and do held the recovery sink on past its
trip, and csa_out was thrown from under the
low trip to 1.2 V after start-up} 870 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 960 0 0 {name=Mdb l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {low comparator
input on the
low trip} 770 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 960 0 1 {name=Mda l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {low comparator
input on sense} 1040 1000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 780 0 0 {name=l41 sig_type=std_logic lab=pb}
N 860 750 860 780 {}
N 860 580 860 750 {}
N 860 810 860 850 {}
N 860 850 860 880 {}
N 760 930 760 960 {}
N 760 880 760 930 {}
N 760 880 860 880 {}
N 860 880 960 880 {}
N 960 880 960 930 {}
N 960 930 960 960 {}
N 560 1080 700 1080 {}
N 700 960 700 1080 {}
N 700 960 720 960 {}
C {devices/lab_pin.sym} 1000 960 0 1 {name=l42 sig_type=std_logic lab=sense}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1260 0 1 {name=Mdm2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror load: do low
when sense is below
the low trip} 720 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1260 0 0 {name=Mdm1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror load
diode} 980 1310 0 0 0.2 0.2 {}
N 760 990 760 1080 {}
N 760 1080 760 1130 {}
N 760 1130 760 1230 {}
N 960 990 960 1080 {}
N 960 1080 960 1180 {}
N 960 1180 960 1230 {}
N 800 1260 900 1260 {}
N 900 1260 920 1260 {}
N 900 1180 960 1180 {}
N 900 1180 900 1260 {}
N 760 1260 760 1290 {}
N 760 1290 760 1500 {}
N 960 1260 960 1290 {}
N 960 1290 960 1500 {}
C {devices/lab_wire.sym} 860 850 0 0 {name=l43 sig_type=std_logic lab=tail2}
C {devices/lab_wire.sym} 760 1080 0 0 {name=l44 sig_type=std_logic lab=do}
C {devices/lab_wire.sym} 960 1080 0 0 {name=l45 sig_type=std_logic lab=dm}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 1260 0 0 {name=Mhn l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gain stage: holds
recovery_gate at
vss when off} 1200 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 780 0 0 {name=Mhp l=40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gain stage load 0.1 uA} 1190 630 0 0 0.2 0.2 {}
N 760 1130 1120 1130 {}
N 1120 1130 1120 1260 {}
N 1120 1260 1140 1260 {}
C {devices/lab_pin.sym} 1140 780 0 0 {name=l46 sig_type=std_logic lab=pb}
N 1180 750 1180 780 {}
N 1180 580 1180 750 {}
N 1180 1260 1180 1290 {}
N 1180 1290 1180 1500 {}
N 1180 810 1180 980 {}
N 1180 980 1180 1140 {}
N 1180 1140 1180 1230 {}
C {devices/lab_wire.sym} 1180 980 0 0 {name=l47 sig_type=std_logic lab=recovery_gate}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 1140 0 0 {name=Mds l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {recovery switch:
gate at vss when
off} 1190 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 1300 0 0 {name=Mdl l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {recovery limit 1
uA: long device
on the bias
diode} 1320 1360 0 0 0.2 0.2 {}
N 1180 1140 1280 1140 {}
N 1280 1140 1320 1140 {}
N 1360 1070 1360 1110 {}
C {devices/lab_pin.sym} 1360 1070 0 1 {name=l48 sig_type=std_logic lab=in}
N 1360 1140 1410 1140 {}
C {devices/lab_pin.sym} 1410 1140 0 1 {name=l49 sig_type=std_logic lab=vss}
N 1360 1170 1360 1220 {}
N 1360 1220 1360 1270 {}
C {devices/lab_pin.sym} 1320 1300 0 0 {name=l50 sig_type=std_logic lab=ib}
N 1360 1300 1360 1330 {}
N 1360 1330 1360 1500 {}
C {devices/lab_wire.sym} 1360 1220 0 0 {name=l51 sig_type=std_logic lab=ds}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1140 0 0 {name=Mds2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {recovery switch copy:
short, so that
recovery_gate sees
little more gate} 1590 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1300 0 0 {name=Mdl2 l=8u w=20u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
T {recovery limit
copy: 10 x Mdl} 1560 1340 0 0 0.2 0.2 {}
N 1280 1140 1280 1210 {}
N 1280 1210 1460 1210 {}
N 1460 1140 1460 1210 {}
N 1460 1140 1480 1140 {}
N 1520 1070 1520 1110 {}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l52 sig_type=std_logic lab=pz}
N 1520 1140 1570 1140 {}
C {devices/lab_pin.sym} 1570 1140 0 1 {name=l53 sig_type=std_logic lab=vss}
N 1520 1170 1520 1220 {}
N 1520 1220 1520 1270 {}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l54 sig_type=std_logic lab=ib}
N 1520 1300 1520 1330 {}
N 1520 1330 1520 1500 {}
C {devices/lab_wire.sym} 1520 1220 0 0 {name=l55 sig_type=std_logic lab=ds2}
