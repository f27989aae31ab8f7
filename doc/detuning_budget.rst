====================================
Detuning and phase budget in TRACK
====================================

1. Frequency
============

In TRACK the ring runs in narrow injection, and on PRBS7 it holds only the data rates that lie
within its PRBS7 lock range. Every term below moves the ring away from half the data rate, and
their sum must stay inside the smaller side of that range. The table gives each term at the
corner where it is largest, with the run that gave it. Figures come from the schematic unless a
row names the model.

.. list-table::
   :header-rows: 1

   * - Term
     - Size
     - Source
   * - residual calibration error after CAL
     - 1 % (the specification's condition); the search itself leaves at most half the largest
       step plus one count, 0.76 + 0.08 %
     - largest DAC step 1.51 % at ff (ring bench)
   * - residual after the drift loop has trimmed
     - half a trim step, at most 0.19 %
     - trim step 0.30 to 0.37 % (ring bench)
   * - reference offset
     - 0.02 %
     - the specification's 200 ppm
   * - rail ripple through pushing, 60 mVpp
     - +-0.41 % at ss
     - pushing 1.35 %/100 mV at ss (ring bench)
   * - rail ripple through pushing, as the lane bench sees it (about 150 mVpp at the lane's vdd)
     - +-1.0 % at ss, peak
     - lane bench ripple, first lane 136 to 155 mVpp
   * - idle shift between CAL, ACQ and TRACK
     - under 0.01 %
     - mode_shift and ring_shift rows (inject bench)

Against a narrow PRBS7 range of 1.875 to 2.0 % on the high side at every corner (transistor PRBS7
bench), the specification's condition (1 % + 0.02 % + 0.41 %) leaves 0.45 % at ss, and with the
ripple the lane bench actually puts on the lane's vdd it leaves nothing before the drift loop has
trimmed. After trimming the sum is about 0.6 % (with 60 mVpp) to 1.2 % (with 150 mVpp). The narrow
range therefore needs the 2.5 % that the row asks for, which it misses (pending).

2. Phase
========

An outer sample sits 0.25 UI from the centre clock, and the data crossings at the slicer input
spread about +-0.1 UI on this channel, so an outer sample is about 0.15 UI from the nearest
crossing when the centre clock sits at the eye centre. The terms below move the centre clock from
the eye centre.

.. list-table::
   :header-rows: 1

   * - Term
     - Size
     - Source
   * - clock latency error, zero detuning
     - -0.06 (tt), +0.12 (ss), -0.24 UI (ff)
     - clock_centre row, inject bench (pending)
   * - Adler phase on PRBS7 at 1.02 % detuning
     - about 0.08 UI (asin(1.02/2.0) / 2 pi)
     - PRBS7 range 2.0 % (transistor PRBS7 bench)
   * - ripple through pushing, integrated between transitions
     - about 0.01 UI over a seven-bit run at +-1 %
     - pushing and ripple above
   * - random jitter
     - 0.01 UI rms, assumed
     - the model's assumption, printed with its figures

The sum at tt (0.06 + 0.08 + 0.01) stays inside 0.15 UI only when the signs oppose, and at ss and
ff the latency error alone uses most or all of it, which flags words early or late and drives the
drift loop to detune the ring to cancel the error. The latency error must come down to 0.05 UI
(clock_centre row) before the phase budget closes. The latency also enters the model, which takes
the measured figure at each corner.
