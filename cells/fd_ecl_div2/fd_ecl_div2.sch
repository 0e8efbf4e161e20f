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
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=MRC1
model=rppd
spiceprefix=X
w=5e-07
l=2.875e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=p10 lab=VCC}
C {lab_pin.sym} 0 30 0 0 {name=p11 lab=MKC1}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=MQG1
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 260 -30 0 1 {name=p12 lab=MKC1}
C {lab_pin.sym} 220 0 0 0 {name=p13 lab=MQ}
C {lab_pin.sym} 260 30 0 1 {name=p14 lab=MQB}
C {lab_pin.sym} 260 0 0 1 {name=p15 lab=VEE}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=MRG1
model=rppd
spiceprefix=X
w=5e-07
l=3.665e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 480 -30 0 0 {name=p16 lab=MQB}
C {lab_pin.sym} 480 30 0 0 {name=p17 lab=MKG1}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=MQSG1
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 740 -30 0 1 {name=p18 lab=MKG1}
C {lab_pin.sym} 700 0 0 0 {name=p19 lab=VB}
C {lab_pin.sym} 740 30 0 1 {name=p20 lab=MNG1}
C {lab_pin.sym} 740 0 0 1 {name=p21 lab=VEE}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=MREG1
model=rppd
spiceprefix=X
w=5e-07
l=1.3e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 960 -30 0 0 {name=p22 lab=MNG1}
C {lab_pin.sym} 960 30 0 0 {name=p23 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=MQF1
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 1220 -30 0 1 {name=p24 lab=VCC}
C {lab_pin.sym} 1180 0 0 0 {name=p25 lab=MXP}
C {lab_pin.sym} 1220 30 0 1 {name=p26 lab=MQ}
C {lab_pin.sym} 1220 0 0 1 {name=p27 lab=VEE}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=MRF1
model=rppd
spiceprefix=X
w=5e-07
l=7.6e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 0 130 0 0 {name=p28 lab=MQ}
C {lab_pin.sym} 0 190 0 0 {name=p29 lab=MKF1}
C {sg13g2_pr/npn13G2.sym} 240 160 0 0 {name=MQSF1
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 260 130 0 1 {name=p30 lab=MKF1}
C {lab_pin.sym} 220 160 0 0 {name=p31 lab=VB}
C {lab_pin.sym} 260 190 0 1 {name=p32 lab=MNF1}
C {lab_pin.sym} 260 160 0 1 {name=p33 lab=VEE}
C {sg13g2_pr/rppd.sym} 480 160 0 0 {name=MREF1
model=rppd
spiceprefix=X
w=5e-07
l=1.3e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 480 130 0 0 {name=p34 lab=MNF1}
C {lab_pin.sym} 480 190 0 0 {name=p35 lab=VEE}
C {sg13g2_pr/rppd.sym} 720 160 0 0 {name=MRL1
model=rppd
spiceprefix=X
w=1e-06
l=1.675e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 720 130 0 0 {name=p36 lab=VCC}
C {lab_pin.sym} 720 190 0 0 {name=p37 lab=MXP}
C {sg13g2_pr/npn13G2.sym} 960 160 0 0 {name=MQD1
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 980 130 0 1 {name=p38 lab=MXN}
C {lab_pin.sym} 940 160 0 0 {name=p39 lab=QN}
C {lab_pin.sym} 980 190 0 1 {name=p40 lab=MED}
C {lab_pin.sym} 980 160 0 1 {name=p41 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1200 160 0 0 {name=MQH1
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 1220 130 0 1 {name=p42 lab=MXN}
C {lab_pin.sym} 1180 160 0 0 {name=p43 lab=MQ}
C {lab_pin.sym} 1220 190 0 1 {name=p44 lab=MEH}
C {lab_pin.sym} 1220 160 0 1 {name=p45 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 320 0 0 {name=MQC1
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 20 290 0 1 {name=p46 lab=MED}
C {lab_pin.sym} -20 320 0 0 {name=p47 lab=CK}
C {lab_pin.sym} 20 350 0 1 {name=p48 lab=MET}
C {lab_pin.sym} 20 320 0 1 {name=p49 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 240 320 0 0 {name=MQT
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 260 290 0 1 {name=p50 lab=MET}
C {lab_pin.sym} 220 320 0 0 {name=p51 lab=VB}
C {lab_pin.sym} 260 350 0 1 {name=p52 lab=MNT}
C {lab_pin.sym} 260 320 0 1 {name=p53 lab=VEE}
C {sg13g2_pr/rppd.sym} 480 320 0 0 {name=MRT
model=rppd
spiceprefix=X
w=5e-07
l=1.3e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 480 290 0 0 {name=p54 lab=MNT}
C {lab_pin.sym} 480 350 0 0 {name=p55 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 720 320 0 0 {name=MQC2
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 740 290 0 1 {name=p56 lab=MEH}
C {lab_pin.sym} 700 320 0 0 {name=p57 lab=CKN}
C {lab_pin.sym} 740 350 0 1 {name=p58 lab=MET}
C {lab_pin.sym} 740 320 0 1 {name=p59 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 960 320 0 0 {name=MQH2
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 980 290 0 1 {name=p60 lab=MXP}
C {lab_pin.sym} 940 320 0 0 {name=p61 lab=MQN}
C {lab_pin.sym} 980 350 0 1 {name=p62 lab=MEH}
C {lab_pin.sym} 980 320 0 1 {name=p63 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1200 320 0 0 {name=MQD2
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 1220 290 0 1 {name=p64 lab=MXP}
C {lab_pin.sym} 1180 320 0 0 {name=p65 lab=Q}
C {lab_pin.sym} 1220 350 0 1 {name=p66 lab=MED}
C {lab_pin.sym} 1220 320 0 1 {name=p67 lab=VEE}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=MRL2
model=rppd
spiceprefix=X
w=1e-06
l=1.675e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 0 450 0 0 {name=p68 lab=VCC}
C {lab_pin.sym} 0 510 0 0 {name=p69 lab=MXN}
C {sg13g2_pr/rppd.sym} 240 480 0 0 {name=MREF2
model=rppd
spiceprefix=X
w=5e-07
l=1.3e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 240 450 0 0 {name=p70 lab=MNF2}
C {lab_pin.sym} 240 510 0 0 {name=p71 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 480 480 0 0 {name=MQSF2
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 500 450 0 1 {name=p72 lab=MKF2}
C {lab_pin.sym} 460 480 0 0 {name=p73 lab=VB}
C {lab_pin.sym} 500 510 0 1 {name=p74 lab=MNF2}
C {lab_pin.sym} 500 480 0 1 {name=p75 lab=VEE}
C {sg13g2_pr/rppd.sym} 720 480 0 0 {name=MRF2
model=rppd
spiceprefix=X
w=5e-07
l=7.6e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 720 450 0 0 {name=p76 lab=MQN}
C {lab_pin.sym} 720 510 0 0 {name=p77 lab=MKF2}
C {sg13g2_pr/npn13G2.sym} 960 480 0 0 {name=MQF2
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 980 450 0 1 {name=p78 lab=VCC}
C {lab_pin.sym} 940 480 0 0 {name=p79 lab=MXN}
C {lab_pin.sym} 980 510 0 1 {name=p80 lab=MQN}
C {lab_pin.sym} 980 480 0 1 {name=p81 lab=VEE}
C {sg13g2_pr/rppd.sym} 1200 480 0 0 {name=MREG2
model=rppd
spiceprefix=X
w=5e-07
l=1.3e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 1200 450 0 0 {name=p82 lab=MNG2}
C {lab_pin.sym} 1200 510 0 0 {name=p83 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 640 0 0 {name=MQSG2
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 20 610 0 1 {name=p84 lab=MKG2}
C {lab_pin.sym} -20 640 0 0 {name=p85 lab=VB}
C {lab_pin.sym} 20 670 0 1 {name=p86 lab=MNG2}
C {lab_pin.sym} 20 640 0 1 {name=p87 lab=VEE}
C {sg13g2_pr/rppd.sym} 240 640 0 0 {name=MRG2
model=rppd
spiceprefix=X
w=5e-07
l=3.665e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 240 610 0 0 {name=p88 lab=MQBN}
C {lab_pin.sym} 240 670 0 0 {name=p89 lab=MKG2}
C {sg13g2_pr/npn13G2.sym} 480 640 0 0 {name=MQG2
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 500 610 0 1 {name=p90 lab=MKC2}
C {lab_pin.sym} 460 640 0 0 {name=p91 lab=MQN}
C {lab_pin.sym} 500 670 0 1 {name=p92 lab=MQBN}
C {lab_pin.sym} 500 640 0 1 {name=p93 lab=VEE}
C {sg13g2_pr/rppd.sym} 720 640 0 0 {name=MRC2
model=rppd
spiceprefix=X
w=5e-07
l=2.875e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 720 610 0 0 {name=p94 lab=VCC}
C {lab_pin.sym} 720 670 0 0 {name=p95 lab=MKC2}
C {sg13g2_pr/rppd.sym} 960 640 0 0 {name=SRC1
model=rppd
spiceprefix=X
w=5e-07
l=2.875e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 960 610 0 0 {name=p96 lab=VCC}
C {lab_pin.sym} 960 670 0 0 {name=p97 lab=SKC1}
C {sg13g2_pr/npn13G2.sym} 1200 640 0 0 {name=SQG1
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 1220 610 0 1 {name=p98 lab=SKC1}
C {lab_pin.sym} 1180 640 0 0 {name=p99 lab=Q}
C {lab_pin.sym} 1220 670 0 1 {name=p100 lab=QB}
C {lab_pin.sym} 1220 640 0 1 {name=p101 lab=VEE}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=SRG1
model=rppd
spiceprefix=X
w=5e-07
l=3.665e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 0 770 0 0 {name=p102 lab=QB}
C {lab_pin.sym} 0 830 0 0 {name=p103 lab=SKG1}
C {sg13g2_pr/npn13G2.sym} 240 800 0 0 {name=SQSG1
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 260 770 0 1 {name=p104 lab=SKG1}
C {lab_pin.sym} 220 800 0 0 {name=p105 lab=VB}
C {lab_pin.sym} 260 830 0 1 {name=p106 lab=SNG1}
C {lab_pin.sym} 260 800 0 1 {name=p107 lab=VEE}
C {sg13g2_pr/rppd.sym} 480 800 0 0 {name=SREG1
model=rppd
spiceprefix=X
w=5e-07
l=1.3e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 480 770 0 0 {name=p108 lab=SNG1}
C {lab_pin.sym} 480 830 0 0 {name=p109 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 720 800 0 0 {name=SQF1
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 740 770 0 1 {name=p110 lab=VCC}
C {lab_pin.sym} 700 800 0 0 {name=p111 lab=SXP}
C {lab_pin.sym} 740 830 0 1 {name=p112 lab=Q}
C {lab_pin.sym} 740 800 0 1 {name=p113 lab=VEE}
C {sg13g2_pr/rppd.sym} 960 800 0 0 {name=SRF1
model=rppd
spiceprefix=X
w=5e-07
l=7.6e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 960 770 0 0 {name=p114 lab=Q}
C {lab_pin.sym} 960 830 0 0 {name=p115 lab=SKF1}
C {sg13g2_pr/npn13G2.sym} 1200 800 0 0 {name=SQSF1
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 1220 770 0 1 {name=p116 lab=SKF1}
C {lab_pin.sym} 1180 800 0 0 {name=p117 lab=VB}
C {lab_pin.sym} 1220 830 0 1 {name=p118 lab=SNF1}
C {lab_pin.sym} 1220 800 0 1 {name=p119 lab=VEE}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=SREF1
model=rppd
spiceprefix=X
w=5e-07
l=1.3e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 0 930 0 0 {name=p120 lab=SNF1}
C {lab_pin.sym} 0 990 0 0 {name=p121 lab=VEE}
C {sg13g2_pr/rppd.sym} 240 960 0 0 {name=SRL1
model=rppd
spiceprefix=X
w=1e-06
l=1.675e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 240 930 0 0 {name=p122 lab=VCC}
C {lab_pin.sym} 240 990 0 0 {name=p123 lab=SXP}
C {sg13g2_pr/npn13G2.sym} 480 960 0 0 {name=SQD1
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 500 930 0 1 {name=p124 lab=SXN}
C {lab_pin.sym} 460 960 0 0 {name=p125 lab=MQ}
C {lab_pin.sym} 500 990 0 1 {name=p126 lab=SED}
C {lab_pin.sym} 500 960 0 1 {name=p127 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 720 960 0 0 {name=SQH1
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 740 930 0 1 {name=p128 lab=SXN}
C {lab_pin.sym} 700 960 0 0 {name=p129 lab=Q}
C {lab_pin.sym} 740 990 0 1 {name=p130 lab=SEH}
C {lab_pin.sym} 740 960 0 1 {name=p131 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 960 960 0 0 {name=SQC1
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 980 930 0 1 {name=p132 lab=SED}
C {lab_pin.sym} 940 960 0 0 {name=p133 lab=CKN}
C {lab_pin.sym} 980 990 0 1 {name=p134 lab=SET}
C {lab_pin.sym} 980 960 0 1 {name=p135 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1200 960 0 0 {name=SQT
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 1220 930 0 1 {name=p136 lab=SET}
C {lab_pin.sym} 1180 960 0 0 {name=p137 lab=VB}
C {lab_pin.sym} 1220 990 0 1 {name=p138 lab=SNT}
C {lab_pin.sym} 1220 960 0 1 {name=p139 lab=VEE}
C {sg13g2_pr/rppd.sym} 0 1120 0 0 {name=SRT
model=rppd
spiceprefix=X
w=5e-07
l=1.3e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 0 1090 0 0 {name=p140 lab=SNT}
C {lab_pin.sym} 0 1150 0 0 {name=p141 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 240 1120 0 0 {name=SQC2
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 260 1090 0 1 {name=p142 lab=SEH}
C {lab_pin.sym} 220 1120 0 0 {name=p143 lab=CK}
C {lab_pin.sym} 260 1150 0 1 {name=p144 lab=SET}
C {lab_pin.sym} 260 1120 0 1 {name=p145 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 480 1120 0 0 {name=SQH2
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 500 1090 0 1 {name=p146 lab=SXP}
C {lab_pin.sym} 460 1120 0 0 {name=p147 lab=QN}
C {lab_pin.sym} 500 1150 0 1 {name=p148 lab=SEH}
C {lab_pin.sym} 500 1120 0 1 {name=p149 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 720 1120 0 0 {name=SQD2
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 740 1090 0 1 {name=p150 lab=SXP}
C {lab_pin.sym} 700 1120 0 0 {name=p151 lab=MQN}
C {lab_pin.sym} 740 1150 0 1 {name=p152 lab=SED}
C {lab_pin.sym} 740 1120 0 1 {name=p153 lab=VEE}
C {sg13g2_pr/rppd.sym} 960 1120 0 0 {name=SRL2
model=rppd
spiceprefix=X
w=1e-06
l=1.675e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 960 1090 0 0 {name=p154 lab=VCC}
C {lab_pin.sym} 960 1150 0 0 {name=p155 lab=SXN}
C {sg13g2_pr/rppd.sym} 1200 1120 0 0 {name=SREF2
model=rppd
spiceprefix=X
w=5e-07
l=1.3e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 1200 1090 0 0 {name=p156 lab=SNF2}
C {lab_pin.sym} 1200 1150 0 0 {name=p157 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 1280 0 0 {name=SQSF2
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 20 1250 0 1 {name=p158 lab=SKF2}
C {lab_pin.sym} -20 1280 0 0 {name=p159 lab=VB}
C {lab_pin.sym} 20 1310 0 1 {name=p160 lab=SNF2}
C {lab_pin.sym} 20 1280 0 1 {name=p161 lab=VEE}
C {sg13g2_pr/rppd.sym} 240 1280 0 0 {name=SRF2
model=rppd
spiceprefix=X
w=5e-07
l=7.6e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 240 1250 0 0 {name=p162 lab=QN}
C {lab_pin.sym} 240 1310 0 0 {name=p163 lab=SKF2}
C {sg13g2_pr/npn13G2.sym} 480 1280 0 0 {name=SQF2
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 500 1250 0 1 {name=p164 lab=VCC}
C {lab_pin.sym} 460 1280 0 0 {name=p165 lab=SXN}
C {lab_pin.sym} 500 1310 0 1 {name=p166 lab=QN}
C {lab_pin.sym} 500 1280 0 1 {name=p167 lab=VEE}
C {sg13g2_pr/rppd.sym} 720 1280 0 0 {name=SREG2
model=rppd
spiceprefix=X
w=5e-07
l=1.3e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 720 1250 0 0 {name=p168 lab=SNG2}
C {lab_pin.sym} 720 1310 0 0 {name=p169 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 960 1280 0 0 {name=SQSG2
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 980 1250 0 1 {name=p170 lab=SKG2}
C {lab_pin.sym} 940 1280 0 0 {name=p171 lab=VB}
C {lab_pin.sym} 980 1310 0 1 {name=p172 lab=SNG2}
C {lab_pin.sym} 980 1280 0 1 {name=p173 lab=VEE}
C {sg13g2_pr/rppd.sym} 1200 1280 0 0 {name=SRG2
model=rppd
spiceprefix=X
w=5e-07
l=3.665e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 1200 1250 0 0 {name=p174 lab=QBN}
C {lab_pin.sym} 1200 1310 0 0 {name=p175 lab=SKG2}
C {sg13g2_pr/npn13G2.sym} 0 1440 0 0 {name=SQG2
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 20 1410 0 1 {name=p176 lab=SKC2}
C {lab_pin.sym} -20 1440 0 0 {name=p177 lab=QN}
C {lab_pin.sym} 20 1470 0 1 {name=p178 lab=QBN}
C {lab_pin.sym} 20 1440 0 1 {name=p179 lab=VEE}
C {sg13g2_pr/rppd.sym} 240 1440 0 0 {name=SRC2
model=rppd
spiceprefix=X
w=5e-07
l=2.875e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 240 1410 0 0 {name=p180 lab=VCC}
C {lab_pin.sym} 240 1470 0 0 {name=p181 lab=SKC2}
