* rail: the timing rail VDDT that gm_bias regulates (design review R13, R16), loaded as in the
* macro: the rail decoupling (20 pF: an nfet MOS cap, gate on the rail, as XCT in
* spice/uwb_tx.spice) and the delay line on the rail.
* gm_bias's rail sense pin VDDTS is tied to the rail through vinj (0 V), the point where the loop is
* broken for the loop-gain run (Middlebrook's general method: a voltage injection and a current
* injection at the same point, T = (Tv*Ti - 1)/(Tv + Ti + 2); the loop keeps its bias, vinj being 0 V
* at DC; checked on a one-pole toy loop with a known answer). EN is lifted to vdd at DC for that run.
* The burst load: an nfet W=2 L=0.15 on the rail, its gate driven for 0.6 ns from a 2 kohm source as
* from a logic gate; it draws about 0.55 pC at tt (0.36 to 0.80 pC over the corners, printed as
* burst_pc; the droop scales with it, about 48 mV per pC on the 20 pF).
* Prints: rail_v (rail at 1.2 us after EN rises at 10 ns), bias_ua (gm_bias's own supply current:
* its VDD current less the current its rail pin delivers to the external load, mean over 1.0 to
* 1.2 us), rail_droop_mv (rail at 1.3 us less its lowest point after the burst at 1.3 us),
* rail_rec_ns (time after the burst until the rail stays within 2 mV of its pre-burst value; 300
* means not within the run), rail_ugf_mhz and rail_pm_deg (the loop gain's unity-gain frequency and
* phase margin), rail_dc_db (the loop gain at 1 kHz).
vsup vdd 0 {vdd}
ven en enl pwl(0 0 10n 0 10.5n {vdd})
* vena is 0 V in the transient; for the loop-gain run it lifts EN to vdd at DC
vena enl 0 dc 0
xgb en vbn vbp rdy vddt vs vdd 0 gm_bias
vrl vddt rail 0
vinj vs rail dc 0 ac 0
iinj 0 vs dc 0 ac 0
xct 0 rail 0 0 sky130_fd_pr__nfet_01v8 L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=26 m=26
xdl rail vbn vbp en rail 0 0 t1 t2 t3 t4 t5 rail 0 delay_line
* burst load
vbg bg 0 pwl(0 0 1300n 0 1300.05n {vdd} 1300.6n {vdd} 1300.65n 0)
rbg bg bgs 2k
vld rail ldd 0
xld ldd bgs 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
* Initial guesses for the loop-gain run's operating point (EN high): the powered-up state that the
* transient reaches (rail near 1.50 V, start-up, boost and charger off, the rail comparator's output
* RLB low, RDY high). Without them the DC solution with EN high could land on a false equilibrium
* (at fast_hot: the rail comparator balanced at its threshold, 89 dB of loop gain at 1 kHz). They
* are guesses only; the solution is still the circuit's own, and it is printed before the AC runs.
.nodeset v(rail)=1.5 v(vs)=1.5 v(xgb.rlb)=0 v(xgb.chb)={vdd} v(xgb.bst)=0 v(xgb.t)=0 v(xgb.su)=0 v(rdy)={vdd}
.control
set num_threads=1
tran 0.05n 1.6u 0 0.5n
meas tran rail_v find v(rail) at=1.2u
meas tran ivdd avg i(vsup) from=1.0u to=1.2u
meas tran irl avg i(vrl) from=1.0u to=1.2u
let bias_ua = (-ivdd - irl) * 1e6
meas tran vpre find v(rail) at=1299n
meas tran vmin min v(rail) from=1300n to=1600n
let rail_droop_mv = (vpre - vmin) * 1000
meas tran qb integ i(vld) from=1299.9n to=1302n
let burst_pc = qb * 1e12
print bias_ua rail_droop_mv burst_pc
let rdev = abs(v(rail) - vpre) gt 0.002
let rail_rec_ns = (vecmax(time * rdev) - 1300n) * 1e9
print rail_rec_ns
let vhi = tran1.v(vdd)[0]
alter vena dc = $&vhi
op
print v(rail) v(en) v(rdy) v(xgb.rlb) v(xgb.bst)
alter @vinj[acmag] = 1
ac dec 40 1k 1g
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 1g
let tv = -ac1.v(rail) / ac1.v(vs)
let ti = ac2.i(vinj) / (1 - ac2.i(vinj))
let tl = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(tl)
let tph = 180 / pi * cph(tl)
meas ac rail_ugf when tdb=0
meas ac phx find tph when tdb=0
meas ac rail_dc_db find tdb at=1k
let rail_ugf_mhz = rail_ugf / 1e6
* the phase at crossover read in (-360, 0] degrees: a continuous phase that ends above 0 has wrapped
* (seen at fast_hot: +105.6, which is -254.4), and 180 + phx would then read as a large margin
let phxw = phx - 360 * (phx gt 0)
let rail_pm_deg = 180 + phxw
print rail_ugf_mhz rail_pm_deg rail_dc_db
.endc
.end
