# Design failures

Each design failure met, with its cause and fix. Figures are from the schematic.

## trig_det: too much Schmitt hysteresis
- Failed: the first Schmitt input stage had about 700 mV of hysteresis. A TRIG edge then had to
  swing close to the rails before it switched, which leaves little margin on a 1.62 V rail.
- Cause: the feedback devices that move the thresholds (XM5, XM6) were drawn at minimum length,
  which made them too strong against the input stack.
- Fix: drew the feedback devices at L = 0.6 um. Hysteresis fell to about 400 mV at tt and 340 to
  550 mV over the five corners, above the architecture's 150 mV floor. This was measured with a
  trig_det block bench that is not in the project and has not been run again since.

The failures below were met while the other four cells were brought up, on 2026-12-22, in block and
chain benches at tt that are not in the project (ideal bias currents and an ideal timing supply stood
in the benches only); their figures are from those runs and were not run again since.

## delay_line: the line did not switch with starve devices of one reference unit
- Failed: with starve devices the size of the bias reference unit (nfet W=1 L=0.5, 5 uA), the first
  inner node had risen only to 1.0 V 1.5 ns after T0 fell.
- Cause: 5 uA cannot slew a stage's 10 fF in tens of picoseconds; the starve devices must be many
  reference units wide.
- Fix: starve devices of 70 units (nfet W=70, pfet W=140, L=0.5) and stage inverters of W=3.5/1.75.

## delay_line: trim capacitors loaded the line when switched out
- Failed: trim units of W=1.5 L=0.15 gave about 4 % per step and a tau of 178 ps at code 4.
- Cause: a wide, short unit carries most of its capacitance in gate overlap, which stays on the stage
  output whatever the trim line does.
- Fix: units of W=0.42 L=0.6 (capacitance in the channel, which the trim line switches); tau near 115
  ps at code 4 and 5 to 6 % per step in the block bench.

## impulse_former: impulses that never reached the rail
- Failed: PU rose to only 0.66 V.
- Cause: the NOR3 (three PMOS in series) drove the predriver and the DNP/DNN gates directly; within
  one tap delay it could not charge them.
- Fix: a two-inverter buffer after each NOR3; both edges pass the same two stages.

## impulse_former and driver: pull-downs that stayed off through the burst
- Failed: DNP and DNN fell at the first impulse of their leg and did not come back between lobes;
  both outputs rose together, and one lobe was lost (1.1 Vpp, 4 lobes).
- Cause: DNP = NOR3(PU1, PU3, PU5) through three series PMOS and two small inverters into 18 NMOS
  gates could not turn a leg back on within one tap delay.
- Fix: DNP and DNN taken as NANDs of the inverted impulses (from each impulse buffer's first stage),
  then an inverter, and a stronger two-stage leg driver.

## impulse_former: pull-downs on at rest inverted
- Failed: the first NAND version held DNP and DNN low at rest, so both legs floated (0.78 Vpp).
- Cause: a logic slip: NOR(imp1, imp3, imp5) is AND(not imp1, not imp3, not imp5), not the NAND.
- Fix: an inverter after each NAND.

## impulse_former: impulses 60 ps wider than a tap
- Failed: each impulse was about 181 ps wide against a 120 ps tap delay, so impulses of the two legs
  overlapped.
- Cause: the minimum-size tap inverter (not T(k)) was slow, which delayed each impulse's end.
- Fix: tap inverters of W=2/1 and NOR pull-downs of W=1.2: widths 110 to 115 ps.

## driver: a leg's pull-downs back on before its PMOS was off
- Failed: the OUTP pull-downs came back about 20 to 30 ps before the PMOS of the lobe turned off, and
  the last lobe was lost (about 1.0 to 1.2 Vpp, 4 lobes).
- Cause: a symmetric leg driver turned the leg on as fast as off.
- Fix: a skewed leg driver (stage A strong up, weak down; stage B weak up, strong down), so the leg goes
  off fast and comes back a little after the PMOS; unit PMOS widened from 8 to 12 um. With these
  the chain bench gave 1.64 Vpp and five lobes.

## gm_bias: start-up too slow under the real delay line
- Failed: the first cut of gm_bias settled within 2 % in 83 ns at tt with a light model of its load,
  and in 274 ns with the delay line itself (startup bench at tt, 2026-12-22).
- Cause: the delay line's starve gates are about 3 pF on VBN and 6 pF on VBP, several times the load
  the boost had been sized for; with a larger boost (40 and 80 units) the charge released when the
  boost ends kicked VBN up by 20 % and it recovered through one unit diode (226 ns).
- Fix: 20 and 40 boost units and the boost-release cancellation capacitors resized (3x3 and 8x8 um
  MIM): 115 ns at tt. The cancellation is tuned at tt; the corners may need a boost that does not
  kick, which is open in `signoff/pending`.

## Benches: a control-section comparison and {vdd} in a control section
- Failed: the startup bench printed settle_ns = -10, and the delay bench's measures found nothing.
- Cause: in an ngspice control section, `>` redirects output (it wrote a file named 0.02) and `{vdd}`
  is not substituted.
- Fix: the `gt` operator, and the supply's value taken from the v(vsup) vector.

## delay_line: tau 129 ps at code 4 in the macro
- Failed: the delay bench at tt gave tau = 128.8 ps at code 4 (target near 115 ps), so the trim
  search at tt picked code 5 (`signoff sim signoff/uwb_tx.toml delay --corner tt`, 2026-12-22).
- Cause: the line had been sized in a block bench with lighter tap loads than the impulse former's
  (its tap inverters and NOR3 inputs are larger).
- Fix: stage inverters 4.2/2.1 um and starve devices of 84 units; trig_det's T0 pull-down 0.85 um
  so the first tap keeps the others' edge rate: tau about 113 ps at code 4, tap skew 2.3 %.

## impulse_former: impulse width against the tap delay
- Failed: after the line was sped up the impulses were about 95 ps wide against a 113 ps tap; with
  the NOR3 pull-ups widened to 3.6 um they were about 118 ps, the fourth tap delay moved by 7 %
  (tap skew 5.7 %), and the trim search at tt found a burst with only four lobes.
- Cause: the impulse width is the difference of two gate paths (NOR3 rise against tap inverter and
  NOR3 fall), steep in the pull-up width (about 45 ps per um); a wide impulse overlaps its neighbour
  and the burst's own supply bounce moves the tap delays.
- Fix (first cut): pull-ups of 3.3 um, widths about 100 to 109 ps at tau 114 ps, tap skew 3.5 %. The
  width budget (tau +- 5 ps) is not met yet; it stays open in `signoff/pending`.

## Benches: the first lobe lost to a 50 ps step limit
- Failed: the pulse bench's long run found 4 lobes at tt where the 3 ns search run of the same code
  found 5: the first lobe came out at 0.05 V instead of 0.3 V.
- Cause: a maximum time step of 50 ps is half an impulse; ngspice's step control let the first
  impulse's edges through too coarsely. The same deck with 10 ps and with 2 ps steps agreed within
  2 %.
- Fix: pulse and modes benches run with a 10 ps maximum step (3.6 and 4.6 minutes at tt).
