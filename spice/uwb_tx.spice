* uwb_tx: the enamel-burst impulse-radio UWB transmitter macro, top level (hand-written).
* Connects the five leaf cells, whose netlists come from their xschem schematics (make netlist).
* Ports: TRIG (falling edge fires one burst), EN, TRIM2..TRIM0 (static delay trim, code 4 = 100 is
* the untrimmed default, a higher code gives a higher f0), OUTP/OUTN (bridge outputs to the pads),
* VDD/VSS (one rail, 1.62 to 1.98 V).
.subckt uwb_tx TRIG EN TRIM2 TRIM1 TRIM0 OUTP OUTN VDD VSS
* Timing supply branch (architecture, blocks): the timing blocks draw from vddt, fed from VDD
* through a kit poly resistor of about 30 ohm and held by their own decoupling, so the bridge's
* burst current does not modulate the tap delays. RC = 30 ohm x 20 pF = 0.6 ns, longer than a
* burst: the timing blocks' own burst charge (about 0.5 pC) comes from the 20 pF (about 25 mV).
XRT VDD vddt sky130_fd_pr__res_generic_po W=2 L=1.2
XCT vddt VSS VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=20 m=20
* trig_det takes VBN: its T0 pull-down is starved like a delay-line tap's falling edge.
xtd TRIG EN RDY T5 T0 vddt VSS VBN trig_det
xgb EN VBN VBP RDY vddt VSS gm_bias
xdl T0 VBN VBP EN TRIM2 TRIM1 TRIM0 T1 T2 T3 T4 T5 vddt VSS delay_line
xif T0 T1 T2 T3 T4 T5 EN RDY PU1 PU2 PU3 PU4 PU5 DNP DNN vddt VSS impulse_former
xdr PU1 PU2 PU3 PU4 PU5 DNP DNN OUTP OUTN VDD VSS driver
.ends uwb_tx
