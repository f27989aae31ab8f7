=================================
Training logic: rules to be built
=================================

The training logic is not built yet. This page holds the rules that it must follow, so that the
cases found in review are not lost before it is written.

1. Clocks and the word interface
================================

The logic samples word[9:0], early and late on the rising edge of wclk. The lane loads them on the
ring edge at which wclk falls, so they are stable for about half a word period on each side of the
rising edge. The flow must constrain these inputs with the lane's measured minimum and maximum
delays from the wclk falling edge, not with a generic input delay.

2. Calibration count
====================

The divide-by-5 state div[2:0] runs 000, 001, 011, 111, 110 and back to 000. The last step changes
two bits, because a cycle of five states can't change one bit at every step. A count window must
therefore never read div asynchronously. The window's start and end are taken from one strobe,
synchronised to the ring clock inside the lane, and div and the word counter are latched on that
same ring edge. This adds a strobe input to the lane when the logic is built.

3. Lock and loss of lock
========================

Lock is judged over 64-word windows on two counts, given in the table below.

.. list-table::
   :header-rows: 1

   * - Count
     - Rule in ACQ
     - Rule in TRACK
   * - words with early or late set
     - fewer than 4 of 64 for lock
     - 16 of 64 or more for loss of lock
   * - transitions in the window
     - at least 128
     - fewer than 128 for loss of lock

PRBS7 contains words with a single transition, so the transition rule is taken over the window and
never word by word.

4. Drift loop
=============

The drift loop adds early flags and subtracts late flags over 1024 words and steps trim by one when
the sum passes 8 in either direction. With loss of lock at 16 flagged words in 64, a lane that
drifts slowly stays in TRACK long enough for the loop to step.
