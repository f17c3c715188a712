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
T {PU1} -65 -66 0 0 0.15 0.15 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=PU1 dir=in}
L 7 -90 -40 -70 -40 {}
T {PU2} -65 -46 0 0 0.15 0.15 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=PU2 dir=in}
L 7 -90 -20 -70 -20 {}
T {PU3} -65 -26 0 0 0.15 0.15 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=PU3 dir=in}
L 7 -90 0 -70 0 {}
T {PU4} -65 -6 0 0 0.15 0.15 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=PU4 dir=in}
L 7 -90 20 -70 20 {}
T {PU5} -65 14 0 0 0.15 0.15 {}
B 5 -92.5 17.5 -87.5 22.5 {name=PU5 dir=in}
L 7 70 -60 90 -60 {}
T {OUTP} 65 -66 0 1 0.15 0.15 {}
B 5 87.5 -62.5 92.5 -57.5 {name=OUTP dir=out}
L 7 70 -40 90 -40 {}
T {OUTN} 65 -46 0 1 0.15 0.15 {}
B 5 87.5 -42.5 92.5 -37.5 {name=OUTN dir=out}
L 7 0 -80 0 -100 {}
T {VDD} 5 -90 0 0 0.15 0.15 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 7 0 80 0 100 {}
T {VSS} 5 75 0 0 0.15 0.15 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
