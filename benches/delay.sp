* delay: tap delays of the line in the whole macro (trig_det, delay_line, impulse_former loaded by
* the driver and the package), at trim code {code} (default 4; `make trim-sweep` runs 0..7).
* Prints the five tap delays d1..d5 (T(k-1) falling to T(k) falling, ps), their mean tau_ps, the
* impulse widths w1..w5 (PU_k high, ps) and tap_skew_pct = max |d_k - tau| / tau x 100.
.param code=4
.include spice/uwb_tx.spice
.include benches/package.spice
vsup vsup 0 {vdd}
xpk outp outn vddm vssm vsup antp antn package
xdut trig en trim2 trim1 trim0 outp outn vddm vssm uwb_tx
vtrig tsrc 0 pwl(0 {vdd} 1n {vdd} 1.5n 0 20n 0)
rtrig tsrc trig 50
ven esrc 0 {vdd}
ren esrc en 50
vtrim2 t2s 0 {vdd*floor(code/4)}
rtrim2 t2s trim2 1k
vtrim1 t1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
rtrim1 t1s trim1 1k
vtrim0 t0s 0 {vdd*(code-2*floor(code/2))}
rtrim0 t0s trim0 1k
.save v(vsup) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.pu1) v(xdut.pu2) v(xdut.pu3) v(xdut.pu4) v(xdut.pu5)
.control
set num_threads=1
tran 1p 4n 0 2p
* the supply's value as a vector, for the half-supply thresholds below
let vdd = mean(v(vsup))
meas tran tf0 when v(xdut.t0)={vdd/2} fall=1
meas tran tf1 when v(xdut.t1)={vdd/2} fall=1
meas tran tf2 when v(xdut.t2)={vdd/2} fall=1
meas tran tf3 when v(xdut.t3)={vdd/2} fall=1
meas tran tf4 when v(xdut.t4)={vdd/2} fall=1
meas tran tf5 when v(xdut.t5)={vdd/2} fall=1
meas tran w1s trig v(xdut.pu1) val={vdd/2} rise=1 targ v(xdut.pu1) val={vdd/2} fall=1
meas tran w2s trig v(xdut.pu2) val={vdd/2} rise=1 targ v(xdut.pu2) val={vdd/2} fall=1
meas tran w3s trig v(xdut.pu3) val={vdd/2} rise=1 targ v(xdut.pu3) val={vdd/2} fall=1
meas tran w4s trig v(xdut.pu4) val={vdd/2} rise=1 targ v(xdut.pu4) val={vdd/2} fall=1
meas tran w5s trig v(xdut.pu5) val={vdd/2} rise=1 targ v(xdut.pu5) val={vdd/2} fall=1
let d1 = (tf1 - tf0) * 1e12
let d2 = (tf2 - tf1) * 1e12
let d3 = (tf3 - tf2) * 1e12
let d4 = (tf4 - tf3) * 1e12
let d5 = (tf5 - tf4) * 1e12
let tau_ps = (tf5 - tf0) * 1e12 / 5
let e1 = abs(d1 - tau_ps)
let e2 = abs(d2 - tau_ps)
let e3 = abs(d3 - tau_ps)
let e4 = abs(d4 - tau_ps)
let e5 = abs(d5 - tau_ps)
let m12 = (e1 + e2 + abs(e1 - e2)) / 2
let m34 = (e3 + e4 + abs(e3 - e4)) / 2
let m1234 = (m12 + m34 + abs(m12 - m34)) / 2
let emax = (m1234 + e5 + abs(m1234 - e5)) / 2
let tap_skew_pct = 100 * emax / tau_ps
let w1 = w1s * 1e12
let w2 = w2s * 1e12
let w3 = w3s * 1e12
let w4 = w4s * 1e12
let w5 = w5s * 1e12
print d1 d2 d3 d4 d5 tau_ps tap_skew_pct w1 w2 w3 w4 w5
.endc
.end
