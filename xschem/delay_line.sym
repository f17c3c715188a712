v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -80 70 -80 70 80 -70 80 -70 -80 {}
T {@symname} -65 -105 0 0 0.25 0.25 {}
T {@name} -20 85 0 0 0.2 0.2 {}
L 7 -90 -60 -70 -60 {}
T {T0} -65 -66 0 0 0.15 0.15 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=T0 dir=in}
L 7 -90 -40 -70 -40 {}
T {VBN} -65 -46 0 0 0.15 0.15 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=VBN dir=in}
L 7 -90 -20 -70 -20 {}
T {VBP} -65 -26 0 0 0.15 0.15 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=VBP dir=in}
L 7 -90 0 -70 0 {}
T {EN} -65 -6 0 0 0.15 0.15 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=EN dir=in}
L 7 -90 20 -70 20 {}
T {TRIM2} -65 14 0 0 0.15 0.15 {}
B 5 -92.5 17.5 -87.5 22.5 {name=TRIM2 dir=in}
L 7 -90 40 -70 40 {}
T {TRIM1} -65 34 0 0 0.15 0.15 {}
B 5 -92.5 37.5 -87.5 42.5 {name=TRIM1 dir=in}
L 7 -90 60 -70 60 {}
T {TRIM0} -65 54 0 0 0.15 0.15 {}
B 5 -92.5 57.5 -87.5 62.5 {name=TRIM0 dir=in}
L 7 70 -60 90 -60 {}
T {T1} 65 -66 0 1 0.15 0.15 {}
B 5 87.5 -62.5 92.5 -57.5 {name=T1 dir=out}
L 7 70 -40 90 -40 {}
T {T2} 65 -46 0 1 0.15 0.15 {}
B 5 87.5 -42.5 92.5 -37.5 {name=T2 dir=out}
L 7 70 -20 90 -20 {}
T {T3} 65 -26 0 1 0.15 0.15 {}
B 5 87.5 -22.5 92.5 -17.5 {name=T3 dir=out}
L 7 70 0 90 0 {}
T {T4} 65 -6 0 1 0.15 0.15 {}
B 5 87.5 -2.5 92.5 2.5 {name=T4 dir=out}
L 7 70 20 90 20 {}
T {T5} 65 14 0 1 0.15 0.15 {}
B 5 87.5 17.5 92.5 22.5 {name=T5 dir=out}
L 7 0 -80 0 -100 {}
T {VDD} 5 -90 0 0 0.15 0.15 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 7 0 80 0 100 {}
T {VSS} 5 75 0 0 0.15 0.15 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
