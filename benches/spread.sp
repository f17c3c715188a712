* spread: spectral peak of one burst at trim code 4 (before trim), whole macro with its package.
* Run by the sign-off tool for each fixed-seed mismatch sample at typical; the post script
* benches/post_peak.py prints peak_ghz from the antenna voltage this deck writes.
* EN rises at 1 ns and the macro powers up; TRIG (0 to vdd through 50 ohm, 0.5 ns edges) falls
* 350 ns later, at 351 ns. The time step is free (at most 1 ns) until 350.5 ns and fine from
* there: vstp, a pulse train of 8 ps rise, top, fall and bottom on a resistor that touches nothing
* of the macro, puts a breakpoint every 8 ps (FINE_PS of benches/macro_run.py), and ngspice cuts
* its step after each, so the steps stay near 4 ps at most. The run ends at 354 ns, the end of
* the post script's spectral window.
.include spice/uwb_tx.spice
.include benches/package.spice
vsup vsup 0 {vdd}
xpk outp outn vddm vssm vsup antp antn package
xdut trig en trim2 trim1 trim0 outp outn vddm vssm uwb_tx
vtrig tsrc 0 pwl(0 {vdd} 351n {vdd} 351.5n 0 370n 0)
rtrig tsrc trig 50
ven esrc 0 pwl(0 0 1n 0 1.5n {vdd})
ren esrc en 50
vtrim2 t2s 0 {vdd}
rtrim2 t2s trim2 1k
vtrim1 t1s 0 0
rtrim1 t1s trim1 1k
vtrim0 t0s 0 0
rtrim0 t0s trim0 1k
vstp stp 0 pulse(0 1 350.5n 8p 8p 8p 32p)
rstp stp 0 1k
.save v(antp) v(antn)
.control
set num_threads=1
tran 1n 354n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata burst.txt v(antp) v(antn)
.endc
.end
