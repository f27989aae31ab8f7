====================================
Detuning and phase budget in TRACK
====================================

1. Frequency
============

In TRACK the ring runs in narrow injection, and on PRBS7 it holds only the data rates that lie
within its PRBS7 lock range. Every term below moves the ring away from half the data rate, and
their sum must stay inside the smaller side of that range. The table gives each term at the
corner where it is largest, with the run that gave it. Figures come from the clean-clone sign-off
run of commit dbf16d5, with the extracted ring, DAC and pulse generator and the schematic of the
other blocks, unless a row names the model.

.. list-table::
   :header-rows: 1

   * - Term
     - Size
     - Source
   * - residual calibration error after CAL
     - 1 % (the specification's condition); the search itself leaves at most half the largest
       step plus one count, 0.66 + 0.08 %, and the DAC's settling before the count window can
       add 0.1 to 0.25 % (pending, dac_settling)
     - largest DAC step 1.32 % at ff (model bench)
   * - residual after the drift loop has trimmed
     - half a trim step, at most 0.15 %
     - trim step 0.21 to 0.30 % (model bench)
   * - reference offset
     - 0.02 %
     - the specification's 200 ppm
   * - rail ripple through pushing, 60 mVpp
     - +-1.20 % at ss (+-0.36 % at tt and ff)
     - pushing 4.01 %/100 mV at ss, 1.18 at tt and ff (model bench; pending)
   * - rail ripple through pushing, as the lane bench sees it (147 to 155 mVpp at the lane's vdd)
     - +-2.9 % at ss, peak
     - lane bench ripple
   * - idle shift between CAL, ACQ and TRACK
     - under 0.01 %
     - mode_shift and ring_shift rows (inject bench)

Against a narrow PRBS7 range of 1.875 % on the high side at tt and ss and 1.25 % at ff (transistor
PRBS7 bench, three halvings), the specification's condition (1 % + 0.02 % + 0.36 %) leaves 0.5 %
at tt and nothing at ff, and at ss the drawn block's pushing (1.20 %) alone uses up the range, so
with the ripple the lane bench actually puts on the lane's vdd nothing is left there before the
drift loop has trimmed; the lane still decided every bit at ss in its 280 bits, where the ripple is
periodic. The narrow range therefore needs the 2.5 % that the row asks for, and ss needs the
pushing row met (both pending).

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
     - +0.031 (tt), +0.014 (ss), -0.034 UI (ff)
     - clock_centre row, model bench
   * - Adler phase on PRBS7 at 1.02 % detuning
     - about 0.09 UI (asin(1.02/1.875) / 2 pi) at tt and ss, more at ff
     - PRBS7 range 1.875 % (transistor PRBS7 bench)
   * - ripple through pushing, integrated between transitions
     - about 0.01 UI over a seven-bit run at +-1 %
     - pushing and ripple above
   * - random jitter
     - 0.01 UI rms, assumed
     - the model's assumption, printed with its figures

With the clock path of design notes 28 and 34 the latency error stays within 0.035 UI at every
corner, so the Adler phase of the detuning is the largest term. At tt and ss the sum (0.03 + 0.09 +
0.01 UI, with the random jitter on top) reaches the 0.15 UI to the crossings, and the lane bench
flags 21 of 27 and 22 of 28 words there (lane_flagged_words, pending). At ff the latency error is early and cancels
part of it, and no word is flagged. The phase budget closes only with a wider PRBS7 range on the
high side, which lowers the Adler term. The latency also enters the model, which takes the
measured figure at each corner, and the drift loop trims the detuning, and with it the Adler
phase, once TRACK has run some thousand words.
