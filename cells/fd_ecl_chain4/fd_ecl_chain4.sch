v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=SP}
C {ipin.sym} -200 40 0 0 {name=p2 lab=SN}
C {iopin.sym} -200 80 0 0 {name=p3 lab=CP}
C {iopin.sym} -200 120 0 0 {name=p4 lab=CN}
C {iopin.sym} -200 160 0 0 {name=p5 lab=MP}
C {iopin.sym} -200 200 0 0 {name=p6 lab=MN}
C {opin.sym} -200 240 0 0 {name=p7 lab=Q}
C {opin.sym} -200 280 0 0 {name=p8 lab=QN}
C {opin.sym} -200 320 0 0 {name=p9 lab=QB}
C {opin.sym} -200 360 0 0 {name=p10 lab=QBN}
C {opin.sym} -200 400 0 0 {name=p11 lab=VB}
C {iopin.sym} -200 440 0 0 {name=p12 lab=VCC}
C {iopin.sym} -200 480 0 0 {name=p13 lab=VEE}
C {fd_bias_mirror.sym} 0 0 0 0 {name=X1}
C {lab_pin.sym} 80 0 0 1 {name=p14 lab=VB}
C {lab_pin.sym} 80 20 0 1 {name=p15 lab=SP}
C {lab_pin.sym} 80 40 0 1 {name=p16 lab=SN}
C {lab_pin.sym} 80 60 0 1 {name=p17 lab=CP}
C {lab_pin.sym} 80 80 0 1 {name=p18 lab=CN}
C {lab_pin.sym} 80 100 0 1 {name=p19 lab=MP}
C {lab_pin.sym} 80 120 0 1 {name=p20 lab=MN}
C {lab_pin.sym} 80 140 0 1 {name=p21 lab=VCC}
C {lab_pin.sym} 80 160 0 1 {name=p22 lab=VEE}
C {fd_ef_shift.sym} 400 0 0 0 {name=X2}
C {lab_pin.sym} 320 0 0 0 {name=p23 lab=SP}
C {lab_pin.sym} 320 20 0 0 {name=p24 lab=SN}
C {lab_pin.sym} 480 0 0 1 {name=p25 lab=X2_B}
C {lab_pin.sym} 480 20 0 1 {name=p26 lab=X2_BN}
C {lab_pin.sym} 480 40 0 1 {name=p27 lab=MP}
C {lab_pin.sym} 480 60 0 1 {name=p28 lab=MN}
C {lab_pin.sym} 320 40 0 0 {name=p29 lab=VB}
C {lab_pin.sym} 480 80 0 1 {name=p30 lab=VCC}
C {lab_pin.sym} 480 100 0 1 {name=p31 lab=VEE}
C {fd_ecl_div2.sym} 800 0 0 0 {name=X3}
C {lab_pin.sym} 720 0 0 0 {name=p32 lab=X2_B}
C {lab_pin.sym} 720 20 0 0 {name=p33 lab=X2_BN}
C {lab_pin.sym} 880 0 0 1 {name=p34 lab=X3_Q}
C {lab_pin.sym} 880 20 0 1 {name=p35 lab=X3_QN}
C {lab_pin.sym} 880 40 0 1 {name=p36 lab=X3_QB}
C {lab_pin.sym} 880 60 0 1 {name=p37 lab=X3_QBN}
C {lab_pin.sym} 720 40 0 0 {name=p38 lab=VB}
C {lab_pin.sym} 880 80 0 1 {name=p39 lab=VCC}
C {lab_pin.sym} 880 100 0 1 {name=p40 lab=VEE}
C {fd_ecl_div2.sym} 1200 0 0 0 {name=X4}
C {lab_pin.sym} 1120 0 0 0 {name=p41 lab=X3_QB}
C {lab_pin.sym} 1120 20 0 0 {name=p42 lab=X3_QBN}
C {lab_pin.sym} 1280 0 0 1 {name=p43 lab=Q}
C {lab_pin.sym} 1280 20 0 1 {name=p44 lab=QN}
C {lab_pin.sym} 1280 40 0 1 {name=p45 lab=QB}
C {lab_pin.sym} 1280 60 0 1 {name=p46 lab=QBN}
C {lab_pin.sym} 1120 40 0 0 {name=p47 lab=VB}
C {lab_pin.sym} 1280 80 0 1 {name=p48 lab=VCC}
C {lab_pin.sym} 1280 100 0 1 {name=p49 lab=VEE}
