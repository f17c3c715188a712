v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -50 70 -50 70 50 -70 50 -70 -50 {}
T {@symname} -65 -75 0 0 0.25 0.25 {}
T {@name} -20 55 0 0 0.2 0.2 {}
L 7 -90 -30 -70 -30 {}
T {TRIG} -65 -36 0 0 0.15 0.15 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=TRIG dir=in}
L 7 -90 -10 -70 -10 {}
T {EN} -65 -16 0 0 0.15 0.15 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=EN dir=in}
L 7 -90 10 -70 10 {}
T {RDY} -65 4 0 0 0.15 0.15 {}
B 5 -92.5 7.5 -87.5 12.5 {name=RDY dir=in}
L 7 -90 30 -70 30 {}
T {T5} -65 24 0 0 0.15 0.15 {}
B 5 -92.5 27.5 -87.5 32.5 {name=T5 dir=in}
L 7 70 -30 90 -30 {}
T {T0} 65 -36 0 1 0.15 0.15 {}
B 5 87.5 -32.5 92.5 -27.5 {name=T0 dir=out}
L 7 0 -50 0 -70 {}
T {VDD} 5 -60 0 0 0.15 0.15 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
L 7 0 50 0 70 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
L 7 -90 40 -70 40 {}
T {VBN} -65 34 0 0 0.15 0.15 {}
B 5 -92.5 37.5 -87.5 42.5 {name=VBN dir=in}
