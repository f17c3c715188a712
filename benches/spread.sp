* spread: spectral peak of one burst at trim code 4 (before trim), whole macro with its package.
* Run by the sign-off tool for each fixed-seed mismatch sample at typical; the post script
* benches/post_peak.py prints peak_ghz from the antenna voltage this deck writes.
* EN is high from the operating point; TRIG (0 to vdd through 50 ohm, 0.5 ns edges) falls at 1 ns.
.include spice/uwb_tx.spice
.include benches/package.spice
vsup vsup 0 {vdd}
xpk outp outn vddm vssm vsup antp antn package
xdut trig en trim2 trim1 trim0 outp outn vddm vssm uwb_tx
vtrig tsrc 0 pwl(0 {vdd} 1n {vdd} 1.5n 0 20n 0)
rtrig tsrc trig 50
ven esrc 0 {vdd}
ren esrc en 50
vtrim2 t2s 0 {vdd}
rtrim2 t2s trim2 1k
vtrim1 t1s 0 0
rtrim1 t1s trim1 1k
vtrim0 t0s 0 0
rtrim0 t0s trim0 1k
* The operating point is the state after power-up (ngspice's transient op): gmin and source
* stepping can settle gm_bias's rail comparator at its threshold (doc/failures.md).
.option gminsteps=0 srcsteps=0
.save v(antp) v(antn)
.control
set num_threads=1
tran 1p 4n 0 2p
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata burst.txt v(antp) v(antn)
.endc
.end
