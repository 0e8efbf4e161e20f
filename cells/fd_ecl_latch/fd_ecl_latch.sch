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
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RC1
model=rppd
spiceprefix=X
w=5e-07
l=4.975e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=p12 lab=VCC}
C {lab_pin.sym} 0 30 0 0 {name=p13 lab=KC1}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=QG1
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 260 -30 0 1 {name=p14 lab=KC1}
C {lab_pin.sym} 220 0 0 0 {name=p15 lab=Q}
C {lab_pin.sym} 260 30 0 1 {name=p16 lab=QB}
C {lab_pin.sym} 260 0 0 1 {name=p17 lab=VEE}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=RG1
model=rppd
spiceprefix=X
w=5e-07
l=6.29e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 480 -30 0 0 {name=p18 lab=QB}
C {lab_pin.sym} 480 30 0 0 {name=p19 lab=KG1}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=QSG1
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 740 -30 0 1 {name=p20 lab=KG1}
C {lab_pin.sym} 700 0 0 0 {name=p21 lab=VB}
C {lab_pin.sym} 740 30 0 1 {name=p22 lab=NG1}
C {lab_pin.sym} 740 0 0 1 {name=p23 lab=VEE}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=REG1
model=rppd
spiceprefix=X
w=5e-07
l=2.35e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 960 -30 0 0 {name=p24 lab=NG1}
C {lab_pin.sym} 960 30 0 0 {name=p25 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QF1
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 1220 -30 0 1 {name=p26 lab=VCC}
C {lab_pin.sym} 1180 0 0 0 {name=p27 lab=XP}
C {lab_pin.sym} 1220 30 0 1 {name=p28 lab=Q}
C {lab_pin.sym} 1220 0 0 1 {name=p29 lab=VEE}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=RF1
model=rppd
spiceprefix=X
w=5e-07
l=3.8e-06
body=VEE
b=2
m=1
}
C {lab_pin.sym} 0 130 0 0 {name=p30 lab=Q}
C {lab_pin.sym} 0 190 0 0 {name=p31 lab=KF1}
C {sg13g2_pr/npn13G2.sym} 240 160 0 0 {name=QSF1
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 260 130 0 1 {name=p32 lab=KF1}
C {lab_pin.sym} 220 160 0 0 {name=p33 lab=VB}
C {lab_pin.sym} 260 190 0 1 {name=p34 lab=NF1}
C {lab_pin.sym} 260 160 0 1 {name=p35 lab=VEE}
C {sg13g2_pr/rppd.sym} 480 160 0 0 {name=REF1
model=rppd
spiceprefix=X
w=5e-07
l=2.35e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 480 130 0 0 {name=p36 lab=NF1}
C {lab_pin.sym} 480 190 0 0 {name=p37 lab=VEE}
C {sg13g2_pr/rppd.sym} 720 160 0 0 {name=RL1
model=rppd
spiceprefix=X
w=1e-06
l=1.675e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 720 130 0 0 {name=p38 lab=VCC}
C {lab_pin.sym} 720 190 0 0 {name=p39 lab=XP}
C {sg13g2_pr/npn13G2.sym} 960 160 0 0 {name=QD1
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 980 130 0 1 {name=p40 lab=XN}
C {lab_pin.sym} 940 160 0 0 {name=p41 lab=D}
C {lab_pin.sym} 980 190 0 1 {name=p42 lab=ED}
C {lab_pin.sym} 980 160 0 1 {name=p43 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1200 160 0 0 {name=QH1
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 1220 130 0 1 {name=p44 lab=XN}
C {lab_pin.sym} 1180 160 0 0 {name=p45 lab=Q}
C {lab_pin.sym} 1220 190 0 1 {name=p46 lab=EH}
C {lab_pin.sym} 1220 160 0 1 {name=p47 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 320 0 0 {name=QC1
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 20 290 0 1 {name=p48 lab=ED}
C {lab_pin.sym} -20 320 0 0 {name=p49 lab=CK}
C {lab_pin.sym} 20 350 0 1 {name=p50 lab=ET}
C {lab_pin.sym} 20 320 0 1 {name=p51 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 240 320 0 0 {name=QT
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 260 290 0 1 {name=p52 lab=ET}
C {lab_pin.sym} 220 320 0 0 {name=p53 lab=VB}
C {lab_pin.sym} 260 350 0 1 {name=p54 lab=NT}
C {lab_pin.sym} 260 320 0 1 {name=p55 lab=VEE}
C {sg13g2_pr/rppd.sym} 480 320 0 0 {name=RT
model=rppd
spiceprefix=X
w=5e-07
l=1.3e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 480 290 0 0 {name=p56 lab=NT}
C {lab_pin.sym} 480 350 0 0 {name=p57 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 720 320 0 0 {name=QC2
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 740 290 0 1 {name=p58 lab=EH}
C {lab_pin.sym} 700 320 0 0 {name=p59 lab=CKN}
C {lab_pin.sym} 740 350 0 1 {name=p60 lab=ET}
C {lab_pin.sym} 740 320 0 1 {name=p61 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 960 320 0 0 {name=QH2
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 980 290 0 1 {name=p62 lab=XP}
C {lab_pin.sym} 940 320 0 0 {name=p63 lab=QN}
C {lab_pin.sym} 980 350 0 1 {name=p64 lab=EH}
C {lab_pin.sym} 980 320 0 1 {name=p65 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1200 320 0 0 {name=QD2
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 1220 290 0 1 {name=p66 lab=XP}
C {lab_pin.sym} 1180 320 0 0 {name=p67 lab=DN}
C {lab_pin.sym} 1220 350 0 1 {name=p68 lab=ED}
C {lab_pin.sym} 1220 320 0 1 {name=p69 lab=VEE}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=RL2
model=rppd
spiceprefix=X
w=1e-06
l=1.675e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 0 450 0 0 {name=p70 lab=VCC}
C {lab_pin.sym} 0 510 0 0 {name=p71 lab=XN}
C {sg13g2_pr/rppd.sym} 240 480 0 0 {name=REF2
model=rppd
spiceprefix=X
w=5e-07
l=2.35e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 240 450 0 0 {name=p72 lab=NF2}
C {lab_pin.sym} 240 510 0 0 {name=p73 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 480 480 0 0 {name=QSF2
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 500 450 0 1 {name=p74 lab=KF2}
C {lab_pin.sym} 460 480 0 0 {name=p75 lab=VB}
C {lab_pin.sym} 500 510 0 1 {name=p76 lab=NF2}
C {lab_pin.sym} 500 480 0 1 {name=p77 lab=VEE}
C {sg13g2_pr/rppd.sym} 720 480 0 0 {name=RF2
model=rppd
spiceprefix=X
w=5e-07
l=3.8e-06
body=VEE
b=2
m=1
}
C {lab_pin.sym} 720 450 0 0 {name=p78 lab=QN}
C {lab_pin.sym} 720 510 0 0 {name=p79 lab=KF2}
C {sg13g2_pr/npn13G2.sym} 960 480 0 0 {name=QF2
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 980 450 0 1 {name=p80 lab=VCC}
C {lab_pin.sym} 940 480 0 0 {name=p81 lab=XN}
C {lab_pin.sym} 980 510 0 1 {name=p82 lab=QN}
C {lab_pin.sym} 980 480 0 1 {name=p83 lab=VEE}
C {sg13g2_pr/rppd.sym} 1200 480 0 0 {name=REG2
model=rppd
spiceprefix=X
w=5e-07
l=2.35e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 1200 450 0 0 {name=p84 lab=NG2}
C {lab_pin.sym} 1200 510 0 0 {name=p85 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 640 0 0 {name=QSG2
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 20 610 0 1 {name=p86 lab=KG2}
C {lab_pin.sym} -20 640 0 0 {name=p87 lab=VB}
C {lab_pin.sym} 20 670 0 1 {name=p88 lab=NG2}
C {lab_pin.sym} 20 640 0 1 {name=p89 lab=VEE}
C {sg13g2_pr/rppd.sym} 240 640 0 0 {name=RG2
model=rppd
spiceprefix=X
w=5e-07
l=6.29e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 240 610 0 0 {name=p90 lab=QBN}
C {lab_pin.sym} 240 670 0 0 {name=p91 lab=KG2}
C {sg13g2_pr/npn13G2.sym} 480 640 0 0 {name=QG2
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 500 610 0 1 {name=p92 lab=KC2}
C {lab_pin.sym} 460 640 0 0 {name=p93 lab=QN}
C {lab_pin.sym} 500 670 0 1 {name=p94 lab=QBN}
C {lab_pin.sym} 500 640 0 1 {name=p95 lab=VEE}
C {sg13g2_pr/rppd.sym} 720 640 0 0 {name=RC2
model=rppd
spiceprefix=X
w=5e-07
l=4.975e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 720 610 0 0 {name=p96 lab=VCC}
C {lab_pin.sym} 720 670 0 0 {name=p97 lab=KC2}
