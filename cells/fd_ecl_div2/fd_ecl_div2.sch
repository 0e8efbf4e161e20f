v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=CK}
C {ipin.sym} -200 40 0 0 {name=p2 lab=CKN}
C {opin.sym} -200 80 0 0 {name=p3 lab=Q}
C {opin.sym} -200 120 0 0 {name=p4 lab=QN}
C {opin.sym} -200 160 0 0 {name=p5 lab=QB}
C {opin.sym} -200 200 0 0 {name=p6 lab=QBN}
C {ipin.sym} -200 240 0 0 {name=p7 lab=VB}
C {iopin.sym} -200 280 0 0 {name=p8 lab=VCC}
C {iopin.sym} -200 320 0 0 {name=p9 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=MQF1
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 20 -30 0 1 {name=p10 lab=VCC}
C {lab_pin.sym} -20 0 0 0 {name=p11 lab=MXP}
C {lab_pin.sym} 20 30 0 1 {name=p12 lab=MQ}
C {lab_pin.sym} 20 0 0 1 {name=p13 lab=VEE}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=MRSA1
model=rppd
spiceprefix=X
w=5e-07
l=6.025e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 240 -30 0 0 {name=p14 lab=MQ}
C {lab_pin.sym} 240 30 0 0 {name=p15 lab=MQB}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=MRSB1
model=rppd
spiceprefix=X
w=5e-07
l=2.875e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 480 -30 0 0 {name=p16 lab=MQB}
C {lab_pin.sym} 480 30 0 0 {name=p17 lab=MKS1}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=MQS1
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 740 -30 0 1 {name=p18 lab=MKS1}
C {lab_pin.sym} 700 0 0 0 {name=p19 lab=VB}
C {lab_pin.sym} 740 30 0 1 {name=p20 lab=MNS1}
C {lab_pin.sym} 740 0 0 1 {name=p21 lab=VEE}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=MRE1
model=rppd
spiceprefix=X
w=5e-07
l=1.3e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 960 -30 0 0 {name=p22 lab=MNS1}
C {lab_pin.sym} 960 30 0 0 {name=p23 lab=VEE}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=MRL1
model=rppd
spiceprefix=X
w=1e-06
l=1.675e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 1200 -30 0 0 {name=p24 lab=VCC}
C {lab_pin.sym} 1200 30 0 0 {name=p25 lab=MXP}
C {sg13g2_pr/npn13G2.sym} 0 160 0 0 {name=MQD1
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 20 130 0 1 {name=p26 lab=MXN}
C {lab_pin.sym} -20 160 0 0 {name=p27 lab=QN}
C {lab_pin.sym} 20 190 0 1 {name=p28 lab=MED}
C {lab_pin.sym} 20 160 0 1 {name=p29 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 240 160 0 0 {name=MQH1
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 260 130 0 1 {name=p30 lab=MXN}
C {lab_pin.sym} 220 160 0 0 {name=p31 lab=MQ}
C {lab_pin.sym} 260 190 0 1 {name=p32 lab=MEH}
C {lab_pin.sym} 260 160 0 1 {name=p33 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 480 160 0 0 {name=MQC1
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 500 130 0 1 {name=p34 lab=MED}
C {lab_pin.sym} 460 160 0 0 {name=p35 lab=CK}
C {lab_pin.sym} 500 190 0 1 {name=p36 lab=MET}
C {lab_pin.sym} 500 160 0 1 {name=p37 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 720 160 0 0 {name=MQT
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 740 130 0 1 {name=p38 lab=MET}
C {lab_pin.sym} 700 160 0 0 {name=p39 lab=VB}
C {lab_pin.sym} 740 190 0 1 {name=p40 lab=MNT}
C {lab_pin.sym} 740 160 0 1 {name=p41 lab=VEE}
C {sg13g2_pr/rppd.sym} 960 160 0 0 {name=MRT
model=rppd
spiceprefix=X
w=5e-07
l=1.3e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 960 130 0 0 {name=p42 lab=MNT}
C {lab_pin.sym} 960 190 0 0 {name=p43 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1200 160 0 0 {name=MQC2
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 1220 130 0 1 {name=p44 lab=MEH}
C {lab_pin.sym} 1180 160 0 0 {name=p45 lab=CKN}
C {lab_pin.sym} 1220 190 0 1 {name=p46 lab=MET}
C {lab_pin.sym} 1220 160 0 1 {name=p47 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 320 0 0 {name=MQH2
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 20 290 0 1 {name=p48 lab=MXP}
C {lab_pin.sym} -20 320 0 0 {name=p49 lab=MQN}
C {lab_pin.sym} 20 350 0 1 {name=p50 lab=MEH}
C {lab_pin.sym} 20 320 0 1 {name=p51 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 240 320 0 0 {name=MQD2
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 260 290 0 1 {name=p52 lab=MXP}
C {lab_pin.sym} 220 320 0 0 {name=p53 lab=Q}
C {lab_pin.sym} 260 350 0 1 {name=p54 lab=MED}
C {lab_pin.sym} 260 320 0 1 {name=p55 lab=VEE}
C {sg13g2_pr/rppd.sym} 480 320 0 0 {name=MRL2
model=rppd
spiceprefix=X
w=1e-06
l=1.675e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 480 290 0 0 {name=p56 lab=VCC}
C {lab_pin.sym} 480 350 0 0 {name=p57 lab=MXN}
C {sg13g2_pr/rppd.sym} 720 320 0 0 {name=MRE2
model=rppd
spiceprefix=X
w=5e-07
l=1.3e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 720 290 0 0 {name=p58 lab=MNS2}
C {lab_pin.sym} 720 350 0 0 {name=p59 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 960 320 0 0 {name=MQS2
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 980 290 0 1 {name=p60 lab=MKS2}
C {lab_pin.sym} 940 320 0 0 {name=p61 lab=VB}
C {lab_pin.sym} 980 350 0 1 {name=p62 lab=MNS2}
C {lab_pin.sym} 980 320 0 1 {name=p63 lab=VEE}
C {sg13g2_pr/rppd.sym} 1200 320 0 0 {name=MRSB2
model=rppd
spiceprefix=X
w=5e-07
l=2.875e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 1200 290 0 0 {name=p64 lab=MQBN}
C {lab_pin.sym} 1200 350 0 0 {name=p65 lab=MKS2}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=MRSA2
model=rppd
spiceprefix=X
w=5e-07
l=6.025e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 0 450 0 0 {name=p66 lab=MQN}
C {lab_pin.sym} 0 510 0 0 {name=p67 lab=MQBN}
C {sg13g2_pr/npn13G2.sym} 240 480 0 0 {name=MQF2
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 260 450 0 1 {name=p68 lab=VCC}
C {lab_pin.sym} 220 480 0 0 {name=p69 lab=MXN}
C {lab_pin.sym} 260 510 0 1 {name=p70 lab=MQN}
C {lab_pin.sym} 260 480 0 1 {name=p71 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 480 480 0 0 {name=SQF1
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 500 450 0 1 {name=p72 lab=VCC}
C {lab_pin.sym} 460 480 0 0 {name=p73 lab=SXP}
C {lab_pin.sym} 500 510 0 1 {name=p74 lab=Q}
C {lab_pin.sym} 500 480 0 1 {name=p75 lab=VEE}
C {sg13g2_pr/rppd.sym} 720 480 0 0 {name=SRSA1
model=rppd
spiceprefix=X
w=5e-07
l=6.025e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 720 450 0 0 {name=p76 lab=Q}
C {lab_pin.sym} 720 510 0 0 {name=p77 lab=QB}
C {sg13g2_pr/rppd.sym} 960 480 0 0 {name=SRSB1
model=rppd
spiceprefix=X
w=5e-07
l=2.875e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 960 450 0 0 {name=p78 lab=QB}
C {lab_pin.sym} 960 510 0 0 {name=p79 lab=SKS1}
C {sg13g2_pr/npn13G2.sym} 1200 480 0 0 {name=SQS1
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 1220 450 0 1 {name=p80 lab=SKS1}
C {lab_pin.sym} 1180 480 0 0 {name=p81 lab=VB}
C {lab_pin.sym} 1220 510 0 1 {name=p82 lab=SNS1}
C {lab_pin.sym} 1220 480 0 1 {name=p83 lab=VEE}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=SRE1
model=rppd
spiceprefix=X
w=5e-07
l=1.3e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 0 610 0 0 {name=p84 lab=SNS1}
C {lab_pin.sym} 0 670 0 0 {name=p85 lab=VEE}
C {sg13g2_pr/rppd.sym} 240 640 0 0 {name=SRL1
model=rppd
spiceprefix=X
w=1e-06
l=1.675e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 240 610 0 0 {name=p86 lab=VCC}
C {lab_pin.sym} 240 670 0 0 {name=p87 lab=SXP}
C {sg13g2_pr/npn13G2.sym} 480 640 0 0 {name=SQD1
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 500 610 0 1 {name=p88 lab=SXN}
C {lab_pin.sym} 460 640 0 0 {name=p89 lab=MQ}
C {lab_pin.sym} 500 670 0 1 {name=p90 lab=SED}
C {lab_pin.sym} 500 640 0 1 {name=p91 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 720 640 0 0 {name=SQH1
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 740 610 0 1 {name=p92 lab=SXN}
C {lab_pin.sym} 700 640 0 0 {name=p93 lab=Q}
C {lab_pin.sym} 740 670 0 1 {name=p94 lab=SEH}
C {lab_pin.sym} 740 640 0 1 {name=p95 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 960 640 0 0 {name=SQC1
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 980 610 0 1 {name=p96 lab=SED}
C {lab_pin.sym} 940 640 0 0 {name=p97 lab=CKN}
C {lab_pin.sym} 980 670 0 1 {name=p98 lab=SET}
C {lab_pin.sym} 980 640 0 1 {name=p99 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1200 640 0 0 {name=SQT
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 1220 610 0 1 {name=p100 lab=SET}
C {lab_pin.sym} 1180 640 0 0 {name=p101 lab=VB}
C {lab_pin.sym} 1220 670 0 1 {name=p102 lab=SNT}
C {lab_pin.sym} 1220 640 0 1 {name=p103 lab=VEE}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=SRT
model=rppd
spiceprefix=X
w=5e-07
l=1.3e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 0 770 0 0 {name=p104 lab=SNT}
C {lab_pin.sym} 0 830 0 0 {name=p105 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 240 800 0 0 {name=SQC2
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 260 770 0 1 {name=p106 lab=SEH}
C {lab_pin.sym} 220 800 0 0 {name=p107 lab=CK}
C {lab_pin.sym} 260 830 0 1 {name=p108 lab=SET}
C {lab_pin.sym} 260 800 0 1 {name=p109 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 480 800 0 0 {name=SQH2
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 500 770 0 1 {name=p110 lab=SXP}
C {lab_pin.sym} 460 800 0 0 {name=p111 lab=QN}
C {lab_pin.sym} 500 830 0 1 {name=p112 lab=SEH}
C {lab_pin.sym} 500 800 0 1 {name=p113 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 720 800 0 0 {name=SQD2
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 740 770 0 1 {name=p114 lab=SXP}
C {lab_pin.sym} 700 800 0 0 {name=p115 lab=MQN}
C {lab_pin.sym} 740 830 0 1 {name=p116 lab=SED}
C {lab_pin.sym} 740 800 0 1 {name=p117 lab=VEE}
C {sg13g2_pr/rppd.sym} 960 800 0 0 {name=SRL2
model=rppd
spiceprefix=X
w=1e-06
l=1.675e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 960 770 0 0 {name=p118 lab=VCC}
C {lab_pin.sym} 960 830 0 0 {name=p119 lab=SXN}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=SRE2
model=rppd
spiceprefix=X
w=5e-07
l=1.3e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 1200 770 0 0 {name=p120 lab=SNS2}
C {lab_pin.sym} 1200 830 0 0 {name=p121 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 960 0 0 {name=SQS2
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 20 930 0 1 {name=p122 lab=SKS2}
C {lab_pin.sym} -20 960 0 0 {name=p123 lab=VB}
C {lab_pin.sym} 20 990 0 1 {name=p124 lab=SNS2}
C {lab_pin.sym} 20 960 0 1 {name=p125 lab=VEE}
C {sg13g2_pr/rppd.sym} 240 960 0 0 {name=SRSB2
model=rppd
spiceprefix=X
w=5e-07
l=2.875e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 240 930 0 0 {name=p126 lab=QBN}
C {lab_pin.sym} 240 990 0 0 {name=p127 lab=SKS2}
C {sg13g2_pr/rppd.sym} 480 960 0 0 {name=SRSA2
model=rppd
spiceprefix=X
w=5e-07
l=6.025e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 480 930 0 0 {name=p128 lab=QN}
C {lab_pin.sym} 480 990 0 0 {name=p129 lab=QBN}
C {sg13g2_pr/npn13G2.sym} 720 960 0 0 {name=SQF2
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 740 930 0 1 {name=p130 lab=VCC}
C {lab_pin.sym} 700 960 0 0 {name=p131 lab=SXN}
C {lab_pin.sym} 740 990 0 1 {name=p132 lab=QN}
C {lab_pin.sym} 740 960 0 1 {name=p133 lab=VEE}
