v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {impulse_former: leaf cell of the enamel-burst transmitter, drawn by hand (the schematic is the source).} -900 -760 0 0 0.4 0.4 {}
T {Runs on the timing rail VDD = VDDT (about 1.5 V, 1.45 to 1.55 V). imp_k = NOR2(T(k-1), tkb_k), tkb_k = NAND2(T(k), ok), ok = EN and RDY:} -900 -710 0 0 0.25 0.25 {}
T {high from the fall of T(k-1) to the fall of T(k). PU_k = imp_k through two inverters: active high, LOW at rest and while ok is low,} -900 -680 0 0 0.25 0.25 {}
T {at the rail (about 1.5 V) while high. The leg signals are no longer made here: the driver takes its leg pull-down path from its own PU stages.} -900 -650 0 0 0.25 0.25 {}
T {ok gates the tap gate (NAND2) instead of a third NOR input: a two-high PMOS stack starts the impulse at 1.5 V (three in series were too slow).} -900 -620 0 0 0.25 0.25 {}
T {Arrays [4:0] are the five impulses k = 5..1 (element 4 is k = 5). Every tap T1..T4 sees one NOR input (8 P, 1.2 N) and one tap gate input (5 P, 1.0 N): 15.2 um of gate. T0 (NOR input only) and T5 (tap gate only) are evened out by the delay line's own dummies; dummies here as well counted them twice (tap skew 5.2 to 6.3 % at tt in the macro).} -900 -590 0 0 0.25 0.25 {}
C {ipin.sym} -900 -500 0 0 {name=p1 lab=T0}
C {ipin.sym} -900 -470 0 0 {name=p2 lab=T1}
C {ipin.sym} -900 -440 0 0 {name=p3 lab=T2}
C {ipin.sym} -900 -410 0 0 {name=p4 lab=T3}
C {ipin.sym} -900 -380 0 0 {name=p5 lab=T4}
C {ipin.sym} -900 -350 0 0 {name=p6 lab=T5}
C {ipin.sym} -900 -320 0 0 {name=p7 lab=EN}
C {ipin.sym} -900 -290 0 0 {name=p8 lab=RDY}
C {opin.sym} -900 -260 0 0 {name=p9 lab=PU1}
C {opin.sym} -900 -230 0 0 {name=p10 lab=PU2}
C {opin.sym} -900 -200 0 0 {name=p11 lab=PU3}
C {opin.sym} -900 -170 0 0 {name=p12 lab=PU4}
C {opin.sym} -900 -140 0 0 {name=p13 lab=PU5}
C {iopin.sym} -900 -110 0 0 {name=p14 lab=VDD}
C {iopin.sym} -900 -80 0 0 {name=p15 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MOK1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -470 0 0 {name=l1 sig_type=std_logic lab=okb}
C {lab_pin.sym} -20 -500 0 1 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -530 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -500 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {okb = NAND(EN, RDY): static inputs, minimum size} 120 -510 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=MOK2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -350 0 0 {name=l5 sig_type=std_logic lab=okb}
C {lab_pin.sym} -20 -380 0 1 {name=l6 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 20 -410 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -380 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {NAND pull-up, second input} 120 -390 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -260 0 0 {name=MOK3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -290 0 0 {name=l9 sig_type=std_logic lab=okb}
C {lab_pin.sym} -20 -260 0 1 {name=l10 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -230 0 0 {name=l11 sig_type=std_logic lab=nok}
C {lab_pin.sym} 20 -260 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {NAND series pull-down, twice minimum for the stack (static)} 120 -270 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MOK4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l13 sig_type=std_logic lab=nok}
C {lab_pin.sym} -20 -140 0 1 {name=l14 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 20 -110 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -140 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {NAND series pull-down} 120 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -20 0 0 {name=MOKP L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l17 sig_type=std_logic lab=ok}
C {lab_pin.sym} -20 -20 0 1 {name=l18 sig_type=std_logic lab=okb}
C {lab_pin.sym} 20 -50 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -20 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {ok = not okb, for the five tap gates (static; 2:1 for a balanced inverter)} 120 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MOKN L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l21 sig_type=std_logic lab=ok}
C {lab_pin.sym} -20 100 0 1 {name=l22 sig_type=std_logic lab=okb}
C {lab_pin.sym} 20 130 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {ok inverter pull-down} 120 90 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -500 0 0 {name=MTP[4:0] L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -470 0 0 {name=l25 sig_type=std_logic lab=t5b,t4b,t3b,t2b,t1b}
C {lab_pin.sym} 880 -500 0 1 {name=l26 sig_type=std_logic lab=T5,T4,T3,T2,T1}
C {lab_pin.sym} 920 -530 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -500 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {tap gate NAND2(T(k), ok) pull-up on T(k), W=5: its rise ends impulse k through MXD; kept at 5 (a wider one loads every tap and moves the line); the width is set with MXD (2.6 with MXD 3.5 gave 126 to 132 ps at tau 115 ps, block bench, 1.5 V rail)} 1020 -510 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -380 0 0 {name=MTQ[4:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -350 0 0 {name=l29 sig_type=std_logic lab=t5b,t4b,t3b,t2b,t1b}
C {lab_pin.sym} 880 -380 0 1 {name=l30 sig_type=std_logic lab=ok}
C {lab_pin.sym} 920 -410 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -380 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {tap gate pull-up on ok: static, minimum width; holds tkb high (every impulse off) while ok is low} 1020 -390 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -260 0 0 {name=MTN[4:0] L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -290 0 0 {name=l33 sig_type=std_logic lab=t5b,t4b,t3b,t2b,t1b}
C {lab_pin.sym} 880 -260 0 1 {name=l34 sig_type=std_logic lab=T5,T4,T3,T2,T1}
C {lab_pin.sym} 920 -230 0 0 {name=l35 sig_type=std_logic lab=tn5,tn4,tn3,tn2,tn1}
C {lab_pin.sym} 920 -260 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {tap gate series pull-down on T(k), W=1.0 (the present tap load): its edge (T(k) rising, at reset) times nothing} 1020 -270 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -140 0 0 {name=MTO[4:0] L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -170 0 0 {name=l37 sig_type=std_logic lab=tn5,tn4,tn3,tn2,tn1}
C {lab_pin.sym} 880 -140 0 1 {name=l38 sig_type=std_logic lab=ok}
C {lab_pin.sym} 920 -110 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -140 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {tap gate series pull-down on ok, as MTN} 1020 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -20 0 0 {name=MXA[4:0] L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 10 0 0 {name=l41 sig_type=std_logic lab=x5,x4,x3,x2,x1}
C {lab_pin.sym} 880 -20 0 1 {name=l42 sig_type=std_logic lab=t5b,t4b,t3b,t2b,t1b}
C {lab_pin.sym} 920 -50 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -20 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {impulse NOR2 series pull-up on tkb (rail side), W=8: the two-high stack sets the start; at 3.3 its slow rise (80 ps at slow_cold) moved the impulse width by -38 ps at slow_cold and +17 ps at fast_hot; at 8 about -17 and +6 ps} 1020 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MXB[4:0] L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 130 0 0 {name=l45 sig_type=std_logic lab=i5,i4,i3,i2,i1}
C {lab_pin.sym} 880 100 0 1 {name=l46 sig_type=std_logic lab=T4,T3,T2,T1,T0}
C {lab_pin.sym} 920 70 0 0 {name=l47 sig_type=std_logic lab=x5,x4,x3,x2,x1}
C {lab_pin.sym} 920 100 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {NOR2 pull-up next to the output: T(k-1) falling starts impulse k (W=8, as MXA: the start edge's corner spread falls with the stack's strength; tap load up by 4.7 um)} 1020 90 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=MXC[4:0] L=0.15 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 190 0 0 {name=l49 sig_type=std_logic lab=i5,i4,i3,i2,i1}
C {lab_pin.sym} 880 220 0 1 {name=l50 sig_type=std_logic lab=T4,T3,T2,T1,T0}
C {lab_pin.sym} 920 250 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 220 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {NOR2 pull-down on T(k-1): holds the impulse off at rest (W=1.2, the present tap load)} 1020 210 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 340 0 0 {name=MXD1 L=0.15 W=7.05 nf=1 mult=1 ad=2.044 as=2.044 pd=14.68 ps=14.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 310 0 0 {name=l53k1 sig_type=std_logic lab=i1}
C {lab_pin.sym} 880 340 0 1 {name=l54k1 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 920 370 0 0 {name=l55k1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 340 0 0 {name=l56k1 sig_type=std_logic lab=VSS}
T {NOR2 pull-down on tkb: ends impulse k, one stage after its start (tkb rise, then this device), so its width sets how much wider than its tap the impulse is. One device a cell, sized against the tap it times: the line's taps are not equal (delay bench at code 4: T1 about 2.5 % short, T4 about 2.2 % long, at every corner), and the driver's gate pulses are judged against the mean tap, so each end is set for a width near the mean tap: MXD1 7.05 (weaker, +2.5 ps), MXD2 7.75, MXD3 8.4, MXD4 9.1 (stronger, -2.3 ps) about an 8 um centre (about 2.5 ps per um at tt). With every cell at 8 the impulses followed their own taps (w4 - tau +7.3 ps at tt) and the gate widths spread 7 % over the cells. Only MXD4 is above 8: at slow_cold a stronger end on every cell (9 to 11) cut the impulses while the i node still rose (0.86 and 0.36 Vpp).} 1020 330 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 340 0 0 {name=MXD2 L=0.15 W=7.75 nf=1 mult=1 ad=2.248 as=2.248 pd=16.08 ps=16.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 310 0 0 {name=l53k2 sig_type=std_logic lab=i2}
C {lab_pin.sym} 3280 340 0 1 {name=l54k2 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 3320 370 0 0 {name=l55k2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 340 0 0 {name=l56k2 sig_type=std_logic lab=VSS}
T {cell 2 end pull-down, W=7.75: T2 about 0.7 % short (see MXD1)} 3420 330 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 340 0 0 {name=MXD3 L=0.15 W=8.4 nf=1 mult=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5720 310 0 0 {name=l53k3 sig_type=std_logic lab=i3}
C {lab_pin.sym} 5680 340 0 1 {name=l54k3 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 5720 370 0 0 {name=l55k3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5720 340 0 0 {name=l56k3 sig_type=std_logic lab=VSS}
T {cell 3 end pull-down, W=8.4: T3 about 0.8 % long (see MXD1)} 5820 330 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 8100 340 0 0 {name=MXD4 L=0.15 W=9.1 nf=1 mult=1 ad=2.639 as=2.639 pd=18.78 ps=18.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8120 310 0 0 {name=l53k4 sig_type=std_logic lab=i4}
C {lab_pin.sym} 8080 340 0 1 {name=l54k4 sig_type=std_logic lab=t4b}
C {lab_pin.sym} 8120 370 0 0 {name=l55k4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8120 340 0 0 {name=l56k4 sig_type=std_logic lab=VSS}
T {cell 4 end pull-down, W=9.1: T4, the longest tap (about 2.2 % long; see MXD1)} 8220 330 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 10500 340 0 0 {name=MXD5 L=0.15 W=6.45 nf=1 mult=1 ad=1.87 as=1.87 pd=13.48 ps=13.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10520 310 0 0 {name=l53k5 sig_type=std_logic lab=i5}
C {lab_pin.sym} 10480 340 0 1 {name=l54k5 sig_type=std_logic lab=t5b}
C {lab_pin.sym} 10520 370 0 0 {name=l55k5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 10520 340 0 0 {name=l56k5 sig_type=std_logic lab=VSS}
T {cell 5 end pull-down, W=6.45: T5 carries trig_det's lock-out gates and the line's own dummy, not a NOR input, and its fall ends impulse 5 about 4 ps earlier than a NOR-loaded tap would (w5 - d5 +0.8 ps against +5 ps for cells 1 to 4 at tt; -6.4 against -2 at fast_cold, cell 5 the narrowest gate there, -13.6 %). At 6.45 cell 5 sits with the others at tt and fast_cold; it stays the widest at slow_cold (the supply has drooped by the last lobe), +8.3 % there (quick runs)} 10620 330 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 460 0 0 {name=MJP[4:0] L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l57 sig_type=std_logic lab=j5,j4,j3,j2,j1}
C {lab_pin.sym} 880 460 0 1 {name=l58 sig_type=std_logic lab=i5,i4,i3,i2,i1}
C {lab_pin.sym} 920 430 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 460 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {impulse buffer stage 1 (j = not imp), 6/2.6: fan-out about 2 to stage 2; at 2.4/1.2 the slow j edges (60 ps) turned the PU inverter's threshold shift over corners into -15 ps (slow_cold) to +5 ps (fast_hot) of width} 1020 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 580 0 0 {name=MJN[4:0] L=0.15 W=2.6 nf=1 mult=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 550 0 0 {name=l61 sig_type=std_logic lab=j5,j4,j3,j2,j1}
C {lab_pin.sym} 880 580 0 1 {name=l62 sig_type=std_logic lab=i5,i4,i3,i2,i1}
C {lab_pin.sym} 920 610 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 580 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {impulse buffer stage 1 pull-down} 1020 570 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=MBP[4:0] L=0.15 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 730 0 0 {name=l65 sig_type=std_logic lab=PU5,PU4,PU3,PU2,PU1}
C {lab_pin.sym} 880 700 0 1 {name=l66 sig_type=std_logic lab=j5,j4,j3,j2,j1}
C {lab_pin.sym} 920 670 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 700 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {impulse buffer stage 2 (PU), 12/4.8: drives the driver's first stage (14.6 um, ratioed for the VDD domain) and the wire, fan-out about 1.4; at 6/2.4 PU reached only 1.07 V at slow_cold (driver dead)} 1020 690 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 820 0 0 {name=MBN[4:0] L=0.15 W=5.1 nf=1 mult=1 ad=1.479 as=1.479 pd=10.78 ps=10.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 790 0 0 {name=l69 sig_type=std_logic lab=PU5,PU4,PU3,PU2,PU1}
C {lab_pin.sym} 880 820 0 1 {name=l70 sig_type=std_logic lab=j5,j4,j3,j2,j1}
C {lab_pin.sym} 920 850 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 820 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {impulse buffer stage 2 pull-down, W=5.1: holds PU low at rest and ends the PU pulse; against MBP 12 it sets the PU width at half the rail (about -5 ps per um at tt): at 4.8 the impulses were +3 to +7 ps wider than tau at tt, at 6.5 -5 to 0 ps; 5.1 takes about 2 ps off every corner} 1020 810 0 0 0.18 0.18 {}
C {capa.sym} 900 960 0 0 {name=CXW[4:0] m=1 value=5f}
C {lab_pin.sym} 900 930 0 0 {name=l73 sig_type=std_logic lab=PU5,PU4,PU3,PU2,PU1}
C {lab_pin.sym} 900 990 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {estimated wire load of each impulse line to the driver} 1020 950 0 0 0.18 0.18 {}
