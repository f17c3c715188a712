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
- Failed: a first cut of gm_bias settled within 2 % in 83 ns at tt against a light model of its load,
  and in 274 ns with the delay line itself (startup bench at tt, 2026-12-22).
- Cause: the delay line's starve gates are several picofarads on VBN and VBP, several times the load
  the boost had been sized for; a larger boost (40 and 80 units) kicked VBN up by 20 % when it ended,
  and VBN recovered through one unit diode (226 ns).
- Fix: the second cut of gm_bias (below), with 5 boost units on VBN and 16 on VBP sized against the
  delay line: settle_ns = 87 at tt (startup bench, 2026-12-22).

## gm_bias: other failures met in its block benches
These were met in gm_bias block benches with a stand-in load, not in the project.
- Start-up stalled for about 80 ns: the first start-up branch lost its drive as the core rose. Fix:
  the start-up device pulls the PMOS mirror gate to ground, and a MIM capacitor from EN kicks it.
- The boosted voltage landed 37 % off: boost copies of another channel length. Fix: every boost unit
  has the geometry of the main units (same current density).
- Ending the boost pushed the core 8 % off for 40 ns: switched drains swung against the core nodes.
  Fix: the PMOS boost copies are gate-switched and the NMOS copies take their gate from VBN.
- RDY never rose (and the boost stayed on, 101 uA): a very narrow transistor meant as a 0.1x mirror
  piece gave 0.21x. Fix: no narrow devices in ratios; RDY compares a replica with half a core copy
  (trip near 60 %) and also waits for the end of the boost.
- RDY failed to rise in 3 of 20 fixed-seed mismatch samples with a 91 % trip point. Fix: the 60 %
  trip point above; it rose in all 20.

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

## delay_line: tap skew over 4 % at tt and fast_cold
- Failed: in the second whole `signoff run` of 2026-12-22 the delay bench gave a tap skew of 4.40 %
  at tt and 4.58 % at fast_cold; the fifth tap was the slow one (118.7 ps against a 113.7 ps mean at
  tt).
- Cause: the dummy on T5 was a whole next-stage input, and T5 also carries trig_det's lock-out gates,
  so T5 was loaded more than the other taps.
- Fix: the T5 dummy halved (2.1/1.05 um): 1.5 % at tt and at most 2.8 % over the five corners in the
  third whole `signoff run` (16:49).

## gm_bias: no burst in 2 of 30 mismatch samples
- Failed: in the first whole `signoff run` of 2026-12-22 the spread bench found no burst at all in
  samples 4 and 24 (0.0 Vpp); the other 28 gave sigma/mean 1.91 %.
- Cause: the first gm_bias compared its replica with a 91 % trip point; under mismatch RDY did not
  rise, so the trigger was refused (its block benches showed RDY failing in 3 of 20 seeds).
- Fix: the second cut of gm_bias (trip near 60 % of a core copy, after the boost): all 30 samples
  burst, sigma/mean 1.32 % in the third whole `signoff run` (16:49).

## Trim sweep: runs counted as failed when only the tap skew row was missed
- Failed: the first `make trim-sweep` listed 9 of 24 runs as failed.
- Cause: `signoff sim` exits non-zero when a row is missed; the sweep took every non-zero exit as a
  failed simulation, although those runs had measured tau (their tap skew was above 4 %).
- Fix: a run whose only miss is the tap_skew row is kept with its skew; any other non-zero exit, or a
  run without tau or tap skew, still fails the sweep.

## driver: bursts of 0.08 Vpp at ss (open)
- Failed: in the whole `signoff run` of 2026-12-22 the pulse bench gave 0.079 Vpp at slow_cold and
  0.080 Vpp at slow_hot (1.80 Vpp at tt).
- Cause, as far as seen: at ss and 1.62 V the impulses (about 150 ps wide at the impulse former)
  shrink through the three predriver stages, whose last stage is skewed for a fast turn-off, and the
  unit PMOS gates barely fall (a block run at slow_hot, code 6: the peak cell's gate reached 0.97 V).
- Fix: not made yet. Trials in block runs at slow_hot (not kept): a less skewed last stage gave
  0.31 Vpp; with stronger pull-downs in stages 1 and 2 as well, 0.95 Vpp but four lobes. The stage
  ratios are to be set at every corner together; the swing rows stay in `signoff/pending`.

## Second cut (corners): failures met on 2026-12-22

The failures below were met while the blocks were reworked for the corners, in block runs at the
corners that are not kept in the project (a 1.50 V source stood in for the timing rail in the
delay-line and impulse-path block runs only); their figures are from those runs, on the schematic.

### impulse_former: no impulse on a 1.5 V timing rail
- Failed: the first cut's NOR3 (three PMOS in series) rose only to 1.23 V on the 1.5 V rail.
- Cause: three series PMOS have too little drive at 1.5 V.
- Fix: ok moved into the tap gate (tkb = NAND2(T(k), ok)); the impulse is a NOR2(T(k-1), tkb).

### impulse_former: leg-off signal made as a NAND of the impulse buffers reached 1.27 V
- Failed: OFFP = NAND3(j1, j3, j5) on the rail never turned the legs off.
- Cause: the NAND's own capacitance and the load it adds to the j nodes.
- Fix: the leg logic moved into the driver, built from the cells' own stage-1 outputs; only
  PU1..PU5 cross from the timing rail to VDD.

### driver: three predriver stages left the unit PMOS gate at 0.15 to 0.25 x VDD
- Failed: with a three-stage predriver (fan-out about 4 counted with wire) the unit PMOS gates fell
  only to 0.15 to 0.25 x VDD and their pulses were 80 ps wide.
- Cause: too much fan-out per stage for a pulse one tap delay long at slow_hot.
- Fix: five stages at fan-out 2 to 2.5, the same for every cell and for both legs.

### driver: a NOR3 of the PU lines for the leg turned the leg back on late
- Failed: the leg came back on later the further its input sat from the NOR's output, and the wide
  stack overloaded the PU lines.
- Fix: the leg's OR as a NAND3 of the cells' stage-1 outputs, in the stage-2 position.

### driver: the cross-domain first stage
- Failed: with P/N = 1.5 the first stage's pull-down lost at fast_hot (PU at 1.45 V, VDD 1.98 V,
  PMOS Vsg 0.53 V); with P/N = 0.6 the pulses widened by about 45 ps; a high-Vt PMOS widened them
  at slow_hot.
- Fix: 4.0/3.0 with a stronger PU buffer in the impulse former.

### driver: leg NAND stack widths
- Failed: a NAND3 stack of 2.7 um lost the leg's fifth pulse at tt; a NAND2 of 1.4 um left the
  OUTN leg off through lobe 3 at slow_hot.
- Fix: NAND3 at 2.1 um, NAND2 at 1.8 um.

### delay_line: starving made the temperature drift worse on a 1.5 V rail
- Failed: with standard-Vt switches, any starve depth slowed the line cold (+4.7 %).
- Cause: standard-Vt switches have little overdrive at 1.5 V and slow cold; the constant-gm current
  adds to it.
- Fix: an lvt PMOS on the timed rising edge, which slows hot instead; the starve cancels it.

### delay_line: MIM trim capacitors spread too far over the cap corners
- Failed: 1 x 1 um MIM units moved +-25 to 30 % at the cap corners; tau at code 4 spread 1.60 times
  from ss (res/cap high) to ff (res/cap low), so the search would land on codes 0 and 7.
- Fix: nfet gate capacitors, which shrink at ss and grow at ff with the threshold: a spread of 1.36.

### delay_line: first tap skewed by the trigger detector
- Failed: the first tap was 7 to 10 % off across the codes (7.3 % at ss, -40 C).
- Cause: trig_det's T0 edge was unstarved and carried no trim.
- Fix: trim capacitors on T0 and a VBN-starved T0 pull-down in trig_det (port VBN added).

### delay_line: the fifth tap 10 % short
- Cause: its dummy was lighter than a next stage's input.
- Fix: an lvt PMOS gate dummy of a next stage's size on T5.

### gm_bias: the first regulator attempt
- Failed: a first gm_bias with the rail regulator settled its starve current in 254 ns at tt and
  326 ns at slow_cold (the 300 ns row failed where the first cut met it), the rail in 350 to 600 ns,
  and drew 47 uA at tt and 92 uA at fast_hot.
- Causes: the start-up overshot the core, and the core diode, also the reference, settled slowly;
  a 64:8 pass-to-sink mirror ratio set a large quiescent current; the old boost timer (a pfet on
  VBP) fed VDD into the rail once VBP was referenced to the rail; a standard nfet input pair at
  0.74 V left its tail at 0.08 V; a single W=32 pass against a W=1 diode mirrored only about 11x.
- Fixes: see the gm_bias section below (second attempt).

### Top level: the timing blocks' 20 pF decoupling was 0.13 pF
- Failed: an AC check of the rail found about 0.13 pF on vddt where the first cut meant 20 pF; every
  figure of the first cut was made without the timing blocks' own decoupling.
- Cause: the MOS capacitor XCT was written with its drain on vddt and its gate on VSS (the kit
  device's pins are d g s b), so only a drain junction sat on the rail.
- Fix: gate on the rail, source, drain and body on VSS, 26 x 100 um2 (about 20 pF at 1.5 V).

### gm_bias: the second regulator attempt (failures met on the way)
- The regulator's gates on the core diode VBNC slowed the core: they moved to a reference branch of
  their own (VREF).
- Equal speed-up capacitors across an unequal divider left a 166 ns tail on the rail: the
  capacitors are now in the resistors' ratio.
- A W=0.5 reference diode gave +0.9 mV/K on the rail: a W=1 diode at 2.5 uA is flat.
- A 24-unit tail boost put the tail in triode (rail stalled at 1.46 V at slow_cold): 8 units.
- A tail boost switched by the rail comparator let the sink fight the pass at fast_hot and 1.62 V
  (240 uA, rail 1.44 V): a separate charger pfet that ends on the comparator.
- A 12-unit sink let a start-up overshoot decay in 300 to 600 ns: 24 units.
- A +4 % bump on VBN at slow_cold when the longer boost ended: the charge-cancel capacitor CCN 2 x 2.
- The comparator output floated with EN low (4.2 uA in the RLB inverter): MNCO pulls it low.

### Benches: a false operating point with EN high
- Failed: the delay bench found no falling T0 at tt with the new gm_bias: at the operating point
  the rail sat at 1.458 V and RDY at 0.71 V, so triggers were refused; a transient from that point
  moved to 1.502 V and RDY high.
- Cause: gmin stepping settled the rail comparator at its threshold (its output at 0.88 V), a
  balanced but unstable DC solution.
- Tried: the operating point through ngspice's transient op (`.option gminsteps=0 srcsteps=0`):
  right at tt (rail 1.502 V, RDY high), but it failed at slow_cold (timestep too small) and left no
  trigger at fast_hot.
- Fix: the benches that start enabled (delay, drift, spread, the pulse bench's trim search) now
  power up in a real transient: EN rises at 1 ns, TRIG falls 350 ns later; the time step is free
  (at most 1 ns) until just before the trigger and fine after it (a pulse train on a resistor
  that touches nothing of the macro; see "the time-step control set no breakpoints" below).

### driver: the first five-stage cut at fan-out 2.7 gave 0.34 Vpp at slow_hot
- Failed: in a block run at slow_hot with tau 115 ps, the unit PMOS gates fell only to 0.17 to
  0.35 x VDD (0.34 Vpp); upsizing only stages 3 to 5 dropped the swing to 0.055 Vpp.
- Cause: stage edges of about 50 ps at fan-out 2.7 eat a 105 ps impulse; with stage 2 unchanged
  its own fan-out grew.
- Fix: every stage scaled, tapering at fan-out 2 (S1 9/5.6, S2 5/2.1, S3 10/4, S4 19/7.7, S5 6/2.5);
  unit PMOS 10 um with 5 um non-conducting dummies.

### driver: the leg NAND stacks and the fifth lobe
- Failed: with a 2.1 um stack the leg stayed off for the whole burst; with 5 to 6.5 um stacks the
  inner nodes slowed the leg and it never went off (0.35 Vpp); at slow_cold the OUTP leg missed
  lobe 5 (a5's pull-up also charges the NAND3's inner nodes and came 70 ps late).
- Fix: a 4.5 um stack, leg stages sized for the leg's lighter load, a5 pull-up 10 um, a4 8 um.

### impulse_former: widths spread over the corners, PU at 1.07 V at slow_cold
- Failed: the widths spread -38/+17 ps from slow_cold to fast_hot; at slow_cold PU reached only
  1.07 V.
- Cause: the NOR's slow series pull-up stack and slow buffer edges on the 1.5 V rail.
- Fix: NOR pull-ups 8 um, buffers 6/2.6 and 12/4.8.

### impulse_former and delay_line: T0 and T5 dummies counted twice
- Failed: in the macro the tap skew was 6.3 % at tt and impulse 5 was 160 ps wide against a
  125 ps tap.
- Cause: the impulse former gained dummy inputs on T0 and T5 (sized against ideal tap drives),
  while the delay line still carried its own dummies for the first cut's impulse former.
- Fix: the delay line keeps only the dummy of its own next stage on T5; the impulse former's
  dummies stand for its own loads, the T5 one less trig_det's lock-out gates.

### delay_line: the line slowed cold at low codes and hot at ff
- Failed: drift over -40 to 85 C missed +-4 % at 5 of 18 points (code 0 cold +5.6 to 6.6 %; ff
  code 4 and 7 hot +5.1 and +7.1 %).
- Cause: the rising edge (lvt PMOS) is starve-limited and slows cold, the falling edge is
  switch-limited and slows hot; the starve node is a charge reservoir that the trim capacitors did
  not have, so low codes were more starve-limited than high ones.
- Fix: trim capacitors on the starve nodes too (pfet gate caps switched with the output ones),
  output trim caps 2.4 times larger, MNB 5.5 to 14 um, MNBS 62 to 71, MPAS 160 to 368, MPA 12 to
  16: 17 of 18 points inside +-4 % in block runs (ss code 7 cold +4.29 %). T0 lost its trim caps
  (with no switched reservoir in trig_det's driver they made a 14 % tap skew).

### delay_line: the flat-temperature cut failed in the macro at slow_cold (not taken)
- Failed: with the cut above (scaled by 1.1 in the macro, T0/T5 dummies in the impulse former) the
  pulse bench at slow_cold gave 0.69 Vpp on the first burst and 0.33 Vpp with six lobes on the
  second and third; the steps at slow_cold ran from 2.5 to 8.6 % and the tap skew reached 9.8 %.
- Cause, as far as seen: after each burst the timing rail drooped 70 mV at slow_cold (the larger
  timing devices and trim capacitors draw more of the rail's charge than the regulator was sized
  for) and RDY fell for about 60 ns, so the next burst's impulses were cut.
- Fix: not made in time; the first cut of the line on the rail is kept (it meets swing, lobes and
  peak at the five corners in the macro), and the temperature drift stays open.

### delay_line: the line 6 % slow in the macro
- Failed: tau at code 4 is 122 ps in the macro's delay bench at tt against 115 ps in block runs, so
  the trim search lands one code higher (code 5 at tt, 7 at ss).
- Cause: the impulse former loads every tap with 15.2 um of gate against 8.1 um.
- Fix: scaling the timing devices by 1.1 gave 115.8 ps on the flat-temperature cut (above), which
  was not taken; on the kept cut it is not done (open: trim_code_high at ss).

### impulse_former: impulses 10 to 15 ps wider than the tap delay in the macro
- Failed: 132 to 137 ps at tau 122 ps (delay bench at tt), with the legs' PMOS on together for
  11.5 ps.
- Cause: the NOR's end-of-impulse pull-down (MXD) had been sized against ideal tap drives.
- Tried: MXD 7 to 10 um gave 120 to 131 ps and the overlap under 10 ps at tt, but in the whole
  `signoff run` of 2026-12-22 (23:25) the slow_cold burst fell to 0.45 Vpp with four lobes and
  its peak to 3.24 GHz (narrower impulses do not survive the five predriver stages at ss).
- Fix: none yet; MXD stays 7 um and the impulse-width row stays open.

### Benches: the delay bench's 3 ns window was too short at slow_hot
- Failed: under planted fault 2 the delay bench at slow_hot found no T5 fall within 3 ns of the
  trigger, so the fault's row gave an error instead of a fail.
- Cause: five taps of about 150 ps behind trig_det, plus the fault's slow tap, end near 3 ns.
- Fix: the window (and the 2 ps steps) run 5 ns after the trigger.

### gm_bias: the mismatch rework slowed the start-up past the first pulse (not taken)
- Failed: a gm_bias reworked for mismatch (K=16 core, core mirror W=2 L=2, VBN and VBP diodes as
  stacks of four L=0.5 devices, reference and RDY branches at lower current, a rail feed) cut the
  starve current's sigma from 17 % to 4.7 % and the rail's from 2.6 % to 1.75 % over 30 samples
  (startup bench at tt), but in the whole `signoff run` of 2026-12-22 (23:11) the spread was still
  4.2 %, the first pulse at 300 ns did not fire at slow_hot, slow_cold gave 0.17 Vpp, and the idle
  window at tt read 65.6 uA.
- Cause: the larger gate areas and the lower branch currents slowed the rail's settling (258 ns
  at tt, about 400 ns at the hot corners), and RDY waits for the rail, so the first trigger came
  before RDY and the idle window still held the start-up currents.
- Fix: not made in time; the earlier gm_bias is kept, and the spread stays open with its figure.

### Benches: the rail bench read a wrapped phase as a large margin
- Failed: in the whole `signoff run` of 2026-12-22 (23:26) the rail bench printed rail_pm_deg =
  285.6 at fast_hot, and the rail_stability row passed it.
- Cause: the loop gain's continuous phase at crossover ended at +105.6 deg (it had wrapped), and the
  margin was taken as 180 + phase.
- Fix: the crossover phase is read in (-360, 0] degrees; `signoff sim ... rail --corner fast_hot`
  then gives -74.4 deg, and the row is open in `signoff/pending` (the AC run at fast_hot also reads
  89 dB of loop gain at 1 kHz against 12 to 27 dB at the other corners: its operating point is not
  the transient's; not resolved).

### Crossings: no burst at 1.62 V and 85 C at the ff and fs processes (open)
- Failed: `make crossings` (doc/crossings.md, 2026-12-22): one lobe and no swing at ff and at fs at
  1.62 V and 85 C; 34 lobes at ss with res and cap low; the trim search at sf finds 3 lobes at
  code 7 at both sf crossings.
- Cause: not found yet (not diagnosed in this cut); at ff 1.62 V the delay bench also finds no T5
  fall within 5 ns of the trigger.
- Fix: none yet; listed in `signoff/pending` (key crossings).

### Tools: two traps met while sizing
- A scratch file named all.spice in a run folder was read in place of the kit's own all.spice (the
  kit's corner files include it by a relative path): duplicate subcircuits and results that did not
  change between netlists. Fix: no file of that name in a run folder.
- Two `signoff sim` runs of the same bench share their output folder and refuse to run together.
  Fix: `--out` for each run (tools/crossings.py does so).

### Benches: the time-step control set no breakpoints
- Failed: the delay, drift and spread benches and the pulse bench's trim search read the taps and
  the burst from steps of 14 ps median and up to 180 ps after the trigger (delay bench at
  fast_cold, code 4, from the whole `signoff run` of 2026-12-22), not the 2 ps their texts
  claimed; tap delays came out up to 4 ps off (d4 104 against 108 ps), the tap skew, steps and
  lobe counts with them (code 6 at slow_cold read 4 lobes; a fine-step rerun gives 5).
- Cause: the control source was a pulse train of zero width (2 ps rise, 2 ps fall, 4 ps period);
  ngspice set no breakpoints from it. A sine into an RC (truncation-error control) left steps of
  up to 100 ps too.
- Fix: a train of 4 ps rise, top, fall and bottom (16 ps period): a breakpoint every 4 ps, and
  ngspice cuts its step after each, so the steps stay near 2 ps (0.7 ps median, 2.1 ps largest on
  the same deck; tap delays within 0.3 ps of a run at 0.16 ps median); the run takes 23 s against
  11 s. (Later, for CI time, a breakpoint every 8 ps after a convergence check against 4 and 2 ps:
  doc/ci_time.md.)

## Third cut (corners): failures met on 2026-12-23

### delay_line: no burst at 1.62 V and 85 C at ff and fs (mended)
- Failed: at the ff and fs crossings at 1.62 V and 85 C the macro refused every trigger.
- Cause: the five lvt timing switches MPA (W=12 L=0.35), off at rest with the whole rail across
  them, leaked 1.9 uA each at ff and 4.1 uA at fs (DC runs); 9.6 and 19.9 uA into the line is
  about half of what the rail regulator delivers at 1.62 V, so the rail sat at 1.47 and 1.44 V,
  under the rail comparator's level, and RDY stayed low.
- Fix: a standard-Vt switch (W=8.5 L=0.15, about 0.1 uA); both crossings fire in the delay bench.

### delay_line: a standard-Vt switch on the deep starve slowed the line cold
- Failed: tau +18 % at -40 C and -6.5 % at 85 C, and a wider ss to ff span (1.43 against 1.33).
- Cause: the standard PMOS has little overdrive on a 1.5 V rail, and the deep starve followed the
  constant-gm current, which is lower cold.
- Fix: a shallow starve (MPAS 368, MNBS 144 units) and a narrow falling-edge switch (MNB 3.25,
  mobility-limited, faster cold), the same pair in trig_det's T0 pull-down: +3.1 / -0.4 % over
  temperature at tt (delay bench deck, fine steps), s = -d ln tau / d ln I = 0.10 (was 0.58).
  An lvt switch at L=0.5 or 0.4 was tried too: tau +42 and +14 % (its gate is half a tap's load).

### impulse_former: a stronger end of impulse killed the slow_cold burst (again)
- Failed: MXD 9 um gave 0.86 Vpp and MXD 11 um 0.36 Vpp on the first burst at slow_cold, code 7;
  a stronger NOR pull-up (MXA 7) +2 ps at tt but 0.24 Vpp at slow_cold; MXA and MXB at 12 made
  the impulses 50 ps wider at tt; a larger PU buffer made runts at fast_hot; an MXD in series with
  a device gated by PU gave no burst at slow_cold.
- Cause: at ss, -40 C the NOR's node rises through two stacked PMOS at 1.5 V in about a tap delay,
  so any earlier end truncates the impulse.
- Fix: MXD 8 um, a compromise: impulse width +7.3 ps at tt in the whole run (was +14.8), gate
  width and leg overlap met at the ss and tt corners; the impulse-width row stays open.

### gm_bias: attempts at mismatch (third attempt on the spread row)
- Core nfet area x16 with pfet x9: the start-up kick overshot the core (VBNC 1.06 V against
  0.80 V) and settle_ns reached 554 ns at tt. Kept the nfet pair; only the pfet mirror grew
  (W=8 L=2), which alone took the core current's sigma from 12.6 to 7.4 % in block runs.
- Loop diodes as 4-unit arrays: pass-to-diode ratio 6, a 120 uA rail boost, the rail settling in
  600 to 800 ns, 1.34 V at fast_hot. Reverted.
- Single-unit boost diodes against stacked VBN diodes: VBN 12 % low while the boost was on,
  settle_ns 258 at tt. Fix: the boost diodes are the same stacks.
- Long (W=8 L=2) copies of the mirror: VBPC loaded 2.5 times, settle_ns 345 to 356 at slow_cold.
  Fix: short W=3 L=1 copies.
- Result: starve current sigma 7.7 %, rail 24.3 mV (1.61 %) over 30 samples at tt (startup bench);
  spread 4.22 % with the earlier line, 4.60 % with the shallow-starve line (whole run of
  2026-12-23 02:26), against 1.667 %. The rail now dominates (d ln tau / d ln VDDT = -2.1).

### gm_bias: the rail loop at fast_hot was a limit cycle, not a small-signal instability
- Failed: the rail bench read -74 deg at fast_hot and 89 dB of loop gain at 1 kHz.
- Cause: in the transient the rail sagged to the rail comparator's level, the charger kicked it
  up, and the cycle repeated (1.466 to 1.505 V, RDY dropping, supply bursts up to 120 uA); the AC
  operating point sat on that level, where the comparator added gain. The 24-unit pass could not
  carry the line's rail current at fast_hot with the pair fully steered.
- Fix: 64 pass units, tail boost 2 units, the comparator's tap lowered to 87 % of the level, and
  nodesets in the rail bench so that its AC run starts from the powered-up point: 78 to 94 deg at
  the five corners.

### gm_bias: the rail overshoots after the start-up boost and recovers slowly after a burst (open)
- Failed: in the whole run of 2026-12-23 02:26 the trim search landed on code 0 at the fast
  corners, and mode_early_current read 118 uA at slow_cold.
- Cause, as far as seen (the tt pulse bench deck rerun with the rail probed): the rail reaches
  1.596 V at 200 ns, is still 1.572 V at 309 ns, and dips to 1.446 V 40 ns after the second burst
  (1.514 V settled); the bursts at EN + 300, 450 and 600 ns peak at 4.10, 3.75 and 3.69 GHz, so the
  search at 350 ns sees a fast line. The start-up at slow_cold (236 ns) runs into the 200 to
  240 ns current window.
- Fix: none yet; listed in `signoff/pending`.

## The drawn driver (not landed): failures met on 2026-12-23
Drawn on the repository's branch driver-layout (layout/driver.tcl, signoff/driver.toml,
benches/driver_swing.sp); figures from `signoff run signoff/driver.toml --only
drc,lvs,pex,spec,faults` there (extracted, capacitance only).
- Failed: the driver alone swings 0.04 Vpp extracted at slow_cold and slow_hot in the first
  drawing (each predriver device a guarded generator cell, trunks in one column: 50 to 80 fF a
  net), 0.70 and 0.24 after the predriver was redrawn in bands and its S2 and leg NAND stages
  doubled, 0.70 and 0.42 with the columns reordered around the leg column (1.29 at tt).
- Cause: the schematic's predriver and leg path were sized with no margin for wiring (it clears
  slow_cold by 8 mV on the schematic); the extraction puts 10 to 17 fF on each a/c/d/b net, 16 to
  33 fF on pg_k, 39 fF on gnp/gnn and 29 to 30 fF on lp/ln. Removing the leg path's wiring from the
  extraction gives 0.82 Vpp at slow_hot, removing all of it 0.98. Most of a net's capacitance sits
  inside the per-device generator cells (one ring and two straps each).
- Tried and dropped: the leg NAND devices in the leg column (a_k then crosses the whole width:
  0.09 Vpp at slow_hot); a skewed leg path (0.65 Vpp extracted at slow_hot, but the schematic lost a
  lobe in the macro at tt); a wider track pitch (+9 mV for 6 % more area).
- Fix: not made yet. Fingered predriver devices with shared diffusion and one tap ring per band,
  and a predriver and leg path sized with margin for the drawn wiring, are the next steps.
- Tool trap: in Magic's extraction a dummy whose drain and source are the same net carries that
  net's whole diffusion area as its source area (OUTP 103 um2 against 52 um2 drawn); about 40 mV
  of swing at slow_hot.

## Fourth cut (corners): failures met on 2026-12-23
Figures from `signoff sim signoff/uwb_tx.toml BENCH --corner C` runs of the benches named
(schematic), and from scratch start-up decks (the startup bench's copy a, gm_bias with the delay line
and the 20 pF rail, one ngspice run a corner, the corner's kit header) where a note says so.

### gm_bias: the rail overshot after the start-up boost (mended)
- Failed: the trim search landed on code 0 at the fast corners (whole run of 2026-12-23 02:26); in
  the scratch start-up deck at tt the rail rose to 1.615 V at 200 ns and was 45 mV high 350 ns after
  EN (1.514 V settled).
- Cause: three parts. (1) The pass gate node GB carried 65 gates on a 0.35 uA diode current: when
  the boost ended the pass current decayed with an e-fold of about 30 ns while the sink side fell at
  once, about 3 pC too much into the rail. (2) While boosted the loop regulated about 3 % high: with a
  large tail the load is negligible, and the pass/sink ratio 64/24 sets the pair's current ratio.
  (3) The capacitive divider sat about 0.5 % off the resistive ratio, so FB read low for the
  divider's RC (about 160 ns) after every fast move.
- Fix: 32 pass units on a 1 uA tail (MET W=1.5 L=8), an 8-unit sink, 3 boost units, the divider at
  25.02/47 and CFB W=L=9.75 (9.6 and 9.9 tried at tt and ff -40 C). Scratch start-up deck, 350 ns
  after EN: +1 mV at tt (was +45), +7 mV at ff -40 C (+20), -4 mV at ss -40 C (+27); pulse bench trim
  codes 4 at tt, 6 at slow_cold, 1 at fast_cold (were 3, 5 and 0).
- Tried and dropped (scratch start-up decks at tt, ss -40 C, ss 85 C and ff 85 C): a grid of 24, 32
  and 48 pass units, 6, 8 and 12 sink units, 1.5 and 2 tail units and 2 to 4 boost units, none
  better than about 13 mV at 350 ns over the four corners; 12 or 16 pass units (no overshoot, but
  RDY past 250 ns at tt); no tail boost at all (RDY at 383 ns at tt).

### gm_bias: the boost still on in the modes bench's current window at slow_cold (mended)
- Failed: mode_early_current 118 uA at slow_cold (whole run of 02:26), 113.9 uA with the new
  regulator (modes bench).
- Cause: the boost timer ran 215 ns after EN at ss -40 C (its MOS cap is discharged by a contract
  nfet on VBN, whose current is lowest there), into the row's window, EN + 200 to 240 ns.
- Fix: timer cap W=16 (boost over 185 ns after EN at ss -40 C); a W=3 charger, so the rail is up
  before the shorter boost ends, stopped by the rail comparator at 80 % of the level (its tap five
  units above FB), so the stronger charger does not overshoot: 46.1 uA at slow_cold (modes bench).
  With both fixes the scratch start-up deck reads, 350 ns after EN: +6 mV at tt, +7 mV at ff -40 C,
  +9 mV at ff 85 C, -4 mV at ss -40 C, -14 mV at ss 85 C.
  A shorter timer alone (W=14 or 10) left the rail 30 to 60 mV low 350 ns after EN at ss -40 C; the
  W=3 charger with the tap at 87 % overshot 12 mV at tt and 16 mV at ff 85 C.

### gm_bias: idle current at fast_hot (open, design review R18)
- Failed: mode_early_current 63.5 uA at fast_hot (modes bench, this cut; limit 50 uA). The supply
  current there is flat from 170 to 250 ns after the burst at EN + 150 ns: it is the enabled idle
  current, not a recovery as the note of the third cut read it.
- Cause: at ff and 85 C gm_bias and the delay line draw 42.7 uA (scratch start-up deck: about 27 uA
  in the bias core and its branches, 16 uA through the pass, of it 8.5 uA the sink's bleed); the
  held-off bridge PMOS (18 units of 10 um) leak about 11 uA (EN-low current 15.7 uA, modes bench);
  the rest is the other blocks.
- Tried: the RDY replica at a quarter of its current (kept: 3.1 to 0.8 uA at tt); a 4-unit sink
  (-5.7 uA at ff 85 C, but the rail 2 % higher and 50 mV low 350 ns after EN at ss 85 C: dropped);
  the bridge PMOS as the kit's high-Vt device (scratch pulse decks at code 4, 340 ns: -8 uA of idle
  at ff 85 C, but the first burst at ss 85 C fell from 1.24 to 0.96 Vpp: dropped).
- Fix: not made. The architecture's re-split (bias about 22 uA at tt) halves the core and its
  branches, which moves the bias diodes, the start-up and the rail's mismatch; listed in
  `signoff/pending`.

### Crossings on the cut before the fourth cut's gm_bias (commit 81edaa3), 2026-12-23
`make crossings` on the present cut (doc/crossings.md, 08:28 to 08:54) keeps every miss below but
the sf start-up and idle, trim_step_max at sf, the sf peak (3.43 GHz now) and the trim code at ff
1.62 V 85 C (1 now); it adds tap_skew_codes 4.15 % at sf 1.98 V -40 C (no drift bench runs there).
The causes below were found on the earlier cut's runs.
Each crossing of tools/crossings.py run once, one at a time, `signoff sim
crossings/uwb_tx_crossings.toml startup rail delay pulse --corner C [--at vdd=1.62] -j 2` (schematic,
04:49 to 05:52). Every crossing now makes five lobes (the no-burst, 34-lobe and sf trim-search
failures of 2026-12-22 are gone); the misses below remain.
- delay_line, trim steps at the slow-nfet crossings: trim_step_min 4.93 % at ss with res and cap
  low (code 0 to 1), trim_step_max 8.04 % at sf 1.98 V -40 C (code 6 to 7). Cause: the bit-0 step
  moves 1.17 times between them, mostly through the rising (PMOS) stage's load sensitivity (3.0
  against 4.1 %, stage decks); no bit-0 size holds both; with the rail held near 1.52 V in a deck
  copy the steps were 4.90 and 8.22 %, so the rail is not the cause. Fix: not made (bit-0 on the T
  nodes alone narrowed the spread to 1.11 in decks; bits 1, 2 and the range would need regrading).
- delay_line, temperature drift at sf: temp_drift 5.90 % at sf 1.98 V -40 C (drift bench; tau +5.9 %
  at -40 C), and the peak there 3.345 GHz (limit 3.4). Cause: at slow nfet the falling-edge switch
  MNB no longer speeds up cold (stage B +1.0 % from 27 to -40 C against stage A's +10.3 %). Fix:
  not made.
- gm_bias, rail level over the crossings: 1.400 V at ff with res and cap high and at sf 1.62 V
  85 C, 1.621 V at fs 1.98 V -40 C (rail bench; limit 1.45 to 1.55 V), and in dropout at ss with
  res and cap low (1.62 V supply, rail 1.575 V, pass gate fully on; the rail bench's AC run finds no
  crossover). Cause: the rail is 1.9 x VREF and VREF, an nfet diode on a pfet-mirrored current,
  spans 0.717 to 0.832 V over the crossings (0.776 V at tt): the rail's spread is the reference's,
  not the loop's. Fix: not made; a reference that does not follow the nfet against pfet balance is
  needed (also for the spread row).
- gm_bias, start-up at sf 1.98 V -40 C: startup_enable 324.6 ns, idle 64.4 uA (the boost still on
  in the idle window). Fix: not made on that cut.
- impulse path at the crossings: impulse_width 6.2 to 11.8 ps, gate_width 12.9 to 13.9 % at ff
  1.62 V 85 C, ff with res and cap high and sf 1.98 V -40 C, leg_overlap 18.7 ps at ff 1.62 V 85 C
  (delay bench). Energy 20.24 pJ at ff with res and cap high (limit 20).

### impulse_former and driver: impulse width at tt and gate width at fast_cold (mended)
Figures from the delay and pulse benches at the five corners on the sheets of this cut's impulse
path with the third cut's gm_bias (schematic).
- Failed: impulse_width 7.27 ps at tt, gate_width 13.6 % at fast_cold (whole run of 02:26).
- Cause: each impulse follows its own tap, and the line's taps are not equal (T1 about 2.5 % short,
  T4 about 2.2 % long at every corner; impulse 5 ended about 4 ps early, T5's load differing). The
  driver's first stage (its input at the 1.5 V rail on a 1.62 to 1.98 V supply) narrows the gate
  pulse at 1.98 V (about 6 ps at fast_cold) and widens it at 1.62 V (7 to 10 ps at slow_cold), the
  reverse of what the third cut's note read.
- Fix: one end-of-impulse pull-down a cell, each sized against its tap (MXD1..5 = 7.05, 7.75, 8.4,
  9.1, 6.45 um, were all 8), the PU pull-down MBN 5.1 um (was 4.8), stage S3 9.85/4.12 (slight skew,
  +2 % gate width at every corner): impulse_width 3.67 ps at tt, gate_width 2.3 to 9.0 % at the five
  corners (fast_cold 8.7 %).
- Tried and dropped: a high-Vt PMOS in stage 1 (11 um: slow_cold +12 to +20 % with 50 ps of leg
  overlap; 14 um: fast_hot -5 to -14 %); a series cut-off PMOS gated by S3's output with a keeper
  (slow_cold +26 to +50 %: it turns on two stages after its input falls, about the whole pulse at
  ss); a 7.5 um stage-1 NMOS (every corner wider); a stage-1 PMOS at L=0.25 or 0.3 (its gate loads
  PU: fast_hot -4 to -37 %); stages S3 to S5 scaled 1.3 (narrower gates, 1.03 Vpp at slow_cold).

### driver: swing margin at slow_cold (partly mended)
- Failed: 1.04 Vpp at slow_cold (whole run of 02:26) with no margin for the drawn wiring.
- Fix: unit PMOS 12 um with 6 um dummies (was 10 and 5): 1.12 Vpp at slow_cold in the pulse bench
  (11 um gave 1.06); energy at tt rose from 15.2 to 16.1 pJ on the third cut's gm_bias.
- Open: with roughly the extracted loads added to a copy of the driver netlist (+15 fF on a, c, d,
  +10 on b, +20 on pg, +30 on gnp, gnn, lp and ln) a driver-only deck at slow_cold swings 0.05 Vpp:
  the pulse still passes through five stages and can die on the way. A gate pulse started by
  PU_k's rising edge and ended by PU_(k+1)'s, so that only edges pass through the stages, is the
  next step; not built.
- Tool trap: gm_bias.sch lists its pins in another order (... VDDT VDD VSS VDDTS) than its symbol
  (... VDDT VDDTS VDD VSS); `make netlist` writes the symbol's order (build/netlist/gm_bias.spice),
  but a copy of the sheet netlisted without its .sym beside it swapped VDD and VSS against the top
  level and gave false operating points.

## Rail mismatch budget: why the spread row stays open (2026-12-23)

### gm_bias: the timing rail's mismatch, device by device (fifth attempt on the spread row, analysis)
- Failed: spread 4.47 % (whole run of 2026-12-23 06:50, schematic; limit 1.667 %).
- Run: scratch decks of gm_bias with the 20 pF rail capacitor and the delay line on the rail, at tt,
  trigger at code 4 after 400 ns (schematic). Over the same 30 fixed seeds as the spread bench: tap
  delay sigma/mean 3.18 % with the rail from gm_bias, 0.58 % with the rail from an ideal 1.5 V
  source (same VBN and VBP): the rail is the whole of the spread. Rail sigma 22.1 mV (1.46 %);
  d ln tau / d ln VDDT = -2.19 (regression over the seeds); VREF sigma 7.5 mV, FB - VREF (the
  loop's offset) sigma 10.2 mV.
- Cause, device by device: a 1 mV source in each device group's gate (a threshold shift) moves the
  rail by S mV; times the kit's threshold sigma (A_vt / sqrt(W L), A_vt 3.36 mV um nfet, 5.46 lvt
  nfet, 5.86 pfet, over sqrt(N) for N units) that gives each group's share; their root sum square,
  22.2 mV, agrees with the 30 seeds. The largest shares: MDB (the pass array's diode, W=1 L=0.5)
  12.4 mV; MPRF (VREF's current copy) 9.8; MP2 (core pfet diode) 6.9; MPSA and MDA (side A) 6.1 and
  5.9; MNRF (VREF diode) 5.1; MNSD (sink diode) 5.0; MN1 4.3; MP1 3.9; MEB and MEA 3.5 and 3.4; the
  32 pass units 2.1. The current-mode loop (diode loads, mirrored x32 onto the rail) refers each
  mirror's ratio error to its input at about n Ut per unit of relative error, so the small diode
  loads count in full; VREF sits at its diode's zero-temperature-coefficient density, where its
  current's error (core and copy) moves it about one to one with a threshold.
- Tried (scratch, not taken): core K = 16 (16 MN2 units, RS longer), MPRF W=3 L=2, MNRF as a 2 x 2
  stack of its unit, loads W=2 L=1 and the pair W=8 L=4: 11.3 mV by the same sum, but the rail moved
  to 1.61 V (loads and pass units at different L change the loop's mirror ratio, and the pass
  could not be turned down); with the loads and pass units at one L the pass array grows 4 times on
  GB (its pole near the crossover) and loses its headroom at 1.62 V. Reaching the spread row needs
  a rail sigma near 7 mV: every share above under about 2.5 mV, i.e. a regulator whose mirror
  errors are divided by a gain stage ahead of them, and a reference that does not move one to one
  with its bias current. That is a new regulator and reference, with its start-up, stability and
  corner runs; not built in this cut. The row stays open in signoff/pending with this budget.

## CI time: failures met while cutting the benches' work (2026-12-23)

### Benches: a later transient lost the supply's value
- Failed: the delay bench with its codes sharing one ngspice run stopped with "&vhi: no such
  variable".
- Cause: a `let` vector belongs to the current plot, and each new transient makes a new plot, so
  the value read after the first transient was gone by the third.
- Fix: read `@vsup[dc]` again before each transient's trim alters. The bench's error scan caught
  it; no wrong figure was printed.

### Benches: most of a fine-window run was the set-up
- Failed: at a breakpoint every 8 ps a delay-bench run still took about 25 s.
- Cause: ngspice spends about 15 s setting the macro up per process; the 350 ns power-up costs
  about 1 s.
- Fix: the codes of one supply and temperature point run as transients of one ngspice run.

### Planted fault 2 fails its row at three corners of five
- Seen: tap 3's starve device at W=108 (of 144) takes the tap skew past 4 % at tt (4.25 %),
  slow_cold (5.28) and fast_cold (5.23), not at slow_hot (3.76) or fast_hot (3.44) (skew bench on a
  patched copy, schematic); the delay bench's code-4 run read the same before the skew bench was
  split off.
- Cause: the starve device's width counts less at 85 C, where the stage's own drive sets more of
  the tap delay.
- Fix: none; the fault still fails its row (signoff's faults check needs it to fail).

### driver: the held-off bridge leaks at L=0.15 (fast_hot idle, found, not built)
- Failed: mode_early_current 65.0 uA at fast_hot (limit 50), EN-low current 17.2 uA there.
- Cause: at ff and 85 C a pfet at L=0.15 leaks 43.6 nA per um with 1.98 V across it, 0.94 nA per
  um at L=0.16 (scratch op at fast_hot, W=12); the driver alone idles at 16.8 uA (package load,
  inputs at rest), 8.8 uA with the bridge PMOS at L=0.16, 2.4 uA with every driver device at L=0.16
  (scratch decks, schematic). The on-current at tt falls 7 % at L=0.16.
- Fix: not built: the bridge and predriver at L=0.16 (the unit PMOS about 7 % wider) need the gate
  timing rows and the slow_cold swing run again at every corner.

## Use conditions: failures met on 2026-12-24

These come from scratch decks of the whole macro on the schematic, run on 2026-12-24. Each had the
package load, TRIG through 50 ohm with 0.5 ns edges, and the corner's calibrated code. Their figures
are in the README's ports section and Results.

### gm_bias: no burst after a fast supply ramp with EN high (stated, not mended)
- Failed: EN was tied to VDD through 1 kohm, and every node started at 0 V. After a 2 ns ramp, a
  trigger 300 ns later fired nothing at any of the five corners. One 1 us after the ramp fired
  nothing at fast_cold, with RDY high, and fired out of band (2.85 GHz) at slow_cold.
- Also failed: the supply was stepped on, and EN raised 10 ns later. At slow_cold, two of the first
  four triggers of a 10 MHz train were lost. With EN raised 50 ns after the step, none was lost.
- Cause: MPTR precharges the boost timer's node T only while EN is low, so when EN rises with VDD
  the boost does not run. VBP then settles from the core's small copy current. RDY watches neither
  VBP nor the line. The cause was read from the sheet; no deck isolated it.
- Fix: none in the circuit. The README's EN row asks for EN low while VDD ramps and for at least
  50 ns after VDD settles.

### Timing rail and line: 10 MHz trains and a short TRIG high (stated, not mended)
- Failed: under a 10 MHz train the peak drops below 3.4 GHz from the fifth burst. It ends at
  3.30 GHz at slow_hot and 3.35 GHz at slow_cold. Separately, a fall 3 ns after TRIG rises fires
  4.7 to 7.9 ns late.
- Cause: the timing rail sags over the train (design review R21). The line re-arms through starved
  devices (R22).
- Fix: none yet. The README gives the results as isolated bursts and asks for TRIG high for 50 ns
  before each fall. Both stay open in signoff/pending (trigger_rate).
