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
