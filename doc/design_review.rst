Design review table
===================

The project's own record of the design review: the review of the plan (R1 to R10), the review of
the first cut (R11 to R19; the architecture's section "The first cut, reviewed"), and the cases of
the second review. One row a finding: the failing case, its severity, what was built for it (or
why nothing was), the test or run that covers it, and its state. "Whole run" is the whole
``signoff run signoff/uwb_tx.toml`` of 2026-12-23 (06:50) that README.md names; every figure here is from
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
     - met at the five corners: steps 5.03 to 7.57 % (whole run); missed at ss with res and cap low (4.88 %, ``make crossings``; pending: crossings); ``make trim-sweep`` on this cut (doc/trim_sweep.md): steps 5.17 to 7.58 % at tt, slow_hot and fast_cold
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
     - met on the schematic: 1.02 Vpp at slow_cold, 1.21 at slow_hot, 1.71 at tt (whole run; unit PMOS 12 um); extracted figure waits for the layout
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
     - met: every mode lobe and EN-low current row at every corner (EN-low 15.8 uA at fast_hot); mode_early_current open (R18)
   * - R6
     - start-up does not fit the idle split and the decoupling
     - high
     - EN one-shot boost; RDY after the boost; settle_ns taken on a whole starve device's current
     - startup bench rows startup_enable and startup_ramp at every corner; pulse first_ratio
     - met: settle_ns 126 to 222 ns, ramp_ratio 1.000, first_ratio 0.99 to 1.04 at every corner; the rail's start-up overshoot is down to under 10 mV 350 ns after EN (case 3); the 150 ns budget is missed at four corners (pending: startup_budget)
   * - R7
     - mismatch split over its target
     - high
     - starve devices of 144 and 368 um on a shallow starve (s = 0.10); the rail's mismatch is the open part (R17)
     - row spread (30 samples at tt)
     - open: spread 4.47 % (pending: spread), see R17
   * - R8
     - planted fault 1 would not fail the idle row
     - medium
     - fault 1 leaves the start-up device MNST off its net (tests/faults/startup_open.patch)
     - [[fault]] startup_open, must fail startup_ramp
     - caught: in the whole run the faults check passed this item (startup_ramp failed under the patch)
   * - R9
     - planted fault 2 would fail no check
     - medium
     - the skew bench (the delay bench's code-4 run alone) prints each tap delay and tap_skew_pct
       (row tap_skew <= 4 %); fault 2 draws tap 3's starve device at W=108 instead of 144
       (tests/faults/tap3_starve_size.patch)
     - [[fault]] tap3_starve_size, must fail tap_skew; the model's tap delays come with the model
     - caught: in the whole run the faults check passed this item (tap_skew, met at every corner without the patch, failed under it; tap 3 at W=108 against 144)
   * - R10
     - CI time does not close
     - medium
     - one pulse bench per corner with a bisection search; delay and drift split so a fault reruns
       the shorter one; runs that power up use a free time step until the trigger
     - doc/ci_time.md
     - recorded (doc/ci_time.md): with the mended time step (case 2) the whole run took about 40 minutes on 8 cores; the fine windows now end after their events, at a breakpoint every 8 ps (convergence check), with the codes of one point in one ngspice run and fault 2 on the skew bench (estimate about 23 minutes for make test; the clean-clone CI time is recorded there)
   * - R11
     - at ss the impulses die in the predriver: 0.08 Vpp
     - high
     - five stages per cell and per leg, balanced, fan-out 2, sized at slow_hot; the first stage
       ratioed for a 1.5 V input on VDD
     - delay bench rows gate_swing, gate_width at every corner; row swing
     - met: swing at every corner (1.02 Vpp at slow_cold); gate_swing 102 to 105 %, gate_width 1.0 to 9.8 % at every corner (the impulse former's end per cell and a slightly skewed S3; doc/failures.md); over the row at two crossings (11.5 and 14.5 %, ``make crossings``; pending: crossings)
   * - R12
     - at fast_hot the two legs overlap: a malformed burst
     - high
     - the leg OR built from the cells' own first stages, through the same stages as the PU path
     - delay bench row leg_overlap at every corner; rows function, swing and peak at fast_hot
     - met: leg_overlap 0 to 1.8 ps at every corner; five lobes everywhere; 12.4 ps at ff 1.62 V 85 C (``make crossings``; pending: crossings)
   * - R13
     - the line follows its inverters: frequency drifts with supply; the fast process uses the
       last code
     - high
     - the timing blocks on a rail regulated inside gm_bias (about 1.50 V); the line's starve depth
       set for temperature on that rail
     - drift bench rows supply_drift and temp_drift at every corner; rail bench rows
     - met: peak 3.63 to 3.85 GHz, supply drift 3.0 to 4.4 % (first cut 20 %), temperature drift 1.4 to 2.9 %; temp_drift 5.9 % at sf 1.98 V -40 C on the earlier cut (the crossings run no drift bench); the peak there 3.43 GHz on this cut (``make crossings``)
   * - R14
     - bridge leakage and bias current at fast_hot break the project's EN-low and idle rows
     - medium
     - non-conducting bridge dummies (source tied to drain)
     - modes bench rows mode_en_fall_trig_low_current, mode_en_fall_mid_current,
       mode_early_current at every corner
     - EN-low rows met at every corner (17.2 uA at fast_hot with the 12 um unit PMOS; 26.7 uA before the dummy fix)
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
     - met: supply_drift and temp_drift at every corner; rail_stability 87 to 104 deg at every corner (the fast_hot reading was a limit cycle through the rail comparator, mended; doc/failures.md); the rail level leaves 1.45 to 1.55 V at three crossings and the regulator is in dropout at a fourth (pending: crossings)
   * - R17
     - once the line follows its bias, the bias core's mismatch breaks the spread
     - high
     - the line made to follow its bias little (s = 0.10, shallow starve); gm_bias's core mirror at
       W=8 L=2 and its VBN/VBP diodes as 4 x 4 stacks (starve current sigma 17 to 7.7 %, rail 2.6 to
       1.6 %); the rail (d ln tau / d ln VDDT = -2.1) now dominates
     - row spread; startup bench with 30 samples (final_ua, rail_v)
     - open: spread 4.47 % after three recorded attempts and the fourth cut's regulator (pending: spread; doc/failures.md)
   * - R18
     - fast_hot idle stays over the project's 50 uA row after the dummy fix
     - medium
     - the fast_hot limit cycle of the rail removed; the timing switches' leakage cut (standard Vt); the boost timer shortened so the boost is over before the row's window at slow_cold; the rail sink's bleed and the RDY replica cut; the re-split of the bias (about 22 uA at tt) not built
     - modes bench row mode_early_current; rail bench bias_ua
     - open: mode_early_current 65.0 uA at fast_hot, the enabled idle there (gm_bias and the line about 43 uA, bridge leakage about 13 uA); 35.0 to 46.1 uA at the other corners (pending; doc/failures.md)
   * - R19
     - the trim span is short by a code
     - medium
     - graded gate-capacitor trim (smaller spread over the cap corners than MIM); not closed
     - pulse bench rows trim_code_low and trim_code_high at every corner; ``make trim-sweep``
     - met: the search lands on 6 at ss, 4 at tt and 1 at ff (whole run), with no code to spare at either end; ``make trim-sweep`` on this cut (doc/trim_sweep.md): estimated peaks 3.26 to 5.07 GHz at tt over the codes (a first sweep beside the whole run printed no tau at tt; its folder was emptied by the next run, so the cause was not read)
   * - case 1
     - the ringing window stopped at TRIG's rising edge, so output after it escaped the ringing and
       lobe rows
     - medium
     - ring_pct ends at the next falling TRIG edge; lobes counts every excursion above 10 % of
       either sign; the pulse bench holds TRIG low 20 ns, inside the window
     - tests/test_measure.py (a late lobe after the rising edge raises ring_pct and the lobe count)
     - handled
   * - case 2
     - the benches that start enabled read the taps and bursts from steps of 14 ps median and up to
       180 ps after the trigger, not the 2 ps their texts claimed
     - medium
     - the time-step control source is a pulse train with 4 ps rise, top, fall and bottom: a
       breakpoint every 4 ps; steps near 2 ps at most (benches/macro_run.py, benches/spread.sp);
       later widened to a breakpoint every 8 ps after a convergence check against 4 and 2 ps
       (doc/ci_time.md: ps figures within 0.06 ps, percentages within 0.09 points)
     - the delay bench's deck at fast_cold, code 4, against a run at 0.16 ps median steps: tap delays
       within 0.3 ps (doc/failures.md)
     - handled
   * - case 3
     - the rail overshoots to about 1.6 V after the start-up boost and dips 60 mV after a burst, so
       the trim search at 350 ns sees a line about 8 % fast and bursts 150 ns apart differ by 10 %
       in peak
     - medium
     - gm_bias's loop on 32 pass units and a 1 uA tail (its pass gate follows the end of the boost), an 8-unit sink, the capacitive divider matched to the resistive one (doc/failures.md)
     - startup bench rail_settle_ns; pulse bench rows trim_code_low and trim_code_high; scratch start-up decks at four corners (doc/failures.md)
     - handled: 350 ns after EN the rail is 6 mV high at tt, 7 mV at ff -40 C, 9 mV at ff 85 C and 4 to 14 mV low at ss (scratch start-up decks; 45 mV high at tt before); trim codes 4, 6, 6, 1, 1 at the five corners (whole run)
   * - case 4
     - EN high through a fast VDD ramp, 10 MHz trains at ss and a 3 ns TRIG high lose or delay bursts, unstated
     - high
     - README states them (ports, results); circuits unchanged
     - scratch decks, 2026-12-24
     - stated; trigger_rate open
