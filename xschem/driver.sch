v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver: leaf cell of the enamel-burst transmitter, drawn by hand (the schematic is the source); sized at slow_hot (ss, 1.62 V, 85 C) for tau 115 to 135 ps at every corner (block runs; tau 100 ps at ss is short, see doc/failures.md).} -900 -900 0 0 0.4 0.4 {}
T {Inputs PU1..PU5 come from the timing domain: low at rest, at the timing rail (about 1.5 V) while an impulse is high; VDD is 1.62 to 1.98 V.} -900 -850 0 0 0.25 0.25 {}
T {Every cell k: five stages S1..S5 (the same count for every cell and for both legs). S1 (ratioed, strong pull-down) takes the 1.5 V input, S2..S4 taper at} -900 -820 0 0 0.25 0.25 {}
T {fan-out about 2 (edges near 40 ps at slow_hot: a 100 ps impulse survives), S5 is one inverter per unit (6 per cell: real units plus dummy inputs, so every S4 sees the same load and every lobe the same delay).} -900 -790 0 0 0.25 0.25 {}
T {Legs: the OUTP leg pull-down path is NAND3(a1, a3, a5) in the S2 position, then S3, S4 and six S5 inverters on gnp: the same stages as the PU path, fed from} -900 -760 0 0 0.25 0.25 {}
T {the cells' own S1 outputs, so the leg goes off with the PMOS of the odd cell that turns on (logic, not skew); OUTN likewise with NAND2(a2, a4) on gnn.} -900 -730 0 0 0.25 0.25 {}
T {Bridge unit: active PMOS W=12 on its cell's side, a non-conducting dummy (W=6, source tied to drain, gate at VDD: the same drain load, no leakage path)} -900 -700 0 0 0.25 0.25 {}
T {on the other side, NMOS W=2 on each side. Probe nets: pg1..pg5 (unit PMOS gates, active low), gnp, gnn (leg NMOS gates, high = leg on).} -900 -670 0 0 0.25 0.25 {}
T {Arrays [4:0] over cells are k = 5..1 (element 4 is cell 5); [1:0] over legs are (n, p).} -900 -640 0 0 0.25 0.25 {}
C {ipin.sym} -900 -500 0 0 {name=p1 lab=PU1}
C {ipin.sym} -900 -470 0 0 {name=p2 lab=PU2}
C {ipin.sym} -900 -440 0 0 {name=p3 lab=PU3}
C {ipin.sym} -900 -410 0 0 {name=p4 lab=PU4}
C {ipin.sym} -900 -380 0 0 {name=p5 lab=PU5}
C {opin.sym} -900 -350 0 0 {name=p6 lab=OUTP}
C {opin.sym} -900 -320 0 0 {name=p7 lab=OUTN}
C {iopin.sym} -900 -290 0 0 {name=p8 lab=VDD}
C {iopin.sym} -900 -260 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MS1P[4:0] L=0.15 W=9 nf=1 mult=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -470 0 0 {name=l1 sig_type=std_logic lab=a5,a4,a3,a2,a1}
C {lab_pin.sym} -20 -500 0 1 {name=l2 sig_type=std_logic lab=PU5,PU4,PU3,PU2,PU1}
C {lab_pin.sym} 20 -530 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -500 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {S1 pull-up, W=9: P/N 1.6 (not 2.4): with PU at 1.45 V and VDD 1.98 V (Vsg 0.53 V) the pull-down still wins, and the width error of this ratioed stage is about +-10 ps from 1.62 to 1.98 V (P/N 1.33 gave +31 to -3 ps)} 120 -510 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -380 0 0 {name=MS1N[4:0] L=0.15 W=5.6 nf=1 mult=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -410 0 0 {name=l5 sig_type=std_logic lab=a5,a4,a3,a2,a1}
C {lab_pin.sym} -20 -380 0 1 {name=l6 sig_type=std_logic lab=PU5,PU4,PU3,PU2,PU1}
C {lab_pin.sym} 20 -350 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -380 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {S1 pull-down, W=5.6: fan-out about 1.5 into S2 and the leg NAND inputs; strong against the S1 PMOS, which sees only VDD - 1.5 V of gate drive while PU is high (cross-domain input)} 120 -390 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MS2P[4:0] L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l9 sig_type=std_logic lab=c5,c4,c3,c2,c1}
C {lab_pin.sym} -20 -260 0 1 {name=l10 sig_type=std_logic lab=a5,a4,a3,a2,a1}
C {lab_pin.sym} 20 -290 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -260 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {S2 pull-up, 5/2.1: balanced at tt, fan-out 2 into S3; at 2.7/1.2 (fan-out 2.7) its 50 ps edges ate the impulse at slow_hot with tau 115 ps (pg only to 0.25 VDD); a1..a5 also feed the leg NAND gates} 120 -270 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MS2N[4:0] L=0.15 W=2.1 nf=1 mult=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l13 sig_type=std_logic lab=c5,c4,c3,c2,c1}
C {lab_pin.sym} -20 -140 0 1 {name=l14 sig_type=std_logic lab=a5,a4,a3,a2,a1}
C {lab_pin.sym} 20 -110 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -140 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {S2 pull-down} 120 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -20 0 0 {name=MS3P[4:0] L=0.15 W=9.85 nf=1 mult=1 ad=2.856 as=2.856 pd=20.28 ps=20.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l17 sig_type=std_logic lab=d5,d4,d3,d2,d1}
C {lab_pin.sym} -20 -20 0 1 {name=l18 sig_type=std_logic lab=c5,c4,c3,c2,c1}
C {lab_pin.sym} 20 -50 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -20 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {S3 pull-up, 9.85/4.12 (fan-out 2 from S2, 1.9 to S4), a little skewed from the balanced 10/4: a faster d fall starts the gate pulse earlier and a slower d rise ends it later, about +2 % of gate width at every corner, against the impulse former's narrower PU (2 ps off every corner for the tt impulse-width budget); at 9.7/4.25 +4 % and 10 ps of leg overlap at slow_cold, at 10/4 fast_cold cell 5 at -11.6 % (quick runs of the delay deck, code 4)} 120 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MS3N[4:0] L=0.15 W=4.12 nf=1 mult=1 ad=1.195 as=1.195 pd=8.82 ps=8.82 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l21 sig_type=std_logic lab=d5,d4,d3,d2,d1}
C {lab_pin.sym} -20 100 0 1 {name=l22 sig_type=std_logic lab=c5,c4,c3,c2,c1}
C {lab_pin.sym} 20 130 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {S3 pull-down} 120 90 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MS4P[4:0] L=0.15 W=19 nf=1 mult=1 ad=5.51 as=5.51 pd=38.58 ps=38.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l25 sig_type=std_logic lab=b5,b4,b3,b2,b1}
C {lab_pin.sym} -20 220 0 1 {name=l26 sig_type=std_logic lab=d5,d4,d3,d2,d1}
C {lab_pin.sym} 20 190 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 220 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {S4 pull-up, 19/7.7: drives six S5 inputs (51 um) and the wire, fan-out 2} 120 210 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=MS4N[4:0] L=0.15 W=7.7 nf=1 mult=1 ad=2.233 as=2.233 pd=15.98 ps=15.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 310 0 0 {name=l29 sig_type=std_logic lab=b5,b4,b3,b2,b1}
C {lab_pin.sym} -20 340 0 1 {name=l30 sig_type=std_logic lab=d5,d4,d3,d2,d1}
C {lab_pin.sym} 20 370 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 340 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {S4 pull-down} 120 330 0 0 0.18 0.18 {}
C {capa.sym} 0 480 0 0 {name=CBW[4:0] m=1 value=6f}
C {lab_pin.sym} 0 450 0 0 {name=l33 sig_type=std_logic lab=b5,b4,b3,b2,b1}
C {lab_pin.sym} 0 510 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {estimated wire load along each cell's six S5 inputs} 120 470 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 620 0 0 {name=MLP[1:0] L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 650 0 0 {name=l35 sig_type=std_logic lab=lp}
C {lab_pin.sym} -20 620 0 1 {name=l36 sig_type=std_logic lab=a3,a1}
C {lab_pin.sym} 20 590 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 620 0 0 {name=l38 sig_type=std_logic lab=VDD}
T {OUTP leg, S2 position: lp = NAND3(a1, a3, a5) = OR of the odd impulses; parallel pull-ups (a1, a3: W=6, about the cells' S2 pull-up of 5 for the leg S3 load) turn the leg off with the odd cell's own S2 edge} 120 610 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 740 0 0 {name=MLN1 L=0.15 W=4.5 nf=1 mult=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 710 0 0 {name=l39 sig_type=std_logic lab=lp}
C {lab_pin.sym} -20 740 0 1 {name=l40 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 770 0 0 {name=l41 sig_type=std_logic lab=lpx1}
C {lab_pin.sym} 20 740 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {NAND3 series pull-down, W=4.5 each: brings the leg back on at the odd impulse's end, as fast as the pull-up turns it off, so the tau-wide gap between odd impulses survives (2.1 merged them at slow_hot: leg off all burst); 6 and more slowed lp through the inner nodes} 120 730 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 860 0 0 {name=MLN3 L=0.15 W=4.5 nf=1 mult=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l43 sig_type=std_logic lab=lpx1}
C {lab_pin.sym} -20 860 0 1 {name=l44 sig_type=std_logic lab=a3}
C {lab_pin.sym} 20 890 0 0 {name=l45 sig_type=std_logic lab=lpx2}
C {lab_pin.sym} 20 860 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {NAND3 series pull-down (middle)} 120 850 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 980 0 0 {name=MLN5 L=0.15 W=4.5 nf=1 mult=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 950 0 0 {name=l47 sig_type=std_logic lab=lpx2}
C {lab_pin.sym} -20 980 0 1 {name=l48 sig_type=std_logic lab=a5}
C {lab_pin.sym} 20 1010 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 980 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {NAND3 series pull-down at the rail: a5, the last and smallest lobe, takes the slowest position} 120 970 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MLQ2 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l51 sig_type=std_logic lab=ln}
C {lab_pin.sym} -20 1100 0 1 {name=l52 sig_type=std_logic lab=a2}
C {lab_pin.sym} 20 1070 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1100 0 0 {name=l54 sig_type=std_logic lab=VDD}
T {OUTN leg, S2 position: ln = NAND2(a2, a4), pull-ups as the NAND3's} 120 1090 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1220 0 0 {name=MLQD L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l55 sig_type=std_logic lab=ln}
C {lab_pin.sym} -20 1220 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1190 0 0 {name=l57 sig_type=std_logic lab=ln}
C {lab_pin.sym} 20 1220 0 0 {name=l58 sig_type=std_logic lab=VDD}
T {dummy pull-up drain (source tied to drain, off): ln carries the same three PMOS drains as lp} 120 1210 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1340 0 0 {name=MLM2 L=0.15 W=3.5 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1310 0 0 {name=l59 sig_type=std_logic lab=ln}
C {lab_pin.sym} -20 1340 0 1 {name=l60 sig_type=std_logic lab=a2}
C {lab_pin.sym} 20 1370 0 0 {name=l61 sig_type=std_logic lab=lnx1}
C {lab_pin.sym} 20 1340 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {NAND2 series pull-down, W=3.5 each: as the NAND3's stack, balanced against the pull-ups} 120 1330 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1460 0 0 {name=MLM4 L=0.15 W=3.5 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l63 sig_type=std_logic lab=lnx1}
C {lab_pin.sym} -20 1460 0 1 {name=l64 sig_type=std_logic lab=a4}
C {lab_pin.sym} 20 1490 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1460 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {NAND2 series pull-down at the rail} 120 1450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1580 0 0 {name=MLE[1:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1550 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1580 0 1 {name=l68 sig_type=std_logic lab=a4,a2}
C {lab_pin.sym} 20 1610 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1580 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {dummy gates: a2 and a4 see about the NMOS gate width that a1, a3, a5 see in the NAND3 (3.5 + 0.42 against 4.5)} 120 1570 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 620 0 0 {name=MLS3P[1:0] L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 650 0 0 {name=l71 sig_type=std_logic lab=ln3,lp3}
C {lab_pin.sym} 1580 620 0 1 {name=l72 sig_type=std_logic lab=ln,lp}
C {lab_pin.sym} 1620 590 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 620 0 0 {name=l74 sig_type=std_logic lab=VDD}
T {leg S3, 6/3: the cells' S3 at the leg's lighter load (each leg S5 drives 6 um of NMOS gate, not a 12 um PMOS gate), same fan-out 2} 1720 610 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 740 0 0 {name=MLS3N[1:0] L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 710 0 0 {name=l75 sig_type=std_logic lab=ln3,lp3}
C {lab_pin.sym} 1580 740 0 1 {name=l76 sig_type=std_logic lab=ln,lp}
C {lab_pin.sym} 1620 770 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 740 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {leg S3 pull-down} 1720 730 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 860 0 0 {name=MLS4P[1:0] L=0.15 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 890 0 0 {name=l79 sig_type=std_logic lab=bn,bp}
C {lab_pin.sym} 1580 860 0 1 {name=l80 sig_type=std_logic lab=ln3,lp3}
C {lab_pin.sym} 1620 830 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 860 0 0 {name=l82 sig_type=std_logic lab=VDD}
T {leg S4, 12/6, six leg S5 inputs (36 um), fan-out 2 as the cells' S4} 1720 850 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 980 0 0 {name=MLS4N[1:0] L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 950 0 0 {name=l83 sig_type=std_logic lab=bn,bp}
C {lab_pin.sym} 1580 980 0 1 {name=l84 sig_type=std_logic lab=ln3,lp3}
C {lab_pin.sym} 1620 1010 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 980 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {leg S4 pull-down} 1720 970 0 0 0.18 0.18 {}
C {capa.sym} 1600 1120 0 0 {name=CLBW[1:0] m=1 value=6f}
C {lab_pin.sym} 1600 1090 0 0 {name=l87 sig_type=std_logic lab=bn,bp}
C {lab_pin.sym} 1600 1150 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {estimated wire load along each leg's six S5 inverters} 1720 1110 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1260 0 0 {name=MGPP[5:0] L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1290 0 0 {name=l89 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 1580 1260 0 1 {name=l90 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1620 1230 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1260 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {OUTP leg S5: six unit inverters (4/2) on gnp, each 3 NMOS gates of 2 um (6 um): faster than a PMOS gate, so the leg's three pulses stay apart} 1720 1250 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1380 0 0 {name=MGPN[5:0] L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1350 0 0 {name=l93 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 1580 1380 0 1 {name=l94 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1620 1410 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1380 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {OUTP leg S5 pull-down: turns the leg off} 1720 1370 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=MGNP[5:0] L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 0 {name=l97 sig_type=std_logic lab=gnn}
C {lab_pin.sym} 1580 1500 0 1 {name=l98 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1620 1470 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1500 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {OUTN leg S5, as OUTP's} 1720 1490 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1620 0 0 {name=MGNN[5:0] L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1590 0 0 {name=l101 sig_type=std_logic lab=gnn}
C {lab_pin.sym} 1580 1620 0 1 {name=l102 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1620 1650 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1620 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {OUTN leg S5 pull-down} 1720 1610 0 0 0.18 0.18 {}
C {capa.sym} 1600 1760 0 0 {name=CGW[1:0] m=1 value=10f}
C {lab_pin.sym} 1600 1730 0 0 {name=l105 sig_type=std_logic lab=gnn,gnp}
C {lab_pin.sym} 1600 1790 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {estimated wire load of each leg's gate net along the array} 1720 1750 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -500 0 0 {name=MS5P1[1:0] L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -470 0 0 {name=l107 sig_type=std_logic lab=pg1}
C {lab_pin.sym} 3180 -500 0 1 {name=l108 sig_type=std_logic lab=b1}
C {lab_pin.sym} 3220 -530 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 -500 0 0 {name=l110 sig_type=std_logic lab=VDD}
T {cell 1 S5, one per unit (2 units): 6/2.5 drives one unit PMOS gate (12 um, with Miller) and its wire, fan-out about 1.8: at 4.5/1.9 the gate reached only 0.25 VDD at slow_hot with tau 115 ps} 3320 -510 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -380 0 0 {name=MS5N1[1:0] L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -410 0 0 {name=l111 sig_type=std_logic lab=pg1}
C {lab_pin.sym} 3180 -380 0 1 {name=l112 sig_type=std_logic lab=b1}
C {lab_pin.sym} 3220 -350 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 -380 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {cell 1 S5 pull-down: turns the unit PMOS on} 3320 -390 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -260 0 0 {name=MD5P1[3:0] L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -230 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3180 -260 0 1 {name=l116 sig_type=std_logic lab=b1}
C {lab_pin.sym} 3220 -290 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 -260 0 0 {name=l118 sig_type=std_logic lab=VDD}
T {cell 1 dummy S5 inputs (4), drain tied to source: S4 of cell 1 sees six S5 inputs like every cell} 3320 -270 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -140 0 0 {name=MD5N1[3:0] L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -170 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3180 -140 0 1 {name=l120 sig_type=std_logic lab=b1}
C {lab_pin.sym} 3220 -110 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 -140 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {cell 1 dummy S5 inputs, NMOS half} 3320 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -20 0 0 {name=MUP1[1:0] L=0.15 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 10 0 0 {name=l123 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 3180 -20 0 1 {name=l124 sig_type=std_logic lab=pg1}
C {lab_pin.sym} 3220 -50 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 -20 0 0 {name=l126 sig_type=std_logic lab=VDD}
T {cell 1 unit PMOS on OUTP, W=12 (2 units, lobe weight; 2, 4, 6, 4, 2 units): the slow_cold swing follows the gate width there, which the leg overlap and gate width rows bound, so the swing margin comes from the unit: first burst at slow_cold, code 5 (quick runs of the macro) 1.05 Vpp at W=10, 1.15 at 11.5, 1.19 at 12; the pulse bench's third burst there 1.06 Vpp at W=11 and 1.12 at W=12, where tt takes 16.1 pJ (15.2 at W=10)} 3320 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 100 0 0 {name=MUD1[1:0] L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 130 0 0 {name=l127 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 3180 100 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 70 0 0 {name=l129 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 3220 100 0 0 {name=l130 sig_type=std_logic lab=VDD}
T {cell 1 dummy on OUTN: W=6, half width, source tied to drain, gate at VDD: the drain area and overlap of one W=12 drain, no leakage path (R14)} 3320 90 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 220 0 0 {name=MUNP1[1:0] L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 190 0 0 {name=l131 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 3180 220 0 1 {name=l132 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 3220 250 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 220 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {unit NMOS on OUTP, W=2: 18 in parallel (36 um) give about 20 ohm at rest, which damps pad, bond and load} 3320 210 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 340 0 0 {name=MUNN1[1:0] L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 310 0 0 {name=l135 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 3180 340 0 1 {name=l136 sig_type=std_logic lab=gnn}
C {lab_pin.sym} 3220 370 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 340 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {unit NMOS on OUTN, same size} 3320 330 0 0 0.18 0.18 {}
C {capa.sym} 3200 480 0 0 {name=CPG1 m=1 value=4f}
C {lab_pin.sym} 3200 450 0 0 {name=l139 sig_type=std_logic lab=pg1}
C {lab_pin.sym} 3200 510 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {estimated wire of pg1, 2 fF a unit} 3320 470 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -500 0 0 {name=MS5P2[3:0] L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -470 0 0 {name=l141 sig_type=std_logic lab=pg2}
C {lab_pin.sym} 4780 -500 0 1 {name=l142 sig_type=std_logic lab=b2}
C {lab_pin.sym} 4820 -530 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4820 -500 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {cell 2 S5 (4 units), as cell 1's} 4920 -510 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -380 0 0 {name=MS5N2[3:0] L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -410 0 0 {name=l145 sig_type=std_logic lab=pg2}
C {lab_pin.sym} 4780 -380 0 1 {name=l146 sig_type=std_logic lab=b2}
C {lab_pin.sym} 4820 -350 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 -380 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {cell 2 S5 pull-down} 4920 -390 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -260 0 0 {name=MD5P2[1:0] L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -230 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4780 -260 0 1 {name=l150 sig_type=std_logic lab=b2}
C {lab_pin.sym} 4820 -290 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4820 -260 0 0 {name=l152 sig_type=std_logic lab=VDD}
T {cell 2 dummy S5 inputs (2): six S5 inputs on every S4} 4920 -270 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -140 0 0 {name=MD5N2[1:0] L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -170 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4780 -140 0 1 {name=l154 sig_type=std_logic lab=b2}
C {lab_pin.sym} 4820 -110 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 -140 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {cell 2 dummy S5 inputs, NMOS half} 4920 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -20 0 0 {name=MUP2[3:0] L=0.15 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 10 0 0 {name=l157 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 4780 -20 0 1 {name=l158 sig_type=std_logic lab=pg2}
C {lab_pin.sym} 4820 -50 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4820 -20 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {cell 2 unit PMOS on OUTN (even cell), W=12, 4 units} 4920 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 100 0 0 {name=MUD2[3:0] L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 130 0 0 {name=l161 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 4780 100 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4820 70 0 0 {name=l163 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 4820 100 0 0 {name=l164 sig_type=std_logic lab=VDD}
T {cell 2 non-conducting dummy on OUTP (as cell 1's)} 4920 90 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 220 0 0 {name=MUNP2[3:0] L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 190 0 0 {name=l165 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 4780 220 0 1 {name=l166 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 4820 250 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 220 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {unit NMOS on OUTP, W=2} 4920 210 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 340 0 0 {name=MUNN2[3:0] L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 310 0 0 {name=l169 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 4780 340 0 1 {name=l170 sig_type=std_logic lab=gnn}
C {lab_pin.sym} 4820 370 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 340 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {unit NMOS on OUTN, W=2} 4920 330 0 0 0.18 0.18 {}
C {capa.sym} 4800 480 0 0 {name=CPG2 m=1 value=8f}
C {lab_pin.sym} 4800 450 0 0 {name=l173 sig_type=std_logic lab=pg2}
C {lab_pin.sym} 4800 510 0 0 {name=l174 sig_type=std_logic lab=VSS}
T {estimated wire of pg2, 2 fF a unit} 4920 470 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 -500 0 0 {name=MS5P3[5:0] L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 -470 0 0 {name=l175 sig_type=std_logic lab=pg3}
C {lab_pin.sym} 6380 -500 0 1 {name=l176 sig_type=std_logic lab=b3}
C {lab_pin.sym} 6420 -530 0 0 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6420 -500 0 0 {name=l178 sig_type=std_logic lab=VDD}
T {cell 3 S5 (6 units, no dummy)} 6520 -510 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 6400 -380 0 0 {name=MS5N3[5:0] L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 -410 0 0 {name=l179 sig_type=std_logic lab=pg3}
C {lab_pin.sym} 6380 -380 0 1 {name=l180 sig_type=std_logic lab=b3}
C {lab_pin.sym} 6420 -350 0 0 {name=l181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6420 -380 0 0 {name=l182 sig_type=std_logic lab=VSS}
T {cell 3 S5 pull-down} 6520 -390 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 -20 0 0 {name=MUP3[5:0] L=0.15 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 10 0 0 {name=l183 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 6380 -20 0 1 {name=l184 sig_type=std_logic lab=pg3}
C {lab_pin.sym} 6420 -50 0 0 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6420 -20 0 0 {name=l186 sig_type=std_logic lab=VDD}
T {cell 3 unit PMOS on OUTP, W=12, 6 units (the peak lobe)} 6520 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 100 0 0 {name=MUD3[5:0] L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 130 0 0 {name=l187 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 6380 100 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6420 70 0 0 {name=l189 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 6420 100 0 0 {name=l190 sig_type=std_logic lab=VDD}
T {cell 3 non-conducting dummy on OUTN} 6520 90 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 6400 220 0 0 {name=MUNP3[5:0] L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 190 0 0 {name=l191 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 6380 220 0 1 {name=l192 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 6420 250 0 0 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6420 220 0 0 {name=l194 sig_type=std_logic lab=VSS}
T {unit NMOS on OUTP, W=2} 6520 210 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 6400 340 0 0 {name=MUNN3[5:0] L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 310 0 0 {name=l195 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 6380 340 0 1 {name=l196 sig_type=std_logic lab=gnn}
C {lab_pin.sym} 6420 370 0 0 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6420 340 0 0 {name=l198 sig_type=std_logic lab=VSS}
T {unit NMOS on OUTN, W=2} 6520 330 0 0 0.18 0.18 {}
C {capa.sym} 6400 480 0 0 {name=CPG3 m=1 value=12f}
C {lab_pin.sym} 6400 450 0 0 {name=l199 sig_type=std_logic lab=pg3}
C {lab_pin.sym} 6400 510 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {estimated wire of pg3, 2 fF a unit} 6520 470 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 800 0 0 {name=MS5P4[3:0] L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 830 0 0 {name=l201 sig_type=std_logic lab=pg4}
C {lab_pin.sym} 3180 800 0 1 {name=l202 sig_type=std_logic lab=b4}
C {lab_pin.sym} 3220 770 0 0 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 800 0 0 {name=l204 sig_type=std_logic lab=VDD}
T {cell 4 S5 (4 units)} 3320 790 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 920 0 0 {name=MS5N4[3:0] L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 890 0 0 {name=l205 sig_type=std_logic lab=pg4}
C {lab_pin.sym} 3180 920 0 1 {name=l206 sig_type=std_logic lab=b4}
C {lab_pin.sym} 3220 950 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 920 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {cell 4 S5 pull-down} 3320 910 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1040 0 0 {name=MD5P4[1:0] L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1070 0 0 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3180 1040 0 1 {name=l210 sig_type=std_logic lab=b4}
C {lab_pin.sym} 3220 1010 0 0 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 1040 0 0 {name=l212 sig_type=std_logic lab=VDD}
T {cell 4 dummy S5 inputs (2)} 3320 1030 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1160 0 0 {name=MD5N4[1:0] L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1130 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3180 1160 0 1 {name=l214 sig_type=std_logic lab=b4}
C {lab_pin.sym} 3220 1190 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 1160 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {cell 4 dummy S5 inputs, NMOS half} 3320 1150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1280 0 0 {name=MUP4[3:0] L=0.15 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1310 0 0 {name=l217 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 3180 1280 0 1 {name=l218 sig_type=std_logic lab=pg4}
C {lab_pin.sym} 3220 1250 0 0 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 1280 0 0 {name=l220 sig_type=std_logic lab=VDD}
T {cell 4 unit PMOS on OUTN, W=12, 4 units} 3320 1270 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1400 0 0 {name=MUD4[3:0] L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1430 0 0 {name=l221 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 3180 1400 0 1 {name=l222 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 1370 0 0 {name=l223 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 3220 1400 0 0 {name=l224 sig_type=std_logic lab=VDD}
T {cell 4 non-conducting dummy on OUTP} 3320 1390 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1520 0 0 {name=MUNP4[3:0] L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1490 0 0 {name=l225 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 3180 1520 0 1 {name=l226 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 3220 1550 0 0 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 1520 0 0 {name=l228 sig_type=std_logic lab=VSS}
T {unit NMOS on OUTP, W=2} 3320 1510 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1640 0 0 {name=MUNN4[3:0] L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1610 0 0 {name=l229 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 3180 1640 0 1 {name=l230 sig_type=std_logic lab=gnn}
C {lab_pin.sym} 3220 1670 0 0 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 1640 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {unit NMOS on OUTN, W=2} 3320 1630 0 0 0.18 0.18 {}
C {capa.sym} 3200 1780 0 0 {name=CPG4 m=1 value=8f}
C {lab_pin.sym} 3200 1750 0 0 {name=l233 sig_type=std_logic lab=pg4}
C {lab_pin.sym} 3200 1810 0 0 {name=l234 sig_type=std_logic lab=VSS}
T {estimated wire of pg4, 2 fF a unit} 3320 1770 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 800 0 0 {name=MS5P5[1:0] L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 830 0 0 {name=l235 sig_type=std_logic lab=pg5}
C {lab_pin.sym} 4780 800 0 1 {name=l236 sig_type=std_logic lab=b5}
C {lab_pin.sym} 4820 770 0 0 {name=l237 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4820 800 0 0 {name=l238 sig_type=std_logic lab=VDD}
T {cell 5 S5 (2 units)} 4920 790 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 920 0 0 {name=MS5N5[1:0] L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 890 0 0 {name=l239 sig_type=std_logic lab=pg5}
C {lab_pin.sym} 4780 920 0 1 {name=l240 sig_type=std_logic lab=b5}
C {lab_pin.sym} 4820 950 0 0 {name=l241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 920 0 0 {name=l242 sig_type=std_logic lab=VSS}
T {cell 5 S5 pull-down} 4920 910 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 1040 0 0 {name=MD5P5[3:0] L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 1070 0 0 {name=l243 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4780 1040 0 1 {name=l244 sig_type=std_logic lab=b5}
C {lab_pin.sym} 4820 1010 0 0 {name=l245 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4820 1040 0 0 {name=l246 sig_type=std_logic lab=VDD}
T {cell 5 dummy S5 inputs (4)} 4920 1030 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1160 0 0 {name=MD5N5[3:0] L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 1130 0 0 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4780 1160 0 1 {name=l248 sig_type=std_logic lab=b5}
C {lab_pin.sym} 4820 1190 0 0 {name=l249 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 1160 0 0 {name=l250 sig_type=std_logic lab=VSS}
T {cell 5 dummy S5 inputs, NMOS half} 4920 1150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 1280 0 0 {name=MUP5[1:0] L=0.15 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 1310 0 0 {name=l251 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 4780 1280 0 1 {name=l252 sig_type=std_logic lab=pg5}
C {lab_pin.sym} 4820 1250 0 0 {name=l253 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4820 1280 0 0 {name=l254 sig_type=std_logic lab=VDD}
T {cell 5 unit PMOS on OUTP, W=12, 2 units} 4920 1270 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 1400 0 0 {name=MUD5[1:0] L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 1430 0 0 {name=l255 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 4780 1400 0 1 {name=l256 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4820 1370 0 0 {name=l257 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 4820 1400 0 0 {name=l258 sig_type=std_logic lab=VDD}
T {cell 5 non-conducting dummy on OUTN} 4920 1390 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1520 0 0 {name=MUNP5[1:0] L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 1490 0 0 {name=l259 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 4780 1520 0 1 {name=l260 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 4820 1550 0 0 {name=l261 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 1520 0 0 {name=l262 sig_type=std_logic lab=VSS}
T {unit NMOS on OUTP, W=2} 4920 1510 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1640 0 0 {name=MUNN5[1:0] L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 1610 0 0 {name=l263 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 4780 1640 0 1 {name=l264 sig_type=std_logic lab=gnn}
C {lab_pin.sym} 4820 1670 0 0 {name=l265 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 1640 0 0 {name=l266 sig_type=std_logic lab=VSS}
T {unit NMOS on OUTN, W=2} 4920 1630 0 0 0.18 0.18 {}
C {capa.sym} 4800 1780 0 0 {name=CPG5 m=1 value=4f}
C {lab_pin.sym} 4800 1750 0 0 {name=l267 sig_type=std_logic lab=pg5}
C {lab_pin.sym} 4800 1810 0 0 {name=l268 sig_type=std_logic lab=VSS}
T {estimated wire of pg5, 2 fF a unit} 4920 1770 0 0 0.18 0.18 {}
C {capa.sym} 6400 800 0 0 {name=COW[1:0] m=1 value=30f}
C {lab_pin.sym} 6400 770 0 0 {name=l269 sig_type=std_logic lab=OUTN,OUTP}
C {lab_pin.sym} 6400 830 0 0 {name=l270 sig_type=std_logic lab=VSS}
T {estimated wire load of the OUTP and OUTN buses to the pads} 6520 790 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 6400 960 0 0 {name=MDEC[59:0] L=4 W=50 nf=1 mult=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 930 0 0 {name=l271 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6380 960 0 1 {name=l272 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6420 990 0 0 {name=l273 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6420 960 0 0 {name=l274 sig_type=std_logic lab=VSS}
T {macro decoupling: 60 NMOS of 200 um2 gate (about 1.7 pF each, 100 pF in all); L=4 keeps the channel resistance low at 4 GHz} 6520 950 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 620 0 0 {name=MLP5 L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 650 0 0 {name=l901 sig_type=std_logic lab=lp}
C {lab_pin.sym} -620 620 0 1 {name=l902 sig_type=std_logic lab=a5}
C {lab_pin.sym} -580 590 0 0 {name=l903 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -580 620 0 0 {name=l904 sig_type=std_logic lab=VDD}
T {NAND3 pull-up on a5, W=10: a5 sits at the rail end of the stack, so this device also charges both inner nodes through MLN1 and MLN3; at W=6 the leg missed lobe 5 at slow_cold (block bench, tau 115 ps)} -900 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 1100 0 0 {name=MLQ4 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 1130 0 0 {name=l905 sig_type=std_logic lab=ln}
C {lab_pin.sym} -620 1100 0 1 {name=l906 sig_type=std_logic lab=a4}
C {lab_pin.sym} -580 1070 0 0 {name=l907 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -580 1100 0 0 {name=l908 sig_type=std_logic lab=VDD}
T {NAND2 pull-up on a4, W=8: a4 sits at the rail end of the stack and charges the inner node through MLM2 as well} -900 1040 0 0 0.18 0.18 {}
