v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_line: leaf cell of the enamel-burst transmitter (hand-drawn; net labels on every pin join the devices; the text beside each device gives the reason for its size).} -900 -620 0 0 0.4 0.4 {}
T {Supply: VDD is the regulated timing rail VDDT (about 1.50 V) from gm_bias; VBN/VBP are referenced to it. Outputs T1..T5.} -900 -560 0 0 0.25 0.25 {}
T {Five taps of two current-starved inverters; T(k) falls tau after T(k-1). In a burst stage A (T(k-1) to n(k)) rises through its PMOS and} -900 -530 0 0 0.25 0.25 {}
T {stage B (n(k) to T(k)) falls through its NMOS: those two devices and their starve devices are sized for the delay; the other side of each} -900 -500 0 0 0.25 0.25 {}
T {stage only resets the node, so it is small and keeps the gate load of the timed node low. Trim: graded nfet gate capacitors on every} -900 -470 0 0 0.25 0.25 {}
T {stage output and on T0 (T0 then falls at a tap's rate at every code): gate on the node, source and drain on trim line pb(b) = TRIM(b);} -900 -440 0 0 0.25 0.25 {}
T {pb(b) at VSS (bit 0) lets the channel form (capacitor in), at VDD (bit 1) it cannot (out): a higher code gives a higher f0.} -900 -410 0 0 0.25 0.25 {}
T {EN low: every inner node is reset to idle (n(k) low, T(k) high) by small switches, starve devices off (VBN low, VBP high in gm_bias).} -900 -380 0 0 0.25 0.25 {}
T {Sized in the whole macro (delay bench decks, schematic) at tt, ss (res and cap high) and ff (res and cap low), -40..85 C: a shallow starve with a standard-Vt rising switch and a weak falling switch, whose temperature terms cancel; see the Design failures notes (delay_line).} -900 -350 0 0 0.25 0.25 {}
C {ipin.sym} -900 -200 0 0 {name=p1 lab=T0}
C {ipin.sym} -900 -160 0 0 {name=p2 lab=VBN}
C {ipin.sym} -900 -120 0 0 {name=p3 lab=VBP}
C {ipin.sym} -900 -80 0 0 {name=p4 lab=EN}
C {ipin.sym} -900 -40 0 0 {name=p5 lab=TRIM2}
C {ipin.sym} -900 0 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} -900 40 0 0 {name=p7 lab=TRIM0}
C {opin.sym} -900 80 0 0 {name=p8 lab=T1}
C {opin.sym} -900 120 0 0 {name=p9 lab=T2}
C {opin.sym} -900 160 0 0 {name=p10 lab=T3}
C {opin.sym} -900 200 0 0 {name=p11 lab=T4}
C {opin.sym} -900 240 0 0 {name=p12 lab=T5}
C {iopin.sym} -900 280 0 0 {name=p13 lab=VDD}
C {iopin.sym} -900 320 0 0 {name=p14 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MEI1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 -200 0 1 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -230 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {EN inverter: drives the five inner-node reset nfets; static input, small} 120 -210 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MEI2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 -60 0 1 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -60 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {EN inverter pull-down, minimum} 120 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MEI3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 110 0 0 {name=l9 sig_type=std_logic lab=enp}
C {lab_pin.sym} -20 80 0 1 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 50 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 80 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {EN buffer: drives the five tap reset pfets; static, small} 120 70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MEI4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l13 sig_type=std_logic lab=enp}
C {lab_pin.sym} -20 220 0 1 {name=l14 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 250 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {EN buffer pull-down, minimum} 120 210 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=MTBA[2:0] L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l17 sig_type=std_logic lab=nb2,nb1,nb0}
C {lab_pin.sym} -20 360 0 1 {name=l18 sig_type=std_logic lab=TRIM2,TRIM1,TRIM0}
C {lab_pin.sym} 20 330 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 360 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {TRIM input inverters (one a bit), small: static inputs} 120 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MTBB[2:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l21 sig_type=std_logic lab=nb2,nb1,nb0}
C {lab_pin.sym} -20 500 0 1 {name=l22 sig_type=std_logic lab=TRIM2,TRIM1,TRIM0}
C {lab_pin.sym} 20 530 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {TRIM input inverter pull-downs, minimum} 120 490 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MTBC[2:0] L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l25 sig_type=std_logic lab=pb2,pb1,pb0}
C {lab_pin.sym} -20 640 0 1 {name=l26 sig_type=std_logic lab=nb2,nb1,nb0}
C {lab_pin.sym} 20 610 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 640 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {trim line drivers pb(b) = TRIM(b), W=2: hold the line stiff against the stage edges coupling through its 11 gate capacitors} 120 630 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MTBD[2:0] L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l29 sig_type=std_logic lab=pb2,pb1,pb0}
C {lab_pin.sym} -20 780 0 1 {name=l30 sig_type=std_logic lab=nb2,nb1,nb0}
C {lab_pin.sym} 20 810 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 780 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {trim line driver pull-downs, W=2: the line is the capacitors' channel terminal when in (same reason)} 120 770 0 0 0.18 0.18 {}
T {Stage A of each tap (k = 5..1, left to right in each array): input T(k-1), output n(k), rises in a burst} 1100 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MPAS[4:0] L=0.5 W=368 nf=1 mult=1 ad=106.72 as=106.72 pd=736.58 ps=736.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 0 {name=l33 sig_type=std_logic lab=spa5,spa4,spa3,spa2,spa1}
C {lab_pin.sym} 1180 -200 0 1 {name=l34 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1220 -230 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -200 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {PMOS starve device of the rising edge: 184 units of the reference (pfet W=2 L=0.5 on VBP), L=0.5 as the reference for mirroring and matching. A shallow starve: with the standard-Vt switch MPA the starve current (constant-gm, lower cold) and the switch both slow the line cold, so the starve only trims the level; 80 units with an lvt switch followed the bias at s = 0.58 and slowed 18 % cold once the switch was standard-Vt. Its drain junction on spa is the charge reservoir of the rising edge; it is not on the timed node} 1320 -210 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -60 0 0 {name=MPA[4:0] L=0.15 W=8.5 nf=1 mult=1 ad=2.465 as=2.465 pd=17.58 ps=17.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -90 0 0 {name=l37 sig_type=std_logic lab=spa5,spa4,spa3,spa2,spa1}
C {lab_pin.sym} 1180 -60 0 1 {name=l38 sig_type=std_logic lab=T4,T3,T2,T1,T0}
C {lab_pin.sym} 1220 -30 0 0 {name=l39 sig_type=std_logic lab=n5,n4,n3,n2,n1}
C {lab_pin.sym} 1220 -60 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {stage A switch PMOS, standard Vt, W=8.5 L=0.15, not lvt: five lvt W=12 L=0.35 switches, off at rest with the whole rail across them, leaked 9.6 uA at ff 85 C and 20 uA at fs 85 C (1.9 and 4.1 uA each), half of what the rail regulator can deliver at 1.62 V, and the macro gave no burst there; this one leaks about 0.1 uA. It slows cold (little overdrive on 1.5 V); the weak stage B switch MNB, which slows hot, cancels it. W=8.5 is also a lighter gate on T(k-1) than the lvt device (1.3 against 4.2 um2). W with MNB sets tau near 111 ps at code 4 at tt} 1320 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 80 0 0 {name=MNA[4:0] L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 50 0 0 {name=l41 sig_type=std_logic lab=n5,n4,n3,n2,n1}
C {lab_pin.sym} 1180 80 0 1 {name=l42 sig_type=std_logic lab=T4,T3,T2,T1,T0}
C {lab_pin.sym} 1220 110 0 0 {name=l43 sig_type=std_logic lab=sna5,sna4,sna3,sna2,sna1}
C {lab_pin.sym} 1220 80 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {stage A NMOS, small (W=0.84): only returns n(k) low when the line resets; small to keep T(k-1)'s load low} 1320 70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=MNAS[4:0] L=0.5 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 190 0 0 {name=l45 sig_type=std_logic lab=sna5,sna4,sna3,sna2,sna1}
C {lab_pin.sym} 1180 220 0 1 {name=l46 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 250 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 220 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {NMOS starve device of stage A, 20 reference units (nfet W=1 L=0.5 on VBN): keeps the inverter current-starved on both sides; the reset edge it sets is not timed} 1320 210 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 360 0 0 {name=MRA[4:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l49 sig_type=std_logic lab=n5,n4,n3,n2,n1}
C {lab_pin.sym} 1180 360 0 1 {name=l50 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 390 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 360 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {EN reset, minimum size: holds n(k) low (idle) while EN is low and the starve devices are off} 1320 350 0 0 0.18 0.18 {}
T {Stage B of each tap (k = 5..1): input n(k), output T(k), falls in a burst} 2300 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=MPBS[4:0] L=0.5 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -170 0 0 {name=l53 sig_type=std_logic lab=spb5,spb4,spb3,spb2,spb1}
C {lab_pin.sym} 2380 -200 0 1 {name=l54 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2420 -230 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 -200 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {PMOS starve device of stage B, 10 reference units: keeps the inverter starved on both sides; the tap's rising (reset) edge is not timed} 2520 -210 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -60 0 0 {name=MPB[4:0] L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -90 0 0 {name=l57 sig_type=std_logic lab=spb5,spb4,spb3,spb2,spb1}
C {lab_pin.sym} 2380 -60 0 1 {name=l58 sig_type=std_logic lab=n5,n4,n3,n2,n1}
C {lab_pin.sym} 2420 -30 0 0 {name=l59 sig_type=std_logic lab=T5,T4,T3,T2,T1}
C {lab_pin.sym} 2420 -60 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {stage B PMOS, small (W=1.68): only returns T(k) high when the line resets; small to keep n(k)'s load low} 2520 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 80 0 0 {name=MNB[4:0] L=0.15 W=3.25 nf=1 mult=1 ad=0.9425 as=0.9425 pd=7.08 ps=7.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 50 0 0 {name=l61 sig_type=std_logic lab=T5,T4,T3,T2,T1}
C {lab_pin.sym} 2380 80 0 1 {name=l62 sig_type=std_logic lab=n5,n4,n3,n2,n1}
C {lab_pin.sym} 2420 110 0 0 {name=l63 sig_type=std_logic lab=snb5,snb4,snb3,snb2,snb1}
C {lab_pin.sym} 2420 80 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {stage B switch NMOS of the falling edge, W=3.25: drives T(k) (next stage A's PMOS gate, the impulse former's NOR and inverter, trim capacitors). Narrow on purpose: with a shallow starve the falling edge is switch-limited, and a well-overdriven NMOS on 1.5 V is mobility-limited, so it is faster cold and slower hot, against the standard-Vt PMOS of stage A; with MPA it sets tau and the tap's fall rate} 2520 70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 220 0 0 {name=MNBS[4:0] L=0.5 W=144 nf=1 mult=1 ad=41.76 as=41.76 pd=288.58 ps=288.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 190 0 0 {name=l65 sig_type=std_logic lab=snb5,snb4,snb3,snb2,snb1}
C {lab_pin.sym} 2380 220 0 1 {name=l66 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2420 250 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 220 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {NMOS starve device of the falling edge: 144 reference units (nfet W=1 L=0.5 on VBN), a shallow starve against MNB (144 : 3.25) so that the switch, not the bias current, sets most of the edge: less of the bias current's spread and of VBN's supply dependence reaches tau} 2520 210 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 360 0 0 {name=MRB[4:0] L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 390 0 0 {name=l69 sig_type=std_logic lab=T5,T4,T3,T2,T1}
C {lab_pin.sym} 2380 360 0 1 {name=l70 sig_type=std_logic lab=enp}
C {lab_pin.sym} 2420 330 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 360 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {EN reset, minimum size: holds T(k) high (idle) while EN is low} 2520 350 0 0 0.18 0.18 {}
T {Trim capacitors on the 11 timed nodes (T5, n5, ..., T1, n1, T0), graded: a bit-0 unit is 7.5 % above half of bit 1, bit 2 15 % above four} 3500 -320 0 0 0.25 0.25 {}
T {units, so the steps stay inside 5..8 % at every code (binary steps taper from 7.4 % at code 7 to 5.5 % at code 0)} 3500 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -200 0 0 {name=MC0[10:0] L=1 W=0.45 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -230 0 0 {name=l73 sig_type=std_logic lab=pb0}
C {lab_pin.sym} 3580 -200 0 1 {name=l74 sig_type=std_logic lab=T5,n5,T4,n4,T3,n3,T2,n2,T1,n1,T0}
C {lab_pin.sym} 3620 -170 0 0 {name=l75 sig_type=std_logic lab=pb0}
C {lab_pin.sym} 3620 -200 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {bit 0 capacitor, W=0.45 L=1 (about 3.5 fF in inversion): one step is 7.2 % at code 7, 5.2 % at code 0 (tt, ss, ff alike). A gate capacitor, not a MIM: it shrinks at ss and grows at ff with Vt, which narrows the ss/ff spread the trim must cover (MIM 1.60, this 1.38); on the regulated rail it does not see the supply} 3720 -210 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -60 0 0 {name=MC1[10:0] L=1 W=0.94 nf=1 mult=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -90 0 0 {name=l77 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 3580 -60 0 1 {name=l78 sig_type=std_logic lab=T5,n5,T4,n4,T3,n3,T2,n2,T1,n1,T0}
C {lab_pin.sym} 3620 -30 0 0 {name=l79 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 3620 -60 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {bit 1 capacitor, W=0.94 L=1: 2.1 bit-0 units (graded)} 3720 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 80 0 0 {name=MC2[10:0] L=1 W=1.94 nf=1 mult=1 ad=0.5626 as=0.5626 pd=4.46 ps=4.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 50 0 0 {name=l81 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 3580 80 0 1 {name=l82 sig_type=std_logic lab=T5,n5,T4,n4,T3,n3,T2,n2,T1,n1,T0}
C {lab_pin.sym} 3620 110 0 0 {name=l83 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 3620 80 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {bit 2 capacitor, W=1.94 L=1: 4.3 bit-0 units (graded)} 3720 70 0 0 0.18 0.18 {}
C {capa.sym} 3600 220 0 0 {name=CW[9:0] m=1 value=2f}
C {lab_pin.sym} 3600 190 0 0 {name=l85 sig_type=std_logic lab=T5,n5,T4,n4,T3,n3,T2,n2,T1,n1}
C {lab_pin.sym} 3600 250 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {estimated wire load of each stage output until drawn} 3720 210 0 0 0.18 0.18 {}
T {Dummies: T5 has no next stage A and no NOR input; T0 has no impulse-former tap inverter. They load but cannot conduct.} 4700 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -200 0 0 {name=MD5L L=0.15 W=8.5 nf=1 mult=1 ad=2.465 as=2.465 pd=17.58 ps=17.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -170 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4780 -200 0 1 {name=l88 sig_type=std_logic lab=T5}
C {lab_pin.sym} 4820 -230 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4820 -200 0 0 {name=l90 sig_type=std_logic lab=VDD}
T {T5 dummy: the gate of a next stage A's PMOS (W=8.5 L=0.15, as MPA), the largest load every other tap carries} 4920 -210 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -60 0 0 {name=MD5P L=0.15 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4780 -60 0 1 {name=l92 sig_type=std_logic lab=T5}
C {lab_pin.sym} 4820 -90 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4820 -60 0 0 {name=l94 sig_type=std_logic lab=VDD}
T {T5 dummy: the NOR PMOS input (3.3 um) less trig_det's lock-out gates on T5; with MD5N sized on the tap skew (d5 within 1.5 % of tau)} 4920 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 80 0 0 {name=MD5N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 50 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4780 80 0 1 {name=l96 sig_type=std_logic lab=T5}
C {lab_pin.sym} 4820 110 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 80 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {T5 dummy: the NOR NMOS and stage A NMOS inputs less trig_det's lock-out gates, minimum} 4920 70 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 220 0 0 {name=MD0P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 250 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4780 220 0 1 {name=l100 sig_type=std_logic lab=T0}
C {lab_pin.sym} 4820 190 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4820 220 0 0 {name=l102 sig_type=std_logic lab=VDD}
T {T0 dummy: the impulse former's tap inverter PMOS (W=2), which T1..T5 carry and T0 does not} 4920 210 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 360 0 0 {name=MD0N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 330 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4780 360 0 1 {name=l104 sig_type=std_logic lab=T0}
C {lab_pin.sym} 4820 390 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 360 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {T0 dummy: the impulse former's tap inverter NMOS (W=1) on T0} 4920 350 0 0 0.18 0.18 {}
