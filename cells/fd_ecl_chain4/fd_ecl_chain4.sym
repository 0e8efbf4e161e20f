v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 220 {}
L 4 60 220 -60 220 {}
L 4 -60 220 -60 -20 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=SP dir=in sim_pinnumber=1}
T {SP} -55 -6 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=SN dir=in sim_pinnumber=2}
T {SN} -55 14 0 0 0.2 0.2 {}
L 7 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=CP dir=inout sim_pinnumber=3}
T {CP} 55 -6 0 1 0.2 0.2 {}
L 7 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=CN dir=inout sim_pinnumber=4}
T {CN} 55 14 0 1 0.2 0.2 {}
L 7 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=MP dir=inout sim_pinnumber=5}
T {MP} 55 34 0 1 0.2 0.2 {}
L 7 80 60 60 60 {}
B 5 77.5 57.5 82.5 62.5 {name=MN dir=inout sim_pinnumber=6}
T {MN} 55 54 0 1 0.2 0.2 {}
L 7 80 80 60 80 {}
B 5 77.5 77.5 82.5 82.5 {name=Q dir=out sim_pinnumber=7}
T {Q} 55 74 0 1 0.2 0.2 {}
L 7 80 100 60 100 {}
B 5 77.5 97.5 82.5 102.5 {name=QN dir=out sim_pinnumber=8}
T {QN} 55 94 0 1 0.2 0.2 {}
L 7 80 120 60 120 {}
B 5 77.5 117.5 82.5 122.5 {name=QB dir=out sim_pinnumber=9}
T {QB} 55 114 0 1 0.2 0.2 {}
L 7 80 140 60 140 {}
B 5 77.5 137.5 82.5 142.5 {name=QBN dir=out sim_pinnumber=10}
T {QBN} 55 134 0 1 0.2 0.2 {}
L 7 80 160 60 160 {}
B 5 77.5 157.5 82.5 162.5 {name=VB dir=out sim_pinnumber=11}
T {VB} 55 154 0 1 0.2 0.2 {}
L 7 80 180 60 180 {}
B 5 77.5 177.5 82.5 182.5 {name=VCC dir=inout sim_pinnumber=12}
T {VCC} 55 174 0 1 0.2 0.2 {}
L 7 80 200 60 200 {}
B 5 77.5 197.5 82.5 202.5 {name=VEE dir=inout sim_pinnumber=13}
T {VEE} 55 194 0 1 0.2 0.2 {}
T {@symname} 0 225 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -35 0 0 0.25 0.25 {hcenter=true}
