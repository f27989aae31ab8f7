============
Design notes
============

Each note records a design failure met while building the lane, with its cause and the fix. The
figures in the notes come from the schematic. Where a note names no bench of the project, they come
from block decks run while the block was designed, which are not kept in the project.

1. Ring stage latched at balance
================================

The first ring stage had cross-coupled PMOS loads almost as strong as its diode loads. The stage
latched instead of oscillating above about 600 uA of tail current, and its swing ran from rail to
rail. The cross-coupled pair is now 5/8 of the diode width, so the load keeps a positive
resistance at balance and the swing is set by the PMOS gate-source voltage.

2. Termination arm made of one resistor
=======================================

A single wide res_high_po leg could not reach 50 ohm, because its two poly heads alone came to
about 59 ohm. Each 50 ohm arm is now three 150 ohm legs in parallel.

3. CTLE output common mode over the resistor corners
====================================================

With the bias current added to the V/R replica current, the output common mode spread by 120 mV
over the corners. A 1:1 copy of the bias current is now subtracted from the replica, which brings
the spread to 42 mV (1.258 to 1.300 V).

4. Slicer hysteresis from the output latch
==========================================

With the NAND SR latch driven straight from the StrongARM outputs, the latch's held state coupled
back onto those outputs and gave 2 to 7 mV of hysteresis towards the previous bit. Two inverters now
sit between the StrongARM and the latch, and the hysteresis is below the 0.16 mV resolution of the
offset search.

5. AC coupling preset with an offset
====================================

The lane bench presets the coupling capacitors with an initial condition at the lane's common mode.
While the far-end source started at its low level, the preset stored half the swing as a
differential offset, and the slicer input never crossed zero. The source now idles at zero until
the first bit, so the preset holds only the common mode.

6. Behavioural ring without lock in narrow mode
===============================================

The lane was first closed on behavioural stand-ins, since removed from the project. Their ring, a
gm-C model whose tail current sets both the pull-down current and the load conductance, locked in
wide mode but slipped in narrow mode at every code tried (codes 5, 6 and 8). Its XSPICE back end
and hard-threshold slicer forced time steps so small that a 200-bit run had not finished after
18 CPU minutes. The behavioural run served to debug the bench itself (the coupling preset, the word
sampling and the PRBS alignment), and the lane was then closed on the transistor blocks.

7. Lane run time
================

With no maximum step given, ngspice limits the step to the print step, here 5 ps, and a 60-bit run
of the transistor lane took 10.8 CPU minutes. A maximum step of 20 ps brings it to 5.0 minutes,
because the step control still resolves every edge. Relaxing reltol to 3e-3 would save a further
20 %, and was not taken.

8. Injection current that moved the ring out of its range
=========================================================

The first pulse generator sank an idle 200 uA into each injected tail, against a tail of about
130 uA, so with the pulse generator attached the ring ran 30 % fast and no code reached 625 MHz.
The idle share is now 88 uA, the injected stages have their own smaller tail device so that tail
and idle share together match the other stages, and the DAC range was moved. The DAC sweep now
runs with the pulse generator attached and idle, which is the calibration condition.

9. Centre clock on the data edge
================================

With injection into stages 0 and 2, the ring locked with p0 0.16 UI after the data crossing, close
to the edge. Injection was moved to stages 3 (injp) and 1 (injn), which are also in antiphase at
twice the ring frequency and put p0 0.38 UI after the crossing.

10. Lock range and pushing at ss
================================

At ss the ring needs code 28, and with a fixed injection current the injected share of the tail
current falls. The lock ranges then miss at ss (narrow +3.0 %, wide +5.25 %), and pushing is
1.57 %/100 mV. A second attempt, run on a copy of the tree and not yet merged, makes the injection
track the ring: pulse_gen's current sources mirror the DAC's copy bias node (net ictlr) instead of
the bias block's 50 uA. The changes are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Block
     - Change
   * - pulse_gen
     - bias diode removed, sources gate on the ibias port, which the lane wires to ictlr; units
       w=2 l=0.5 (about 1.15 DAC diode units each); narrow step m=3, extra wide step m=3, fixed
       part and its dummy m=5
   * - ring
     - injected-stage tail reduced to w=2 l=2 m=1
   * - ring_dac
     - reference PMOS m=31 (unit 0.161 uA), base and its copy m=200 (32.3 to 52.3 uA)

On the schematic the block benches then gave the figures below, measured with the same fixed-offset
method. The whole lane was not run on this version, so it is not merged yet.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Pushing (%/100 mV)
     - Narrow range (%)
     - Wide range (%)
     - Largest DAC step (%)
   * - tt
     - 14
     - 1.08
     - -9.0, +9.0
     - -19.5, +16.5
     - 1.48
   * - ss
     - 24
     - 1.24
     - -5.25, +4.5
     - -12.75, +8.25
     - 1.40
   * - ff
     - 5
     - 0.89
     - -10.1, +10.9
     - -20.25, +21.75
     - 1.53

11. Clock latency that does not follow the UI
=============================================

The delay from a data crossing to the centre clock is 0.33 UI at ff, 0.44 UI at tt and 0.58 UI at
ss (1010 at the CTLE output, model bench). The edge detector's delay and the first clock-buffer
stage are replica ring cells, but the CML-to-CMOS converters, the XOR and the clock inverters that
follow them are plain CMOS, whose delay changes with the corner while the UI does not. This is not
fixed yet. Making more of the path replica cells, or trimming the clock phase from the outer
samples, are the candidates, and the model's margin comparison will show how much of the eye it
costs.

12. Start-up device weaker than sized
=====================================

The start-up PMOS on p0 was commented as sourcing 300 uA, twice the largest tail. An operating
point at code 31 (tt, rstb low) shows about 96 uA, in triode, and only 2.8 mV between p0 and p4,
so the device barely unbalances the ring. The ring still reached its swing 0.47 to 1.25 ns after
rstb rose in the three corner lane runs, which meets the 10 ns start. The comment now gives the
measured current. A device that holds a clear imbalance is to be sized when the ring is drawn.
