v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trig_det: leaf cell of the enamel-burst transmitter. Net labels on every pin join the devices; the text beside each device gives the reason for its size.} -900 -320 0 0 0.4 0.4 {}
T {outputs: T0} -900 -550 0 0 0.25 0.25 {}
T {Schmitt input stage: TRIG (through the bench's 50 ohm) to sxb, inverted} -900 -520 0 0 0.25 0.25 {}
T {restoring buffers: ts is TRIG's level, tsb its inverse} -900 -490 0 0 0.25 0.25 {}
T {ok = EN and RDY} -900 -460 0 0 0.25 0.25 {}
T {arm latch a: set while ok and TRIG high, cleared while ok is low} -900 -430 0 0 0.25 0.25 {}
T {set: sb = not(ok and a and tsb and T5): fire on TRIG low once armed and the line is idle} -900 -400 0 0 0.25 0.25 {}
T {reset: rb = not(okb or (ts and t5b)): T0 rises only with TRIG high after T5 has fallen, or at once when ok is low} -900 -370 0 0 0.25 0.25 {}
T {fire latch: l high from the fire until the reset; lb is T0 before buffering} -900 -340 0 0 0.25 0.25 {}
T {T0 buffer: two inverters, the last sized like a delay-line stage so T0's edge matches a tap's} -900 -310 0 0 0.25 0.25 {}
C {ipin.sym} -900 -200 0 0 {name=p1 lab=TRIG}
C {ipin.sym} -900 -160 0 0 {name=p2 lab=EN}
C {ipin.sym} -900 -120 0 0 {name=p3 lab=RDY}
C {ipin.sym} -900 -80 0 0 {name=p4 lab=T5}
C {opin.sym} -900 -40 0 0 {name=p5 lab=T0}
C {iopin.sym} -900 0 0 0 {name=p6 lab=VDD}
C {iopin.sym} -900 40 0 0 {name=p7 lab=VSS}
C {ipin.sym} -900 80 0 0 {name=p8 lab=VBN}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.3 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 sig_type=std_logic lab=sp1}
C {lab_pin.sym} -20 -200 0 1 {name=l2 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 20 -230 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {Schmitt upper stack: L=0.3 keeps the thresholds away from process edges} 120 -210 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M2 L=0.3 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 sig_type=std_logic lab=sxb}
C {lab_pin.sym} -20 -60 0 1 {name=l6 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 20 -90 0 0 {name=l7 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 20 -60 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {Schmitt upper stack, second device} 120 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M3 L=0.3 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 0 {name=l9 sig_type=std_logic lab=sxb}
C {lab_pin.sym} -20 80 0 1 {name=l10 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 20 110 0 0 {name=l11 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 20 80 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {Schmitt lower stack, second device} 120 70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M4 L=0.3 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l13 sig_type=std_logic lab=sn1}
C {lab_pin.sym} -20 220 0 1 {name=l14 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 20 250 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {Schmitt lower stack: half the PMOS width for a mid-rail centre} 120 210 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=M5 L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l17 sig_type=std_logic lab=sp1}
C {lab_pin.sym} -20 360 0 1 {name=l18 sig_type=std_logic lab=sxb}
C {lab_pin.sym} 20 330 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 360 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {Schmitt feedback (lowers the falling threshold): L=0.6 weakens it; about 400 mV hysteresis at tt and 340 to 550 mV over the five corners, schematic, from a trig_det block bench outside the project, not kept and not rerun since} 120 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M6 L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l21 sig_type=std_logic lab=sn1}
C {lab_pin.sym} -20 500 0 1 {name=l22 sig_type=std_logic lab=sxb}
C {lab_pin.sym} 20 530 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 500 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {Schmitt feedback (raises the rising threshold): L=0.6, the mirror of the PMOS feedback device} 120 490 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l25 sig_type=std_logic lab=ts}
C {lab_pin.sym} -20 640 0 1 {name=l26 sig_type=std_logic lab=sxb}
C {lab_pin.sym} 20 610 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 640 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {restores the slow Schmitt edge} 120 630 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l29 sig_type=std_logic lab=ts}
C {lab_pin.sym} -20 780 0 1 {name=l30 sig_type=std_logic lab=sxb}
C {lab_pin.sym} 20 810 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 780 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {restores the slow Schmitt edge} 120 770 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 920 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 950 0 0 {name=l33 sig_type=std_logic lab=tsb}
C {lab_pin.sym} -20 920 0 1 {name=l34 sig_type=std_logic lab=ts}
C {lab_pin.sym} 20 890 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 920 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {inverse of ts for the set gate} 120 910 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1060 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l37 sig_type=std_logic lab=tsb}
C {lab_pin.sym} -20 1060 0 1 {name=l38 sig_type=std_logic lab=ts}
C {lab_pin.sym} 20 1090 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1060 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {inverse of ts for the set gate} 120 1050 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l41 sig_type=std_logic lab=okb}
C {lab_pin.sym} -20 1200 0 1 {name=l42 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 1170 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {NAND2 okb = not(EN and RDY), minimum logic size} 120 1190 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1340 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l45 sig_type=std_logic lab=okb}
C {lab_pin.sym} -20 1340 0 1 {name=l46 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 20 1310 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1340 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {NAND2 okb, second pull-up} 120 1330 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l49 sig_type=std_logic lab=okb}
C {lab_pin.sym} 880 -200 0 1 {name=l50 sig_type=std_logic lab=EN}
C {lab_pin.sym} 920 -170 0 0 {name=l51 sig_type=std_logic lab=nok}
C {lab_pin.sym} 920 -200 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {NAND2 stack, doubled width for the series pair} 1020 -210 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -60 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -90 0 0 {name=l53 sig_type=std_logic lab=nok}
C {lab_pin.sym} 880 -60 0 1 {name=l54 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 920 -30 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -60 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {NAND2 stack} 1020 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 80 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 110 0 0 {name=l57 sig_type=std_logic lab=ok}
C {lab_pin.sym} 880 80 0 1 {name=l58 sig_type=std_logic lab=okb}
C {lab_pin.sym} 920 50 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 80 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {inverter ok} 1020 70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 190 0 0 {name=l61 sig_type=std_logic lab=ok}
C {lab_pin.sym} 880 220 0 1 {name=l62 sig_type=std_logic lab=okb}
C {lab_pin.sym} 920 250 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 220 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {inverter ok} 1020 210 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 360 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 390 0 0 {name=l65 sig_type=std_logic lab=asb}
C {lab_pin.sym} 880 360 0 1 {name=l66 sig_type=std_logic lab=ok}
C {lab_pin.sym} 920 330 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 360 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {NAND2 asb = not(ok and ts)} 1020 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 530 0 0 {name=l69 sig_type=std_logic lab=asb}
C {lab_pin.sym} 880 500 0 1 {name=l70 sig_type=std_logic lab=ts}
C {lab_pin.sym} 920 470 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 500 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {NAND2 asb} 1020 490 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 640 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 610 0 0 {name=l73 sig_type=std_logic lab=asb}
C {lab_pin.sym} 880 640 0 1 {name=l74 sig_type=std_logic lab=ok}
C {lab_pin.sym} 920 670 0 0 {name=l75 sig_type=std_logic lab=na1}
C {lab_pin.sym} 920 640 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {NAND2 asb stack} 1020 630 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 750 0 0 {name=l77 sig_type=std_logic lab=na1}
C {lab_pin.sym} 880 780 0 1 {name=l78 sig_type=std_logic lab=ts}
C {lab_pin.sym} 920 810 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 780 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {NAND2 asb stack} 1020 770 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 920 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 950 0 0 {name=l81 sig_type=std_logic lab=a}
C {lab_pin.sym} 880 920 0 1 {name=l82 sig_type=std_logic lab=asb}
C {lab_pin.sym} 920 890 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 920 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {latch NAND a = not(asb and ab)} 1020 910 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1060 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1090 0 0 {name=l85 sig_type=std_logic lab=a}
C {lab_pin.sym} 880 1060 0 1 {name=l86 sig_type=std_logic lab=ab}
C {lab_pin.sym} 920 1030 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1060 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {latch NAND a} 1020 1050 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l89 sig_type=std_logic lab=a}
C {lab_pin.sym} 880 1200 0 1 {name=l90 sig_type=std_logic lab=asb}
C {lab_pin.sym} 920 1230 0 0 {name=l91 sig_type=std_logic lab=na2}
C {lab_pin.sym} 920 1200 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {latch NAND a stack} 1020 1190 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1340 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1310 0 0 {name=l93 sig_type=std_logic lab=na2}
C {lab_pin.sym} 880 1340 0 1 {name=l94 sig_type=std_logic lab=ab}
C {lab_pin.sym} 920 1370 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1340 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {latch NAND a stack} 1020 1330 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -170 0 0 {name=l97 sig_type=std_logic lab=ab}
C {lab_pin.sym} 1780 -200 0 1 {name=l98 sig_type=std_logic lab=ok}
C {lab_pin.sym} 1820 -230 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -200 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {latch NAND ab = not(ok and a): ok low clears a} 1920 -210 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -60 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l101 sig_type=std_logic lab=ab}
C {lab_pin.sym} 1780 -60 0 1 {name=l102 sig_type=std_logic lab=a}
C {lab_pin.sym} 1820 -90 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -60 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {latch NAND ab} 1920 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 80 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 50 0 0 {name=l105 sig_type=std_logic lab=ab}
C {lab_pin.sym} 1780 80 0 1 {name=l106 sig_type=std_logic lab=ok}
C {lab_pin.sym} 1820 110 0 0 {name=l107 sig_type=std_logic lab=na3}
C {lab_pin.sym} 1820 80 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {latch NAND ab stack} 1920 70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 190 0 0 {name=l109 sig_type=std_logic lab=na3}
C {lab_pin.sym} 1780 220 0 1 {name=l110 sig_type=std_logic lab=a}
C {lab_pin.sym} 1820 250 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 220 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {latch NAND ab stack} 1920 210 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 360 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 390 0 0 {name=l113 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1780 360 0 1 {name=l114 sig_type=std_logic lab=ok}
C {lab_pin.sym} 1820 330 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 360 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {NAND4 pull-up} 1920 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 530 0 0 {name=l117 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1780 500 0 1 {name=l118 sig_type=std_logic lab=a}
C {lab_pin.sym} 1820 470 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 500 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {NAND4 pull-up} 1920 490 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 640 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 670 0 0 {name=l121 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1780 640 0 1 {name=l122 sig_type=std_logic lab=tsb}
C {lab_pin.sym} 1820 610 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 640 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {NAND4 pull-up} 1920 630 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 780 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 810 0 0 {name=l125 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1780 780 0 1 {name=l126 sig_type=std_logic lab=T5}
C {lab_pin.sym} 1820 750 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 780 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {NAND4 pull-up} 1920 770 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 920 0 0 {name=M33 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 890 0 0 {name=l129 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1780 920 0 1 {name=l130 sig_type=std_logic lab=ok}
C {lab_pin.sym} 1820 950 0 0 {name=l131 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 1820 920 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {NAND4 stack of four: 3x the unit width keeps the fire delay near a gate's} 1920 910 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1060 0 0 {name=M34 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 0 {name=l133 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 1780 1060 0 1 {name=l134 sig_type=std_logic lab=a}
C {lab_pin.sym} 1820 1090 0 0 {name=l135 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 1820 1060 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {NAND4 stack} 1920 1050 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=M35 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l137 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 1780 1200 0 1 {name=l138 sig_type=std_logic lab=tsb}
C {lab_pin.sym} 1820 1230 0 0 {name=l139 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 1820 1200 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {NAND4 stack} 1920 1190 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1340 0 0 {name=M36 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1310 0 0 {name=l141 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 1780 1340 0 1 {name=l142 sig_type=std_logic lab=T5}
C {lab_pin.sym} 1820 1370 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1340 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {NAND4 stack, T5 at the bottom: the lock-out input} 1920 1330 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -200 0 0 {name=M37 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -170 0 0 {name=l145 sig_type=std_logic lab=t5b}
C {lab_pin.sym} 2680 -200 0 1 {name=l146 sig_type=std_logic lab=T5}
C {lab_pin.sym} 2720 -230 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 -200 0 0 {name=l148 sig_type=std_logic lab=VDD}
T {inverter t5b; with the NAND4 input this is T5's whole load here} 2820 -210 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -60 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -90 0 0 {name=l149 sig_type=std_logic lab=t5b}
C {lab_pin.sym} 2680 -60 0 1 {name=l150 sig_type=std_logic lab=T5}
C {lab_pin.sym} 2720 -30 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 -60 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {inverter t5b} 2820 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 80 0 0 {name=M39 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 110 0 0 {name=l153 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 2680 80 0 1 {name=l154 sig_type=std_logic lab=okb}
C {lab_pin.sym} 2720 50 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 80 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {AOI21 pull-up, series with the pair below: doubled} 2820 70 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 220 0 0 {name=M40 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 250 0 0 {name=l157 sig_type=std_logic lab=rb}
C {lab_pin.sym} 2680 220 0 1 {name=l158 sig_type=std_logic lab=ts}
C {lab_pin.sym} 2720 190 0 0 {name=l159 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 2720 220 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {AOI21 pull-up pair} 2820 210 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 360 0 0 {name=M41 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 390 0 0 {name=l161 sig_type=std_logic lab=rb}
C {lab_pin.sym} 2680 360 0 1 {name=l162 sig_type=std_logic lab=t5b}
C {lab_pin.sym} 2720 330 0 0 {name=l163 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 2720 360 0 0 {name=l164 sig_type=std_logic lab=VDD}
T {AOI21 pull-up pair} 2820 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 500 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 470 0 0 {name=l165 sig_type=std_logic lab=rb}
C {lab_pin.sym} 2680 500 0 1 {name=l166 sig_type=std_logic lab=okb}
C {lab_pin.sym} 2720 530 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 500 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {AOI21 pull-down: okb alone resets} 2820 490 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 640 0 0 {name=M43 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 610 0 0 {name=l169 sig_type=std_logic lab=rb}
C {lab_pin.sym} 2680 640 0 1 {name=l170 sig_type=std_logic lab=ts}
C {lab_pin.sym} 2720 670 0 0 {name=l171 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 2720 640 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {AOI21 pull-down stack ts and t5b} 2820 630 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 780 0 0 {name=M44 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 750 0 0 {name=l173 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 2680 780 0 1 {name=l174 sig_type=std_logic lab=t5b}
C {lab_pin.sym} 2720 810 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 780 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {AOI21 pull-down stack} 2820 770 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 920 0 0 {name=M45 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 950 0 0 {name=l177 sig_type=std_logic lab=l}
C {lab_pin.sym} 2680 920 0 1 {name=l178 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2720 890 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 920 0 0 {name=l180 sig_type=std_logic lab=VDD}
T {latch NAND l = not(sb and lb)} 2820 910 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1060 0 0 {name=M46 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1090 0 0 {name=l181 sig_type=std_logic lab=l}
C {lab_pin.sym} 2680 1060 0 1 {name=l182 sig_type=std_logic lab=lb}
C {lab_pin.sym} 2720 1030 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 1060 0 0 {name=l184 sig_type=std_logic lab=VDD}
T {latch NAND l} 2820 1050 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1200 0 0 {name=M47 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1170 0 0 {name=l185 sig_type=std_logic lab=l}
C {lab_pin.sym} 2680 1200 0 1 {name=l186 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2720 1230 0 0 {name=l187 sig_type=std_logic lab=nl1}
C {lab_pin.sym} 2720 1200 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {latch NAND l stack} 2820 1190 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1340 0 0 {name=M48 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1310 0 0 {name=l189 sig_type=std_logic lab=nl1}
C {lab_pin.sym} 2680 1340 0 1 {name=l190 sig_type=std_logic lab=lb}
C {lab_pin.sym} 2720 1370 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 1340 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {latch NAND l stack} 2820 1330 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -200 0 0 {name=M49 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -170 0 0 {name=l193 sig_type=std_logic lab=lb}
C {lab_pin.sym} 3580 -200 0 1 {name=l194 sig_type=std_logic lab=rb}
C {lab_pin.sym} 3620 -230 0 0 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 -200 0 0 {name=l196 sig_type=std_logic lab=VDD}
T {latch NAND lb = not(rb and l)} 3720 -210 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -60 0 0 {name=M50 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l197 sig_type=std_logic lab=lb}
C {lab_pin.sym} 3580 -60 0 1 {name=l198 sig_type=std_logic lab=l}
C {lab_pin.sym} 3620 -90 0 0 {name=l199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 -60 0 0 {name=l200 sig_type=std_logic lab=VDD}
T {latch NAND lb} 3720 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 80 0 0 {name=M51 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 50 0 0 {name=l201 sig_type=std_logic lab=lb}
C {lab_pin.sym} 3580 80 0 1 {name=l202 sig_type=std_logic lab=rb}
C {lab_pin.sym} 3620 110 0 0 {name=l203 sig_type=std_logic lab=nl2}
C {lab_pin.sym} 3620 80 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {latch NAND lb stack} 3720 70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 220 0 0 {name=M52 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 190 0 0 {name=l205 sig_type=std_logic lab=nl2}
C {lab_pin.sym} 3580 220 0 1 {name=l206 sig_type=std_logic lab=l}
C {lab_pin.sym} 3620 250 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 220 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {latch NAND lb stack} 3720 210 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 360 0 0 {name=M53 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 390 0 0 {name=l209 sig_type=std_logic lab=l1}
C {lab_pin.sym} 3580 360 0 1 {name=l210 sig_type=std_logic lab=lb}
C {lab_pin.sym} 3620 330 0 0 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 360 0 0 {name=l212 sig_type=std_logic lab=VDD}
T {first buffer stage PMOS W=1.68: raises l1 fast enough for the 2 um output pull-down (l1 edge well under the T0 edge)} 3720 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 500 0 0 {name=M54 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 470 0 0 {name=l213 sig_type=std_logic lab=l1}
C {lab_pin.sym} 3580 500 0 1 {name=l214 sig_type=std_logic lab=lb}
C {lab_pin.sym} 3620 530 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 500 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {first buffer stage NMOS W=0.84, half the PMOS} 3720 490 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 640 0 0 {name=M55 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 670 0 0 {name=l217 sig_type=std_logic lab=T0}
C {lab_pin.sym} 3580 640 0 1 {name=l218 sig_type=std_logic lab=l1}
C {lab_pin.sym} 3620 610 0 0 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 640 0 0 {name=l220 sig_type=std_logic lab=VDD}
T {output pull-up W=2: T0's rising (reset) edge, not timed} 3720 630 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 780 0 0 {name=M56 L=0.15 W=3.25 nf=1 mult=1 ad=0.9425 as=0.9425 pd=7.08 ps=7.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 750 0 0 {name=l221 sig_type=std_logic lab=T0}
C {lab_pin.sym} 3580 780 0 1 {name=l222 sig_type=std_logic lab=l1}
C {lab_pin.sym} 3620 810 0 0 {name=l223 sig_type=std_logic lab=ts0}
C {lab_pin.sym} 3620 780 0 0 {name=l224 sig_type=std_logic lab=VSS}
T {output pull-down W=3.25 L=0.15 on a starve device: the same pair as a delay-line tap's falling edge (delay_line MNB, MNBS, W=3.25 on 144 units), because T0 carries a tap's load (the line's trim capacitors included) and so falls at a tap's rate at every code, process and temperature (an unstarved W=2 pull-down stayed fast cold while the starved taps slowed: tap skew 7.3 % at ss, -40 C)} 3720 770 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 780 0 0 {name=M56S L=0.5 W=144 nf=1 mult=1 ad=41.76 as=41.76 pd=288.58 ps=288.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 750 0 0 {name=l227 sig_type=std_logic lab=ts0}
C {lab_pin.sym} 4780 780 0 1 {name=l228 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4820 810 0 0 {name=l229 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 780 0 0 {name=l230 sig_type=std_logic lab=VSS}
T {starve device of T0's falling edge, 144 reference units on VBN (nfet W=1 L=0.5), as delay_line MNBS, so T0 falls at a tap's rate} 4920 770 0 0 0.18 0.18 {}
C {capa.sym} 3600 920 0 0 {name=C1_wire m=1 value=3f}
C {lab_pin.sym} 3600 890 0 0 {name=l225 sig_type=std_logic lab=T0}
C {lab_pin.sym} 3600 950 0 0 {name=l226 sig_type=std_logic lab=VSS}
T {estimated wire load on T0 to the line and the impulse former} 3720 910 0 0 0.18 0.18 {}
