"""The behavioural view of the converter: ECG-like cases, extrema sampler, SAR, TDC, buffer and reconstruction.

Every later transistor bench is checked code by code against this model, so it carries the non-idealities the
transistors have (per-half comparator offsets and common-mode windows, the DAC and hold arrays with their mismatch
and the top-plate division g they share, comparator noise referred to the input through g). The specification's
mutants are patches the tests plant into a copy (tests/patches/model/), never options of the model.

Modules (one job each):
  waveform     Waveform (t, v), the case file format, its reader (every bad input a one-line error) and writer
  ecg          the seeded generator of the ECG-like cases and test tones committed in tests/cases/model/
  sampler      Events (t, held v, kind) and the two extrema samplers: ideal, and the thesis's front end (Fig. 6.5)
  sar          the 8-bit SAR: DAC and hold arrays, the selected comparator half, the extrema-enhanced skip
  calibration  each comparator half's 6-bit offset trim and the calibration the SAR logic runs (residual, drift)
  transfer     code edges, DNL and INL (endpoint fit), input range, and their Monte Carlo statistics
  tdc          the ring-oscillator TDC: 10-bit counter cleared by each event, saturating overflow
  buffer       the 8 x 18-bit gain-cell FIFO: full policy, wake read-out, retention and refresh
  reconstruct  zero-order hold, linear and Bezier (eqs. 4.1, 4.2) reconstruction; SER (eq. 4.3) and FOM (eq. 4.4)
  pipeline     case -> sampler -> SAR -> TDC -> buffer -> reconstruction; the `model` command's job
"""
