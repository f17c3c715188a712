Design review table
===================

The project's own record of the design review: the review of the plan (R1 to R10), the review of
the first cut (R11 to R19; the architecture's section "The first cut, reviewed"), and the cases of
the second review. One row a finding: the failing case, its severity, what was built for it (or
why nothing was), the test or run that covers it, and its state. "Whole run" is the whole
``signoff run signoff/uwb_tx.toml`` of 2026-12-22 that README.md names; every figure here is from
the schematic (no block is drawn yet). What is still open stands in ``signoff/pending`` too.

Severity: *high* breaks a binding row of the specification at some corner; *medium* breaks a
project row or a budget with margin to the limit; *low* is a measurement or process matter.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 26 24 16

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
     - state
   * - R1
     - trim law, range and residual do not close (binary current trim on a partly starved cell)
     - high
     - capacitive trim on every stage output, graded nfet gate capacitors switched by TRIM lines;
       the starve devices the same at every code
     - delay bench rows trim_step_min and trim_step_max (every corner); ``make trim-sweep``
       (doc/trim_sweep.md)
     - @R1@
   * - R2
     - trim search at the wrong passive corner, or at the corner's V and T
     - high
     - the search deck is $SIGNOFF_HEADER with only .temp and vdd rewritten; the bench prints
       search_temp_c and search_vdd and exits non-zero unless 27 C and 1.8 V
     - tests/test_deck.py; pulse bench figures search_temp_c = 27, search_vdd = 1.8 at every
       corner of the whole run
     - handled
   * - R3
     - swing at slow_hot near 0.8 V
     - high
     - driver sized at slow_hot: five balanced stages at fan-out 2, unit PMOS 10 um, 2-4-6-4-2 units
     - row swing at every corner (schematic; extracted after the layout)
     - @R3@
   * - R4
     - burst charge through the bond wires; a second trigger
     - high
     - 100 pF macro decoupling on VDD; the timing blocks on their own regulated rail with 20 pF
       (the first cut's 20 pF was in fact 0.13 pF: mended, doc/failures.md); trig_det lock-out
     - pulse bench vdd_min_mv; modes bench row mode_slow_edge (2 ns TRIG edges, every corner)
     - @R4@
   * - R5
     - enable edges and early triggers: runt lobes, a stuck impulse, spurious lobes
     - high
     - ok = EN and RDY gates the tap NAND of every impulse; RDY waits for the starve current, the
       boost's end and the rail; EN low resets the line; with EN low every PU line is low, so the
       bridge rests whatever the rail does
     - modes bench rows (lobes and currents) at every corner
     - @R5@
   * - R6
     - start-up does not fit the idle split and the decoupling
     - high
     - EN one-shot boost; RDY after the boost; settle_ns taken on a whole starve device's current
     - startup bench rows startup_enable and startup_ramp at every corner; pulse first_ratio
     - @R6@
   * - R7
     - mismatch split over its target
     - high
     - starve devices of 62 and 160 um; the bias core's share is the open part (R17)
     - row spread (30 samples at tt)
     - @R7@
   * - R8
     - planted fault 1 would not fail the idle row
     - medium
     - fault 1 leaves the start-up device MNST off its net (tests/faults/startup_open.patch)
     - [[fault]] startup_open, must fail startup_ramp
     - @R8@
   * - R9
     - planted fault 2 would fail no check
     - medium
     - delay bench prints each tap delay and tap_skew_pct (row tap_skew <= 4 %); fault 2 draws tap
       3's starve device at W=46 instead of 62 (tests/faults/tap3_starve_size.patch)
     - [[fault]] tap3_starve_size, must fail tap_skew; the model's tap delays come with the model
     - @R9@
   * - R10
     - CI time does not close
     - medium
     - one pulse bench per corner with a bisection search; delay and drift split so a fault reruns
       the shorter one; runs that power up use a free time step until the trigger
     - doc/ci_time.md
     - @R10@
   * - R11
     - at ss the impulses die in the predriver: 0.08 Vpp
     - high
     - five stages per cell and per leg, balanced, fan-out 2, sized at slow_hot; the first stage
       ratioed for a 1.5 V input on VDD
     - delay bench rows gate_swing, gate_width at every corner; row swing
     - @R11@
   * - R12
     - at fast_hot the two legs overlap: a malformed burst
     - high
     - the leg OR built from the cells' own first stages, through the same stages as the PU path
     - delay bench row leg_overlap at every corner; rows function, swing and peak at fast_hot
     - @R12@
   * - R13
     - the line follows its inverters: frequency drifts with supply; the fast process uses the
       last code
     - high
     - the timing blocks on a rail regulated inside gm_bias (about 1.50 V); the line's starve depth
       set for temperature on that rail
     - drift bench rows supply_drift and temp_drift at every corner; rail bench rows
     - @R13@
   * - R14
     - bridge leakage and bias current at fast_hot break the project's EN-low and idle rows
     - medium
     - non-conducting bridge dummies (source tied to drain)
     - modes bench rows mode_en_fall_trig_low_current, mode_en_fall_mid_current,
       mode_early_current at every corner
     - @R14@
   * - R15
     - a band edge at DC voids every figure of a corner
     - low
     - the lower -10 dB edge is 0 GHz when the spectrum stays within 10 dB down to DC
     - tests/test_measure.py (a spectrum within 10 dB down to DC, both polarities); whole run
       prints 0 GHz where that happens and keeps the corner's other figures
     - handled
   * - R16
     - one starve depth cannot cancel supply and temperature at once; nothing measures the drift
     - high
     - the supply term taken out by the regulated rail (stability shown by the rail bench);
       drift measured by the drift bench at codes 0, 4 and 7 at each corner's process
     - drift bench rows supply_drift and temp_drift; rail bench row rail_stability
     - @R16@
   * - R17
     - once the line follows its bias, the bias core's mismatch breaks the spread
     - high
     - a rework of gm_bias for mismatch (K=16 core, stacked diodes) cut the starve current's sigma
       from 17 to 4.7 % but slowed the rail's start-up past the first pulse and was not taken
       (doc/failures.md)
     - row spread; startup bench with 30 samples (final_ua, rail_v)
     - @R17@
   * - R18
     - fast_hot idle stays over the project's 50 uA row after the dummy fix
     - medium
     - not fixed: the regulator added current (gm_bias about 35 uA at tt, 52 uA at fast_hot)
     - modes bench row mode_early_current; rail bench bias_ua
     - @R18@
   * - R19
     - the trim span is short by a code
     - medium
     - graded gate-capacitor trim (smaller spread over the cap corners than MIM); not closed
     - pulse bench rows trim_code_low and trim_code_high at every corner; ``make trim-sweep``
     - @R19@
   * - case 1
     - the ringing window stopped at TRIG's rising edge, so output after it escaped the ringing and
       lobe rows
     - medium
     - ring_pct ends at the next falling TRIG edge; lobes counts every excursion above 10 % of
       either sign; the pulse bench holds TRIG low 20 ns, inside the window
     - tests/test_measure.py (a late lobe after the rising edge raises ring_pct and the lobe count)
     - handled
