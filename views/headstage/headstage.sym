v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -130 -130 130 -130 {}
L 4 130 -130 130 130 {}
L 4 130 130 -130 130 {}
L 4 -130 130 -130 -130 {}
L 4 0 -150 0 -130 {}
L 4 0 130 0 150 {}
L 4 -150 -100 -130 -100 {}
L 4 -150 -60 -130 -60 {}
L 4 150 -100 130 -100 {}
L 4 150 -60 130 -60 {}
L 4 -150 -20 -130 -20 {}
L 4 -150 20 -130 20 {}
L 4 -150 60 -130 60 {}
L 4 -150 100 -130 100 {bus=true}
B 5 -2.5 -152.5 2.5 -147.5 {name=VDD dir=inout supply=true}
B 5 -2.5 147.5 2.5 152.5 {name=VSS dir=inout supply=true}
B 5 -152.5 -102.5 -147.5 -97.5 {name=IN dir=inout}
B 5 -152.5 -62.5 -147.5 -57.5 {name=VCM dir=in}
B 5 147.5 -102.5 152.5 -97.5 {name=OUT dir=out}
B 5 147.5 -62.5 152.5 -57.5 {name=FB dir=inout}
B 5 -152.5 17.5 -147.5 22.5 {name=RST dir=in}
B 5 -152.5 57.5 -147.5 62.5 {name=RSTB dir=in}
B 5 -152.5 -22.5 -147.5 -17.5 {name=IBIAS dir=in}
B 5 -152.5 97.5 -147.5 102.5 {name=TRIM[3:0] dir=in}
T {VDD} 0 -124 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 108 0 0 0.2 0.2 {hcenter=true}
T {IN} -124 -106 0 0 0.2 0.2 {}
T {VCM} -124 -66 0 0 0.2 0.2 {}
T {IBIAS} -124 -26 0 0 0.2 0.2 {}
T {RST} -124 14 0 0 0.2 0.2 {}
T {RSTB} -124 54 0 0 0.2 0.2 {}
T {TRIM[3:0]} -124 94 0 0 0.2 0.2 {}
T {OUT} 124 -106 0 1 0.2 0.2 {}
T {FB} 124 -66 0 1 0.2 0.2 {}
T {@symname} 0 -16 0 0 0.3 0.3 {hcenter=true}
T {@name} 135 -150 0 0 0.2 0.2 {}
