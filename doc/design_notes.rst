============
Design notes
============

Each note records a design failure met while building the lane, with its cause and the fix.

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
