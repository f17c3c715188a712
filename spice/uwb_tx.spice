* uwb_tx: the enamel-burst impulse-radio UWB transmitter macro, top level (hand-written).
* Connects the five leaf cells, whose netlists come from their xschem schematics (make netlist).
* Ports: TRIG (falling edge fires one burst), EN, TRIM2..TRIM0 (static delay trim, code 4 = 100 is
* the untrimmed default, a higher code gives a higher f0), OUTP/OUTN (bridge outputs to the pads),
* VDD/VSS (one rail, 1.62 to 1.98 V).
.subckt uwb_tx TRIG EN TRIM2 TRIM1 TRIM0 OUTP OUTN VDD VSS
* Timing rail (design review R13, R16): the timing blocks draw from vddt, the rail that gm_bias
* regulates to about 1.50 V from VDD (1.62 to 1.98 V), so their delays no longer follow the supply.
* XCT is the rail's decoupling and the regulator's dominant pole (gm_bias compensation): the timing
* blocks' burst charge (about 0.5 pC in 0.6 ns) comes from its 20 pF (about 25 mV). It is an nfet MOS
* cap with its gate on the rail (26 x 100 um2, about 20 pF at 1.5 V). gm_bias senses the rail on its
* own pin VDDTS (the divider's top), tied to vddt here. EN low: the rail collapses to VSS.
XCT VSS vddt VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=26 m=26
* trig_det takes VBN: its T0 pull-down is starved like a delay-line tap's falling edge.
xtd TRIG EN RDY T5 T0 vddt VSS VBN trig_det
xgb EN VBN VBP RDY vddt vddt VDD VSS gm_bias
xdl T0 VBN VBP EN TRIM2 TRIM1 TRIM0 T1 T2 T3 T4 T5 vddt VSS delay_line
xif T0 T1 T2 T3 T4 T5 EN RDY PU1 PU2 PU3 PU4 PU5 vddt VSS impulse_former
xdr PU1 PU2 PU3 PU4 PU5 OUTP OUTN VDD VSS driver
.ends uwb_tx
