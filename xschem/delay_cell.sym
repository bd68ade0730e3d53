v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -60 -6 0 0 0.3 0.3 {}
T {@name} 135 -250 0 0 0.2 0.2 {}
L 4 -130 -230 130 -230 {}
L 4 -130 230 130 230 {}
L 4 -130 -230 -130 230 {}
L 4 130 -230 130 230 {}
B 5 -152.5 -212.5 -147.5 -207.5 {name=VDD dir=inout}
L 4 -150 -210 -130 -210 {}
T {VDD} -125 -214 0 0 0.2 0.2 {}
B 5 -152.5 -192.5 -147.5 -187.5 {name=VSS dir=inout}
L 4 -150 -190 -130 -190 {}
T {VSS} -125 -194 0 0 0.2 0.2 {}
B 5 -152.5 -172.5 -147.5 -167.5 {name=inp dir=in}
L 4 -150 -170 -130 -170 {}
T {inp} -125 -174 0 0 0.2 0.2 {}
B 5 -152.5 -152.5 -147.5 -147.5 {name=inn dir=in}
L 4 -150 -150 -130 -150 {}
T {inn} -125 -154 0 0 0.2 0.2 {}
B 5 147.5 -212.5 152.5 -207.5 {name=outp dir=out}
L 4 130 -210 150 -210 {}
T {outp} 125 -214 0 1 0.2 0.2 {}
B 5 147.5 -192.5 152.5 -187.5 {name=outn dir=out}
L 4 130 -190 150 -190 {}
T {outn} 125 -194 0 1 0.2 0.2 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=vbp dir=in}
L 4 -150 -130 -130 -130 {}
T {vbp} -125 -134 0 0 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=vtail dir=in}
L 4 -150 -110 -130 -110 {}
T {vtail} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=vfine dir=in}
L 4 -150 -90 -130 -90 {}
T {vfine} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=vcas dir=in}
L 4 -150 -70 -130 -70 {}
T {vcas} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=band dir=in}
L 4 -150 -50 -130 -50 {}
T {band} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=band_n dir=in}
L 4 -150 -30 -130 -30 {}
T {band_n} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=code0 dir=in}
L 4 -150 -10 -130 -10 {}
T {code0} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=code1 dir=in}
L 4 -150 10 -130 10 {}
T {code1} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=code2 dir=in}
L 4 -150 30 -130 30 {}
T {code2} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=code3 dir=in}
L 4 -150 50 -130 50 {}
T {code3} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=code4 dir=in}
L 4 -150 70 -130 70 {}
T {code4} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=code5 dir=in}
L 4 -150 90 -130 90 {}
T {code5} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=code0_b dir=in}
L 4 -150 110 -130 110 {}
T {code0_b} -125 106 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=code1_b dir=in}
L 4 -150 130 -130 130 {}
T {code1_b} -125 126 0 0 0.2 0.2 {}
B 5 -152.5 147.5 -147.5 152.5 {name=code2_b dir=in}
L 4 -150 150 -130 150 {}
T {code2_b} -125 146 0 0 0.2 0.2 {}
B 5 -152.5 167.5 -147.5 172.5 {name=code3_b dir=in}
L 4 -150 170 -130 170 {}
T {code3_b} -125 166 0 0 0.2 0.2 {}
B 5 -152.5 187.5 -147.5 192.5 {name=code4_b dir=in}
L 4 -150 190 -130 190 {}
T {code4_b} -125 186 0 0 0.2 0.2 {}
B 5 -152.5 207.5 -147.5 212.5 {name=code5_b dir=in}
L 4 -150 210 -130 210 {}
T {code5_b} -125 206 0 0 0.2 0.2 {}
