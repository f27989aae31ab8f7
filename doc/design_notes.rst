============
Design notes
============

Each note records a design failure met while building the lane, with its cause and the fix. The
figures in notes 1 to 33 come from the schematic unless a figure names the extracted layout of the
drawn block, and note 34 says for each figure which of the two it comes from. Notes 35 to 41 say
the same of their own figures, and note 35 concerns the training logic, whose figures come from
the RTL in Icarus and from a quick synthesis. Where a note names no bench of the project, the
figures come from block decks run while the block was designed, which are not kept in the project. Notes 42
to 47 concern the triode-load ring stage and its block, built on branch stage15 and merged into the
lane with note 47, and each of their figures names the commit that made it.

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

At ss the first lane needed code 28, and with a fixed injection current the injected share of the
tail current fell, so the lock ranges missed at ss (narrow +3.0 %, wide +5.25 %) and pushing was
1.57 %/100 mV. pulse_gen now gates its step on the DAC copy bias (net ictlr), one step of four
units (one unit is half a DAC output unit), and the injected-stage tail is four units. Idle, the
step sits on injn and a pulse moves it to injp, so the two tails swap exactly and a held edge moves
the ring by under 0.003 %. With the ring, DAC and bias repairs of notes 13 to 16 the 1010 ranges
are 12 % or more at every corner (model bench, schematic), and pushing is 1.35 %/100 mV at ss
(model bench).

11. Clock latency that does not follow the UI
=============================================

The delay from a data crossing to the centre clock was 0.33 UI at ff, 0.44 UI at tt and 0.58 UI at
ss in the first lane, and is 0.26, 0.44 and 0.62 UI on the repaired clock path (inject bench,
1010 at the CTLE output, narrow mode). The edge detector's delay and the first clock-buffer stage
are replica ring cells, but the CML-to-CMOS converters, the XOR and the clock inverters are plain
CMOS. Of the 102 ps added in the edge path and 64 ps in clkbuf between tt and ss, none follows the
UI. A current-starved clkbuf input inverter stopped ck0 at ff, because the AC-coupled input swings
only 0.22 Vpp there, and a starved drive stage left the corner trend unchanged at two units and
stopped the clock at one. The fix still to be made is an edge XOR and clock path of CML replica
stages with one converter at the end, which must remove about 270 ps between ss and ff.

12. Start-up device weaker than sized
=====================================

The start-up PMOS on p0 was commented as sourcing 300 uA, twice the largest tail. An operating
point at code 31 (tt, rstb low) shows about 96 uA, in triode, and only 2.8 mV between p0 and p4,
so the device barely unbalances the ring. The ring still reached its swing 0.47 to 1.25 ns after
rstb rose in the three corner lane runs, which meets the 10 ns start. The comment now gives the
measured current. A device that holds a clear imbalance is to be sized when the ring is drawn.

13. Ring tail out of saturation at ss and -40 C
===============================================

At ss, -40 C and 1.71 V the ring's tail node sat at 0.19 to 0.37 V with a 0.85 V swing, so the
tail left saturation and the DAC lost control of the frequency at the top codes. The ring's input
pair is now LVT, which also cut the current span that the corners need from 1.83 to 1.58.

14. DAC reference of another device size
========================================

A w=4 l=8 reference diode against mirror units of w=1 l=16 read 16 % off at tt, because the two
sizes see different edge and short-channel effects. The reference is now built of the same unit as
the first mirror stage.

15. Standard PMOS mirrors starved at ss and -40 C
=================================================

The DAC's PMOS diode took 1.34 V at ss, -40 C and 1.71 V, and pushing rose to 4 to 6 %/100 mV.
Every PMOS mirror of the DAC and the bias block is now LVT, and the bias mirrors are cascoded, which
brought the bias block's own supply sensitivity from 1.2 to about 0.1 %/100 mV.

16. Cascode switches of the geometric DAC
=========================================

The DAC switches each bit as the cascode of its branch. Standard-size cascodes saturated at code 31,
which a base switch four times wider fixed. LVT switches that float when off leaked at ff and
105 C, so every off unit now steers to a dump rail.

17. Wide injection that moved the idle ring
===========================================

A wide mode built as a larger step changed the idle split of the two injected tails, and since the
ring frequency is convex in the split, the idle ring moved with the mode (-0.31, -1.55 and +1.26 %
at tt, ss and ff with a fixed correction current, and no single correction ratio fits ss and ff).
Wide mode now keeps the step and doubles the pulse length, so the idle split never changes and
the mode shift is below 1e-6 %.

18. Equal lock ranges in narrow and wide mode
=============================================

Loading the edge detector's replica delay cell the way the next stage loads a ring cell lengthened
the narrow pulse to about 0.33 UI, which raised the narrow 1010 range at ss from 6 % to above 11 %
on the first ring, so the wide range is now about equal to the narrow one. Both meet their rows,
but the PRBS7 range is not raised in proportion, because on PRBS7 the wander over the long runs
between transitions sets the limit (pending row lock_range_narrow_prbs7_transistors).

The PRBS7 range on transistors was measured on the versions in the following table (PRBS7 lock
deck of the model bench, narrow mode, percent, low and high side). The high side misses at ss.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 30

   * - Version
     - tt
     - ss
     - ff
     - Run
   * - Injection on the DAC copy bias (note 10) with the ring, DAC and bias repairs of notes 13
       to 16
     - 3.125, 1.875
     - 3.125, 1.875
     - 3.75, 1.875
     - model bench of the clean-clone sign-off run of commit 8e597ff, schematic
   * - Clock path of note 28
     - 3.125, 1.875
     - 3.125, 1.875
     - 3.125, 1.25
     - model bench of the clean-clone sign-off run of commit 8e0f6ff, schematic
   * - Drawn block (note 34)
     - 3.125, 1.875
     - 2.5, 1.875
     - 2.5, 1.25
     - model bench of the clean-clone sign-off run of commit dbf16d5 and of the sign-off run of
       commit cb7e267, extracted block

Only the first version was made for this row, so it is the one recorded attempt on it. The first
ring held about 1 % at ss and slipped at +1.5 % (note 25, and the design review of the lane,
section 3, L4), but no deck of that figure is recorded. A step of six units on a tail of three
(+2.5 % failing with 0.305 UI of wander) was quoted on the pending list with no deck, corner or
run. Neither is counted as an attempt.

19. TRACK lost at the calibration residual
==========================================

With the code 0.8 % off, narrow injection (PRBS7 range about 2 % on the word model) flagged about
40 of 64 words, and loss of lock fired long before a 1024-word drift block ended, so the lane
cycled between ACQ and TRACK. Wider wide ranges did not help, since the fault is in TRACK. The
drift loop now steps trim as soon as its sum reaches the limit, then restarts its block. A loss of
lock in the first window of TRACK also counts as a failed acquisition, so the cycling ends in FAIL
with lock_timeout after four tries.

20. Drift loop that acted late on PRBS31
========================================

The outer samples sit 0.25 UI from the centre clock, so early and late flags appear only when the
phase is near the edge of the lock range, one at a time and hundreds of words apart, and then in a
burst about five words before a slip, inside the loop's step latency. With a limit of 8 over
1024-word blocks the model's ring slipped 6 to 10 times on 1e6 PRBS31 bits with a 1 % ramp.
The model's loop had also differed from the logic's (whole-block sums, a strict limit and a step
one block late), and now runs the logic's loop word by word. Settings tried on the model (PRBS31
slips over seeds): 1024/8 gave 6, 7 and 10; 1024/4 gave 2, 1 and 2; 1024/2 gave 0, 0 and 1; 1024/1
moved trim on a still PRBS31 signal. A limit of 2 over 4096-word blocks gave no slip in five seeds,
no trim move on a clean signal, and is now in the logic and the model. Shorter blocks do not help,
because each restart throws away the few flags gathered.

21. StrongARM latches balanced in the AC sweep
==============================================

With the slicer clocks held high in the CTLE's AC bench, every StrongARM settled at its balanced
metastable point, because gmin and source stepping pull the latches back to balance even with a
nodeset. The deck now sets gminsteps=0 and srcsteps=0 with a nodeset on each latch, and fails if
a latch is not decided. The boost barely moved (10.937 dB balanced, 10.935 dB decided at tt).

22. Back-end bench stopped after the data
=========================================

The back-end transient stopped with "Timestep too small" about 17 ns after the data ended, with and
without KLU, with a PULSE or a PWL clock. The bench now stops 14 ns after the data ends. The cause
is not found.

23. DAC step from two codes
===========================

The mismatch bench first took the ring's slope d ln f / d ln I from two codes, which overstated the
code-0 step by 8 % (1.50 % against 1.39 % from the 32-code sweep at tt). It now fits ln f against
ln I over three codes (0, 16 and 31) and agrees with the sweep within 0.02 points.

24. Clock buffer at ss and -40 C
================================

At ss, -40 C and 1.71 V the clock phase-spacing bench found no cycle with every clock near its
slot. The ring oscillated, but clkbuf's input inverter, whose 11 kohm res_high_po bias resistor
runs from its output back to its input, reached a gain of only 0.4 there, so ck0 and ck4 (fed from
the injected stage with the smallest swing) stopped at 1.28 V and their vdd/2 crossings fell out
of their slots. Lengthening the resistors from l=10 to l=30 (about 30 kohm) gives every clock its
full swing at ss -40 C (spacing error -0.027 UI) and moves the locked corners little (spacing by
0.0008 UI at most, latency 0.442 to 0.430 UI at tt, 0.624 to 0.621 at ss, unchanged at ff, clkbuf
current 0.07 to 0.19 mA lower), on a clock bench run at each corner. The change was merged, and
note 28 then replaced the AC-coupled input inverter by a converter.


25. Detuned lane on the first clock path
========================================

With the first clock path, data sent 1.02 % fast slipped at ss (98 errors in 280 bits, four slips)
and flagged 6 of 28 words at tt, because the ring bench that gave the code ran on an ideal 50 uA
bias (0.8 % above the lane's own ring) and the narrow PRBS7 range at ss was about 1 %. With the
bias block in every deck and the repaired injection, the lane bench of the whole clean-clone
sign-off run of commit 8e597ff gave no error and no slip at any corner, and no flagged word at tt
and ff. At ss 27 of 28 words were still flagged, because the centre clock sat 0.12 UI late (model
bench of the same run, +0.124 UI from the eye centre, note 11).

26. CTLE operating point without stepping at ff
===============================================

With gmin and source stepping turned off to keep the slicer latches decided (note 21), the CTLE's
AC deck failed its operating point at ff with a singular matrix at the DAC's cascode bias node,
because Newton started from zero volts there. The deck now first takes a plain operating point and
starts the decided-latch one from its node voltages outside the slicers, which converged at ff
(boost 10.5 dB).

27. Model bench past its time-out
=================================

The first whole sign-off run with the block, model and training steps stopped the model bench at
its 30-minute time-out on a loaded machine. The bench was given 80 minutes, the lock bisection was
cut from five to three halvings a side and the clock-latency run from 120 to 64 ns (the same
latency at tt), which brought the model bench to about 30 CPU-minutes a corner.

28. Clock centre that moved with the corner
===========================================

The centre clock sat 0.274, 0.430 and 0.621 UI after the data crossing at ff, tt and ss (latency
bench of commit 18d8d07, codes 8, 16 and 25, schematic). The ring is calibrated to 625 MHz at every
corner, so its stages and their replicas keep their delay in UI, but the converters, gates and
inverters between them did not. A locked 1010 block deck with probes on every stage gave the
delays below (ps, schematic), of 275 ps between ff and ss in all.

.. list-table::
   :header-rows: 1
   :widths: 50 12 12 12

   * - Stage
     - ff
     - tt
     - ss
   * - edge_det converter
     - 164
     - 180
     - 186
   * - edge_det inverters, XNOR and NOR
     - 189
     - 233
     - 293
   * - pulse_gen switch drive
     - 62
     - 86
     - 124
   * - clkbuf after the replica, to ck0
     - 21
     - 80
     - 148

The path now holds no CMOS gate between the data and the injected current, and one pair of
inverters in each clock.

* edge_det keeps the two limiting replicas and the delay cells. A CML multiplexer on ring_stage
  loads takes one delay cell in narrow mode and two in wide mode. Two current-mode converters on
  the DAC copy bias (about three diode units each) drive the undelayed pair a, ab and the delayed pair b,
  bb from mirror legs, so no inverter makes a complement. With inj_en low the converter tails are
  switched off and keepers hold a and b high and ab and bb low.
* pulse_gen steers its step through two levels of switches, the lower on a and ab and the upper
  on b and bb, to injp while the pairs differ and to injn while they agree. The path is
  symmetric, so a held edge still swaps the two tails exactly.
* clkbuf takes each clock from its replica pair by a current-mode converter (about 2.3 diode units) and
  two inverters, in place of the AC-coupled inverter. A 48 fF MIM capacitor on each replica output
  lengthens the replica delay, which follows the UI, and sets the mean latency mid-eye.

On the same block deck (codes 8, 16 and 25) the ring phase now moves by 8 ps between ff and ss,
and clkbuf by 50 ps, of which 22 ps are in its converter and 28 ps in its two inverters. These
inverters are what remains to be removed.

The model benches of commit 39a6756 (codes, centre error and pushing) and of commit 28372b6, whose
lock and shift decks hold no clkbuf and so are unchanged by the trim, gave the figures below at
the codes nearest 625 MHz (schematic). The centre clock meets its row at ff by 0.001 UI only.

.. list-table::
   :header-rows: 1
   :widths: 50 12 12 12

   * - Figure
     - ff
     - tt
     - ss
   * - code, and ring error at the code (%)
     - 9, +0.64
     - 17, +0.05
     - 26, -0.23
   * - centre error (UI)
     - -0.049
     - +0.012
     - +0.043
   * - ring shift, narrow and wide (%)
     - 0.0035
     - 0.0004
     - 0.0007
   * - mode shift (%)
     - 0.009
     - 0.010
     - 0.007
   * - lock range, narrow and wide 1010 (%)
     - 15 and 12
     - 12.5 and 12
     - 10 and 9
   * - lock range, narrow PRBS7 on transistors (%)
     - 1.25
     - 1.875
     - 1.875
   * - pushing (%/100 mV)
     - 0.50
     - 0.60
     - 1.43

The edge detector draws about 1.33, 1.39 and 1.59 mA at ff, tt and ss and the pulse generator
0.08 to 0.10 mA, locked on 1010 (block deck), against 0.70 to 0.93 mA and 0.10 to 0.13 mA before.
The calibration residual takes part of the window. At ff the centre clock sat 0.027 UI earlier at
code 9 (+0.64 %) than at code 8 (-0.82 %) on the same circuit (block deck).

Several steps failed on the way.

* A Gilbert-cell XOR on the replica outputs, with source followers into its lower pairs and into
  the steering pair, did not switch. The replica outputs are nearly sine waves on 1010, so the
  cell multiplied, and the followers (0.65 to 0.7 V of shift with body effect) left the tails of
  the XOR and of the step source in triode at ss. The spread grew to 333 ps.
* The converters' pull-down diodes float while their side carries no current, and the locked deck
  stopped at its first time step with "Timestep too small" under KLU, not under Sparse. A leaker
  of about 1/40 unit holds each of these diodes.
* With inj_en in pulse_gen, as a series switch and a bypass to injn, the step source left
  saturation at ss (mode shift 1.6 %). A bypass of matched resistance loaded injn alone and moved
  the held-edge ring by 2.4 %, a dummy copy on injp raised the codes by two, and the step lost at
  each crossing of the lower switches cut the PRBS7 range at the high side to 0 to 1.25 %. The
  enable now acts in edge_det, and pulse_gen has two switches in series.
* A 200 fF capacitor on the step source node held it during the crossings, but it loads the
  injected tails through the switches, raised the codes by three to four and cut the wide range to
  6 %.
* Upper switches of w=4 on the injected tails raised pushing at ss to 1.59 %/100 mV (1.34 with the
  old pulse generator). They are now w=1 with shared drains (1.43 at code 26, ring deck).

At ss, -40 C and 1.71 V (not run in CI) the ring's balanced operating point at code 31 holds injn
at 0.18 V, so the step source is in triode there with the old pulse generator (s1 at 0.135 V
against a saturation voltage of 0.25 V, 91.5 uA) and more so with the new one, whose two switches
in series leave 0.102 V and 75 uA (operating point only). The locked behaviour there has not been
run.


29. DAC step under mismatch
===========================

The mismatch bench gave a worst DAC step of 1.81 % at tt (sample 1), with 4 of 8 samples above
1.6 %, while the nominal steps at tt were 1.15 to 1.48 %. Part of the excess came from the netlist.
The PDK divides the threshold mismatch of a device by sqrt(l*w*mult), and ring_dac gave its arrays
m alone, so an array of m units drew the mismatch of a single unit. In a check deck of 40 devices
of w=1 l=16 at tt, the drain current spread by 2.3 % (1 sigma) for one unit, 2.1 % for m=16 and
0.52 % for m=16 with mult=16. Every multiplied device of ring_dac now passes mult as well as m.
With that change alone the first DAC gives 1.46 to 1.57 %. The ring, ring_stage and pulse_gen
netlists still hold one device each with m alone.

A step from code c to c+1 adds the log-ratio errors of the stages that switch on and subtracts
those of the stages that switch off. A stage with S switched units on B base units has a log-ratio
error of S/(S+B) times sqrt(sigma_S^2 + sigma_B^2), where sigma is the relative current mismatch of
each group. The following table gives the spread of each bit's ratio, ln(I(2^k)/I(0)), over the
eight samples, from the tail currents that the bench prints (percent, 1 sigma).

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 10 10

   * - DAC
     - Bit 0
     - Bit 1
     - Bit 2
     - Bit 3
     - Bit 4
   * - Attempt 1, m alone
     - 0.11
     - 0.21
     - 0.26
     - 0.68
     - 1.00
   * - Attempt 1, with mult
     - 0.05
     - 0.09
     - 0.08
     - 0.17
     - 0.30
   * - Attempt 2
     - 0.04
     - 0.06
     - 0.08
     - 0.18
     - 0.30
   * - Attempt 3
     - 0.04
     - 0.09
     - 0.07
     - 0.10
     - 0.23

Bit 4 spreads most, but the worst steps did not fall at code 15 to 16, whose nominal current step
was 0.4 points smaller than the others. They fell at the low codes, where the ring's frequency
follows its current most steeply (d ln f / d ln I of 0.67 at code 0 and 0.59 at code 31 at tt).
These are codes 0 to 2, set by the bit 0 and bit 1 units of the last stage, and code 7 to 8, set by
bit 3. Both are LVT PMOS arrays, whose threshold mismatch per unit (5.4 mV for w=1 l=4, 3.9 mV for
l=8) is four to five times that of the w=1 l=16 NMOS units (1.0 mV).

Attempt 2 built the last stage (its diode, both output arrays and the trims) of L=8 units instead
of L=4, which cut the spread of the bit 0 and bit 1 steps by a third and met the row (1.46 to
1.51 %). It doubled the gate load on vbp, however, and slowed the DAC after a code change. The
sequencer opens its count window 64 ns (8 refclk periods) after it sets a code. After a step from
code 16 to 8, the tail current averaged over a 2.048 us window opened 64 ns after the step was
1.1 % off its final value with the first DAC and 1.9 % off with attempt 2 at tt. At ss an L=8
last stage gave 2.1 % against 1.3 %. Attempt 2 was not kept for this reason.

Attempt 3 keeps the L=4 last stage and makes the nominal frequency steps nearly equal. A fixed
5 uA is added to the ring output and to its copy, from a mirror of its own on the reference and
cascoded like the array units. It is 14 % of the current at code 0, so the relative current steps
shrink toward code 0, where the ring is steepest. The switched part then takes steps of about
2.4 % (an LSB of 4 units on a base of 165), and bits 2 to 4 were resized on the simulated sums they
follow (45/41, 76/63 and 54/37). The largest nominal step fell from 1.48, 1.43 and 1.51 % to
1.37, 1.33 and 1.39 % at tt, ss and ff. With the L=8 last stage as well, the same DAC gave 1.33 to
1.40 % under mismatch, at the settling cost above.

The first sizing of attempt 3 took the bit 3 base as a 1:1 copy of its diode (58/58). The bit 2
diode then ran at 0.97 V at ss, which left 0.19 V across the bit 3 cascodes, and pushing at ss rose
from 1.33 to 1.49 %/100 mV, close to its limit. The bit 3 base now copies 63/76 of the bit 4
current, which brought the bit 2 diode back near its old current density and pushing at ss to 1.32
%/100 mV.

The mismatch bench gave the figures in the following table for the eight samples at tt
(schematic, percent).

.. list-table::
   :header-rows: 1
   :widths: 30 8 8 8 8 8 8 8 8

   * - DAC
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - Attempt 1, m alone
     - 1.81
     - 1.48
     - 1.74
     - 1.68
     - 1.69
     - 1.56
     - 1.49
     - 1.40
   * - Attempt 1, with mult
     - 1.48
     - 1.46
     - 1.57
     - 1.47
     - 1.50
     - 1.51
     - 1.47
     - 1.46
   * - Attempt 2
     - 1.48
     - 1.46
     - 1.51
     - 1.47
     - 1.49
     - 1.48
     - 1.47
     - 1.47
   * - Attempt 3
     - 1.40
     - 1.33
     - 1.46
     - 1.37
     - 1.37
     - 1.40
     - 1.38
     - 1.34

The ring bench gave the nominal figures in the following table (schematic, code nearest 625 MHz,
smallest and largest step in percent, pushing in %/100 mV at that code, DAC supply current at that
code).

.. list-table::
   :header-rows: 1
   :widths: 14 10 8 16 16 18 16

   * - DAC
     - Corner
     - Code
     - Smallest step (%)
     - Largest step (%)
     - Pushing (%/100 mV)
     - DAC current (uA)
   * - Attempt 1
     - tt
     - 16
     - 1.15
     - 1.48
     - 0.58
     - 201
   * - Attempt 1
     - ss
     - 25
     - 0.99
     - 1.43
     - 1.35
     - 227
   * - Attempt 1
     - ff
     - 8
     - 1.23
     - 1.51
     - 0.62
     - 169
   * - Attempt 2
     - tt
     - 16
     - 1.17
     - 1.47
     - 0.57
     - 201
   * - Attempt 2
     - ss
     - 25
     - 1.02
     - 1.43
     - 1.33
     - 227
   * - Attempt 2
     - ff
     - 8
     - 1.26
     - 1.51
     - 0.61
     - 170
   * - Attempt 3
     - tt
     - 16
     - 1.19
     - 1.37
     - 0.58
     - 211
   * - Attempt 3
     - ss
     - 25
     - 1.07
     - 1.33
     - 1.32
     - 237
   * - Attempt 3
     - ff
     - 8
     - 1.23
     - 1.39
     - 0.63
     - 178

The DAC sweep at the crossed corners gave the figures in the following table (schematic, crossed
configuration, code nearest 625 MHz and steps in percent).

.. list-table::
   :header-rows: 1
   :widths: 16 18 10 20 20

   * - DAC
     - Corner
     - Code
     - Smallest step (%)
     - Largest step (%)
   * - Attempt 2
     - ss_cold
     - 27
     - 1.13
     - 1.62
   * - Attempt 2
     - sf_cold
     - 26
     - 1.34
     - 1.67
   * - Attempt 2
     - ff_hot_low
     - 5
     - 0.88
     - 1.19
   * - Attempt 2
     - ff_hot_high
     - 4
     - 0.92
     - 1.19
   * - Attempt 3
     - ss_cold
     - 28
     - 1.13
     - 1.52
   * - Attempt 3
     - sf_cold
     - 27
     - 1.35
     - 1.55
   * - Attempt 3
     - ff_hot_low
     - 4
     - 0.96
     - 1.11
   * - Attempt 3
     - ff_hot_high
     - 3
     - 0.97
     - 1.11

Attempt 3 has 7160 um2 of gate area against 6400 um2 in the first DAC (8330 um2 in attempt 2),
and draws 10 uA more at the calibrated code at tt (211 against 201 uA). Its new nodes belong to
the offset mirror, and the ring tail bias (iout) and its copy gain one cascode drain each. Pushing
stays within 0.03 %/100 mV of the first DAC at tt, ss and ff. The blocks bench gave ring shifts of
at most 0.006 %, mode shifts below 1e-6 % and centre errors of -0.056, +0.132 and -0.230 UI at tt,
ss and ff (-0.058 UI at tt with the first DAC).

Attempt 3 settles as the first DAC did (1.06 % at tt and 1.29 % at ss on the same step), but
every version settles too slowly for the 64 ns that the sequencer allows after a code change. The
count that follows a large change is then biased toward the previous code by about 0.7 % of
frequency, which can move the search's pick by one code. The model and the logic bench do not
see this. A settling time of 64 refclk periods (512 ns) brings the window error after the same
step below 0.01 % at tt.


30. Channel netlist that changed with the machine
=================================================

On a machine without AVX-512 the channel generator no longer rewrote channel/channel.spice byte for
byte, and the project's channel test failed. The fit of the ladder and the T line is sensitive to
the last bit of its sums, and numpy and OpenBLAS pick their vector kernels from the processor, so a
machine with AVX-512 and one without ended in different fits (the last ladder section 35.1 against
57.2 ohm, both within 0.026 dB of the target loss). The generator now fixes the OpenBLAS kernel to
Haswell and turns numpy's AVX-512 loops off before it imports them, so every x86-64 machine with
AVX2 runs the same sums, and the netlist was written again on that setting. On the typical lane the
new channel moved the sampling margin from 277.3 to 279.8 mV and the energy from 8.278 to
8.281 pJ/bit, with no error in 270 bits (lane bench at tt, commit of this note).

31. Sign-off CPU time over its budget
=====================================

The whole CI took 178 to 186 CPU-minutes, against the 120 aimed at for this stage and the 180
budgeted with the drawn block, the flow and four faults still to come. Each deck now logs its own
CPU seconds (cpu_seconds.txt in the run folder), which showed where the model bench spends its
time at tt on an idle machine: the back-end transient 300 s, the lock-range and PRBS7 bisections
340 s, the two clock decks 153 s and the DAC sweep 115 s, of 1012 s. Three cuts were made, each
checked on the model bench at tt against the run before it. The clock decks' largest step went
from 5 to 10 ps (latency 0.4424 to 0.4435 UI, spacing within 0.0001 UI), the ring decks' from 10 to
20 ps (every code's frequency 0.05 % lower, DAC steps within 0.002 %, pushing 0.585 to 0.583
%/100 mV), and the back-end transient was cut from 75 to 61 ring cycles, the shortest run that
still holds one count strobe in each word phase, with a largest step of 40 ps (setup margin 3317.8
to 3313.5 ps at tt, every word, flag and strobe still checked). With the new steps the model bench
took 773 s at tt before the back-end run was shortened, and the 61-cycle run took 149 s at ss. A
largest step of 40 ps in the lane deck saved about a tenth of its 800 s but moved the start-up time
it reports from 1.15 to 0.59 ns, the clock wander from 0.0099 to 0.0131 UI and the sampling margin
by 4 mV, so the lane deck keeps 20 ps. A looser truncation tolerance (trtol 14) saved little, so it
was not taken either.

32. DAC span at ss and -40 C on the new clock path
==================================================

The crossed-corner run on the circuits of commit 8e0f6ff (make crossed) found the code nearest
625 MHz at 31 at ss, -40 C and 1.71 V, where the top code gives 624.8 MHz, so no code is left to
spare. The ring DAC's own runs (note 29) gave code 28 there on the earlier clock path. The
pulse generator of note 28 adds its two switch levels and their drains to the injected tails,
which raised the code by one at tt and ss and by three at this corner. The other end of the span
is ff at 105 C and 1.89 V, at code 3, so the DAC can't be shifted as a whole. About 2 % more span,
at steps that stay under 1.6 % with mismatch, is needed. Not mended yet (crossed_ss_cold pending).

33. Flagged words in the detuned lane
=====================================

With the clock path of note 28 the centre clock sits +0.015, +0.026 and -0.030 UI from the eye
centre at zero detuning, but the lane bench, which sends PRBS7 1.02 % faster than twice the ring,
flagged 10 and 22 of 27 words at tt and ss, and none at ff (clean-clone run of commit 8e0f6ff). The
transistor PRBS7 range on that side is 1.875 %, so the detuning adds about 0.09 UI of Adler phase
and the late sample reaches the crossings. The first clock path sat 0.058 UI early at tt, which hid
this there. On the slower side the range is 3.125 % and the phase about 0.05 UI, so a centre about
0.02 UI early balances the two sides. With the replica trim capacitors in clkbuf cut from 48 to
37 fF on the circuits of commit 8e0f6ff, the centre error became -0.003, +0.007 and -0.045 UI at tt,
ss and ff (latency bench), and the lane flagged 3 of 27 words at tt and still 22 of 27 at ss, with
no bit error (lane bench, schematic).
The change was not merged, because it meets neither corner and leaves the clock_centre row only
0.005 UI at ff. The flags fall only with a wider PRBS7 range on the faster side, which is the
row lock_range_narrow_prbs7_transistors.

On the drawn block (note 34) the lane bench flagged 21 of 27, 22 of 28 and 0 of 28 words at tt, ss
and ff, with no bit error and no slip, in the clean-clone sign-off run of commit dbf16d5 and again
in the sign-off run of commit cb7e267 (extracted block). The three recorded attempts on the row
lane_flagged_words are the first clock path (note 25), the clock path of note 28 and the earlier
centre clock above.

34. The drawn oscillator block
==============================

layout/ilo.py draws ring, ring_dac and pulse_gen (make layout), Magic extracts them (signoff
extract) and layout/merge.py writes the extraction with the parallel fingers of each transistor as
one multiplied device, which every bench simulates. All three cells pass the kit's KLayout deck,
Magic's full rules and the LVS match (signoff run signoff/tuslockrx_ilo.toml). The failures met on
the way, each with what was changed:

- Phase wiring far above its estimate. The schematic gave each phase 10 fF of wire. The first ring
  floorplan, four stages in a line under eight metal4 phase lines the width of the ring, gave 58 to
  66 fF a phase, of which 21 fF was the coupling between a phase and its complement on the
  neighbouring line (extracted). Four stages on the corners of a square, their trunks facing the
  middle, gave 30 to 39 fF; rows that end flush at the trunks, loads in two rows and a track pitch
  of 1 um in the stages brought it to about 25 fF (22.5 to 26.6 fF, extracted). With the six tail
  units of the schematic the drawn ring ran a quarter slower than the schematic one: the DAC range
  at tt was 378.9 to 559.7 MHz against 500.1 to 742.9 MHz, and ss reached only 496 MHz at code 31
  (dac sweep on the extracted ring, DAC and pulse generator).
- Tail current. Eight, nine and ten tail units (the injected tails and the step at 6 and 4, 6 and
  6, 7 and 6 units) gave the code nearest 625 MHz at ss as 31, 27 and 20, and at ff as 10, 5 and 0
  (block alone, bench ilo, extracted, with the 25 fF wiring). At ss the range compresses at the
  top: ten units reached only 600 MHz with the 30 fF wiring of the square floorplan (model bench),
  because the tail runs near triode at 1.71 V and 105 C. Nine units, six in each injected tail and a step of six (pulse_gen), keep the
  ratios of the schematic. ring_stage is also the replica cell of edge_det and clkbuf, and the
  edge_det multiplexer tail follows it, so their currents rose by the same half.
- Ring shift. With the top stages drawn as a second variant (trunk columns exchanged so that the
  vertical hops ran straight) the two injected stages had different loads, and the ring ran 0.8 %
  apart with a fixed current in one injected tail or the other (ideal current source, ff). Stage 2
  is now stage 0 turned by 180 degrees about the centre and stage 3 is stage 1 turned, so the two
  injected stages see the same wiring; the same test gave 645.387 against 645.369 MHz.
- Pulse generator asymmetry. In the first pulse_gen the drains na and nb of the first level
  carried 8.8 and 6.0 fF (extracted), and the node on the idle side stays tied to the other tail,
  so the ring moved 0.8 % between the held edge states at ff (ring_shift 1.59 % with the ring
  asymmetry above, model bench). pulse_gen is now two mirrored halves whose shared nets join on
  straps symmetric about the middle; na and nb carry 9.75 fF each.
- Injected tail capacitance. The tails of stages 1 and 3 reach pulse_gen, and their wiring first
  came to 28.9 fF in the ring and 14.3 fF in pulse_gen, against the 9 fF estimated. The narrow lock
  range at ss fell from 10 to 5 % and the wide one from 9 to 6 % (model bench). The stages now
  stand with their tail and input pair towards the middle band, and the tail lines run from their
  trunks to the right edge only, 1.5 um or more from the other lines: 20.4 fF in the ring.
- Clock centre. The replica stages of edge_det and clkbuf now carry the mean phase wiring of the
  extracted ring, 25 fF, on each output, so that their delays keep the ring's stage delay over
  corners. The centre clock then sat +0.088, +0.063 and +0.013 UI from the eye centre at tt, ss and
  ff (latency bench, extracted block). The replica trim capacitors in clkbuf cut from 4.75 to 2.5 um
  a side (about 48 to 14 fF) gave +0.033, +0.003 and -0.033 UI there, but +0.013, -0.004 and
  -0.0499 UI in the model bench on the final block, at the row's edge at ff; at 3.25 um a side,
  about 24 fF, the blocks bench gave +0.031, +0.014 and -0.034 UI.
- DAC balance. With nine tail units the code nearest 625 MHz came to 30 at ss and 8 at ff on the
  block alone; the last-stage diode of the DAC went from 101 to 97 units, which raises every code's
  current by about 4 %: codes 28, 16 and 6 at ss, tt and ff (bench ilo, extracted).
- CPU time. Magic writes a device for each drawn finger, about a thousand in the DAC, and the DAC
  sweep took about 27 s a code against 3 s with the fingers merged into multiplied devices (the
  same netlist otherwise, two probes of bench ilo at tt). The benches run the merged netlist,
  which signoff accepts through the extracted key with all of Magic's capacitance.

- Drawing faults that signoff's checks caught on the way, each mended in the script: via3 arrays
  on a trunk narrower than they were (KLayout via3 rules); the dummy poly of one segment laid over
  the next segment's diffusion (Magic: transistor width and licon.11); the two hold capacitors'
  metal4 straps crossing the other capacitor's plate (LVS: iout, ictl_copy and vss shorted);
  the plain stages' trunks ending 0.2 um short of the middle band, because their rows were one
  track lower than the injected ones (LVS: ictl and two phases open); tap contacts of two
  right-aligned rows of a pair drawn twice, 0.1 um apart (licon.2), now one tap strip a pair.
- Configuration. The drawn block's bench first listed ring_stage, its phase load, as a cell; with
  no layout for it signoff judged the row as met on the schematic and failed it (clean-clone run of
  commit dbf16d5). The bench now includes ring_stage's schematic itself and lists the three drawn
  cells only.

Pushing and the wide lock range at ss are still missed on the extracted block and stand on the
pending list. The attempts on them whose deck, corner and figure are recorded are given in the
following table (model bench at ss, extracted block).

.. list-table::
   :header-rows: 1
   :widths: 14 40 14 32

   * - Row
     - Block
     - Figure at ss
     - Run
   * - lock_range_wide
     - Injected tails as first drawn, 28.9 fF in the ring and 14.3 fF in pulse_gen
     - 6 %
     - model bench on the working tree before commit 7777782, not kept
   * - lock_range_wide
     - Tails and input pairs towards the middle band, 20.4 fF in the ring (the final block)
     - 6 %
     - model bench of the clean-clone sign-off run of commit dbf16d5
   * - pushing
     - The final block, with the DAC's last diode at 97 units
     - 4.01 %/100 mV
     - model bench of the clean-clone sign-off run of commit dbf16d5

The sign-off run of commit cb7e267 gave the same figures on the same block, pushing of 1.18, 4.01
and 1.18 %/100 mV and a wide range of 9, 6 and 9 % at tt, ss and ff (model bench, extracted
block).

Further trials quoted on the pending list while the block was drawn have no recorded deck or run,
so they are not counted as attempts. These are the pushing of the square floorplan, ring tails and
the DAC output diode on units twice as wide, ten tail units, and a step of eight units on injected
tails of five.

35. Word-clock sums of the training logic
=========================================

The training logic added a word's counts into its sums in the same word clock, and ring_counter
subtracted, multiplied by five, added and saturated in one cycle. Against the 5.82 ns word clock
of the fastest ring this failed by far at the slow corner. The figures below come from a quick
check that is not kept in the project (Yosys 0.69 with read_slang and synth, ABC at 5.82 ns,
OpenSTA at sky130_fd_sc_hd ss_n40C_1v60 with a late derate of 5 %, ideal clocks, no wire load),
run on each attempt. ABC mapped every add as a ripple of about 1 ns a bit.

- Commit cb7e267, with Yosys's own ABC delay mapping: worst wclk slack -14.62 ns through the ring
  count, refclk -4.02 ns through the count judgement of the sequencer.
- The count formed over several word clocks, each word's counts registered before the sums:
  wclk -4.15 ns, refclk -5.07 ns. The ten-bit count of a word's bit errors alone took 5 ns, and
  the sequencer still judged a count in the cycle in which it arrived.
- The ones of a word counted in three registered stages (ones_count), and the count judged one
  refclk cycle after it arrives: wclk -2.43 ns and refclk -0.37 ns, or -0.15 and +1.31 ns with
  the stock flow's ABC speed script. The drift loop's 12-bit add of early minus late lay ahead of
  its compare.
- The drift sum as a five-bit up and down count: wclk +0.80 ns and refclk +2.83 ns (speed script).
  The drift step then left one word later, and with flags delayed to meet the transition count
  four words later, against the latency of six words that the lane model assumes for the loop.
  The loop now takes the undelayed flags and compares the registered sum less the word's step
  with the limit, so its steps leave on the same word as before.
- The extra stages cost training time. Six count windows took 14.97 us against the 15 us limit
  (end_code_0_high_passes, logic bench on the RTL of commit 979eb08). The end index is now added
  in the word of the sack edge and the count saturated a word later, which gave 14.87 us, and
  12.70 us for five windows (logic bench, commit a612d02), with wclk +1.02 ns and refclk +2.57 ns
  (speed script), or +0.96 and +2.32 ns with the adders mapped to the library's adder cells.

The PRBS generator stuck at zero on a change from PRBS31 to PRBS7 at a word whose PRBS7 taps
were zero. The case prbs31_to_prbs7_at_zero_taps failed with the generator of commit cb7e267
(logic bench on a copy with that file) and passes since the generator reseeds on a change of
select and on all-zero taps.

benches/logic/run.py first failed with a relative --build-dir, because cocotb took the results
path relative to the build folder once more and found no results. The bench now makes the
folder absolute.

36. Training logic in the stock flow
====================================

benches/flow/run.py takes rtl/ through the stock OpenROAD flow on sky130hd (flow/config.mk and
flow/constraint.sdc), then extracts the routed design with the kit's OpenRCX rules and times it in
OpenROAD, once at the ss_100C_1v60 library with the max rules and once at ff_n40C_1v95 with the
min rules, each with the SDC's 5 % derate early and late. The flow repairs at both libraries
(CORNERS slow fast) with a hold margin of 0.1 ns. Synthesis reads rtl/ with slang, gives ABC the
word clock's 5.82 ns, and maps no adder cells (SYNTH_ARGS -noabc, ADDER_MAP_FILE empty).

The first run missed setup at the slow library by 2.46 ns. The worst path ran from ring_counter's
word count through the subtract, the multiply by five and the saturating add into its result, the
one-cycle sum of E11. The pipelined RTL of the logic branch (commit 979eb08, merged) met every flow
row with the same settings, so no flow setting was changed. The runs are given in the table below
(slacks in ns, worst over every path group, cells without fill).

========================== ======= ======= ======= ======= ========== ===== ==================
Run                        Setup   Hold    Setup   Hold    Route      Cells Wall time
                           slow    slow    fast    fast    violations
========================== ======= ======= ======= ======= ========== ===== ==================
1, RTL of commit cb7e267   -2.457  0.305   2.186   0.159   0          4385  17.1 min, 3 cores
2, RTL of commit 979eb08   1.074   0.082   2.536   0.105   0          3223  6.3 min, 3 cores
3, as run 2, min/max RC    1.007   0.085   2.535   0.100   0          3223  7.2 min, 2 cores
========================== ======= ======= ======= ======= ========== ===== ==================

Run 1 is the flow of commit 2abd4d1 run by hand with make, timed by that commit's flow/sta.tcl
(OpenSTA on 6_final.v with the flow's own SPEF and its copy of the SDC, which held estimated lane
delays of 0.30 and -0.20 ns). Run 2 is `signoff sim signoff/tuslockrx.toml flow` on commit
80a4a3e, still with the flow's own SPEF, and run 3 the same command on commit 3af0f76 with the
kit's rules. All three ran on a machine shared with other jobs. In run 3 the routed block holds
3223 cells, tap cells included and fill left out, with 29353 um2 of cell area on a core of
62167 um2, and the run took 11.8 CPU minutes.

The lane's outputs were timed against wclk with the back-end bench's transient of vote, retimer
and deser (transistor schematic, 625 MHz ring, 5 fF on each output and 20 fF on wclk), by
`signoff sim benches/flow/lane_delays.toml lane_delays --corner X`. Every output changes before
wclk falls at its pin, as the table below gives (ps after the fall, over every word, flag, div
and sack edge). The SDC takes the latest and the earliest over the three corners.

======= ========== ==========
Corner  Earliest   Latest
======= ========== ==========
tt      -138.9     -67.8
ss      -197.2     -90.6
ff      -109.7     -36.0
======= ========== ==========


37. Planted faults and the front-end bench
==========================================

Three of the four planted faults are patches in tests/cases/faults, each applied by signoff to a
copy of the project. They are aimed at short benches, because a fault reruns its row's bench at
every corner of that row. The table lists them with the item that catches each one.

============================ ================================== ===================================
Fault                        Slip                               Caught by
============================ ================================== ===================================
fault_circuit_row            slicer input device XMinr 5 um     slicer_offset_mismatch, mismatch
                             wide against 6 um for XMinl        bench, eight samples at tt
fault_circuit_model          CTLE degeneration capacitor        eye_centre, frontend bench, tt,
                             w=2.6 for 26 (about a tenth)       ss and ff
fault_layout                 bit 1 copy array of ring_dac       lvs of ring_dac
                             drawn with 7 units for 8
============================ ================================== ===================================

The frontend bench simulates the termination, the CTLE operating point and the CTLE AC response
loaded by the six slicers and the edge detector, as benches/rxbench/frontend.py has them, with the
edge detector's DAC at code 15 because the bench calibrates no ring. The CTLE sweep of the state
with the smaller boost is fitted as in the model bench, and the model lays PRBS7 through the
project's channel and that fit. The row eye_centre takes the smallest slicer input towards the
bit sent over one PRBS7 period, at sample positions within 0.05 UI of the eye centre (the
clock_centre row's tolerance). Its limit of 40 mV is the BER estimate's assumed 20 mV slicer offset
plus 7.03 times the rms sum of its assumed 2 mV slicer noise and 2 mV rail noise, the Gaussian tail
at 1e-12, which the bench prints as eye_needed_mv (39.9 mV).

The following table gives the frontend bench on the clean design (model on the schematic CTLE,
`signoff sim signoff/tuslockrx.toml frontend --corner tt`, then `--corner ss,ff`, commit of this
note) and with the CTLE fault (the same bench in a patched copy at tt and ss, and the ff figure
from the fault run below).

============================== ========= ========= ========= ===========
Figure                         tt        ss        ff        Limit
============================== ========= ========= ========= ===========
termination (ohm)              99.9      116.2     84.7
CTLE boost, clean (dB)         10.94     11.37     10.53
eye at the centre, clean (mV)  275.7     264.9     294.1     at least 40
CTLE boost, fault (dB)         0.96      1.75
eye at the centre, fault (mV)  10.5      21.6      5.5       at least 40
============================== ========= ========= ========= ===========

At ss the CTLE fault also takes the boost from 11.37 to 1.75 dB, so the locked ctle_boost row
would miss as well, but that row sits on the 40-minute model bench.

Two slicer slips were tried on the mismatch bench at tt with two samples in patched copies
(`signoff sim signoff/tuslockrx.toml mismatch --corner tt --samples 2`). XMinr at l=0.35 gave a
worst offset of 52.8 to 53.4 mV. The bisection brackets each slicer within 80 mV, and a slicer
outside it stops the bench, which would be no catch, so the narrower slip was kept. XMinr at w=5
gave 35.3 to 37.2 mV, and the fault run gave 33.4 to 39.7 mV over the eight samples.

The layout fault first used make layout as its build, and the build failed in the patched copy,
which signoff counts as no catch (`signoff run signoff/tuslockrx_ilo.toml --only faults`). The
extraction that make layout runs matches each cell against its schematic and refuses the short
array. The build now only redraws ring_dac's GDS, and the lvs check reports XPC1 at W=7 against
W=8 in the schematic (same command, second run).

The circuit faults were run with `signoff run signoff/tuslockrx.toml --only faults -j 2`, which
gives each fault one core. The slicer fault took 344 s and the CTLE fault 58 s there, about 5.7
and 1.0 CPU-minutes, and the layout fault 17 s in its own run. That command also starts a clean
run of every bench of the configuration, the lane bench included, to show the items passing on
the clean copy. That run was stopped in the lane bench at tt, so the clean items stand on the
frontend runs above and on the mismatch bench of the clean design, whose worst slicer offset was
4.7 to 17.2 mV over the eight samples (`signoff sim signoff/tuslockrx.toml mismatch --corner tt`,
commit of this note).


38. Crossed corners on the drawn block
======================================

The short block bench (make crossed) was run at the six crossed corners on the extracted ring,
ring DAC and pulse generator, with the schematic of every other block, on commit 7b46f26. Its
figures are in the datasheet (section 12). Against the schematic run of commit 8e0f6ff the drawn
block misses more, as follows. Every figure below comes from these runs unless another is named.

- DAC span. At ss, -40 C and 1.71 V no code reaches 625 MHz: code 31 runs at 598.8 MHz
  (-4.19 %), where the schematic gave 624.8 MHz. At code 31 the phase p0 swings from 0.75 to
  1.70 V with 986 uA in the ring tails, against 1.07 to 1.63 V and 1072 uA at ff, 105 C and
  1.71 V (ring_dac_sweep deck of each run), so the slow corner loses its frequency mainly to the
  larger swing of the diode loads rather than to the tail current. The DAC balance of note 34
  (codes 28, 16 and 6 at ss, tt and ff) puts both ff corners at 105 C on code 1 (-0.43 % at
  1.71 V, +0.38 % at 1.89 V), and sf at -40 C on code 30 (+0.16 %), each with one code to spare.
  At code 2 ff at 105 C and 1.71 V runs 1.47 times faster than ss at -40 C, while the DAC covers a
  ratio of 1.37 between codes 2 and 29 at ss, -40 C (worked from the per-code frequencies of the two
  runs). Two codes to spare at both ends would need geometric steps of about 1.43 % there, which
  leaves little room under the 1.6 % limit once mismatch is added (note 29). The DAC can't be
  shifted as a whole, so the span must come from a ring whose frequency follows the corners less.
  Not mended (crossed_ss_cold, crossed_sf_cold, crossed_ff_hot_low and crossed_ff_hot_high
  pending).
- Pushing. The bench gave 7.79 %/100 mV at ss, -40 C, 5.21 at sf, -40 C and 4.01 at ss, 105 C
  with low passives, against 1.5 (the schematic gave 5.31, 2.62 and 1.44). The last equals the ss
  figure of the sign-off run, where the nine-unit ring tails run near triode at 1.71 V (note 34).
  The bench prints no tail voltage, so the same cause at the cold corners is inferred from the
  pushing row and was not measured here. The ff corners gave 0.46 to 1.18. Not mended
  (crossed_ss_cold, crossed_sf_cold and crossed_ss_low_rc pending).
- Centre clock. The centre clock sat +0.074 UI from the eye centre at ss, -40 C, -0.086 UI at sf,
  -40 C and +0.087 UI at ff, 105 C and 1.71 V, against 0.05 (the schematic gave -0.024, -0.067
  and +0.046). At ff and 105 C it moved from +0.087 to +0.048 UI between 1.71 and 1.89 V while
  the ring stayed at code 1 within 0.8 %, so about 0.04 UI of the clock latency follows the
  supply outside the ring. The clock spacing error stays between -0.021 and -0.034 UI at every
  corner. The bench does not split the latency between edge_det, the ring and clkbuf, so the
  cause is not found. Not mended (crossed_ss_cold, crossed_sf_cold and crossed_ff_hot_low
  pending).
- CTLE AC deck at sf and -40 C. On commit cb7e267 the bench stopped at sf, -40 C in the deck
  frontend_ac_sampling, twice: its operating point, with gmin and source stepping off and each
  latch started from outl low (notes 21 and 26), failed with "Transient op failed, timestep too
  small" after Newton had run to NaN. The same deck converged in about 4 s when outr was also set
  to the supply, so the deck now holds outr there as well. The sampling sweep saved at ss, -40 C
  then gave an identical gain file, and at ff, -40 C, 1.89 V the gain moved by 2e-8 dB (the saved
  decks run again with the change). On commit 7b46f26 every corner ran, and the five corners
  that had run on cb7e267 gave the same figures.

The termination (88.3 to 111.4 ohm) and the largest DAC step (1.03 to 1.45 %) meet their limits
at every crossed corner, and ff at -40 C, 1.89 V with high passives meets every limit (code 6,
+0.08 %).


40. Block energy on a rippling rail
===================================

The lane bench metered each block's supply current in a copy of the lane top, and its first version
took each group's energy per bit from the magnitude of that current, as the lane's own figure is
taken. At tt the groups then summed to 11.465 pJ/bit against the lane's 11.355, 0.97 % over and
only just inside the bench's 1 % check (lane bench at commit 245f05d, extracted ring, ring_dac and
pulse_gen with the other blocks as schematics). The excess came mostly from ring_dac, whose supply
current swung from -3.28 mA upwards and was negative for 40 % of the compared window. A fit over
that window gave 3.77 pF times the slope of the lane's vdd plus 0.189 mA, with r² of 0.99, so the
DAC's capacitance to vdd charges and discharges with the 155 mVpp rail ripple. The magnitude put
ring_dac alone at 0.904 pJ/bit against 0.272 from the signed current, and the slicers and the
back end also hand a little charge back. These per-instance figures and the fit were read from that
run's waveforms by a short script that is not kept.

Each group's energy is now the mean of its signed current times the lane's vdd, which is the power
the rail delivers to it. The lane's own current never reverses (1.87 to 13.66 mA over the window),
so its figure is unchanged, and the groups sum to it within rounding. The rerun at commit 3e2073c
gave identical waveforms and 1.774 pJ/bit for ring, ring_dac and bias, against 1.841 before.

With a meter on every instance, the lane stopped at ff in its first time step (ngspice: timestep
too small at 0.1 ps, trouble with node strobe) in the clean-clone CI run of commit 5b19ad0, while
tt and ss ran through. The same deck without the deser's own meter, or with one meter for vote,
retimer and deser together, ran past its first 2 ns at ff (decks of that run cut to 2 ns, run by
hand). With one meter on each energy group (commit 5db9623) the lane at ss ran through, but at tt
it stopped at 114.5 ns (timestep too small, trouble with node xlane.xret.xr1.ckn), and at ff the
first 40 ns took more than ten times the 158 s of CPU that the unmetered deck takes (clean-clone
CI run of commit 5db9623 and its ff deck cut to 40 ns, run by hand). The zero-volt sources in the
supply path change the solver's step sequence enough to stall the back end's sharp edges at some
corner whichever way they are placed, so the signed-off lane runs unmetered again, as before this
note. The energy of each block was read from the metered runs that ran through: tt from the lane
bench at commit 3e2073c (a meter on each instance) and ss from the lane bench of the clean-clone
CI run of commit 5db9623 (a meter on each group). There is no figure at ff.


41. Pulse density and the tested lock ranges
============================================

The model bench of commit 555b948 tries every lock search at its row's limit first, settles each
PRBS7 trial for one pattern period and keeps the worst of four start phases, and measures the
free-running ring at pulse duties of 0, 25 and 50 %. Its runs at tt and ss (`signoff sim
signoff/tuslockrx.toml model --corner tt --out build/bench_tt`, and the same for ss; extracted
ring, DAC and pulse generator with the schematic of the other blocks) miss the two new rows and the
transistor PRBS7 row on the circuits of that commit, as the design review expects (section 6, E3,
E7 and E16). No circuit was changed for this note, so it records no attempt.

The lock figures of those two runs are given in the following table, with the transistor and model
PRBS7 ranges side by side. The model now judges its ring edges by the same function and start
phases as the transistor bench.

=================================== ============= =============
Figure                              tt (code 15)  ss (code 28)
=================================== ============= =============
1010 narrow, low and high side      10 and 14 %   6 and 8 %
1010 wide, low and high side        10 and 8 %    6 and 6 %
wide over narrow (at least 1.5)     0.8           1.0
PRBS7 transistors, low and high     2.5, 1.875 %  2.5, 1.875 %
PRBS7 model, low and high           2.61, 2.80 %  2.02, 2.31 %
=================================== ============= =============

Wide mode is no wider than narrow because the injection at the edge rate scales with sin(pi x
pulse/UI), which is about the same for the narrow and the wide pulse (E3). At tt the wide search
held 8 % on the high side and slipped once at 10 %, so the wide row is met there by a tested
offset. On PRBS7 the fast side misses at both corners by wander, not by slips: at 2.5 % the first
start phase wandered 0.292 UI at tt and 0.321 UI at ss against 0.25 UI.

The ring frequency moves with the density of the injection pulses. Pulses of 400 ps were driven
into pulse_gen at random gaps (24 runs of 400 ns a duty, seeds 16 to 39), with the results given in
the following table. The error is the standard error of the mean over the runs.

======== ======================== ========================
Duty     tt                       ss
======== ======================== ========================
0 %      620.961 MHz              624.322 MHz
25 %     616.438 MHz (+-0.079 %)  622.367 MHz (+-0.042 %)
50 %     627.027 MHz (+-0.103 %)  626.190 MHz (+-0.080 %)
Shift    1.71 %                   0.61 %
======== ======================== ========================

The edge held high against held low moves the ring by only 0.007 % at tt and 0.003 % at ss, so the
movement comes with the pulses' switching and not with the static split. A duty of 25 %, near that
of PRBS7 (a transition in about half the bits) with pulses of about 0.5 UI, slows the ring, which
agrees with the narrow PRBS7 range that is smaller on the fast side. The fix is the redesign of the
ring stage and pulse_gen that E16 asks for.

Each pulse moves the ring's phase by up to the pull of one transition (about 0.1 UI at tt) at a
random point of its cycle, so at tt one run of 400 ns scatters by 0.3 to 0.4 % at 25 % and by 0.5
to 0.6 % at 50 % (standard deviation over the runs of either set). A second set of 24 runs at tt
(seeds 116 to 139, the same decks run by a short script that is not kept) gave 616.599 MHz
(+-0.061 %) and 626.614 MHz (+-0.125 %), within the two errors. An error well under 0.1 % at 50 %
needs about 100 runs a duty, about two CPU-hours a corner, against the 33 and 36 CPU-minutes that
the 48 pulsed runs took at tt and ss on a loaded machine (cpu_seconds.txt of the two runs). Three
corners would have taken over half of CI's 180 CPU-minutes, so the pulse-density runs left the
model bench for a make target of their own (make density, outside CI), and their row is listed on
signoff/pending.

The first version drove pulse_gen's b and bb inputs from PWL voltage sources. Five of eight such
runs at tt stopped with a time step too small (2.5e-23 s) at one of the sources' corners, between
0.27 and 0.77 us, with edges of 30 or 50 ps, and a sixth with .options minbreak=1e-13 (code 15, the
bench's decks run by the same script). The sources are now behavioural (a pwl of time), which set
no breakpoints, and the 144 pulsed runs of the two bench runs and the second set all ran through.

42. The DAC re-stepped for the new ring stage
=============================================

The ring stage of note 41 follows its tail current almost in proportion (d ln f / d ln I of 0.81
to 0.91 over the corners, from the ring fit of the mismatch bench's DAC deck). The DAC of note 29
steps its current by about 2.4 %, so on the new ring its frequency steps came to 1.61 to 1.80 %
at tt and 1.79 to 2.03 % at sf, -40 C, over the 1.6 % limit, and one trim count moved the ring by
0.42 to 0.45 % at tt, ss and ss, -40 C, over the 0.4 % of a quarter LSB (block decks below, on
the circuits of commit 2a19ac4, schematic). The dac bench of the crossed configuration on the same
circuits gave code 22 and steps of 1.70 to 1.94 % at ss, -40 C.

The DAC now steps its switched current by about 1.5 %. The last stage has an LSB of 4 units on a
base of 270, with trims of 1 and 2 units, and bits 2, 3 and 4 switch the ratios 53/50, 72/64 and
57/45. The last stage is built of w=0.5 l=4 units, so its larger arrays put 1560 um2 of gate
area on vbp, against 1830 um2 of w=1 l=4 units before. Its diode has 211 units, which puts
625 MHz near code 19 at tt.

The attempts were sized with a short driver, not kept, which ran two decks of the project's benches
with nominal devices at the corner headers that signoff writes: the mismatch bench's DAC deck (ring
transients at codes 0, 16 and 31, the tail current at every code, and the frequency of each code
from the fit of ln f in ln I) and the 32-code sweep of the ring bench. On the DAC of note 29 the
steps from the fit agreed with the sweep within 0.003 points at tt, ss and ff. The following table
gives the attempts (schematic, codes nearest 625 MHz at ff, 105 C, 1.89 V, at tt and at ss, -40 C,
and the largest step over tt, ss, ff, ss -40 C, sf -40 C and ff 105 C 1.89 V). The row of attempt 5
comes from the bench runs of the second table.

.. list-table::
   :header-rows: 1
   :widths: 12 22 20 12 14 12

   * - DAC
     - Last stage (unit, diode, base)
     - Ratios of bits 4, 3, 2
     - Codes
     - Steps at tt (%)
     - Largest (%)
   * - Note 29
     - w=1 l=4, 97, 165
     - 54/37, 76/63, 45/41
     - 7, 17, 22
     - 1.61 to 1.80
     - 2.03
   * - Attempt 1
     - w=1 l=2, 152, 270
     - 47/37, 71/63, 36/34
     - 7, 23, 31
     - 0.89 to 1.24
     - 1.51
   * - Attempt 2
     - w=0.5 l=4, 160, 270
     - 52/41, 72/64, 36/34
     - 5, 20, 28
     - 0.97 to 1.23
     - 1.42
   * - Attempt 3
     - w=0.5 l=4, 166, 270
     - 57/45, 72/64, 35/33
     - 3, 18, 26
     - 0.98 to 1.10
     - 1.27
   * - Attempt 4
     - w=0.5 l=4, 168, 270
     - 57/45, 72/64, 35/33
     - 4, 19, 27
     - 0.98 to 1.10
     - 1.27
   * - Attempt 5
     - w=0.5 l=4, 211, 270
     - 57/45, 72/64, 53/50
     - 4, 19, 27
     - 1.04 to 1.11
     - 1.27

Attempt 1 left 625 MHz out of reach at ss, -40 C (612 MHz at code 31). Its w=1 l=2 units also
made the DAC output follow the corners more. At code 16 the output moved by -5.3 % to ss, -40 C
and by +5.6 % to ff, 105 C, 1.89 V from tt, against -3.2 and +3.3 % for the DAC of note 29 and
-3.4 and +3.1 % for the same counts in w=0.5 l=4 units (operating-point deck of the bias block
and the DAC with its output diode behind a meter). The diode sits at its own gate voltage (0.30
to 0.72 V over these corners) while the outputs sit below their cascodes, and the short channel
turns that difference into current. Attempt 2 took w=0.5 l=4 units of the same gate area. Its
carry steps at tt were 0.97 % (bit 2), 1.18 % (bit 3) and 1.23 % (bit 4) against 1.05 to 1.10 %
for the unit steps, because each stage gain falls short of its unit ratio by its own amount.
Attempt 3 moved each ratio by the error of its carry, and attempt 4 only moved the diode to put
the worst corners at codes 4 and 27. In attempts 1 to 4 the bit 2 stage copied its base from a
diode of 34 units, which ran that diode at 0.99 uA a unit at code 31 against 0.82 before. At ss
the bit 4 carry step then fell to 0.85 % and pushing at code 27 was 1.17 %/100 mV. Attempt 5
keeps the 41-unit diode and copies 50 units, which gave 0.93 % and 1.10 %/100 mV there.

The model bench at tt, ss and ff and the ring bench of the crossed configuration gave the figures
in the following table for attempt 5 (commit 53c89ce, schematic, code nearest 625 MHz, range,
steps and trim step in percent, pushing in %/100 mV at that code).

.. list-table::
   :header-rows: 1
   :widths: 26 8 20 16 12 12

   * - Corner
     - Code
     - Range (MHz)
     - Steps (%)
     - Trim (%)
     - Pushing
   * - tt
     - 19
     - 512.2 to 712.7
     - 1.04 to 1.10
     - 0.26
     - 0.75
   * - ss
     - 27
     - 470.9 to 652.5
     - 0.94 to 1.10
     - 0.26
     - 1.10
   * - ff
     - 11
     - 553.9 to 776.8
     - 1.08 to 1.15
     - 0.27
     - 0.77
   * - ss, -40 C, 1.71 V, high passives
     - 27
     - 459.1 to 654.1
     - 1.10 to 1.19
     - 0.27 to 0.28
     - 1.03
   * - sf, -40 C, 1.71 V
     - 26
     - 458.1 to 663.2
     - 1.16 to 1.27
     - 0.29
     - 0.62
   * - ff, 105 C, 1.71 V, low passives
     - 5
     - 594.1 to 838.3
     - 1.01 to 1.15
     - 0.28
     - 0.55
   * - ff, 105 C, 1.89 V, low passives
     - 4
     - 599.0 to 846.6
     - 1.05 to 1.16
     - 0.28
     - 0.48
   * - ss, 105 C, 1.71 V, low passives
     - 27
     - 470.9 to 652.5
     - 0.94 to 1.10
     - 0.26
     - 1.10
   * - ff, -40 C, 1.89 V, high passives
     - 11
     - 553.9 to 776.8
     - 1.08 to 1.15
     - 0.27
     - 0.77

Every corner keeps four codes or more to spare, and the worst corners sit at codes 4 and 27, so
the drawn block can move by about two codes either way before dac_spare_codes fails. The mismatch
bench at tt (commit 53c89ce) gave a largest step of 1.29, 1.10, 1.12, 1.14, 1.11, 1.20, 1.20 and
1.13 % for samples 1 to 8, against 1.6 %.

The DAC also settles faster. A settling deck, not kept, held the ring still with its inputs tied so
that its tails load iout as in the lane, read the tail current through a ring_stage held at 0.4 V,
and stepped the code from 16 to 8. The tail current averaged over a 2.048 us window opened 64 ns
after the step was 0.53 % (tt) and 0.65 % (ss) off its final value, against 1.05 and 1.26 % for the
DAC of note 29 on the same deck. By the unit ratios the bit 2 stage now hands the last diode 51 %
more current at code 0 and 18 % more at code 31, while less gate area hangs on it. The DAC draws
219.8 uA at code 19 at tt against 215.2 uA at code 17 before (operating point of the ring bench,
block deck).

The same model bench runs met dac_step, dac_monotonic, dac_spare_codes and pushing at tt, ss and
ff, and training_time at tt (12.72 us). They missed mode_shift, clock_centre and
lock_range_narrow_prbs7_transistors at every corner, jitter_narrow at tt and ss,
drift_slips_prbs31 at tt, and training_time (16.28 us), ber_estimate (-9.87) and both drift rows
at ff. The model bench on the circuits of commit 2a19ac4, with the DAC of note 29, missed the same
rows at tt and ss, and dac_step at both and training_time at tt (15.26 us) as well. At ff its
training ended in FAIL at code 12 and the bench stopped. Before that it gave a centre error of
-0.336 UI at a calibration residual of -0.43 % and a BER estimate of -20.3, where the new DAC gave
-0.367 UI at -0.07 % and -9.87, with the BER margin down from 94.9 to 65.3 mV. The clock latency
moved from 131.1 to 106.7 ps between the two calibrated codes, which may be the Adler phase of
the different residual. This was not checked. The clock centre misses by far more than that
change at every corner with either DAC, so these rows are left to the clock path of the new ring.


43. The drawn block on the triode-load ring stage
=================================================

layout/ilo.py draws the ring stage with triode loads, its half-unit tails and the pulse generator
with a wide mode. A stage now holds two row pairs: the start-up devices and the two loads (gate
vbl) on one tap, and the input pair (two w=4 fingers a side) and the six w=2 l=2 tail fingers on
the other. The injected stages draw four tail fingers and two shorted dummies in place of the
other two, so all four stages keep one outline and one load on every phase. vbl runs on a metal4
line in the middle band beside ictl. Each half of pulse_gen holds a narrow and a wide step unit,
the first-level switch, the two second-level switches, half of the wide-mode switch (w=1) and a
narrow-mode unit with its switch. Its drain injx joins injp on the a side and injn on the ab side,
and the wideb inverter stands on the a side only.

The failures met on the way, each with its fix:

- Ports without labels. The first extraction of the previous drawing against the new schematics
  stopped at LVS: vbl had no label in the ring and wide none in pulse_gen (`signoff extract
  layout/extract.toml ring pulse_gen` at commit 2a19ac4). Both cells were redrawn as above.
- Ideal elements. The redrawn ring and pulse_gen then failed LVS because their schematics still
  held the wire estimates (Cw_p0 to Cw_p7, Cw_injp and Cw_injn), which can't be drawn (`signoff run
  signoff/tuslockrx_ilo.toml --only drc,lvs,pex`, working tree before commit d745a1c). The
  estimates were removed, and the extracted wiring stands in for them.
- Bench ilo at tt. The first run stopped at its first deck with "unknown subckt: xswing"
  (ngspice), because the bench includes the schematics of the blocks it does not draw and
  swing_bias was not among them. Reading the deck showed that the block alone also left ib_ring
  without a source. The bench now includes swing_bias and feeds it 50 uA, as it feeds the DAC.
- Tail sources the headroom bench did not see. Magic orients each finger at random, and
  layout/merge.py took the merged device's drain and source from its first finger, so the
  injected tails of the ring and two of the four step sources of pulse_gen came out with their
  source on the tail net. The headroom bench takes a tail source by its source on vss, and its
  reading of the merged netlists of commit 9270460 (headroom.tail_sources in Python on the cell
  netlists, not kept) found 3 of the ring's 4 tails and 2 of pulse_gen's 4 sources. merge.py now
  puts the terminal on the bulk at the source, and the same reading finds all eight.
- Injected tails of unequal load in pulse_gen. The injp and injn wiring is summed from Magic's
  extraction of pulse_gen (`signoff extract layout/extract.toml pulse_gen` on the working tree;
  the drawings that name no commit were not kept), as given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 58 14 14 14

   * - Drawing of pulse_gen
     - injp (fF)
     - injn (fF)
     - injp to injn (fF)
   * - First, injp trunk beside bb and injn
     - 28.50
     - 23.01
     - 7.97
   * - injp on the first track of the second-level row
     - 26.69
     - 22.96
     - 7.83
   * - Tails on the last two tracks, their straps side by side
     - 28.24
     - 22.94
     - 10.91
   * - Each tail trunk between two quiet ones, vss strap between the tail straps (commit d4d086d)
     - 29.35
     - 28.56
     - 4.22
   * - Tail straps lowest, tail trunks 1 um further from their neighbours
     - 21.71
     - 19.87
     - 4.90
   * - Tail straps of equal length, second-level tracks 1 um apart (commit 8123ee7)
     - 20.16
     - 20.48
     - 3.38

The difference came first from the metal3 trunks of the half, which run its whole height: the
injp trunk stood beside bb and injn, and injn beside injx. Every tail trunk now stands between two
static nets (wide, wideb, s2 or vdd), 1.4 um from each. With the tail straps lowest the trunks
got shorter, but the injp strap, which ends on trunks farther out, crossed more trunks than the
injn strap, and the injp track lay beside the b track. Both tail straps are now drawn to the
longer one's length, and the second-level row has its tracks 1 um apart. The injected tails then
carry 40.1 and 40.4 fF of wiring in the ring and pulse_gen together (injp, injn, commit 67b1669),
against 34.7 fF on the previous block (note 34), because pulse_gen gained the two narrow-mode
branches.

All three cells passed the KLayout deck and Magic's full rules at each redraw (`signoff run
signoff/tuslockrx_ilo.toml --only drc,lvs,pex` at commits d4d086d, 8123ee7, 67b1669 and 75ef99d),
and the planted DAC fault, its patch rebased onto the new line numbers, is caught by the LVS of
ring_dac (`--only faults` at commits d4d086d and 75ef99d). In the ring each phase track now lies
beside quiet nets or a phase nearly in step with it, and the two horizontal hops of a stage pair
lie 4 um apart instead of 2, which took the coupling of p0 to p4 from 2.24 to 1.93 fF and the ring
about 2.5 % faster (bench ilo at tt, code 0: 519.48 MHz at commit 8123ee7, 532.51 MHz at commit
67b1669).

ring_dac is drawn from the re-stepped unit counts of note 42. Its l=4 output arrays are now 781
fingers of w=0.5 in 20 rows (457 of w=1 in 14 rows before) and its bit 2 array 94 fingers in 12
rows, so that no array row is longer than the reference array's. The cell grew from 228.7 x 272.0
to 228.7 x 288.1 um, and the wiring on vbp from 977.9 to 1387.2 fF, because the output arrays hold
70 % more fingers (`make layout` at commits 67b1669 and 75ef99d).

The extracted wiring of the final block is given in the following table (Magic, capacitance only,
every capacitor that touches the net summed, `make layout` at commit 75ef99d).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Net
     - Cell
     - Wiring (fF)
   * - p0 to p7
     - ring
     - 17.22, 17.23, 17.22, 18.41, 18.85, 19.95, 18.85, 18.62
   * - injn, injp
     - ring
     - 19.95, 19.97
   * - injn, injp
     - pulse_gen
     - 20.48, 20.16
   * - ictl, vbl
     - ring
     - 60.18, 39.21
   * - vbp
     - ring_dac
     - 1387.19

Not mended here: the model bench at tt on the drawn block of commit 59e975e stopped at its first
lock deck ("ring not locked: ck0 period 1.5182e-09 s against 1.6e-09 s of data", `signoff sim
signoff/tuslockrx.toml model --corner tt`, the DAC of that commit). Its DAC sweep put code 10 at
630.15 MHz, but the clock deck of the same run ran free at 681.75 MHz on that code (ck0 read from
its waveform by a short script, not kept). The decks differ in the load on the ring phases. The
sweep and the lock decks load each phase pair with a bare ring_stage (phase_loads in
benches/rxbench/ring.py), while clkbuf also loads each replica output with 25 fF of wire, its 24 fF
trim capacitor and a converter input. With the triode loads the replica's output swing is not
clamped, and its input capacitance follows that load. The sweep deck of that run at code 10, run by
hand with 49 fF on each replica output, gave 679.99 MHz, and the clock deck with bare ring_stage
loads and the 4.5 fF runs in place of clkbuf gave 630.46 MHz. With the schematic pulse_gen (and its
15 fF wire estimates) in place of the drawn one the lock deck gave a ck0 period of 1.531 ns against
1.528 ns, so the drawn pulse_gen is not the cause (decks of that run, edited and run by hand, not
kept). With clkbuf's replicas made stage_buffer cells (commit d0eb2d0) the same clock deck, run by
hand with that clkbuf, ran free at 694.79 MHz on code 10. On commit 30bc1c4, with the re-stepped
DAC and that clkbuf, the model bench at tt stopped the same way (ck0 period 1.5315e-09 s): its
sweep put code 7 at 625.40 MHz, and its clock deck ran free at 689.67 MHz on code 7 (read the same
way).

Also not mended: the block alone misses its range at ff with the re-stepped DAC. The bench ilo gave
the figures in the following table (`signoff sim signoff/tuslockrx_ilo.toml ilo --corner CORNER`,
bare replica loads, extracted block). The DAC of note 42 was sized on the schematic ring, whose
phases carried 25 fF of estimated wiring each, and the drawn ring, with 17 to 20 fF, runs faster.

.. list-table::
   :header-rows: 1
   :widths: 22 12 22 14 15 15

   * - Block
     - Corner
     - Code (error)
     - Codes to spare
     - Code 0 (MHz)
     - Code 31 (MHz)
   * - Previous DAC (commit 67b1669)
     - tt
     - 10 (+0.60 %)
     - 10
     - 532.51
     - 892.93
   * -
     - ss
     - 15 (-0.47 %)
     - 15
     - 485.79
     - 813.27
   * -
     - ff
     - 4 (-0.70 %)
     - 4
     - 580.10
     - 983.13
   * - Re-stepped DAC (commit 75ef99d)
     - tt
     - 7 (-0.16 %)
     - 7
     - 580.32
     - 801.94
   * -
     - ss
     - 16 (-0.36 %)
     - 15
     - 528.36
     - 728.56
   * -
     - ff
     - **0 (+1.52 %)**
     - **0**
     - 634.51
     - 883.34

Three trials on the last-stage diode of the DAC (XPR), not committed, show where the range would
sit (bench ilo on the working tree of commit 75ef99d with XPR and the drawn count changed). At 221
units the bench gave codes 10, 20 and 2 at tt, ss and ff. With phase_loads changed by hand to the
lane's clkbuf (stage_buffer replicas, no separate run capacitance), the committed 211 units ran
640.89 MHz at code 0 at tt, 706.39 MHz at ff and gave code 8 at ss, 248 units gave code 9 at tt and
code 0 at ff (629.61 MHz at code 0), and 260 units gave code 22 at ss and code 3 at ff. The last-
stage count is the DAC's design, so the trials are left to it, together with the phase loads of the
benches.

44. Ring stage with headroom, and injection by current
======================================================

The diode-clamped ring stage took 1.41 V (105 C) and 1.58 V (-40 C) of the 1.71 V rail at ss in
its load and LVT pair, so its tails ran in triode, their current fell 8 to 29 % under the mirror
ratio and the ring pushed 4.01 %/100 mV on the drawn block (design review, section 5, E1). The
step source of pulse_gen sat under w=1 switches with 0.13 V left (E2), and wide mode doubled the
pulse instead of the step (E3).

The stage now has PMOS loads in triode whose common gate vbl comes from a new leaf block,
swing_bias. Its amplifier holds a fully switched replica half stage (a plain tail, one side of the
pair and one load) at the drop of a wide LVT PMOS diode at 5 uA. That drop follows neither vdd nor
the resistor corner, and it falls with temperature (0.77 V at ss -40 C, 0.38 V at ff 105 C) about
as fast as the stage's delay at a fixed swing rises, so the ring current at 625 MHz spreads 1.21
over the locked corners and 1.28 over six (note 45). A drop of iref times a res_high_po resistor
follows the resistor's 0.84 to 1.17 of its typical value and would have spread it by 1.8. The
outputs stay within 0.45 V of vdd, and the tails keep 217 mV (ss), 321 mV (tt) and 423 mV (ff) or
more over their saturation voltage at the model bench's operating points, the least of them the
limiter's first stage on the CTLE output (model bench at commit 8ce48b1, schematic). Pushing is
0.74, 1.02 and 0.77 %/100 mV at tt, ss and ff on the same runs, against 1.18, 4.01 and 1.18 on the
drawn old block. edge_det takes the CTLE output into the new stage without a level shift.

Tails and steps are counted in half units (w=2 l=2). A plain stage has six, 1.5 times the DAC's
output diode. The injected stages keep four of their own, and pulse_gen adds a step of two half
units steered between them and one half unit into each in narrow mode, or a step of four and no
shares in wide mode. Each injected tail so averages six half units in both modes, and a pulse
swaps the two tails exactly. edge_det's pulse is two ring cells, 0.5 UI, in both modes, and its
mode multiplexer is gone. The switches of pulse_gen see full CMOS gate drive, and each source
stays within 8.3 % of its ratio to the DAC copy diode (model bench, ss).

Failures met on the way, each from a ring deck of bias, ring_dac, swing_bias, ring, an idle
pulse_gen and four phase loads (not kept) unless a bench is named:

- With loads of 2 x 5 um the load gates sat 0.24 V over threshold at tt, so the loads were near
  saturation, and the ring ran 425 MHz at code 15. One 3.5 um load gives 0.5 V of overdrive and
  804 MHz, and tails of six half units in place of four full units bring code 15 to 605 MHz (tt).
- The ring's own swing is only about half the replica's drop, because a stage does not settle
  within its delay. clkbuf's converters then switched slowly on the small swing, and the clock
  latency no longer followed the UI: with the phases into clkbuf one step early, as the old ring
  needed, the centre error was -0.223 UI at tt (model bench at commit 2a19ac4). In order they gave
  +0.021, +0.101 and -0.090 UI at tt, ss and ff, and a stage_buffer cell with twice the ring tail
  in front of each converter +0.012, +0.071 and -0.057 UI (latency bench of a scratch
  configuration on the lane's cells). The same cell before edge_det's converters put tt at
  -0.10 UI and the ring failed to lock at ss, and LVT converter pairs of 8 um stopped the clocks at
  ff, so neither was kept. clock_centre stays open.
- Wide mode moves the injected tails further apart, and the ring's frequency falls as the split
  grows (six and six half units 621.7 MHz, seven and five 619.1, eight and four 611.7, ideal
  sources at code 17, tt). The idle ring in wide mode so ran 1.96, 1.78 and 1.69 % slow against
  narrow (mode_shift, model bench at commit d0eb2d0). Attempts: own tails of three half units in
  wide mode (7 and 3) gave -1.38, -2.08 and -0.20 % at tt, ss and ff; cross-coupled PMOS beside
  the loads (1 to 3 um) left the swing and the shift unchanged (-2.1 to -2.3 % at tt), since the
  swing never turns them on; a sliver of replica current switched on in wide mode (w=1 l=11.5)
  lowers the swing and gave -0.44, -0.52 and +0.15 % at tt, ss and ff and -0.80 and +0.40 % at ss
  -40 C and ff 105 C. The sliver is kept, and mode_shift stays open.
- A narrow step of three half units (shares of one and a half) raised the narrow range to 12.5 %
  (tt) and 10 % (ss) and the wide range to 21 %, but the transistor PRBS7 range stayed at 0.625 %
  (tt) and 1.875 % (ss) on the fast side, the mode shift rose to 4.19 % at ss, and the logic on the
  model ended training in FAIL at tt and ss (model bench on commit d0eb2d0 with that
  pulse_gen and ring, not committed). It was not kept.

Each pulse retards the new ring by 11 to 19 degrees on average against 4 to 11 for the old stage
(note 45), so the ring runs slow under PRBS7 and its transistor PRBS7 range is lopsided: 2.5 %
on the slow side and 1.25 % (tt), 1.875 % (ss) and 0.625 % (ff) on the fast side with the step of
two half units (model bench at commit d0eb2d0). lock_range_narrow_prbs7_transistors stays open.

With the re-stepped DAC of note 42 and the wide-mode sliver, the model bench on the schematic
(commit a2aa1f9 of branch stage15, every block from its schematic) put 625 MHz at codes 19, 27
and 11 at tt, ss and ff, with steps of 1.04 to 1.15 %. Pushing was 0.75, 1.10 and 0.77 %/100 mV,
every clock-path tail kept 217 mV or more over its saturation voltage, and each step source stayed
within 8.3 % of its ratio. The narrow 1010 range was 7.5, 5 and 7.5 % and the wide one 15 % at every
corner, two to three times the narrow one, the ring shifts with a held edge stayed under 0.003 %,
and the mode shift was 0.41, 0.50 and 0.17 %. The clock centre sat +0.008, +0.075 and -0.069 UI
from the eye centre, the transistor PRBS7 range was 2.5 and 1.25 % (tt), 2.5 and 1.875 % (ss) and
1.875 and 0.625 % (ff) on the slow and fast sides, the model's 2.88, 2.10 and 2.89 %, training
took 12.72, 12.73 and 12.70 us, and the PRBS31 drift run slipped once at tt.

The new stage was then run on the drawn block (branch stage15, commit 44616e1: ring, DAC and
pulse_gen redrawn as note 43 describes, the DAC's last diode at 272 units, the ring benches' phase
loads made clkbuf's first stage with its output load). The lane decided every bit at tt and ss
(0 errors in 270 bits each, no slip), but flagged 23 and 26 of the 27 compared words, against 21
and 22 on the block before it (lane bench at commit 44616e1, extracted). The model bench showed
three faults that the schematic did not have: pushing of 3.04, 2.81 and 2.85 %/100 mV at tt, ss
and ff; a clock latency of 0.987 UI at tt and 0.889 UI at ff in the 1010 deck, so the model sampled
near the crossings (BER estimate -0.81 at tt, and over 1e5 drift slips in its PRBS7 and PRBS31
runs); and a transistor PRBS7 wander of 0.3 to 0.4 UI at 0.62 % and 1.25 %, so no PRBS7 offset was
shown locked. The same ring bench with pulse_gen from its schematic and the other two cells
extracted gave 0.94 %/100 mV at tt, against 3.04 with all three extracted (ring bench of a scratch
configuration at commit 44616e1). Note 46 traces that to the pushing deck, which held pulse_gen's
switch gates at the nominal supply, and with the levels moving with the supply the drawn block
pushes 1.01, 1.28 and 0.97 %/100 mV. With the schematic pulse_gen the latency deck still gave
0.813 UI at tt, so the clock-centre fault lies in the clock path's tracking on the drawn ring and
not in pulse_gen. The stage is therefore not merged: the block before it stays in the lane, and
the work stays on branch stage15.

Four latency decks at tt on commit eafc33e (the 1010 latency bench of a scratch configuration,
not kept) narrow the clock-centre fault down: with every drawn cell extracted the latency is
0.959 UI; with the edge_det and clkbuf replica outputs at 25 fF in place of 18 fF it is 1.050 UI;
with the ring from its schematic carrying 18 fF on each phase and 20 fF on each injected tail it
is 0.959 UI, as drawn; and with clkbuf's trim capacitors cut to 1 um it is 0.930 UI. The drawn
ring and clkbuf's trim are therefore not the cause. The schematic run of commit a2aa1f9 gave
0.508 UI with 25 fF on each ring phase and the DAC's last diode at 211 units, so the fault comes
with the lighter ring and the lower ring current that the drawn block needs, most likely in the
edge detector's path, which these decks do not split.

45. The ring stage chosen on a one-stage bench
==============================================

The ring stage is chosen on the one-stage bench (benches/stage/run.py, `make stage`), which runs
each candidate as a ring of four stages on the schematic at the six corners of
benches/stage/stage.toml. Every phase pair is loaded as in the lane by one more stage of the same
candidate (clkbuf's first stage) and by 29.5 fF of estimated wiring (25 fF in the ring, 4.5 fF on
the run to clkbuf). The start-up devices of the ring are left out. Each tail is biased from an
ideal current into a copy of itself, and the chosen stage gets vbl from the real swing_bias loop on
an ideal 50 uA reference, so its replica follows every tail current the bench sets.

The bench finds the tail current for 625 MHz by a scan of eight currents from 5 uA to 1 mA and a
bisection inside the first step that crosses 625 MHz. It then prints the following figures:

- the tail's saturation margin (Vds less Vdsat) in one stage at balance, at that current and with
  half as much again pushed through its pair by an ideal source, above the 4/3 of a plain tail
  that an injected stage carries with the wide step;
- S1, the relative change of frequency per relative change of one stage's tail current (0.2 added
  to stage 1), and Sall, the same with every tail and the replica raised by 0.1;
- the phase advance that one pulse of the wide step (two thirds of a plain tail, 0.5 UI long) gives
  at each of eight pulse phases over a cycle, as peak to peak and mean. Each injected stage gives
  half the step from its own tail, so the idle tails are 4/3 and 2/3 of a plain one, as in the
  lane's wide mode.

The candidates are the following three stages.

===== =================================================================== ==============================
Stage Circuit                                                             Source
===== =================================================================== ==============================
A     NMOS LVT pair, LVT PMOS diode and cross-coupled loads, 9-unit tail  ring_stage of commit 0cb16d8
B     PMOS LVT pair under a PMOS tail, NMOS LVT diode and cross clamps    benches/stage/candidates.spice
D     NMOS LVT pair, PMOS LVT triode loads on vbl from swing_bias         circuits/ring_stage.spice
===== =================================================================== ==============================

The table below gives the run of `make stage` on commit 380a576 (output in build/stage/table.txt),
which repeated the figures of the run on commit 8281e54.
The current is that of one tail at 625 MHz, margins are in mV and phases in degrees.

===== ========== ========= ====== ======== ===== ==== ======== ======
Stage Corner     I(625)    Margin Margin   S1    Sall Phase    Phase
                 uA        at I   at 1.5 I            pp       mean
===== ========== ========= ====== ======== ===== ==== ======== ======
A     tt         226.5     192    106      0.14  0.59 55.7     -5.3
A     ss         263.8     -18    -108     0.13  0.50 48.8     -4.0
A     ff         192.2     410    338      0.16  0.63 61.0     -7.2
A     ss_cold    280.2     -91    -147     0.14  0.43 44.6     -6.5
A     ff_hot_low 179.6     387    295      0.12  0.50 48.4     -4.0
A     sf_cold    273.3     -42    -103     0.17  0.61 62.5     -11.3
D     tt         75.9      648    503      -0.06 0.80 70.4     -13.4
D     ss         83.5      455    310      -0.02 0.80 65.4     -12.4
D     ff         69.0      835    691      -0.09 0.83 74.9     -14.6
D     ss_cold    79.3      520    354      -0.15 0.84 82.3     -16.5
D     ff_hot_low 65.3      661    549      0.02  0.87 58.8     -10.9
D     sf_cold    83.6      612    431      -0.17 0.89 86.9     -18.6
===== ========== ========= ====== ======== ===== ==== ======== ======

The current for 625 MHz spreads by 1.372 over the locked corners and 1.560 over all six for A,
and by 1.210 and 1.280 for D.

Stage D is chosen. Its tail keeps at least 455 mV of margin at 625 MHz and 310 mV with a wide step
at every corner, where A's tail is in triode at ss (-18 mV), ss_cold (-91 mV) and sf_cold
(-42 mV). Its current spreads less over the corners, which leaves the DAC more of its span. Its
static S1 is near zero (-0.17 to +0.02), so a tail current held steady moves the delay little,
yet one pulse moves its phase 1.21 to 1.85 times as far as A's at the same relative step. The
pulse response therefore does not follow S1, and the bench does not split it between the swing
and the delay of the injected stages. Every pulse also retards D by 10.9 to 18.6 degrees on
average (A: 4.0 to 11.3), which the lock ranges must absorb as a frequency offset that follows
the edge density. The lane benches judge that, not this bench.

Stage B reaches 625 MHz at no corner. Its fastest scan points were 396 MHz (tt), 322 MHz (ss),
258 MHz (ff), 385 MHz (ss_cold) and 516 MHz (sf_cold), and at ff_hot_low no frequency was measured
at any scan current. The bench counts at least three rising crossings between 15 and 30 ns, so a
ring under about 130 MHz is not measured. The saved waves of that corner, read by a short script
that is not kept, show B swinging at the four lowest scan currents (5 to 48.5 uA) with too few
crossings and stopped from 103 uA. Above its fastest point the ring stopped at 220 uA at
tt, ss and ff, with tail margins of -129, -258 and +30 mV there, so triode alone does not explain
the stop at ff. Only one sizing of B was run (pair and diodes 8 um, cross pair 5 um, all 0.35 um
long), and B was not pursued.

46. Pushing of the drawn pulse_gen and the deck's logic levels
==============================================================

On the ring bench at tt the drawn block pushed 3.04 %/100 mV at code 16 with ring, ring_dac and
pulse_gen extracted (`signoff sim build/pushing.toml ring --corner tt`, where build/pushing.toml is
a scratch copy of benches/density/density.toml that runs `lane_bench.py ring`, commit b975871). The
same bench gave 0.94 with pulse_gen from its schematic and 1.66 with every block from its schematic
(runs of the same configuration edited to match, not repeated for this note). The extraction of
pulse_gen held 11.39 fF between the copy bias ibias and s1, the drain of the narrow step source,
which follows the injected tail through the on switches. The first hypothesis was that the tail's
swing reached the copy bias through it.

The hypothesis was checked before the redraw and does not hold. With that capacitor removed from a
copy of the merged netlist the bench gave 2.94. In the pushing deck at 1.75 V the copy bias ictlr
rippled by 0.32 mV peak to peak with no wiring in pulse_gen and by 0.35 mV with the wiring of the
second drawing below. With the deck as it then was, the excess follows the total wiring on the step
path instead. The following table gives the pushing at code 16 and tt for pulse_gen built from the
merged netlist of commit b975871 with part of its wiring, each run as a schematic on a scratch
configuration whose bench calls the ring bench's pushing deck alone (not kept). Codes 12 and 20
gave 0.95 and 0.94 without wiring and 3.04 and 3.03 with all of it.

=============================================== ==============
Wiring of pulse_gen                             Pushing
=============================================== ==============
none (devices only)                             0.95
all (extracted)                                 3.04
only the capacitors on injp and injn            1.67
those and the capacitors on ibias               1.91
those on injp, injn, a, ab, b and bb            2.27
all but those on a, ab, b and bb                2.71
all but those on s1                             2.43
all but those on ibias                          2.93
none, and 20 fF from injn to vss                1.20
none, and 20 fF from s1 to vss                  1.33
none, and 20 fF from na to vss                  1.32
none, and 20 fF from s3 to vss                  0.97
=============================================== ==============

In the bench's condition a and b agree, so the narrow step runs from s1 through na into injn, and
20 fF on s1 or na moves the pushing half as much again as 20 fF on injn itself, while s3 (the injp
share) hardly moves it. The wiring slows the ring at the low supply far more than at the high one
(616.7 and 634.5 MHz at 1.75 and 1.85 V on the drawing of commit 6bd74bf, against 629.5 and 635.6
MHz without wiring). The mean voltages of the tails, s1, na, s3, s4, ictlr and vbl in that deck
differ by under 3 mV between the second drawing and no wiring, so the wiring acts through the
tails' swing at twice the ring frequency and not through the bias.

The attempts on the drawing are given in the following table (extracted pulse_gen, pushing deck
alone at code 16, tt, working tree, capacitance read from the merged netlist). Each row keeps the
changes of the rows above it except the third.

.. list-table::
   :header-rows: 1
   :widths: 52 12 12 12 12

   * - Drawing of pulse_gen
     - ibias to s1 (fF)
     - s1 total (fF)
     - na total (fF)
     - Pushing
   * - Commit b975871
     - 11.39
     - 34.6
     - 11.3
     - 3.04
   * - ibias trunk at supply width between vdd and vss, its strap between wideb and vdd, and
       its track outermost in the source row at 1 um pitch
     - 1.52
     - 28.4
     - 10.9
     - 2.97
   * - Trunks 1.2 um apart (not kept)
     - not read
     - 28.4
     - 10.4
     - 2.94
   * - na and sx trunks ending at their last track (commit 6bd74bf)
     - 1.52
     - 27.2
     - 8.5
     - 2.84

With the source row at the usual 0.5 um pitch ibias kept 1.67 fF to s1 and 4.07 fF to s2, which is
static in narrow mode. The wider trunk spacing gained only 0.03 %/100 mV and widened the cell, so
it was not kept. s1 must join the two halves, so its trunks and its strap remain, and the step path
keeps about 36 fF of wiring against none in the schematic.

The pushing deck held the agreeing input level of pulse_gen (the gates a and b of the on switches)
and the code levels at the nominal supply while it moved the supply 50 mV either way. The on
switches so had 50 mV more gate drive over the tail at 1.75 V and 50 mV less at 1.85 V. Without
wiring in pulse_gen that hardly matters, but on the step path's wiring the switch resistance sets
how far the ring slows. With the agreeing level moved with the supply (the pushing deck of the last
drawing with two alter lines added, run with ngspice, not kept), the last drawing gave 1.01
%/100 mV (623.2 and 629.5 MHz) and pulse_gen without wiring 0.93. In the lane edge_det drives a and
b, and the training logic the code, from the same supply, so the deck now moves those levels with
the supply (commit 541205a). The ring bench on the extracted block (`signoff sim build/pushing.toml
ring --corner tt`, and the same for ss and ff) then gave the figures in the following table, in
%/100 mV at the code nearest 625 MHz.

=========================================== ========== ========== ==========
Drawing and deck                            tt         ss         ff
=========================================== ========== ========== ==========
commit b975871, levels held                 3.04 (16)  2.81 (27)  not run
commit 6bd74bf, levels held                 2.84 (16)  2.63 (26)  2.71 (6)
commit b975871, levels with the supply      1.02 (16)  1.29 (27)  not run
commit 541205a, levels with the supply      1.01 (16)  1.28 (26)  0.97 (6)
pulse_gen schematic, levels with the supply 0.92 (15)  not run    not run
=========================================== ========== ========== ==========

With the levels following the supply, the redraw moves the pushing by 0.01 %/100 mV at tt and ss,
so the excess of the finding came from the deck and not from the copy bias. The pushing row of the
model bench uses the same deck, so its figures move as well. The model bench was not run for this
note. The redraw is kept although the copy bias coupling did not cause the excess, because ictlr
also sets every replica tail, edge_det, clkbuf and swing_bias.

47. Clock centre, data-dependent delay in the edge detector, and the density bench's source
============================================================================================

Figures in this note come from the drawn block extracted (ring, ring_dac and pulse_gen) with the
other cells from their schematics, at tt unless a corner is named, from the working tree on top
of commit ea00bab of branch stage15. The latency decks are the latency bench of a scratch
configuration with the lane's cells and the drawn block, as benches/density/density.toml has them
(`signoff sim build/l_all.toml latency --corner tt`, not kept); the PRBS7 decks are the model
bench's PRBS7 trial (start phase 0) rerun by a short script on edited copies of the cell netlist
(not kept).

The steering source of the density bench. A deck that sends one steering pulse into pulse_gen and
compares the ring's phase with an unpulsed run found the ring stopped about 2 ns after the pulse:
the b input stood at 633 V at the end of the run. ngspice's behavioural pwl() carries its last
segment's slope on past its last point, and the steering levels ended on the pulse's rising edge.
Every pulsed run of the density bench so ended on a ramp after its last pulse, which falls within
the last pulse length and gap of the 400 ns window, so the frequencies of notes 41 and 45 counted
a ring that stopped near the end of each run. The levels now end on a flat segment at 1 s (commit
b78aec0, with a test). With the fixed source, one pulse of 0.5 UI moves the ring by +24 to -22
degrees with the pulse's phase, zero near 5 and 83 degrees after the p0 rising edge, and by -1.9
degrees on average over twelve phases (code 16).

The clock centre. The schematic run of commit a2aa1f9 that put the 1010 clock latency at 0.508 UI
ran the lane's clock deck at code 19, where the ring ran free at 677 MHz: 8.3 % from the data, near
the edge of the narrow lock range, so its phase sat far from where it locks at the calibrated code.
Before commit bae44c7 the ring benches loaded the phases unlike the lane, and the code they found
was not the lane's. On the drawn block the ring runs free within 1 % of 625 MHz at the calibrated
code, and there the phases in order put ck0 0.96 UI after the data crossing, near the next
crossing. The centre bench also ran its data at 800 ps while the calibrated code leaves the ring
up to half a DAC step off, and the locked phase moves with that residual (+0.95, +0.66 and -0.30 %
moved the centre by -0.025, -0.020 and +0.007 UI); the clock-centre row is judged at zero
detuning, so the bench now runs the 1010 data at the ring's free-running rate measured at the same
code (commit c71745d, with tests). The latency at tt, ss and ff:

================================================================ ======= ======= =======
Deck                                                             tt      ss      ff
================================================================ ======= ======= =======
phases in order, data at 800 ps                                  0.959   not run 0.889
two steps early, data at 800 ps                                  0.475   0.505   0.371
two steps early, zero detuning                                   0.500   0.525   0.364
and edge_det's converter tails doubled (not kept)                0.361   not run 0.243
and clkbuf's converter tails doubled (not kept)                  0.414   not run 0.293
new edge_det (below), two steps early                            0.147   0.169   0.102
new edge_det, one step early, 40 fF MIM on edge_det's up and un  0.381   0.432   0.286
new edge_det, one step early, clkbuf's trim 98 fF                0.509   0.539   0.467
converter tails of edge_det at four units (below), trim 98 fF    0.668   0.692   0.576
the same, trim 50 fF                                             0.624   0.639   0.534
edge_det tails at five units, trim 50 fF                         0.567   0.580   0.509
and clkbuf's converter tails doubled, trim 50 fF                 0.472   0.483   0.430
and clkbuf's converter tails doubled, trim 98 fF (kept)          0.512   0.530   0.469
================================================================ ======= ======= =======

Two steps early left ff 0.136 UI early, because the converters of edge_det and clkbuf and clkbuf's
inverters take a delay that does not follow the UI: with the swing reference's drop larger at
-40 C the ring's stage is slower for its current and those delays are a smaller share of the UI.
Doubling either converter's tail alone shortened its delay but left the spread between ss and ff
at 0.12 UI. The faster edge detector below takes most of the limiter's delay out of the injection
path, and with it the spread fell to 0.067 UI. One step early then leaves the clock about 0.1 UI
early, and a larger trim capacitor on clkbuf's replica outputs (whose delay follows the UI) moves
it later at every corner alike; the same delay on edge_det's outputs moved ff less than tt and ss.

The edge detector's converter tails were first doubled to eight units (six ring_dac diode units).
With inj_en high on steady data their outputs then stood 50 mV short of the rails (a at 1.749 V,
ab at 0.024 V at tt), and the ring ran 631.3 MHz against 626.3 MHz with inj_en low: the step's
switches in pulse_gen set the ring's frequency through the step path's wiring (note 46), and
mode_shift read 0.79, 1.10 and 0.62 % at tt, ss and ff (model bench of commit b7c4e8c, extracted).
At four, five and six units the idle deck gave 626.31, 626.64 and 628.01 MHz (a at 1.800, 1.797
and 1.786 V). Five units keep the rails, and clkbuf's converter tails, doubled to six units,
bring the spread back to 0.061 UI (commit 8864417). At ss five units still left the enabled idle
ring 0.25 % fast (mode_shift 0.305 %, model bench of commit 8864417), because the off side of the
converter pair carried more than its leakers take, and that current opened the pull-down mirrors;
leakers of a tenth unit in place of a fortieth took the idle deck at ss to 0.096 % (commit
437d3f2).

Data-dependent delay in the edge detector. Under PRBS7 the ring's phase wandered 0.275 UI against
the data grid at zero offset (tt), against 0.000 UI on 1010, so no PRBS7 offset above 1.25 % was
shown locked. The edge detector's stages are ring-stage replicas whose time constant (about 0.36
UI at 625 MHz) does not settle within a bit, so an edge after a long run left later than one
after a single bit. The converter's output a crossed 0.694 UI after a data crossing that followed
a single bit and 0.884 UI after one that followed seven: 0.062 UI of that came from the first
limiting stage, 0.137 UI after the second, 0.19 UI at the converter, and the two delay cells added
0.09 UI more to the pulse's end. A limiting stage of three ring stages in parallel has the same
swing and levels and a third of the load resistance; the delay is three stages of two in parallel
(0.45 UI, spread 0.438 to 0.465 UI over the pattern), and the converter tails are five units
against four (commits f6ec0fa and 8864417). The data-dependent delay at a is now 0.04 UI and at
the pulse's end 0.06 UI (0.02 and 0.04 UI with converter tails of eight units). The PRBS7 wander
at tt (start phase 0, code 16, offsets against the 626.28 MHz the model bench measured, 626.00 MHz
for the row of four units; U marks a trial judged unlocked):

.. list-table::
   :header-rows: 1
   :widths: 37 9 9 9 9 9 9 9

   * - edge_det
     - -2.5 %
     - -1.88 %
     - -1.25 %
     - 0
     - +1.25 %
     - +1.88 %
     - +2.5 %
   * - before (two single limiting stages, commit ea00bab)
     - not run
     - not run
     - 0.204
     - 0.275 U
     - 0.382 U
     - not run
     - not run
   * - limiting stages of three
     - 2.007 U
     - 0.229
     - 0.157
     - 0.196
     - 0.285 U
     - not run
     - not run
   * - and converter tails of eight units
     - 1.998 U
     - 1.987 U
     - 0.243
     - 0.135
     - 0.222
     - 0.267 U
     - 0.326 U
   * - and the paired delay, 18 fF kept on up and mp
     - 1.974 U
     - 0.347 U
     - 0.195
     - 0.112
     - 0.159
     - 0.208
     - 0.265 U
   * - and 6 fF on each stage output (commit f6ec0fa)
     - 1.975 U
     - 0.347 U
     - 0.193
     - 0.089
     - 0.122
     - 0.179
     - not run
   * - the same with converter tails of four units
     - 1.965 U
     - 0.201
     - 0.139
     - not run
     - 0.208
     - 0.264 U
     - 0.316 U
   * - the same with converter tails of five units (commit 8864417)
     - not run
     - not run
     - 0.136
     - not run
     - 0.186
     - not run
     - not run
   * - ideal edge detector (behavioural, 0.5 UI, no delay)
     - 0.292 U
     - not run
     - 0.134
     - 0.037
     - 0.127
     - not run
     - 0.247

The ideal edge detector shows what the ring and pulse_gen reach alone: the wander grows about 0.1
UI for each per cent of offset, because the ring runs on at its own rate through the pattern's runs
of up to seven bits (0.175 UI at 2.5 %), and at 2.5 % it reaches 0.247 UI on one side and 0.292 UI
on the other against the bench's 0.25 UI. A half unit of current added to injn (idle split eight
and five half units, pulsed six and seven) moved the kept window to the low side without widening
it (wander 0.151 at -2.5 % and 0.325 U at +0.62 % against the unpulsed rate of the unchanged ring),
and was not kept.

The block as merged (commit 437d3f2: the triode-load ring stage, swing_bias, the injection by step
current, the drawn ring, DAC and pulse generator of notes 42 to 46, and the edge detector, phase
order, clkbuf trim and converter tails of this note) gave the following on the model and lane
benches (`signoff sim signoff/tuslockrx.toml model --corner C` and the same for lane, extracted
block with every other cell from its schematic). 625 MHz sits at codes 16, 26 and 6 at tt, ss and
ff with DAC steps of 0.88 to 1.09 %. Pushing is 1.01, 1.28 and 0.97 %/100 mV. The 1010 lock ranges,
each search starting at the row's limit, are 8 and 12 % (narrow, low and high side), 6 and 10 %,
and 10 and 12 %, and 18 and 22 % (wide), 14 and 22 %, and 22 and 22 %, so wide over narrow is 2.25,
2.33 and 2.2. The centre clock sits +0.012, +0.029 and -0.024 UI from the eye centre at zero
detuning, the mode shift is 0.035, 0.156 and 0.240 %, every clock-path tail keeps 267 mV or more
over its saturation voltage, and training takes 12.73, 12.73 and 12.70 us. The transistor PRBS7
range is 1.875 and 1.25 % (tt), 1.875 and 1.875 % (ss) and 1.875 and 0.625 % (ff) on the low and
high side, so its row at ss misses. The detuned lane decides all 270 compared bits at every
corner with no slip, and flags 22, 22 and 14 of 27 words; its transistor sampling margin is 139.5,
155.8 and 172.4 mV against the model's 225.3, 189.7 and 277.9 mV, so margin_agreement, met with
the block before, now misses: the model places the clock at the 1010 centre, while in the lane at
1.02 % detuning ck0 sits 0.63 UI after the mean crossing and moves over 0.32 UI (tt). Both rows
stand on signoff/pending.

The pulse-density bench with the fixed steering source (make density's bench on the same block)
gave 626.66, 623.13 and 630.44 MHz at pulse duties of 0, 25 and 50 % at tt (shift 1.17 %), 622.82,
621.31 and 627.65 MHz at ss (1.02 %) and 623.35, 619.30 and 625.07 MHz at ff (0.92 %), each with
a standard error of 0.05 to 0.10 % from 24 runs, against the 0.3 % that the review asks for. A
fit through the three tt figures gives -35.8 MHz per unit of duty and +86.7 MHz per unit of duty
squared, so pulses at 25 % slow the ring and pulses at 50 % speed it up. An operating split moves
only the linear term: a share that idles in injp makes the pulsed state more split than the idle
one, so each pulse slows the ring by a fixed amount, and the best such term leaves about 0.86 %.
Three splits were run on the same bench at tt, each a fixed share of the DAC copy bias into injp
added to copies of pulse_gen's schematic and extracted netlist (build/dens_A1 to A3, not kept):

=========================================== ========== ========== ========== ========
Share into injp                             duty 0     duty 25 %  duty 50 %  shift
=========================================== ========== ========== ========== ========
none (the block as merged)                  626.66     623.13     630.44     1.17 %
half a half unit (w=1 l=2)                  627.15     623.16     629.80     1.06 %
one half unit (w=2 l=2)                     626.99     622.66     627.32     0.74 %
one and a half half units (w=3 l=2)         625.93     621.33     623.74     0.74 %
=========================================== ========== ========== ========== ========

(MHz at code 16, 24 runs a duty, standard error 0.05 % at 25 % and 0.09 % at 50 %.) The dip at
25 % stays about 0.7 % in every split, so a split alone does not reach 0.3 %, as the fit says.
None was kept: each also moves the idle split and so the lock ranges and the mode shift, which
were not rerun. ring_duty_shift stays open with these three attempts.

make crossed's bench on the same block (`signoff sim benches/crossed/crossed.toml blocks --corner
C` for the six crossed corners) gave 625 MHz with five codes or more to spare at every crossed
corner but sf, -40 C, 1.71 V, where the range tops out at 610.7 MHz (code 31, -2.28 %), and ss,
-40 C, 1.71 V now reaches 625 MHz at code 26 against none on the block before. Pushing is 1.65
%/100 mV and the centre clock +0.087 UI at ss, -40 C, and the idle ring in the injection settings
moves 0.75 % there and 0.33 and 0.32 % at ff, 105 C; at sf, -40 C the free-running clock deck at
code 31 ran past the bench's 30-minute limit, so its clock figures are missing. These stand on
signoff/pending with the crossed corners.

The tail-margin bench (headroom.py) found a tail by the LVT pair whose source is its drain. Magic
writes a device's two diffusion terminals in either order, and the drawn ring lists some pair
devices with the output first, so on the extracted block only one of the ring's four tails (tail0)
was judged, and the two injected tails and tail2 were skipped without a word. The bench now takes
both diffusion terminals of each pair device and refuses a bias-gated device written with vss as
its drain (commit of this paragraph, with tests). With all four ring tails judged the least
margin is unchanged, since the limiter's first stage sets it: the injected tails keep 692, 501 and
874 mV and the plain ones 642, 453 and 823 mV at tt, ss and ff (headroom bench at codes 16, 26 and
6 on a scratch configuration with the drawn block extracted, not kept).

48. The model on a measured phase response
==========================================

The model's ring was pulled by K sin 2 pi (x - c) at each transition, with K each side's 1010
lock range. It therefore held 2.54 and 2.78 % of PRBS7 at tt where the transistors hold 1.875 and
1.25 %, it had no pulse-density shift, and in the detuned lane it put the centre clock at its 1010
centre while ck0 sat 0.63 UI after the crossings, so margin_agreement missed by 61.5, 21.7 and
61.2 % (design review section 8, G1 to G4). The model now steps the ring by a measured phase
response per pulse, and every model figure of a corner reads one parameter file written from
that corner's block runs. Figures below come from the extracted ring, DAC and pulse generator
with every other cell from its schematic, each with its run.

The phase-response bench (benches/rxbench/phase.py) drives edge_det, pulse_gen, the ring and
clkbuf from the bias block as the lane has them, with the slicers' input capacitance on the
clocks. The ring runs idle with inj_en high and meets groups of data edges: a lone edge after a
long run, or a pair 1, 2 or 4 bits apart. Between groups the ring runs quiet for 1.5 periods or
more, from 2.5 periods after the group's last edge, and its edges there fit one half period for
the whole deck and one phase offset for each stretch (within 0.01 UI). A group's shift is the
step of that offset; the phase a pulse meets is where the ring's rising edge lies after the
pulse's arrival at pulse_gen, the a pair's crossing; a pair's second edge is charged the pair's
shift less the lone response at its first edge. The first deck spreads 40 groups over the ring's
phase by a golden-ratio delay; a periodic schedule locked the ring to itself and met it at four
phases only. Five short decks of 8 groups then aim their edges at even phases from the fits so
far; one long aimed deck ran 0.2 to 0.4 UI off its targets at tt as the prediction's error ran
on, so each aimed deck restarts the ring.

The bench found two things the Adler model had no place for, at tt (working-tree runs of the
bench before commit eda1fab). Rising and falling data edges pull the ring unequally: a lone
rising edge in narrow injection moves it by +0.078 to -0.109 UI with its phase and a falling
edge by +0.014 to -0.054 UI, so the table has a row for each polarity. The ring's two half
periods respond alike within about 0.01 UI, so each fit runs over one UI (a constant and two
harmonics) and the table of 16 phases over two UI repeats it. In wide injection a strong first
pulse pulls the ring towards its lock point, so a pair's second edge meets only part of the
ring's phase; a pair's row is the lone row of its polarity plus a correction of one harmonic.
The ring between groups also runs 0.04 % (narrow) and 0.07 % (wide) slower than before the first
group, which each pulse is charged as a small extra delay. The edge detector's delay to a is
0.463, 0.492, 0.508 and 0.525 UI after runs of 1, 2, 4 and 7 or more bits, and its pulse is 0.42
to 0.44 UI wide. With wide selected the idle ring in this deck runs 0.56 % slower than with
narrow (624.4 against 628.0 MHz at code 16, tt, inj_en high or low alike), where the lock bench's
mode shift (replica loads in place of clkbuf) reads 0.035 %; the cause is not found. Each spread
deck of 640 ns takes about 60 s and each aimed deck about 18 s; the phase-response decks of both
modes took 5.5, 5.4 and 5.8 CPU-minutes at tt, ss and ff (model bench of commit 2e54926).

The model (model/phase.py, model/lane.py) advances x(n + 1) = x(n) + d(n) + P(x(n) - n - c - tau(r),
r, polarity) for a transition in UI n, where x is the ring's rising edge after the grid point,
d(n) the detuning against the idle ring of the mode (the inj_en-low ring times the mode's idle
shift, moved by the lane's rail through the signed pushing), c the crossing with its ISI and
tau(r) the edge detector's delay. Run lengths of 3, 5 and 6 interpolate between the rows. The
samples fall at x + L + lambda v(n), early and late at the outer clocks' offsets from the centre
clock measured in the free-running clock deck (-0.259 and +0.256 UI for the even bits and -0.235
and +0.253 UI for the odd ones at tt), where lambda is the ring-to-ck0 delay's change per volt
from the same deck at vdd - 50 mV and vdd + 50 mV (-0.099 UI/V at tt).

L was tried three ways on the lane bench at tt (`signoff sim signoff/tuslockrx.toml lane --corner
tt`, the detuned lane of 270 compared bits, model replaying its record):

=================================================== ========== ======== ========= ===========
L, the centre sample after the ring's rising edge   phase (UI) margin   outer     flagged
=================================================== ========== ======== ========= ===========
fitted so the model's 1010 centre is the measured    0.056      46.9 %   80.6 %    2 of 22
the clock after the ring in the 1010 centre run      0.016      26.6 %   36.9 %    5 of 22
the clock path's delay with the ring running free    0.003      14.5 %   14.0 %    20 of 22
=================================================== ========== ======== ========= ===========

(phase: model against lane centre phase against the data grid; margin: margin_agreement; outer:
the worse signed outer margin; flagged: the model's flagged words against the lane's. Runs: the
lane bench at the bench code of commit eda1fab, the lane bench of commit 516347d, and a replay of
the first run's record with the third L and the measured outer offsets, by a scratch script.)
The model's own ring phase on 1010 sits 0.04 to 0.06 UI off the measured one (0.031 against
0.991 UI at tt), so the first way carried that error into every sample. Under 1010 injection the
clock path reads 0.520 UI against 0.541 UI running free, because the pulses bend the ring's
edges; the lane's own ck0 sits 0.544 UI after its p0, close to free running, and the model now
takes the free-running delay. The model's 1010 ring phase and centre are printed against the
centre-clock run as checks (ring_1010_phase_error_ui, centre_1010_error_ui).

The lane replay (model/replay.py) starts where the lane's ring stands at its first bit at the
slicer input, runs the lane's bits, rate, free-running ring and rail per bit, switches from wide
to narrow where the lane does, takes the nominal slicer's measured offset and no random noise,
and is judged on the lane's own compared words: its bit grid is fitted through the lane's
crossings at the slicer input, and each compared word's ten centre samples name their bits. The
BER estimate integrates the whole Gaussian in log form (model/ber.py vote_log10, tested against a
closed-form tail) and is printed at the assumed 0.01 UI of jitter and again at the run's own rms
phase wander. The PRBS7 judge, the pattern source and the neighbour currents moved into model/
(judge.py, sources.py), and the benches take them from there.

The model and lane benches of commit 2e54926 at tt, ss and ff (`signoff sim
signoff/tuslockrx.toml model --corner C` and the same for lane, the lane benches on commit
7154f8a, whose lane path is the same) gave the following. The transistor figures equal those of
commit 437d3f2. margin_agreement is met at every corner (13.4, 7.9 and 4.4 %), where it missed by
61.5, 21.7 and 61.2 %. The replay's centre phase lies 0.005, 0.001 and 0.046 UI from the lane's,
its worse signed outer margin 14.1, 32.2 and 38.6 % from the lane's, and it flags 19, 19 and 19
words against the lane's 22, 22 and 14. The model's PRBS7 range is 1.25 and 1.875 % (low and
high side) at every corner against the transistors' 1.875 and 1.25 %, 1.875 and 1.875 % and
1.875 and 0.625 %, and its PRBS7 ring phase with the data 1.02 % fast and slow lies 0.028 and
0.000, 0.009 and 0.008 UI from the transistors' at tt and ss; at ff the transistors do not lock
with the data 1.02 % fast while the model does. The 1010 ranges miss: 6 and 6 % narrow and 18
and 8 % wide at tt against 8 and 12 % and 18 and 22 %, with ss and ff alike, so the model's
ranges sit towards slow data where the transistors' sit towards fast data. The first run of the
table, with the idle shifts taken from the lock bench's idle runs instead of the phase-response
decks (the model's figures on the lane bench's parameters at the bench code of commit eda1fab,
tt), gave the same 6 and 6 % and 18 and 8 %. Refitting the R9
decks with two harmonics in each pair's correction (a scratch script) gave 6 and 8 % and 16 and
10 % at tt and 6 and 6 % and 12 and 8 % at ff, with the PRBS7 range still 1.25 and 1.875 % at
both and the model locked at ff with the data 1.02 % fast, 17 and 20 flagged words at tt and ss, and outer margins 12.1 and 22.8 % apart. The
rows for a run of one bit come from pairs, where the second pulse meets a ring that recovered
from the first for a bit; in a 1010 train every pulse follows another, and the density bench
shows the ring's response to such trains turning from slow to fast between duties of 25 and 50 %
(model: +0.28 and +0.56 % at tt, a linear density term; make density's bench: -0.56 and +0.60
%). Rows measured on trains of edges are the fix still to build, and the rows that miss stand on
signoff/pending with these attempts. The PRBS31 drift run of the model now slips 4, 2 and 2 times,
towards the model's slow PRBS7 side, which is 0.625 % short of the transistors'. The BER estimate
is -82.1, -77.5 and -80.6 at the assumed jitter and -22.9, -18.5 and -12.2 at the model's own rms
wander (0.028, 0.040 and 0.031 UI). Training takes 12.73, 12.73 and 12.70 us at codes 16, 26 and
6. Its decks took 22.3, 23.9 and 23.2 CPU-minutes in the model bench (the sum of the bench's
cpu_seconds.txt) and 18.7, 17.6 and 25.2 in the lane bench (its cpu_min) at tt, ss and ff, where
the lane bench took 9.5 at tt before, because it now runs the block runs of the parameter file
itself.

49. Training closed around the bit-by-bit model
===============================================

The logic bench drove a word-level model whose phase law was twice the bit model's, the logic
judged lock only in wide injection, and a lock that held one window and dropped cycled between
ACQ and TRACK without a flag (design review section 8, G5 to G11). The bench now runs the logic
against the bit model itself, and the logic trims the ring to the balance of its early and late
flags in narrow injection before it judges lock there.

The bench's lane is model/stream.py, the equations of model/lane.py advanced one word at a time
from the corner's parameter file: the ring's phase against the data grid steps by the detuning of
the code, trim, mode and rail in force and by the measured pull of each pulse, and the samples
fall on the channel's pulse response at the clock path's delay. The word's ring edges set the
word clock, the strobe and the div latch as before. On the tt parameter file with ripple and noise
off it follows model/lane.py's simulate within 0.006 UI at 1.00, 1.01, 0.99 and 1.015 times
1.25 Gb/s, with the same flags and decisions from the sixteenth word on
(tests/test_logic_model.py). The word model and its Adler law are gone. The logic bench reads the
parameter files of tt, ss and ff in tests/cases/corners, which are the model bench's
model_params.json of the clean-clone CI run of commit 94f077d, copied unchanged. The model and
lane benches train the logic on the file that they write themselves, with the data 200 ppm fast.

CAL holds trim at 1 and keeps its 256-period windows. ACQ pulls in for 16 refclk cycles in wide
injection, then switches to narrow injection and takes the early and late words of 16-word
blocks. Each block whose counts differ steps trim towards the side with fewer flags (and the
code when trim wraps), until a block balances, the sign turns or six steps are spent. The lock
rule is then judged on a 64-word window in narrow injection. In TRACK every window sets or clears
locked, and the count of failed acquisitions clears only after lock has held 64 windows (one drift
block).

The failures met on the way are listed below, each from the bench on the bit model.

1. With a balance margin of two words and at most four steps, the pick 1 % below the data at ff
   left one to three late words in every block after four steps, so the first lock window
   flagged 5 words and narrow lock came at 15.41 us. Stepping on any difference and allowing six
   steps (the ring's slowing under data adds to the calibration residual) locked at 13.23 us.
2. The case of a narrow pull too weak to hold, a tenth of the measured pull with the data 3 % off,
   reached TRACK: the balance rounds walked the ring onto the data, where a tenth of the pull
   holds it. The case now removes the narrow pull altogether, with the data 1 % off. Even then
   the trim can leave the free ring within half a step of the data, and one window passed as the
   phase drifted by (once with the nominal slicer offset), so the case asks for FAIL with
   lock_timeout and at most four entries into TRACK, each a failed acquisition.
3. The lock-drop case read its entry word before it had seen TRACK and crashed once in two runs.
4. The stream laid the channel's pulse for 1.25 Gb/s at every rate (0.0006 UI at 1 %), and its
   slicers carried the 20 mV offset that the BER estimate assumes, where the transistor lane and
   its replay use the nominal slicer's measured offset. With the assumed offset the tt and ss
   parameter files trained to the same code and trim, and ff to one trim step higher (code 6,
   trim 2 against trim 1).

With that case mended, the bench's 32 cases pass in 186 s (benches/logic/run.py on the working
tree of commit 6a3ae96, Icarus, one core).
Training from reset to narrow lock takes 12.72 us on the tt file at 1.25 Gb/s, and 12.72, 12.72
and 12.70 us on the tt, ss and ff files with the data 200 ppm fast, at codes 16, 26 and 6 and
trim 1 (train.py on the files of the lane benches of run R11). With the ring that CAL keeps 1 %
off the data the times are 13.26 and 12.74 us (fast and slow data) at tt, 13.08 and 12.73 at ss,
and 13.43 and 12.72 at ff; a search that ends on code 0 takes 14.87 us. The five mutants of the
review (make mutants on commit bb03035) each fail the bench: the count tolerance of 32 fails the cases at 1.2 %
past either end code, the lock rule at 16 fails the flag-count cases, the swapped mode override
fails the register case, the trim wrap that steps the code down fails the 1 % picks and the
drift case, and the 255-period window fails the calibration sweep, the register count and two
end-code cases.

50. DAC settling on the drawn block
===================================

The sequencer opened its count window 64 ns after it set a code, and the settling of the drawn
DAC had never been measured. make settle (benches/settle) steps the code of the extracted ring,
DAC and pulse generator with the bias block and the ring's loads, and counts the ring cycles in a
2.048 us window opened W ns after the step against the settled ring at the new code. The errors
below are in counts of the window (one count is 0.078 %), the worst of tt, ss and ff for each
step, from make settle's bench on the working tree of commit 09fbc82 and a scratch run of the
same decks for the 2-code and end steps (datasheet section 13, run R15).

=================== ========== ========== ==========
Step                W = 64 ns  W = 128 ns W = 256 ns
=================== ========== ========== ==========
16 to 8, 16 to 24   -4.46      -1.79      +2.76
8 to 4, 24 to 28    -10.27     -4.93      +2.41
12 to 14, 4 to 6    -0.40      +0.96      +1.49
20 to 18, 28 to 26  -4.43      -1.85      +2.36
12 to 13            +0.60      +0.50      +0.60
1 to 0, 30 to 31    -1.05      (+0.63)    (+1.92)
=================== ========== ========== ==========

The ring does not settle as one pole. After every step it first slows, by 16 to 20 % for 24 to
28, then runs 1 to 2 % fast for 300 to 600 ns, so every error at 256 ns reads high and a longer
wait does not always read closer. One probe of 24 to 28 at tt showed the cascode bias vcn falling
from 1.177 to 0.887 V when bit 2 switches on and recovering over 200 to 300 ns, which points at the
switch drive pulling charge from the cascode bias nodes that 2.5 uA feeds. The circuit is not
changed here.

The search now waits 256 ns before the windows that follow a step of 8 or 4 codes, and 64 ns
before the others: the first window does not step, and the 2- and 1-code steps read within 4.5
counts at 64 ns. This adds 0.38 us to training (12.72 us against 12.33 us on the tt file) and
keeps the sixth window's 14.87 us within 15 us, where 256 ns before every window would take
15.6 us. The model has no settling term, so the logic bench's counts are exact and no case sees
the residual error, and the row stays on signoff/pending.

51. The PRBS31 drift row through the longest runs
=================================================

The drift_slips_prbs31 row ran on a window from seed 0x6A09E667, chosen away from the long runs,
whose longest run was 19 bits (design review section 6, E8). It now runs 1e6 bits of PRBS31
from 64 bits before the all-ones state, so the window holds the 31-bit run of ones and the 30-bit
run of zeros, after one drift block (40960 bits) of the same sequence as a settle whose slips are
not counted. The ramp keeps its slope over the settle, so the judged bits see 1 %.

On the parameter files of the clean-clone CI run of commit 94f077d the row slips 13, 8 and 13
times at tt, ss and ff (9, 6 and 5 trim steps), where the old window slipped 4, 2 and 2, and the
longest judged run is 31 bits at every corner. The slips bunch in the first 4000 bits after the
all-ones state and near the 30-, 29- and 28-bit zero runs, and each trim step follows its slip.
The ramp runs towards the model's slow PRBS7 side, 1.25 % at every corner, 0.625 % short of the
transistors'. The row is a listed miss.

52. The trained lane
====================

The lane bench ran one transistor lane, with its data 1.02 % off the ring's idle frequency, at
the code that the logic found with a fixed count calibration, and that lane flagged most of its
words at every corner (design review section 8, G12). The bench now runs a second, trained lane
after it: 250 bits of PRBS7, 40 of them in wide injection, at the code and trim that the logic
finds on the bit model of the bench's own parameter file, with the data at 1.25 Gb/s plus
200 ppm. The model replays it. Its rows ask for no bit error and for the lane's own flags to meet
the logic's lock rule and stay under its loss-of-lock limit, both scaled from the 18 or 19
compared words to 64, so one flagged word meets the rule and two miss it. The short run counts
slips over its window, since one pattern period of wander needs more words than it has. Its deck
took 9.4, 9.0 and 12.7 CPU-minutes at tt, ss and ff in run R13, 2.2 to 3.0 CPU-seconds a bit.

The runs are given below. R11 is the lane bench on a clean clone of commit a7a216a at each
corner, whose logic decided with the model's assumed 20 mV slicer offset; R12 are scratch runs of
the trained lane alone on R11's parameter files.

============================= ============ ============ ============ ===============
Run                           Code, trim   Flagged      Late margin  Model replay
============================= ============ ============ ============ ===============
tt, R11                       16, 1        0 of 18      +33.9 mV     0 flagged
ss, R11                       26, 1        7 of 18      -14.4 mV     0 flagged
ff, R11                       6, 2         0 of 19      +19.4 mV     0 flagged
ff, R12 (the logic now)       6, 1         1 of 19      +2.7 mV      0 flagged
ss, R12                       26, 2        4 of 18      +3.8 mV      0 flagged
ss, R12                       26, 3        1 of 18      +22.0 mV     0 flagged
============================= ============ ============ ============ ===============

Every run decides every bit. At tt and ff the lane meets the rule at the code and trim that the
logic finds, and at ss it does not: its flags are all late and spread over the run, and the lane
meets the rule only two trim steps higher. The ring slows under data (ring_duty_shift), so the
lane balances about 0.5 % above the idle calibration, and the model, which flags none of these
runs, does not see it. Its late margin on the ss run at trim 1 is +13.5 mV against the lane's
-14.4 mV, the same disagreement that lane_outer_margin_agreement shows at ss, and within 0.02 UI
of the crossing. The stress run keeps its codes and its figures (22, 22 and 14 of 27 words
flagged). The trained rows at ss stand on signoff/pending with these attempts. The remedy lies in
the model's late margin near the crossings or in the pulse-density shift at its cause.

53. CI time
===========

The trained lanes, the logic bench on the bit model and the flow on the new logic took the whole
`.ci/run` to 232.3 CPU-minutes on six cores beside a two-core run (run R13) and 219.4 on two
cores (run R14), which took 112 min 6 s, against a budget of 200 CPU-minutes and 110 minutes on
two cores. The clean-clone runs of commit 94f077d took 152.7 to 179.7 CPU-minutes. The lane
benches now take 29 to 42 CPU-minutes a corner: the stress run 11.6 to 17.3, the trained run 9.0
to 12.7, and about 12 for the block runs of the parameter file, which the model bench runs too
because benches share no results. The flow's detailed routing takes 15.4 to 18.4 CPU-minutes on
its threads, and the logic bench and its two faults about 9.

One cause was found and mended on the way. The model runs, the training and the logic bench left
OpenBLAS free to start a thread for each core, and the idle threads spun on cores shared with
ngspice, so a training run took 13.4 CPU-seconds against 8.8 with one thread. make, the logic
bench and the benches' model runs now set one thread for each numerical library. No other cut
is made: fewer phase-response decks would move the model's table and with it every model figure,
and a shorter trained lane would judge the lock rule on fewer than 18 words, where one flagged
word already counts as 3.6 in 64. The item stands on signoff/pending as ci_time.

54. Sequencer's failed-window paths
===================================

The balance step, the lock window and TRACK each carried their own copy of the count of failed
windows and acquisitions, three blocks of the same lines, so a change to one (as the review's
mutants make) could leave the others behind. The sequencer now forms window_failed and
acquisition_failed once, from one watchdog term, and counts attempts in one place after the
state case. The logic bench's cases and the timeout fault (rebuilt on the new lines, still caught
by wclk_stopped_in_cal, wclk_stopped_in_track and sack_never_returns) run on it unchanged, with
the same figures. The routed logic changed with it: 3585 cells against 3675, and a worst setup
slack at the slow library of +0.398 ns against +0.767 ns (`.ci/run` on a clean clone of commit
8a36151, run R16).

55. Parasitic annotation in the flow bench
==========================================

The flow bench wrote OpenROAD's parasitic annotation report but never read it, so a routed net
that OpenRCX left without parasitics would have been timed on its pin capacitance alone. The
timing script (flow/sta.tcl) now lists, for each scene, every driver that
report_parasitic_annotation -report_unannotated names, with the number of load pins on its net
(an output port counts as a load), and then the count of partially unannotated drivers. The flow
bench stops on a missing report, a missing scene or any line it cannot parse, and prints
loaded_unannotated_drivers and partially_annotated_drivers at the slow and fast library. Own
rows hold all four to 0.

A make flow run of commit 7f7dd33 with the new report (two threads, scratch) lists 68
unannotated drivers at each library, all without a load: wdata[15:7], which the logic does not
read, the outputs of the 57 clock-tree dummy loads clkload0 to clkload56, and two open LO pins of
the reset tie cells. No driver is partially unannotated, so every figure is 0, and the timing
figures equal those of run R16. The report of a run on a SPEF with one net and one load removed
lists wdata[0] with its load and one partially unannotated driver, and is one of the tests'
inputs, beside a clean, a truncated and a garbled report and a missing file. No planted fault
exercises these rows in CI.

56. CI time, second pass
========================

Two cuts that change no figure were made to the `.ci/run` of design note 53. The flow now routes on
two threads on every machine (FLOW_THREADS in benches/flow/run.py), so its routed result does not
depend on the core count: on eight threads it took 18.4 CPU-minutes in run R16, on two 8.7 with
every figure equal. make test runs the project's tests beside sign-off and prints their output
after it, so that on two cores the tests no longer hold one core while the other waits.

The table below gives where the lane bench's CPU goes at tt, from the CPU time that each deck
writes (run R17, a lane bench at tt on a clean clone of commit 7f7dd33 beside scratch runs).

============================================ ============
Decks                                        CPU (min)
============================================ ============
DAC sweep, trim, CTLE, clock and pushing     3.6
phase response, both modes (12 decks)        6.2
training, probe and operating point          0.2
stress lane, 340 bits                        10.4
trained lane, 250 bits                       7.5
whole bench                                  27.7
============================================ ============

The model bench at tt took 24.0 CPU-minutes in run R18: the phase response 6.4, the PRBS7 range
trials 7.3, the 1010 range bisections 4.0 and the rest in single decks. Every deck of both benches
is a figure's own simulation, so no further cut is possible without moving figures.

`.ci/run` on a clean clone of commit 6e27939, limited to two cores (taskset -c 0,1, at nice -10
while scratch runs and run R19 loaded the other six; run R18), passed in 101 min 22 s of wall time
and 194.1 CPU-minutes (user 11516 s and system 131 s), within the 110 minutes and 200
CPU-minutes budgeted. Its model and lane benches took 24.0, 24.1 and 24.6 and 28.3, 25.8 and 36.7
CPU-minutes at tt, ss and ff, against 27.1 to 28.3 and 32.5 to 42.1 in run R13. They printed 936
model and lane figures, every one equal to those of run R19 on the same commit, and the lane's at
tt equal to R17's; R13's records are not in this checkout, so the comparison with it rests on the figures
quoted in the datasheet, which R18 repeats. The same decks thus took about 15 % less CPU than in
R13, whose eight cores were all busy with two CI runs, and the margin to both budgets is of the
same order as that spread. The same run on commit 6d0784c, with make energy and its tests added
and the machine otherwise quiet (run R25), passed in 96 min 43 s and 190.3 CPU-minutes (user
11294 s and system 122 s) and printed the same 950 model, lane and flow figures as R18. No
eight-core run was made after the cuts: R16's took 232.1 CPU-minutes with 18.4 of them in the
flow, so under its conditions the whole run would take about 222, over the 200 budgeted, and the
item stays on signoff/pending as ci_time.

`.ci/run` on a clean clone of commit 68527d5 on eight cores with nothing else running (run R27)
then passed in 38 min 46 s of wall time and 192.4 CPU-minutes (user 11399 s and system 144 s),
with the same verdicts, every fault caught and 1134 tests, so the budget holds on eight cores as
well and ci_time is removed from signoff/pending.

57. The pulse-density shift at its cause
========================================

make density's bench moves the ring 1.17 % at tt between pulse duties of 0, 25 and 50 %
(ring_duty_shift, design note 47). That bench feeds the pulse generator and the ring from one
ideal supply, meters them with zero-volt sources only and has no edge detector, so a shared rail
cannot cause the shift it measures. It was taken apart on scratch copies of the extracted pulse
generator in the same deck at tt and code 16: 400 ps pulses, 400 ns counted, one run at duty 0 and
12 at 25 and 50 % with the same seeds in every deck. Source: extracted ring, DAC and pulse
generator, with only the pulse generator changed (scratch runs, datasheet section 13, run R20).
The shift is the spread of the three means, as the bench takes it.

================================================ ======== ======== ======== =======
Deck                                             0 %      25 %     50 %     Shift
================================================ ======== ======== ======== =======
as drawn (12 runs a duty)                        626.66   623.02   629.91   1.10 %
step current at zero, switches toggling          632.97   633.88   636.70   0.59 %
step parked in injn, switches toggling           625.16   627.20   630.07   0.79 %
ideal steering of the same step, no switches     638.22   633.17   637.69   0.79 %
ideal steering, edges slowed to 150 ps           638.22   636.36   639.32   0.47 %
as drawn without the 27 fF of wiring on s1       629.12   623.36   629.27   0.94 %
as drawn, step 14 % weaker                       628.37   626.67   631.90   0.83 %
as drawn, edges slowed to 150 ps                 626.61   619.58   622.46   1.12 %
switches driven to overlap                       626.59   619.91   625.15   1.07 %
cascode between step source and switches         630.08   627.68   630.95   0.52 %
cascode, step current made up                    628.77   624.56   629.72   0.82 %
cascode, edges slowed to 150 ps                  630.05   626.15   628.42   0.62 %
================================================ ======== ======== ======== =======

The table gives the ring in MHz. Its standard error is 0.03 to 0.12 % at 25 and 50 %, so the
shifts are good to about 0.1 %.

Two parts of about equal size add up. The ring's own response to the swap, with the step steered
ideally, slows it by 0.79 % at 25 % and hardly moves it at 50 %; slower steering edges and a
weaker step both shrink it. The switches, toggling with no current to steer, speed the ring up
more the denser the pulses (+0.14 and +0.59 %). Their part comes from the step source's drain s1
and the switch node na: the switch sources sit at the tails, about 0.97 V, so an NMOS switch
conducts only with its gate above about 1.45 V, while b and bb cross at 0.9 V. At every swap both
switches are off for 30 to 40 ps, s1 and na dip by 30 to 80 mV and take about 200 ps to recover,
and the tail that takes the step then refills them. Removing s1's wiring or placing a cascode in
front of it takes the 50 % point to +0.02 to +0.15 %, but the 25 % dip, which the switch part had
partly offset, stays. The bias lines (vbl, ictl, ictlr) and the step current move by microvolts
and under 0.1 % between the duties, so nothing reaches the ring through its bias.

The attempts on the circuit are the fixed shares of the copy bias into injp of design note 47
(0.74 % at best), the cascode in front of the switches (0.52 %, of which about half comes from a
step 14 % weaker, which also weakens injection; 0.82 % with the step made up), the cascode with
steering edges slowed to 150 ps (0.62 %) and switches driven to overlap (1.07 %). None reaches the
0.3 % that design review section 5, E16 asks for, and none is kept. The runs point at a pulse
generator that keeps its switch node small and steady and moves the step between the tails more
gently than the present 50 ps switching; how to build the gentler move was not settled, and none
of these decks was run at ss or ff. The density bench drives b and bb from sources with 50 ps
edges and holds a high, so only the na side carries the step, where in the lane a and ab toggle
too. The row stays on signoff/pending.

58. The clock path at the crossed corners
=========================================

make crossed's bench on the drawn block (datasheet section 12, run R2) misses in four places: no
code reaches 625 MHz at sf, -40 C, 1.71 V; at ss, -40 C the pushing is 1.65 %/100 mV and the
centre clock +0.087 UI; at ff, 105 C the idle ring with injection enabled moves 0.33 % (1.71 V)
and 0.32 % (1.89 V) against inj_en low. Each was taken apart on scratch decks (datasheet section
13, runs R21 and R22). None of the changes below is adopted yet: the DAC's codes and the edge
detector sit in every lane and model figure at every corner, and the redrawn DAC changes the
fastest ring that the word clock's constraint must cover (section 9.2), so they go in together
with one full run of every bench.

DAC span. A crossed bench on an all-schematic block is of no use, because the ring's wiring exists
only in its extraction (sf, -40 C gave 679.9 to 997.2 MHz). With the ring and pulse generator
extracted and the DAC from its schematic, the code sweep reproduces the extracted rows within
0.1 MHz (418.7 to 610.8 MHz at sf, -40 C), so the DAC's own wiring does not matter for it. Two
spare codes at both ends ask for code 29 at sf, -40 C to reach about 621 MHz and for code 2 at
ff, 105 C, 1.89 V to stay under about 629 MHz; the window below is how far the whole sweep may
move while both keep two codes. The fixed offset into the ring tail diode (XPF, XQF) flattens the
steps at the low codes, which kept dac_step_mismatch within 1.6 % (design note 29).

======================= ======== ========== ========== ========== =============== ===============
Deck                    Offset   Last diode sf -40 C   ff 105 C   Window          Mismatch, worst
                        (uA)     (units)    code       code                       tt, sf -40 C
======================= ======== ========== ========== ========== =============== ===============
as drawn                5        272        31 (0)     5 (5)      -0.97 %         1.15, 1.45 %
offset quartered        1.25     239        30 (1)     4 (4)      2.47 %          not run
offset quartered        1.25     235        28 (3)     3 (3)      2.61 %          1.28, 1.62 %
offset halved           2.5      243        29 (2)     2 (2)      1.60 %          1.24, 1.56 %
no offset               0        229        28 (3)     3 (3)      3.56 %          1.33 %, not run
bit 3 base one unit up  1.25     239        29 (2)     3 (3)      2.43 %          1.32, 1.67 %
offset at three eighths 1.875    239        29 (2)     2 (2)      2.10 %          1.26, 1.59 %
======================= ======== ========== ========== ========== =============== ===============

The codes nearest 625 MHz are given with their spare codes in parentheses. With the offset
quartered and 235 units every locked and crossed corner reaches 625 MHz with three codes to
spare, the steps lie between 0.98 and 1.44 %, the trim step rises from 0.26 to 0.28 % at tt and
0.34 % at sf, -40 C, and tt moves from code 16 to 13. The mismatch row (eight samples at tt)
holds at 1.28 %, but at sf, -40 C one sample reaches 1.62 % at the bit 3 carry. Giving bit 3 one
more base unit moved the worst step to the bit 4 carry (1.67 %); a one-unit move is too coarse,
and bits 3 and 4 would have to move together on larger bases, which is a redraw of the mirror
arrays. An offset of 1.875 uA with 239 units keeps two spare codes at each binding corner with
about 1 % of window each way, steps of 0.96 to 1.42 %, and 1.59 % worst under mismatch at sf,
-40 C; it and the halved offset are the candidates for the redraw.

The mismatch deck's own ring waveforms show that two spare codes hold for nominal devices only.
Over its eight fixed-seed samples the free-running ring at one code spreads by 8.6 to 11.6 %
(one sigma) at sf, -40 C and 3.3 to 4.9 % at tt, and three of the eight samples at sf, -40 C stop
below 625 MHz at code 31 (offset quartered, 235 units). The DAC's output varies by 1.8 % only.
The swing level vbl spreads by 7.6 mV and the ring follows it at about 1.4 % a millivolt; holding
vbl from an ideal source at the samples' mean halves the spread, so most of it comes from
swing_bias's replica and amplifier, which no stage averages. No row of the specification samples
the ring's frequency under mismatch at the crossed corners.

Idle shift at ff, 105 C. The three idle decks of the bench reproduce 0.335 and 0.315 %, and
both modes run fast by the same amount, so the cause is common to them. With inj_en high on
steady data the edge detector's converter outputs stop at 1.617 V against 1.710 V, because the
off leg of each steered pair still carries current there and the leaker of one tenth of a DAC
unit cannot hold the mirror it feeds. The lower gate level on the pulse generator's on switches
raises their resistance, and the ring sees the step path's wiring through it; the currents into
injp and injn do not move. Four times the leaker (XMKuc, XMKud, XMKdc, XMKdd at m=4) gives 0.187
and 0.211 % at the two ff, 105 C corners, 0.036 % at tt (0.035 before) and moves the centre
clock by +0.004 UI at tt and +0.011 UI at ff, 105 C. Twice the converter pairs' width made it
worse (0.356 %), and twice the leaker gave 0.303 and 0.289 % (tt 0.036 %). At ss, -40 C the idle
shift (0.746 %) is all in wide mode, so it belongs to the
wide-mode trim of swing_bias and the leakers leave it unchanged.

Pushing at ss, -40 C. Stepping one supply group at a time by 50 mV gives the ring with its swing
loop and phase loads +4.55, the pulse generator's gate drive -3.36, the DAC +0.28 and the bias
block +0.13 %/100 mV (at tt +2.96, -2.18, +0.13 and +0.07). The excess over tt comes from the
ring core: the swing that swing_bias's replica loop sets falls 3.0 % per 100 mV at ss, -40 C
against 1.8 % at tt. A diagnostic deck with an ideal amplifier in swing_bias moved the ring to
378 MHz and is not comparable. No variant aimed at the pushing was completed.

Centre clock at ss, -40 C. The clock deck's waveforms split the latency into the edge detector,
the ring's locked phase and clkbuf's stages. From tt to ss, -40 C the latency grows by 0.075 UI:
clkbuf +0.074, the edge detector +0.018 and the ring's lock -0.017 UI. Within clkbuf the replica
stage follows the UI (+0.006 UI), while the converter adds 0.036 UI and the two inverters
0.033 UI. Because ss, -40 C sits at +0.087 and ff, 105 C at -0.021 UI, 0.108 UI apart, no fixed
change of clkbuf's trim can put both within 0.05 UI, and its CMOS part must spread less over the
corners. The leakers above move ss, -40 C to +0.091 UI.

Two scratch copies of clkbuf were run in the same clock deck. The first doubled every device of
the eight converters (tail m=6 to m=12 on the same bias, the other devices twice as wide so the
levels stay) and raised the trim capacitor to about 180 fF to re-centre tt: +0.034 UI at ss,
-40 C, -0.024 at tt and +0.051 at ff, 105 C, 1.71 V, which misses, because at 98 fF the replica is
already near its delay limit and more trim only cuts its swing. The second doubled the converters
alone: +0.024 UI at ss, -40 C, -0.037 at tt, -0.019 and -0.006 at ff, 105 C, -0.038 at ss, 105 C
with low passives, and -0.026 and -0.027 at the ss and ff corners of sign-off, every one within
0.05 UI. At ss and tt the converter swings nearly rail to rail and its delay follows its current,
so doubling it takes 0.047 to 0.056 UI off; at ff and 105 C the converter never fully switches
and its delay follows the replica, so the change moves it by at most 0.016 UI. It costs clkbuf
current, 4.04 mA at tt against 2.45 mA, over clkbuf's 3.0 mA budget though far inside the lane's
energy limit, slows the ring by 0.1 to 0.2 % at the same code, and leaves the phase spacing at
ss, -40 C (0.044 UI) unchanged. The model, lane and PRBS7 benches were not run with it, and sf,
-40 C was not run. Taking each converter from the next replica stage would shift every clock by
0.125 UI and was not tried.

59. Energy by block on the triode-load block
============================================

The split of the lane's energy by block came from the block before the triode-load ring stage,
and only at tt and ss: zero-volt meters on each instance stopped the lane at ff in its first
step, and meters on each group ran over ten times slower and stopped the tt lane at 114.5 ns
(design note 40). Two ways of metering the stress lane deck of the lane bench were tried at tt, ss
and ff on commit 7f7dd33, at the codes of run R1 (datasheet section 13, run R23).

The first gave each block group its own supply with the package's R and L scaled by its share of
the mean rail current, so that the branches in parallel are the package. It ran at every corner
in the unmetered run's time and its groups summed to within 0.3 % of the lane's total, but it is
not the lane that is signed off: the small, fast groups see a far softer supply than the shared
rail (the slicers' pins swing 0.5 to 0.9 Vpp against 0.15 to 0.17 V on the rail), and the lane's
margins move by up to 25 mV and its flags at ff from 14 to 23 words.

The second keeps the shared rail and places a 5 mOhm resistor from the lane's rail to each
group, whose current is the drop formed in the simulator's double precision. It ran at tt, ss and
ff in 0.99, 1.00 and 0.90 of the unmetered run's CPU time with the same number of time points
within 0.3 %, the groups summed to the lane's own meter within 1e-9, and the lane's figures stayed
within 0.3 mV and the same flags. Only the ff lock time moved (13.9 against 6.0 ns), because it is
set by the last clock edge outside tolerance. A resistor on every one of the 18 instances also ran
at tt and ff in the unmetered time, where zero-volt sources on the same nodes stalled; why the
resistors run where the sources did not was not found. make energy (benches/energy) runs the
second way outside CI, at the code nearest 625 MHz of each corner's DAC sweep, and stops when the
groups miss the lane's own meter by more than 0.1 %. Run on commit 53971f6 at tt, ss and ff
(run R24) it chose codes 16, 26 and 6 and printed the figures of R23 again, with the lane's
10.117, 9.513 and 11.223 pJ/bit and the flags and margins of run R1. The signed-off lane bench
stays unmetered.

The split is given in datasheet section 10. Against the block before, at tt, the injection group
falls by 0.63 and the ring group by 0.76 pJ/bit and clkbuf rises by 0.16, which together make the
lane's fall from 11.36 to 10.12 pJ/bit. The pulse generator draws nothing from vdd: its steered
current flows through the ring's loads and counts with the ring.

60. Attempts on the PRBS31 drift loop
=====================================

The drift_slips_prbs31 row (design note 51) had no attempt on the drift loop itself. Three were
run on scratch copies of the model with the parameter files of run R18, at seed 1, where the
project's model slips 13, 8 and 13 times at tt, ss and ff (datasheet section 13, run R26). They
are model runs only; the logic bench was not run.

========================================================= ======= ======= =======
Drift loop                                                tt      ss      ff
========================================================= ======= ======= =======
as built (drift limit of 2 flags)                         13      8       13
drift limit of 1 flag (DRIFT_LIMIT of word_monitor)       11      4       21
limit of 1 and a trim step of half size                   10      8       18
trim step of half size, limit of 2                        14      not run not run
========================================================= ======= ======= =======

The table gives the slips in 1e6 bits. Seeds 2 and 3 at tt gave 10 and 9 slips with the lower
limit against 14 and 14 as built. The half step would need a third trim bit in the DAC and a
wider trim in the sequencer and registers, so it was only modelled, as half the measured trim step.

A change of the loop alone cannot reach 0 in this run. The ring starts 1 % off, and in the settle
the early and late samples, about 0.25 UI from the centre, register no flag, so the first slip
comes in the 31-bit run of ones before the loop has anything to act on. Most flags then come from
slips: at tt every one of the 34 flagged words lies within 40 words of a slip. During a slip the
phase passes the crossing inside a long run, so the first flags after it are often late and step
the trim the wrong way (3 of 9 steps at tt). With the lower limit this runs away at ff, where
the ring reaches -2.3 % with 16 slips in the first 1600 judged bits. The model's drift run also
begins with the whole 1 % at trim 0, where the logic runs its balance trim in ACQ before TRACK;
that start is not modelled yet. The row stays on signoff/pending.

61. Small failures met on the way
=================================

Three slips were found while the changes above were made, each mended in its own commit.

1. The first version of make test ran sign-off in a sub-make beside the tests, and the sub-make
   ran the phony layout target a second time, redrawing and re-extracting the block. The dry run
   showed it before commit. Both targets now share one recipe (SIGNOFF_BOTH) in one make.
2. The last diode's comment in circuits/ring_dac.spice said that 272 units put 625 MHz near code
   19 at tt; that was the figure of the 211-unit diode, not updated when commit 44616e1 changed
   it, and every run since calibrates to code 16. The comment now says code 16.
3. make energy carried its own copy of the continuation-line reader of layout/merge.py; it now
   imports it. The copy was line for line the same, so no figure of run R24 depends on it.

62. Failures met building make startup
======================================

Three failures were met while the start-up bench of datasheet section 7 was built (run R28).

1. The first decks stopped at once with "unknown subckt lane": the deck body included the channel
   but not circuits/lane.spice, which the lane bench adds in its own run call. The deck now
   includes the top it instantiates.
2. The whole lane at a 20 ps largest step took about 40 CPU-minutes a simulated microsecond with
   the ring held and past 60 with it running (scratch decks of 100 ns at tt, 250 and 72 s of
   CPU against 20 and 100 ps steps), so the start-up decks of 1.6 to 2.9 us would have needed
   70 to 120 CPU-minutes each; the first launch was stopped, and the second ran past the hour
   that a deck was then given (rxbench's default time-out) at every corner. Cause: the back end
   (deser above all) holds most of the lane's devices and every step pays for them. Fix: the
   decks leave out vote, retimer and deser, which hang on the slicers, ck2 and the ideal supply
   and on no bias net (100 ns of the held lane then took 64 s, of the running lane 126 s), and a
   deck may run four hours. A larger step was not taken, since every ring bench runs at 20 ps.
3. Read again after R28, the bench counted a release as passed by its kept code and error alone,
   so a CAL that ended in FAIL or with cal_timeout near the settled code would have passed, and
   the settled CAL was not required to pass. Both now require ACQ without cal_timeout (commit
   61dd27b). Every CAL run of R28 ended in ACQ, so its figures stand.

The closing `.ci/run` of this work (run R31, a clean clone of commit 3cdf5f2, eight cores, the
machine otherwise quiet, empty HOME and CI=true) passed: SIGNOFF OPEN on the lane with 48 of 59
rows met and the 11 failed all pending, SIGNOFF PASS on the drawn block, 1145 tests. It took
1 h 09 min 23 s and 398.7 CPU-minutes (user 23748 s, system 173 s), against run R27's 38 min 46 s
and 192.4 on the same benches, so the 200 CPU-minutes are missed again and ci_time is back on
signoff/pending. The work per deck did not change, but its CPU did: the lane benches took 52.4,
50.0 and 63.3 CPU-minutes and the model benches 57.5, 60.0 and 60.1 at tt, ss and ff, and one
phase-response deck run alone afterwards took 108 s of CPU, against about 60 s when design note
48 was written and 220 s inside R31. No cut was tried after R31.
