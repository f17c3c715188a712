Design review table
===================

The project's own record of the design review: the review of the plan (R1 to R10), the review of
the first cut (R11 to R19, the architecture's section "The first cut, reviewed"), and the cases of
the second review. One row a finding: the failing case, its severity, what was built for it (or
why nothing was), the test or run that covers it, and its state. "Run" names the command that was
run; every figure here is from the schematic (no block is drawn yet) unless it says otherwise.
What is still open stands in ``signoff/pending`` too.

Severity: *high* breaks a binding row of the specification at some corner; *medium* breaks a
project row or a budget with margin to the limit; *low* is a measurement or process matter.

@@ROWS@@
