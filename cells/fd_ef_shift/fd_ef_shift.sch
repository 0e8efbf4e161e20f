v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=A}
C {ipin.sym} -200 40 0 0 {name=p2 lab=AN}
C {opin.sym} -200 80 0 0 {name=p3 lab=B}
C {opin.sym} -200 120 0 0 {name=p4 lab=BN}
C {iopin.sym} -200 160 0 0 {name=p5 lab=MP}
C {iopin.sym} -200 200 0 0 {name=p6 lab=MN}
C {ipin.sym} -200 240 0 0 {name=p7 lab=VB}
C {iopin.sym} -200 280 0 0 {name=p8 lab=VCC}
C {iopin.sym} -200 320 0 0 {name=p9 lab=VEE}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RC1
model=rppd
spiceprefix=X
w=5e-07
l=4.975e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=p10 lab=VCC}
C {lab_pin.sym} 0 30 0 0 {name=p11 lab=KC1}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=QG1
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 260 -30 0 1 {name=p12 lab=KC1}
C {lab_pin.sym} 220 0 0 0 {name=p13 lab=A}
C {lab_pin.sym} 260 30 0 1 {name=p14 lab=B}
C {lab_pin.sym} 260 0 0 1 {name=p15 lab=VEE}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=RG1
model=rppd
spiceprefix=X
w=5e-07
l=1.61e-06
body=VEE
b=2
m=1
}
C {lab_pin.sym} 480 -30 0 0 {name=p16 lab=B}
C {lab_pin.sym} 480 30 0 0 {name=p17 lab=KG1}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=QSG1
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 740 -30 0 1 {name=p18 lab=KG1}
C {lab_pin.sym} 700 0 0 0 {name=p19 lab=VB}
C {lab_pin.sym} 740 30 0 1 {name=p20 lab=NG1}
C {lab_pin.sym} 740 0 0 1 {name=p21 lab=VEE}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=REG1
model=rppd
spiceprefix=X
w=5e-07
l=2.35e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 960 -30 0 0 {name=p22 lab=NG1}
C {lab_pin.sym} 960 30 0 0 {name=p23 lab=VEE}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=REG2
model=rppd
spiceprefix=X
w=5e-07
l=2.35e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 1200 -30 0 0 {name=p24 lab=NG2}
C {lab_pin.sym} 1200 30 0 0 {name=p25 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 160 0 0 {name=QSG2
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 20 130 0 1 {name=p26 lab=KG2}
C {lab_pin.sym} -20 160 0 0 {name=p27 lab=VB}
C {lab_pin.sym} 20 190 0 1 {name=p28 lab=NG2}
C {lab_pin.sym} 20 160 0 1 {name=p29 lab=VEE}
C {sg13g2_pr/rppd.sym} 240 160 0 0 {name=RG2
model=rppd
spiceprefix=X
w=5e-07
l=1.61e-06
body=VEE
b=2
m=1
}
C {lab_pin.sym} 240 130 0 0 {name=p30 lab=BN}
C {lab_pin.sym} 240 190 0 0 {name=p31 lab=KG2}
C {sg13g2_pr/npn13G2.sym} 480 160 0 0 {name=QG2
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 500 130 0 1 {name=p32 lab=KC2}
C {lab_pin.sym} 460 160 0 0 {name=p33 lab=AN}
C {lab_pin.sym} 500 190 0 1 {name=p34 lab=BN}
C {lab_pin.sym} 500 160 0 1 {name=p35 lab=VEE}
C {sg13g2_pr/rppd.sym} 720 160 0 0 {name=RC2
model=rppd
spiceprefix=X
w=5e-07
l=4.975e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 720 130 0 0 {name=p36 lab=VCC}
C {lab_pin.sym} 720 190 0 0 {name=p37 lab=KC2}
