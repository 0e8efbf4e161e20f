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
l=2.875e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=p10 lab=VCC}
C {lab_pin.sym} 0 30 0 0 {name=p11 lab=KC1}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=QF1
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 260 -30 0 1 {name=p12 lab=KC1}
C {lab_pin.sym} 220 0 0 0 {name=p13 lab=A}
C {lab_pin.sym} 260 30 0 1 {name=p14 lab=KE1}
C {lab_pin.sym} 260 0 0 1 {name=p15 lab=VEE}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=RSA1
model=rppd
spiceprefix=X
w=5e-07
l=5.1e-07
body=VEE
b=0
m=1
}
C {lab_pin.sym} 480 -30 0 0 {name=p16 lab=KE1}
C {lab_pin.sym} 480 30 0 0 {name=p17 lab=B}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=RS1
model=rppd
spiceprefix=X
w=5e-07
l=3.665e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 720 -30 0 0 {name=p18 lab=B}
C {lab_pin.sym} 720 30 0 0 {name=p19 lab=KS1}
C {sg13g2_pr/npn13G2.sym} 960 0 0 0 {name=QS1
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 980 -30 0 1 {name=p20 lab=KS1}
C {lab_pin.sym} 940 0 0 0 {name=p21 lab=VB}
C {lab_pin.sym} 980 30 0 1 {name=p22 lab=NS1}
C {lab_pin.sym} 980 0 0 1 {name=p23 lab=VEE}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RE1
model=rppd
spiceprefix=X
w=5e-07
l=1.3e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 1200 -30 0 0 {name=p24 lab=NS1}
C {lab_pin.sym} 1200 30 0 0 {name=p25 lab=VEE}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=RE2
model=rppd
spiceprefix=X
w=5e-07
l=1.3e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 0 130 0 0 {name=p26 lab=NS2}
C {lab_pin.sym} 0 190 0 0 {name=p27 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 240 160 0 0 {name=QS2
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 260 130 0 1 {name=p28 lab=KS2}
C {lab_pin.sym} 220 160 0 0 {name=p29 lab=VB}
C {lab_pin.sym} 260 190 0 1 {name=p30 lab=NS2}
C {lab_pin.sym} 260 160 0 1 {name=p31 lab=VEE}
C {sg13g2_pr/rppd.sym} 480 160 0 0 {name=RS2
model=rppd
spiceprefix=X
w=5e-07
l=3.665e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 480 130 0 0 {name=p32 lab=BN}
C {lab_pin.sym} 480 190 0 0 {name=p33 lab=KS2}
C {sg13g2_pr/rppd.sym} 720 160 0 0 {name=RSA2
model=rppd
spiceprefix=X
w=5e-07
l=5.1e-07
body=VEE
b=0
m=1
}
C {lab_pin.sym} 720 130 0 0 {name=p34 lab=KE2}
C {lab_pin.sym} 720 190 0 0 {name=p35 lab=BN}
C {sg13g2_pr/npn13G2.sym} 960 160 0 0 {name=QF2
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 980 130 0 1 {name=p36 lab=KC2}
C {lab_pin.sym} 940 160 0 0 {name=p37 lab=AN}
C {lab_pin.sym} 980 190 0 1 {name=p38 lab=KE2}
C {lab_pin.sym} 980 160 0 1 {name=p39 lab=VEE}
C {sg13g2_pr/rppd.sym} 1200 160 0 0 {name=RC2
model=rppd
spiceprefix=X
w=5e-07
l=2.875e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 1200 130 0 0 {name=p40 lab=VCC}
C {lab_pin.sym} 1200 190 0 0 {name=p41 lab=KC2}
