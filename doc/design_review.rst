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
     - open: steps 3.4 to 9.4 % over the corners (whole run); trim_step_min and trim_step_max in pending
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
     - met on the schematic: 0.98 Vpp at slow_cold, 1.23 at slow_hot, 1.70 at tt (whole run); extracted figure waits for the layout
   * - R4
     - burst charge through the bond wires; a second trigger
     - high
     - 100 pF macro decoupling on VDD; the timing blocks on their own regulated rail with 20 pF
       (the first cut's 20 pF was in fact 0.13 pF: mended, doc/failures.md); trig_det lock-out
     - pulse bench vdd_min_mv; modes bench row mode_slow_edge (2 ns TRIG edges, every corner)
     - met: five lobes with 2 ns TRIG edges at every corner (mode_slow_edge); vdd_min_mv 1584 at slow_cold (1.62 V)
   * - R5
     - enable edges and early triggers: runt lobes, a stuck impulse, spurious lobes
     - high
     - ok = EN and RDY gates the tap NAND of every impulse; RDY waits for the starve current, the
       boost's end and the rail; EN low resets the line; with EN low every PU line is low, so the
       bridge rests whatever the rail does
     - modes bench rows (lobes and currents) at every corner
     - met: every mode lobe and EN-low current row at every corner (EN-low 15.7 uA at fast_hot); mode_early_current open (R18)
   * - R6
     - start-up does not fit the idle split and the decoupling
     - high
     - EN one-shot boost; RDY after the boost; settle_ns taken on a whole starve device's current
     - startup bench rows startup_enable and startup_ramp at every corner; pulse first_ratio
     - met: settle_ns 85 to 208 ns, ramp_ratio 1.000, first_ratio 0.99 to 1.04 at every corner; the 150 ns budget is missed at slow_cold and fast_cold (pending: startup_budget)
   * - R7
     - mismatch split over its target
     - high
     - starve devices of 62 and 160 um; the bias core's share is the open part (R17)
     - row spread (30 samples at tt)
     - open: spread 6.87 % (pending: spread), see R17
   * - R8
     - planted fault 1 would not fail the idle row
     - medium
     - fault 1 leaves the start-up device MNST off its net (tests/faults/startup_open.patch)
     - [[fault]] startup_open, must fail startup_ramp
     - caught: in the whole run the faults check passed this item (startup_ramp failed under the patch)
   * - R9
     - planted fault 2 would fail no check
     - medium
     - delay bench prints each tap delay and tap_skew_pct (row tap_skew <= 4 %); fault 2 draws tap
       3's starve device at W=46 instead of 62 (tests/faults/tap3_starve_size.patch)
     - [[fault]] tap3_starve_size, must fail tap_skew; the model's tap delays come with the model
     - built, not judged: tap_skew fails at slow_cold without the fault (pending: uwb_tx:faults:tap3_starve_size)
   * - R10
     - CI time does not close
     - medium
     - one pulse bench per corner with a bisection search; delay and drift split so a fault reruns
       the shorter one; runs that power up use a free time step until the trigger
     - doc/ci_time.md
     - recorded: whole run 15.5 minutes wall on 8 cores (doc/ci_time.md)
   * - R11
     - at ss the impulses die in the predriver: 0.08 Vpp
     - high
     - five stages per cell and per leg, balanced, fan-out 2, sized at slow_hot; the first stage
       ratioed for a 1.5 V input on VDD
     - delay bench rows gate_swing, gate_width at every corner; row swing
     - met for the swing (every corner); gate_swing 101 to 104 % at every corner; gate_width 10.9 to 13.5 % at tt and the slow corners (pending)
   * - R12
     - at fast_hot the two legs overlap: a malformed burst
     - high
     - the leg OR built from the cells' own first stages, through the same stages as the PU path
     - delay bench row leg_overlap at every corner; rows function, swing and peak at fast_hot
     - met at fast_hot: five lobes, 2.08 Vpp, leg_overlap 0 ps; overlap 11.5 to 22.2 ps at tt and the slow corners (pending: leg_overlap)
   * - R13
     - the line follows its inverters: frequency drifts with supply; the fast process uses the
       last code
     - high
     - the timing blocks on a rail regulated inside gm_bias (about 1.50 V); the line's starve depth
       set for temperature on that rail
     - drift bench rows supply_drift and temp_drift at every corner; rail bench rows
     - peak met at every corner (3.70 to 3.98 GHz); supply drift 3.4 to 5.9 % (first cut 20 %), temperature drift 4.0 to 9.5 % (pending)
   * - R14
     - bridge leakage and bias current at fast_hot break the project's EN-low and idle rows
     - medium
     - non-conducting bridge dummies (source tied to drain)
     - modes bench rows mode_en_fall_trig_low_current, mode_en_fall_mid_current,
       mode_early_current at every corner
     - EN-low rows met at every corner (15.7 uA at fast_hot against 26.7 uA before)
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
     - open: supply_drift and temp_drift in pending; rail_stability met at four corners, not at fast_hot (pending)
   * - R17
     - once the line follows its bias, the bias core's mismatch breaks the spread
     - high
     - a rework of gm_bias for mismatch (K=16 core, stacked diodes) cut the starve current's sigma
       from 17 to 4.7 % but slowed the rail's start-up past the first pulse and was not taken
       (doc/failures.md)
     - row spread; startup bench with 30 samples (final_ua, rail_v)
     - open: spread 6.87 %; three attempts recorded in pending (the third not made)
   * - R18
     - fast_hot idle stays over the project's 50 uA row after the dummy fix
     - medium
     - not fixed: the regulator added current (gm_bias about 35 uA at tt, 52 uA at fast_hot)
     - modes bench row mode_early_current; rail bench bias_ua
     - open: mode_early_current 56.9 uA at tt and 111.6 uA at fast_hot (pending)
   * - R19
     - the trim span is short by a code
     - medium
     - graded gate-capacitor trim (smaller spread over the cap corners than MIM); not closed
     - pulse bench rows trim_code_low and trim_code_high at every corner; ``make trim-sweep``
     - open: the search lands on code 7 at ss (pending: trim_code_high); ``make trim-sweep`` (doc/trim_sweep.md)
   * - case 1
     - the ringing window stopped at TRIG's rising edge, so output after it escaped the ringing and
       lobe rows
     - medium
     - ring_pct ends at the next falling TRIG edge; lobes counts every excursion above 10 % of
       either sign; the pulse bench holds TRIG low 20 ns, inside the window
     - tests/test_measure.py (a late lobe after the rising edge raises ring_pct and the lobe count)
     - handled
