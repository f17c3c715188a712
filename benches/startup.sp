* startup: the bias reference gm_bias with its timing rail, loaded by the delay line, as in the
* macro (design review R6, R17). Two copies of the pair in one deck, each on its own supply:
*   a: supply at {vdd} from the start, EN steps up at 10 ns (0.5 ns edge);
*   b: supply ramps from 0 to {vdd} in 100 us with EN tied to that supply.
* Each copy's rail vddt carries the macro's rail decoupling (20 pF: an nfet MOS cap, gate on the rail,
* as XCT in spice/uwb_tx.spice; gm_bias's sense pin VDDTS tied to the rail as there) and the delay
* line, which runs from the rail as in the macro.
* The starve current is read on a replica of one whole starve device of the delay line: an nfet
* W=62 L=0.5 on VBN, its drain held at vdd/2, so that under mismatch final_ua is what the line sees
* (a W=1 unit added its own ~6 % of current mismatch). final_ua is printed as is (uA in that one
* W=62 device, about 420 uA at tt), not scaled to a unit.
* Prints settle_ns: from EN rising, the time after which the replica current of copy a stays
* within 2 % of its value at 1.2 us; rail_settle_ns: the same for the rail vddt (within 2 %, the
* first pulse may fire at EN + 300 ns);
* rail_v: the rail at 1.2 us; ramp_ratio: the replica current of copy b 5 us after its ramp ends
* (105 us) over that of copy a at the same time; rail_ramp_v: the rail of copy b then.
.include spice/uwb_tx.spice
* copy a: EN step
vsa vdda 0 {vdd}
vena ena 0 pwl(0 0 10n 0 10.5n {vdd})
xgba ena vbna vbpa rdya vddta vddta vdda 0 gm_bias
xcta 0 vddta 0 0 sky130_fd_pr__nfet_01v8 L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=26 m=26
xdla vddta vbna vbpa ena vddta 0 0 t1a t2a t3a t4a t5a vddta 0 delay_line
xrepa ira vbna 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=62 nf=1 ad=17.98 as=17.98 pd=124.58 ps=124.58
vira hva ira 0
vhva hva 0 {vdd/2}
* copy b: supply ramp with EN high
vsb vddb 0 pwl(0 0 100u {vdd})
xgbb vddb vbnb vbpb rdyb vddtb vddtb vddb 0 gm_bias
xctb 0 vddtb 0 0 sky130_fd_pr__nfet_01v8 L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=26 m=26
xdlb vddtb vbnb vbpb vddb vddtb 0 0 t1b t2b t3b t4b t5b vddtb 0 delay_line
xrepb irb vbnb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=62 nf=1 ad=17.98 as=17.98 pd=124.58 ps=124.58
virb hvb irb 0
vhvb hvb 0 {vdd/2}
.save i(vira) i(virb) v(rdya) v(vddta) v(vddtb)
.control
set num_threads=1
tran 0.1n 1.2u 0 0.5n
let ia = i(vira)
meas tran ifinal find i(vira) at=1.2u
meas tran vtfinal find v(vddta) at=1.2u
let band = abs(ia - ifinal) gt 0.02 * abs(ifinal)
let tout = vecmax(time * band)
let settle_ns = (tout - 10n) * 1e9
let rband = abs(v(vddta) - vtfinal) gt 0.02 * vtfinal
let rout = vecmax(time * rband)
let rail_settle_ns = (rout - 10n) * 1e9
let final_ua = ifinal * 1e6
let rail_v = vtfinal
print settle_ns rail_settle_ns final_ua rail_v
tran 20n 105u 0 20n
meas tran ib105 find i(virb) at=105u
meas tran ia105 find i(vira) at=105u
meas tran rail_ramp_v find v(vddtb) at=105u
let ramp_ratio = ib105 / ia105
print ramp_ratio
.endc
.end
