v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -40 70 -40 70 60 -70 60 -70 -40 {}
T {@symname} -65 -65 0 0 0.25 0.25 {}
T {@name} -20 85 0 0 0.2 0.2 {}
L 7 -90 -20 -70 -20 {}
T {EN} -65 -26 0 0 0.15 0.15 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=EN dir=in}
L 7 70 -20 90 -20 {}
T {VBN} 65 -26 0 1 0.15 0.15 {}
B 5 87.5 -22.5 92.5 -17.5 {name=VBN dir=out}
L 7 70 0 90 0 {}
T {VBP} 65 -6 0 1 0.15 0.15 {}
B 5 87.5 -2.5 92.5 2.5 {name=VBP dir=out}
L 7 70 20 90 20 {}
T {RDY} 65 14 0 1 0.15 0.15 {}
B 5 87.5 17.5 92.5 22.5 {name=RDY dir=out}
L 7 70 40 90 40 {}
T {VDDT} 65 34 0 1 0.15 0.15 {}
B 5 87.5 37.5 92.5 42.5 {name=VDDT dir=inout}
L 7 -90 20 -70 20 {}
T {VDDTS} -65 14 0 0 0.15 0.15 {}
B 5 -92.5 17.5 -87.5 22.5 {name=VDDTS dir=inout}
L 7 0 -40 0 -60 {}
T {VDD} 5 -50 0 0 0.15 0.15 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 7 0 60 0 80 {}
T {VSS} 5 55 0 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
