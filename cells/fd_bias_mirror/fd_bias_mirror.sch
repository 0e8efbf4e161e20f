v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -200 0 0 0 {name=p1 lab=VB}
C {iopin.sym} -200 40 0 0 {name=p2 lab=SP}
C {iopin.sym} -200 80 0 0 {name=p3 lab=SN}
C {iopin.sym} -200 120 0 0 {name=p4 lab=CP}
C {iopin.sym} -200 160 0 0 {name=p5 lab=CN}
C {iopin.sym} -200 200 0 0 {name=p6 lab=MP}
C {iopin.sym} -200 240 0 0 {name=p7 lab=MN}
C {iopin.sym} -200 280 0 0 {name=p8 lab=VCC}
C {iopin.sym} -200 320 0 0 {name=p9 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QDA
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 -30 0 1 {name=p10 lab=VCC}
C {lab_pin.sym} -20 0 0 0 {name=p11 lab=VCC}
C {lab_pin.sym} 20 30 0 1 {name=p12 lab=N1}
C {lab_pin.sym} 20 0 0 1 {name=p13 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=QDB
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 260 -30 0 1 {name=p14 lab=N1}
C {lab_pin.sym} 220 0 0 0 {name=p15 lab=N1}
C {lab_pin.sym} 260 30 0 1 {name=p16 lab=NH}
C {lab_pin.sym} 260 0 0 1 {name=p17 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=QH
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 500 -30 0 1 {name=p18 lab=NH}
C {lab_pin.sym} 460 0 0 0 {name=p19 lab=NR}
C {lab_pin.sym} 500 30 0 1 {name=p20 lab=VB}
C {lab_pin.sym} 500 0 0 1 {name=p21 lab=VEE}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=RREF
model=rppd
spiceprefix=X
w=5e-07
l=1.1705e-05
body=VEE
b=0
m=1
}
C {lab_pin.sym} 720 -30 0 0 {name=p22 lab=VCC}
C {lab_pin.sym} 720 30 0 0 {name=p23 lab=NR}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=RC
model=rppd
spiceprefix=X
w=5e-07
l=2.065e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 960 -30 0 0 {name=p24 lab=NR}
C {lab_pin.sym} 960 30 0 0 {name=p25 lab=NC}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QR
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 1220 -30 0 1 {name=p26 lab=NC}
C {lab_pin.sym} 1180 0 0 0 {name=p27 lab=VB}
C {lab_pin.sym} 1220 30 0 1 {name=p28 lab=NE}
C {lab_pin.sym} 1220 0 0 1 {name=p29 lab=VEE}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=RE
model=rppd
spiceprefix=X
w=5e-07
l=1.285e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 0 130 0 0 {name=p30 lab=NE}
C {lab_pin.sym} 0 190 0 0 {name=p31 lab=VEE}
