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
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RREF
model=rppd
spiceprefix=X
w=5e-07
l=1.6845e-05
body=VEE
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=p10 lab=VCC}
C {lab_pin.sym} 0 30 0 0 {name=p11 lab=VB}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=QR
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 260 -30 0 1 {name=p12 lab=VB}
C {lab_pin.sym} 220 0 0 0 {name=p13 lab=VB}
C {lab_pin.sym} 260 30 0 1 {name=p14 lab=NE}
C {lab_pin.sym} 260 0 0 1 {name=p15 lab=VEE}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=RE
model=rppd
spiceprefix=X
w=5e-07
l=1.3e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 480 -30 0 0 {name=p16 lab=NE}
C {lab_pin.sym} 480 30 0 0 {name=p17 lab=VEE}
