v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -90 70 -90 70 90 -70 90 -70 -90 {}
T {@symname} -65 -115 0 0 0.25 0.25 {}
T {@name} -20 95 0 0 0.2 0.2 {}
L 7 -90 -70 -70 -70 {}
T {T0} -65 -76 0 0 0.15 0.15 {}
B 5 -92.5 -72.5 -87.5 -67.5 {name=T0 dir=in}
L 7 -90 -50 -70 -50 {}
T {T1} -65 -56 0 0 0.15 0.15 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=T1 dir=in}
L 7 -90 -30 -70 -30 {}
T {T2} -65 -36 0 0 0.15 0.15 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=T2 dir=in}
L 7 -90 -10 -70 -10 {}
T {T3} -65 -16 0 0 0.15 0.15 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=T3 dir=in}
L 7 -90 10 -70 10 {}
T {T4} -65 4 0 0 0.15 0.15 {}
B 5 -92.5 7.5 -87.5 12.5 {name=T4 dir=in}
L 7 -90 30 -70 30 {}
T {T5} -65 24 0 0 0.15 0.15 {}
B 5 -92.5 27.5 -87.5 32.5 {name=T5 dir=in}
L 7 -90 50 -70 50 {}
T {EN} -65 44 0 0 0.15 0.15 {}
B 5 -92.5 47.5 -87.5 52.5 {name=EN dir=in}
L 7 -90 70 -70 70 {}
T {RDY} -65 64 0 0 0.15 0.15 {}
B 5 -92.5 67.5 -87.5 72.5 {name=RDY dir=in}
L 7 70 -70 90 -70 {}
T {PU1} 65 -76 0 1 0.15 0.15 {}
B 5 87.5 -72.5 92.5 -67.5 {name=PU1 dir=out}
L 7 70 -50 90 -50 {}
T {PU2} 65 -56 0 1 0.15 0.15 {}
B 5 87.5 -52.5 92.5 -47.5 {name=PU2 dir=out}
L 7 70 -30 90 -30 {}
T {PU3} 65 -36 0 1 0.15 0.15 {}
B 5 87.5 -32.5 92.5 -27.5 {name=PU3 dir=out}
L 7 70 -10 90 -10 {}
T {PU4} 65 -16 0 1 0.15 0.15 {}
B 5 87.5 -12.5 92.5 -7.5 {name=PU4 dir=out}
L 7 70 10 90 10 {}
T {PU5} 65 4 0 1 0.15 0.15 {}
B 5 87.5 7.5 92.5 12.5 {name=PU5 dir=out}
L 7 0 -90 0 -110 {}
T {VDD} 5 -100 0 0 0.15 0.15 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
L 7 0 90 0 110 {}
T {VSS} 5 85 0 0 0.15 0.15 {}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
