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
C {lab_pin.sym} 20 -30 0 1 {name=p10 lab=VCCF}
C {lab_pin.sym} -20 0 0 0 {name=p11 lab=MXP}
C {lab_pin.sym} 20 30 0 1 {name=p12 lab=MQ}
C {lab_pin.sym} 20 0 0 1 {name=p13 lab=VEE}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=MRF1
model=rppd
spiceprefix=X
w=5e-07
l=3.8e-06
body=VEE
b=2
m=1
}
C {lab_pin.sym} 240 -30 0 0 {name=p14 lab=MQ}
C {lab_pin.sym} 240 30 0 0 {name=p15 lab=MKF1}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=MQSF1
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 500 -30 0 1 {name=p16 lab=MKF1}
C {lab_pin.sym} 460 0 0 0 {name=p17 lab=VB}
C {lab_pin.sym} 500 30 0 1 {name=p18 lab=MNF1}
C {lab_pin.sym} 500 0 0 1 {name=p19 lab=VEE}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=MREF1
model=rppd
spiceprefix=X
w=5e-07
l=2.35e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 720 -30 0 0 {name=p20 lab=MNF1}
C {lab_pin.sym} 720 30 0 0 {name=p21 lab=VEE}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=MRL1
model=rppd
spiceprefix=X
w=1e-06
l=1.675e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 960 -30 0 0 {name=p22 lab=VCCF}
C {lab_pin.sym} 960 30 0 0 {name=p23 lab=MXP}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=MQD1
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 1220 -30 0 1 {name=p24 lab=MXN}
C {lab_pin.sym} 1180 0 0 0 {name=p25 lab=QN}
C {lab_pin.sym} 1220 30 0 1 {name=p26 lab=MED}
C {lab_pin.sym} 1220 0 0 1 {name=p27 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 160 0 0 {name=MQH1
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 20 130 0 1 {name=p28 lab=MXN}
C {lab_pin.sym} -20 160 0 0 {name=p29 lab=MQ}
C {lab_pin.sym} 20 190 0 1 {name=p30 lab=MEH}
C {lab_pin.sym} 20 160 0 1 {name=p31 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 240 160 0 0 {name=MQC1
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 260 130 0 1 {name=p32 lab=MED}
C {lab_pin.sym} 220 160 0 0 {name=p33 lab=CK}
C {lab_pin.sym} 260 190 0 1 {name=p34 lab=MET}
C {lab_pin.sym} 260 160 0 1 {name=p35 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 480 160 0 0 {name=MQT
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 500 130 0 1 {name=p36 lab=MET}
C {lab_pin.sym} 460 160 0 0 {name=p37 lab=VB}
C {lab_pin.sym} 500 190 0 1 {name=p38 lab=MNT}
C {lab_pin.sym} 500 160 0 1 {name=p39 lab=VEE}
C {sg13g2_pr/rppd.sym} 720 160 0 0 {name=MRT
model=rppd
spiceprefix=X
w=5e-07
l=1.3e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 720 130 0 0 {name=p40 lab=MNT}
C {lab_pin.sym} 720 190 0 0 {name=p41 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 960 160 0 0 {name=MQC2
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 980 130 0 1 {name=p42 lab=MEH}
C {lab_pin.sym} 940 160 0 0 {name=p43 lab=CKN}
C {lab_pin.sym} 980 190 0 1 {name=p44 lab=MET}
C {lab_pin.sym} 980 160 0 1 {name=p45 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1200 160 0 0 {name=MQH2
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 1220 130 0 1 {name=p46 lab=MXP}
C {lab_pin.sym} 1180 160 0 0 {name=p47 lab=MQN}
C {lab_pin.sym} 1220 190 0 1 {name=p48 lab=MEH}
C {lab_pin.sym} 1220 160 0 1 {name=p49 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 320 0 0 {name=MQD2
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 20 290 0 1 {name=p50 lab=MXP}
C {lab_pin.sym} -20 320 0 0 {name=p51 lab=Q}
C {lab_pin.sym} 20 350 0 1 {name=p52 lab=MED}
C {lab_pin.sym} 20 320 0 1 {name=p53 lab=VEE}
C {sg13g2_pr/rppd.sym} 240 320 0 0 {name=MRL2
model=rppd
spiceprefix=X
w=1e-06
l=1.675e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 240 290 0 0 {name=p54 lab=VCCF}
C {lab_pin.sym} 240 350 0 0 {name=p55 lab=MXN}
C {sg13g2_pr/rppd.sym} 480 320 0 0 {name=MREF2
model=rppd
spiceprefix=X
w=5e-07
l=2.35e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 480 290 0 0 {name=p56 lab=MNF2}
C {lab_pin.sym} 480 350 0 0 {name=p57 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 720 320 0 0 {name=MQSF2
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 740 290 0 1 {name=p58 lab=MKF2}
C {lab_pin.sym} 700 320 0 0 {name=p59 lab=VB}
C {lab_pin.sym} 740 350 0 1 {name=p60 lab=MNF2}
C {lab_pin.sym} 740 320 0 1 {name=p61 lab=VEE}
C {sg13g2_pr/rppd.sym} 960 320 0 0 {name=MRF2
model=rppd
spiceprefix=X
w=5e-07
l=3.8e-06
body=VEE
b=2
m=1
}
C {lab_pin.sym} 960 290 0 0 {name=p62 lab=MQN}
C {lab_pin.sym} 960 350 0 0 {name=p63 lab=MKF2}
C {sg13g2_pr/npn13G2.sym} 1200 320 0 0 {name=MQF2
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 1220 290 0 1 {name=p64 lab=VCCF}
C {lab_pin.sym} 1180 320 0 0 {name=p65 lab=MXN}
C {lab_pin.sym} 1220 350 0 1 {name=p66 lab=MQN}
C {lab_pin.sym} 1220 320 0 1 {name=p67 lab=VEE}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=SRC1
model=rppd
spiceprefix=X
w=5e-07
l=4.975e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 0 450 0 0 {name=p68 lab=VCCF}
C {lab_pin.sym} 0 510 0 0 {name=p69 lab=SKC}
C {sg13g2_pr/npn13G2.sym} 240 480 0 0 {name=SQG1
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 260 450 0 1 {name=p70 lab=SKC}
C {lab_pin.sym} 220 480 0 0 {name=p71 lab=Q}
C {lab_pin.sym} 260 510 0 1 {name=p72 lab=QB}
C {lab_pin.sym} 260 480 0 1 {name=p73 lab=VEE}
C {sg13g2_pr/rppd.sym} 480 480 0 0 {name=SRG1
model=rppd
spiceprefix=X
w=5e-07
l=6.29e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 480 450 0 0 {name=p74 lab=QB}
C {lab_pin.sym} 480 510 0 0 {name=p75 lab=SKG1}
C {sg13g2_pr/npn13G2.sym} 720 480 0 0 {name=SQSG1
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 740 450 0 1 {name=p76 lab=SKG1}
C {lab_pin.sym} 700 480 0 0 {name=p77 lab=VB}
C {lab_pin.sym} 740 510 0 1 {name=p78 lab=SNG1}
C {lab_pin.sym} 740 480 0 1 {name=p79 lab=VEE}
C {sg13g2_pr/rppd.sym} 960 480 0 0 {name=SREG1
model=rppd
spiceprefix=X
w=5e-07
l=2.35e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 960 450 0 0 {name=p80 lab=SNG1}
C {lab_pin.sym} 960 510 0 0 {name=p81 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1200 480 0 0 {name=SQF1
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 1220 450 0 1 {name=p82 lab=VCCF}
C {lab_pin.sym} 1180 480 0 0 {name=p83 lab=SXP}
C {lab_pin.sym} 1220 510 0 1 {name=p84 lab=Q}
C {lab_pin.sym} 1220 480 0 1 {name=p85 lab=VEE}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=SRF1
model=rppd
spiceprefix=X
w=5e-07
l=3.8e-06
body=VEE
b=2
m=1
}
C {lab_pin.sym} 0 610 0 0 {name=p86 lab=Q}
C {lab_pin.sym} 0 670 0 0 {name=p87 lab=SKF1}
C {sg13g2_pr/npn13G2.sym} 240 640 0 0 {name=SQSF1
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 260 610 0 1 {name=p88 lab=SKF1}
C {lab_pin.sym} 220 640 0 0 {name=p89 lab=VB}
C {lab_pin.sym} 260 670 0 1 {name=p90 lab=SNF1}
C {lab_pin.sym} 260 640 0 1 {name=p91 lab=VEE}
C {sg13g2_pr/rppd.sym} 480 640 0 0 {name=SREF1
model=rppd
spiceprefix=X
w=5e-07
l=2.35e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 480 610 0 0 {name=p92 lab=SNF1}
C {lab_pin.sym} 480 670 0 0 {name=p93 lab=VEE}
C {sg13g2_pr/rppd.sym} 720 640 0 0 {name=SRL1
model=rppd
spiceprefix=X
w=1e-06
l=1.675e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 720 610 0 0 {name=p94 lab=VCCF}
C {lab_pin.sym} 720 670 0 0 {name=p95 lab=SXP}
C {sg13g2_pr/npn13G2.sym} 960 640 0 0 {name=SQD1
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 980 610 0 1 {name=p96 lab=SXN}
C {lab_pin.sym} 940 640 0 0 {name=p97 lab=MQ}
C {lab_pin.sym} 980 670 0 1 {name=p98 lab=SED}
C {lab_pin.sym} 980 640 0 1 {name=p99 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1200 640 0 0 {name=SQH1
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 1220 610 0 1 {name=p100 lab=SXN}
C {lab_pin.sym} 1180 640 0 0 {name=p101 lab=Q}
C {lab_pin.sym} 1220 670 0 1 {name=p102 lab=SEH}
C {lab_pin.sym} 1220 640 0 1 {name=p103 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=SQC1
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 20 770 0 1 {name=p104 lab=SED}
C {lab_pin.sym} -20 800 0 0 {name=p105 lab=CKN}
C {lab_pin.sym} 20 830 0 1 {name=p106 lab=SET}
C {lab_pin.sym} 20 800 0 1 {name=p107 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 240 800 0 0 {name=SQT
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 260 770 0 1 {name=p108 lab=SET}
C {lab_pin.sym} 220 800 0 0 {name=p109 lab=VB}
C {lab_pin.sym} 260 830 0 1 {name=p110 lab=SNT}
C {lab_pin.sym} 260 800 0 1 {name=p111 lab=VEE}
C {sg13g2_pr/rppd.sym} 480 800 0 0 {name=SRT
model=rppd
spiceprefix=X
w=5e-07
l=1.3e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 480 770 0 0 {name=p112 lab=SNT}
C {lab_pin.sym} 480 830 0 0 {name=p113 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 720 800 0 0 {name=SQC2
model=npn13G2
spiceprefix=X
Nx=3
}
C {lab_pin.sym} 740 770 0 1 {name=p114 lab=SEH}
C {lab_pin.sym} 700 800 0 0 {name=p115 lab=CK}
C {lab_pin.sym} 740 830 0 1 {name=p116 lab=SET}
C {lab_pin.sym} 740 800 0 1 {name=p117 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 960 800 0 0 {name=SQH2
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 980 770 0 1 {name=p118 lab=SXP}
C {lab_pin.sym} 940 800 0 0 {name=p119 lab=QN}
C {lab_pin.sym} 980 830 0 1 {name=p120 lab=SEH}
C {lab_pin.sym} 980 800 0 1 {name=p121 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1200 800 0 0 {name=SQD2
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 1220 770 0 1 {name=p122 lab=SXP}
C {lab_pin.sym} 1180 800 0 0 {name=p123 lab=MQN}
C {lab_pin.sym} 1220 830 0 1 {name=p124 lab=SED}
C {lab_pin.sym} 1220 800 0 1 {name=p125 lab=VEE}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=SRL2
model=rppd
spiceprefix=X
w=1e-06
l=1.675e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 0 930 0 0 {name=p126 lab=VCCF}
C {lab_pin.sym} 0 990 0 0 {name=p127 lab=SXN}
C {sg13g2_pr/rppd.sym} 240 960 0 0 {name=SREF2
model=rppd
spiceprefix=X
w=5e-07
l=2.35e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 240 930 0 0 {name=p128 lab=SNF2}
C {lab_pin.sym} 240 990 0 0 {name=p129 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 480 960 0 0 {name=SQSF2
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 500 930 0 1 {name=p130 lab=SKF2}
C {lab_pin.sym} 460 960 0 0 {name=p131 lab=VB}
C {lab_pin.sym} 500 990 0 1 {name=p132 lab=SNF2}
C {lab_pin.sym} 500 960 0 1 {name=p133 lab=VEE}
C {sg13g2_pr/rppd.sym} 720 960 0 0 {name=SRF2
model=rppd
spiceprefix=X
w=5e-07
l=3.8e-06
body=VEE
b=2
m=1
}
C {lab_pin.sym} 720 930 0 0 {name=p134 lab=QN}
C {lab_pin.sym} 720 990 0 0 {name=p135 lab=SKF2}
C {sg13g2_pr/npn13G2.sym} 960 960 0 0 {name=SQF2
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 980 930 0 1 {name=p136 lab=VCCF}
C {lab_pin.sym} 940 960 0 0 {name=p137 lab=SXN}
C {lab_pin.sym} 980 990 0 1 {name=p138 lab=QN}
C {lab_pin.sym} 980 960 0 1 {name=p139 lab=VEE}
C {sg13g2_pr/rppd.sym} 1200 960 0 0 {name=SREG2
model=rppd
spiceprefix=X
w=5e-07
l=2.35e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 1200 930 0 0 {name=p140 lab=SNG2}
C {lab_pin.sym} 1200 990 0 0 {name=p141 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 1120 0 0 {name=SQSG2
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 20 1090 0 1 {name=p142 lab=SKG2}
C {lab_pin.sym} -20 1120 0 0 {name=p143 lab=VB}
C {lab_pin.sym} 20 1150 0 1 {name=p144 lab=SNG2}
C {lab_pin.sym} 20 1120 0 1 {name=p145 lab=VEE}
C {sg13g2_pr/rppd.sym} 240 1120 0 0 {name=SRG2
model=rppd
spiceprefix=X
w=5e-07
l=6.29e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 240 1090 0 0 {name=p146 lab=QBN}
C {lab_pin.sym} 240 1150 0 0 {name=p147 lab=SKG2}
C {sg13g2_pr/npn13G2.sym} 480 1120 0 0 {name=SQG2
model=npn13G2
spiceprefix=X
Nx=6
}
C {lab_pin.sym} 500 1090 0 1 {name=p148 lab=SKC}
C {lab_pin.sym} 460 1120 0 0 {name=p149 lab=QN}
C {lab_pin.sym} 500 1150 0 1 {name=p150 lab=QBN}
C {lab_pin.sym} 500 1120 0 1 {name=p151 lab=VEE}
C {sg13g2_pr/rppd.sym} 720 1120 0 0 {name=SRC2
model=rppd
spiceprefix=X
w=5e-07
l=4.975e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 720 1090 0 0 {name=p152 lab=VCCF}
C {lab_pin.sym} 720 1150 0 0 {name=p153 lab=SKC}
C {sg13g2_pr/cap_cmim.sym} 960 1120 0 0 {name=SCKC
model=cap_cmim
spiceprefix=X
w=1.5695e-05
l=1.9e-05
m=1
}
C {lab_pin.sym} 960 1090 0 0 {name=p154 lab=SKC}
C {lab_pin.sym} 960 1150 0 0 {name=p155 lab=VEE}
C {sg13g2_pr/rppd.sym} 1200 1120 0 0 {name=RFIL
model=rppd
spiceprefix=X
w=9.72e-06
l=1e-06
body=VEE
b=0
m=1
}
C {lab_pin.sym} 1200 1090 0 0 {name=p156 lab=VCC}
C {lab_pin.sym} 1200 1150 0 0 {name=p157 lab=VCCF}
C {sg13g2_pr/cap_cmim.sym} 0 1280 0 0 {name=CFIL
model=cap_cmim
spiceprefix=X
w=0.000134665
l=1.9e-05
m=1
}
C {lab_pin.sym} 0 1250 0 0 {name=p158 lab=VCCF}
C {lab_pin.sym} 0 1310 0 0 {name=p159 lab=VEE}
