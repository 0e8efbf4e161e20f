v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=D}
C {ipin.sym} -200 40 0 0 {name=p2 lab=DN}
C {ipin.sym} -200 80 0 0 {name=p3 lab=CK}
C {ipin.sym} -200 120 0 0 {name=p4 lab=CKN}
C {opin.sym} -200 160 0 0 {name=p5 lab=Q}
C {opin.sym} -200 200 0 0 {name=p6 lab=QN}
C {opin.sym} -200 240 0 0 {name=p7 lab=QB}
C {opin.sym} -200 280 0 0 {name=p8 lab=QBN}
C {ipin.sym} -200 320 0 0 {name=p9 lab=VB}
C {iopin.sym} -200 360 0 0 {name=p10 lab=VCC}
C {iopin.sym} -200 400 0 0 {name=p11 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QF1
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 20 -30 0 1 {name=p12 lab=VCC}
C {lab_pin.sym} -20 0 0 0 {name=p13 lab=XP}
C {lab_pin.sym} 20 30 0 1 {name=p14 lab=Q}
C {lab_pin.sym} 20 0 0 1 {name=p15 lab=VEE}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=RSA1
model=rppd
spiceprefix=X
w=5e-07
l=6.025e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 240 -30 0 0 {name=p16 lab=Q}
C {lab_pin.sym} 240 30 0 0 {name=p17 lab=QB}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=RSB1
model=rppd
spiceprefix=X
w=5e-07
l=2.875e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 480 -30 0 0 {name=p18 lab=QB}
C {lab_pin.sym} 480 30 0 0 {name=p19 lab=KS1}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=QS1
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 740 -30 0 1 {name=p20 lab=KS1}
C {lab_pin.sym} 700 0 0 0 {name=p21 lab=VB}
C {lab_pin.sym} 740 30 0 1 {name=p22 lab=NS1}
C {lab_pin.sym} 740 0 0 1 {name=p23 lab=VEE}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=RE1
model=rppd
spiceprefix=X
w=5e-07
l=1.3e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 960 -30 0 0 {name=p24 lab=NS1}
C {lab_pin.sym} 960 30 0 0 {name=p25 lab=VEE}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RL1
model=rppd
spiceprefix=X
w=1e-06
l=1.675e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 1200 -30 0 0 {name=p26 lab=VCC}
C {lab_pin.sym} 1200 30 0 0 {name=p27 lab=XP}
C {sg13g2_pr/npn13G2.sym} 0 160 0 0 {name=QD1
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 20 130 0 1 {name=p28 lab=XN}
C {lab_pin.sym} -20 160 0 0 {name=p29 lab=D}
C {lab_pin.sym} 20 190 0 1 {name=p30 lab=ED}
C {lab_pin.sym} 20 160 0 1 {name=p31 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 240 160 0 0 {name=QH1
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 260 130 0 1 {name=p32 lab=XN}
C {lab_pin.sym} 220 160 0 0 {name=p33 lab=Q}
C {lab_pin.sym} 260 190 0 1 {name=p34 lab=EH}
C {lab_pin.sym} 260 160 0 1 {name=p35 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 480 160 0 0 {name=QC1
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 500 130 0 1 {name=p36 lab=ED}
C {lab_pin.sym} 460 160 0 0 {name=p37 lab=CK}
C {lab_pin.sym} 500 190 0 1 {name=p38 lab=ET}
C {lab_pin.sym} 500 160 0 1 {name=p39 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 720 160 0 0 {name=QT
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 740 130 0 1 {name=p40 lab=ET}
C {lab_pin.sym} 700 160 0 0 {name=p41 lab=VB}
C {lab_pin.sym} 740 190 0 1 {name=p42 lab=NT}
C {lab_pin.sym} 740 160 0 1 {name=p43 lab=VEE}
C {sg13g2_pr/rppd.sym} 960 160 0 0 {name=RT
model=rppd
spiceprefix=X
w=5e-07
l=1.3e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 960 130 0 0 {name=p44 lab=NT}
C {lab_pin.sym} 960 190 0 0 {name=p45 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1200 160 0 0 {name=QC2
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 1220 130 0 1 {name=p46 lab=EH}
C {lab_pin.sym} 1180 160 0 0 {name=p47 lab=CKN}
C {lab_pin.sym} 1220 190 0 1 {name=p48 lab=ET}
C {lab_pin.sym} 1220 160 0 1 {name=p49 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 320 0 0 {name=QH2
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 20 290 0 1 {name=p50 lab=XP}
C {lab_pin.sym} -20 320 0 0 {name=p51 lab=QN}
C {lab_pin.sym} 20 350 0 1 {name=p52 lab=EH}
C {lab_pin.sym} 20 320 0 1 {name=p53 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 240 320 0 0 {name=QD2
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 260 290 0 1 {name=p54 lab=XP}
C {lab_pin.sym} 220 320 0 0 {name=p55 lab=DN}
C {lab_pin.sym} 260 350 0 1 {name=p56 lab=ED}
C {lab_pin.sym} 260 320 0 1 {name=p57 lab=VEE}
C {sg13g2_pr/rppd.sym} 480 320 0 0 {name=RL2
model=rppd
spiceprefix=X
w=1e-06
l=1.675e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 480 290 0 0 {name=p58 lab=VCC}
C {lab_pin.sym} 480 350 0 0 {name=p59 lab=XN}
C {sg13g2_pr/rppd.sym} 720 320 0 0 {name=RE2
model=rppd
spiceprefix=X
w=5e-07
l=1.3e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 720 290 0 0 {name=p60 lab=NS2}
C {lab_pin.sym} 720 350 0 0 {name=p61 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 960 320 0 0 {name=QS2
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 980 290 0 1 {name=p62 lab=KS2}
C {lab_pin.sym} 940 320 0 0 {name=p63 lab=VB}
C {lab_pin.sym} 980 350 0 1 {name=p64 lab=NS2}
C {lab_pin.sym} 980 320 0 1 {name=p65 lab=VEE}
C {sg13g2_pr/rppd.sym} 1200 320 0 0 {name=RSB2
model=rppd
spiceprefix=X
w=5e-07
l=2.875e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 1200 290 0 0 {name=p66 lab=QBN}
C {lab_pin.sym} 1200 350 0 0 {name=p67 lab=KS2}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=RSA2
model=rppd
spiceprefix=X
w=5e-07
l=6.025e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 0 450 0 0 {name=p68 lab=QN}
C {lab_pin.sym} 0 510 0 0 {name=p69 lab=QBN}
C {sg13g2_pr/npn13G2.sym} 240 480 0 0 {name=QF2
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 260 450 0 1 {name=p70 lab=VCC}
C {lab_pin.sym} 220 480 0 0 {name=p71 lab=XN}
C {lab_pin.sym} 260 510 0 1 {name=p72 lab=QN}
C {lab_pin.sym} 260 480 0 1 {name=p73 lab=VEE}
