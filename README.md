# tuslockrx

tuslockrx is one receive lane of a network switch port, 1.25 Gb/s NRZ from the pad to a 10-bit
word, on SKY130 at 1.8 V. Its clock is recovered by a four-stage differential ring at 625 MHz that
data edges pull into lock. An edge detector presents the data and a copy delayed by one ring cell
as current-mode pairs, and the pulse generator's two switch levels form their XOR, so every data
transition steers a constant current between the tails of ring stages 3 and 1 for a pulse. These
tails move in antiphase at twice the ring frequency, so the steered current locks the ring to the
1.25 GHz edge grid of the data. There is no phase detector and no loop filter. Six StrongARM
slicers sample each half-rate bit at -0.25, 0 and +0.25 UI, a two-of-three vote decides it, and a
retimer and a 2:10 deserialiser give the word on a 125 MHz word clock, the ring divided by five.
The blocks are hand-written SPICE subcircuits on the kit's devices; the ring, its DAC and the pulse
generator are also drawn by one script (layout/ilo.py), and every bench simulates them extracted. SystemVerilog logic trains the
lane: it sets the DAC code by a binary search on a count of ring cycles, acquires in wide injection,
tracks in narrow injection and trims the ring from the outer samples. A bit-by-bit Python model,
built from the block benches of each corner, carries training and long runs.

## 1. Block diagram

The data path runs along the top and the recovered clock along the bottom.

```
 inp/inn ─► rx_term ─► ctle ─┬──────────────► slicer x6 ─► vote ─► retimer ─► deser ─► word[9:0], early, late
                             │                     ▲ ck0..ck7                 ▲          wclk, div[2:0], sack ◄─ strobe
                             └─► edge_det ─► pulse_gen ─► ring ─► clkbuf ─────┴──────────┘
                                 ▲ inj_en, wide              ▲ rstb
                                  iref ─► bias ─► ring_dac ◄── code[4:0], trim[1:0]
```

## 2. Ports

The lane top, `lane` in circuits/lane.spice, has the ports below.

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | line from the pad, AC-coupled; the lane sets the common mode at two thirds of vdd (1.2 V at 1.8 V) |
| iref | in | 50 uA reference current into the pin |
| code[4:0] | in | ring DAC code |
| trim[1:0] | in | ring trim of a quarter DAC step, moved by the drift loop |
| wide | in | 1 doubles the injection pulse length (wide lock range) |
| inj_en | in | 0 holds the steered current on its idle tail, so the ring runs free |
| rstb | in | ring start-up, divider and flag reset, active low |
| word[9:0], wclk | out | received word, word[0] first in time; loaded when wclk falls, sampled on its rising edge |
| early, late | out | an outer sample disagreed with the centre during this word |
| strobe | in | count strobe, a toggle from the logic; synchronised by two ring-clocked flops |
| div[2:0] | out | divide-by-5 state (000, 001, 011, 111, 110) latched at the synchronised strobe, presented when wclk falls |
| sack | out | toggles with each synchronised strobe, presented with div |
| vdd, vss | supply | 1.8 V +-5 % |

The training logic, `tuslock_logic` in rtl/, drives code, trim, wide, inj_en, rstb and strobe, and
reads word, early, late, div and sack on wclk's rising edge. Its ports, states, registers and
rules are in rtl/README.rst.

## 3. Results

The ring, its DAC and the pulse generator are drawn (section 3.5), and every transistor figure
below comes from their extracted layout, Magic's capacitance included, together with the schematic
of every other block in circuits/ (junction areas and estimated wire loads), simulated in ngspice
with KLU. Model figures come from the bit-by-bit model in model/, whose parameters are the block
figures of the same bench at the same corner. Unless a table names another run, the figures come
from the whole `signoff run signoff/tuslockrx.toml` that `.ci/run` made on a clean clone of commit
dbf16d5, with an empty HOME. That run ended SIGNOFF OPEN for the lane; its drawn-block
configuration failed on its bench's cell list, which was mended, and the clean-clone run of
commit 033e195 repeated every figure of the lane (section 3.6). Section 3.5 gives the schematic
figures of commit 8e0f6ff beside these where the drawn block moved them. Figures in bold miss their
limit. Those of binding rows stand on the pending list with their reason and attempts, and the
stretch rows gate nothing.

The sampling margin is the smallest magnitude of the differential slicer input (dp - dn) at the
centre-clock sampling instants (ck0 and ck4 rising) over the compared bits. The lane bench takes it
from the transistor lane, and the model takes it on the same bits, data rate and ring frequency, with
its parameters from short block runs of the lane bench itself (CTLE AC response, pushing, clock
latency, and the narrow range shown locked at the row's +-4 %).

### 3.1 Lane on transistors

The lane bench trains the logic on the word-level model, taking the ring frequency at each code that
the search visits from a short transistor run, then runs the whole transistor lane at the code the
logic picked. PRBS7 is sent 1 % plus 200 ppm faster than twice the ring's probed free-running
frequency (the faster side, where the first lane's ranges were smaller), through pads, channel and a
rail shared with three neighbour lanes. About 40 bits run in wide injection, then narrow. Lock is
judged against the grid of the data sent over the whole compared window. The table gives the
figures of the three corners.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| DAC code that the logic picked on the model, from transistor probes | 15 | 28 | 6 |  |
| codes probed by the search | 5 | 5 | 5 |  |
| free-running error at that code (%) | -0.43 | +0.17 | +0.07 | -1 to +1 |
| data rate sent, 1.02 % faster than twice the ring (Mb/s) | 1257.4 | 1264.9 | 1263.6 |  |
| PRBS7 bit errors through pads, channel and rail ripple, extracted ring | 0 | 0 | 0 | 0 |
| bits compared after lock | 270 | 280 | 280 | at least 254 |
| centre-clock wander against the data edge grid (UI) | 0.010 | 0.011 | 0.010 | under 0.05 |
| slips against the data edge grid | 0 | 0 | 0 | 0 |
| words flagged early or late, of the compared words | **21** of 27 | **22** of 28 | 0 of 28 | 0 |
| sampling margin, transistors (mV) | 214.0 | 165.5 | 244.9 |  |
| sampling margin, model on the same bits (mV) | 218.7 | 195.5 | 284.9 |  |
| margin agreement (%) | 2.2 | 18.2 | 16.3 | at most 20 |
| rail ripple at the lane's vdd (mVpp) | 154.6 | 146.9 | 155.4 | at least 60 |
| energy per bit, all blocks and the 50 uA reference (pJ/bit) | 11.36 | 11.55 | 11.95 | at most 26 at tt |
| ring start after rstb (ns) | 0.94 | 1.18 | 0.69 | under 10 |
| clock locked to the data grid after rstb (ns) | 18.7 | 3.6 | 5.3 |  |
| termination (ohm) | 99.9 | 116.2 | 84.7 | 84 to 117 |
| CTLE output common mode (V) | 1.282 | 1.260 | 1.303 | 1.2 to 1.35 |

The eye at the slicer input at tt, folded on the recovered centre clocks, is in doc/eye_tt.png
(copied from that run's lane folder). A run of a few hundred bits proves no low error rate, and
ngspice's devices are silent in a transient, so these runs count bits and estimate no rate. The
PRBS7 rows are met with the extracted ring, DAC and pulse generator at every corner, as the
specification asks. At tt and ss the lane decides every bit, but the late sample reaches the
crossings in 21 of 27 and 22 of 28 words. The centre clock sits within 0.035 UI of the eye centre
at zero detuning (section 3.2), and the data sent 1.02 % fast adds Adler phase on the side where
the transistor PRBS7 range is only 1.875 %. On the schematic block the same run flagged 10 and 22
words; a centre clock 0.02 UI earlier brought tt to 3 there and left ss at 22, and was not kept
(design note 33).

### 3.2 Blocks on transistors

The model bench measures the blocks at each corner with the bias block in every ring, lock and
clock deck, as the lane has it. Lock ranges are found by three halvings of a 20 % (narrow) or 24 %
(wide) bracket over fixed offsets, each a settled transient with a slip check, so each figure is
the largest offset shown locked. The PRBS7 range uses 220-bit transients judged on wander, slips
and drift between two pattern periods. The table gives the figures of the three corners.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| DAC range, pulse generator idle (MHz) | 519.5 to 745.0 | 472.0 to 640.9 | 579.7 to 850.8 | covers 625 |
| code nearest 625 MHz | 15 | 28 | 6 | 2 to 29 |
| largest DAC step (%) | 1.27 | 1.18 | 1.32 | at most 1.6 |
| smallest DAC step (%) | 1.05 | 0.71 | 1.15 | at least 0.1 |
| trim step (%) | 0.29 | 0.21 | 0.30 |  |
| pushing, bias block in the deck (%/100 mV) | 1.18 | **4.01** | 1.18 | at most 1.5 |
| ring shift, edge held high against low, narrow and wide (%) | 0.0067 | 0.0032 | 0.055 | under 0.3 |
| idle shift between inj_en low, narrow and wide (%) | 0.012 | 0.019 | 0.021 | under 0.3 |
| lock range, narrow, 1010, low and high side (%) | 10.0, 15.0 | 5.0, 7.5 | 10.0, 17.5 | at least 4 |
| lock range, wide, 1010, low and high side (%) | 9.0, 9.0 | **6.0, 6.0** | 9.0, 12.0 | at least 8 |
| lock range, narrow, PRBS7, transistors, low and high side (%) | 3.12, 1.88 | **2.50, 1.88** | 2.50, 1.25 | at least 2.5 at ss |
| centre clock after the data crossing, 1010 (UI) | 0.531 | 0.514 | 0.466 |  |
| centre clock from the eye centre (UI) | +0.031 | +0.014 | -0.034 | within 0.05 |
| clock phase spacing error (UI) | -0.029 | -0.025 | -0.030 | under 0.04 |
| CTLE boost at 625 MHz over DC, slicers as load (dB) | 10.9 | 11.4 | 10.5 | at least 7 at ss |
| slicer decision time, 20 mV (ps) | 222 | 287 | 167 | at most 300 |
| back-end word and flag errors | 0 | 0 | 0 | 0 |
| count strobe: wrong or stray div | 0 | 0 | 0 | 0 |

### 3.3 Model and training

The model figures below are those of the model bench at each corner, on that corner's block
figures. The BER estimate assumes a slicer offset of 20 mV (the mismatch row's limit), 2 mV rms of
slicer noise, 2 mV rms of white rail noise and 0.01 UI rms of random clock jitter, with 60 mVpp of
neighbour-lane ripple through the measured pushing. At every corner each Gaussian term lies below
1e-300, which the model prints as -300. The training time is the logic in Icarus on the word-level
model with the corner's DAC table, from reset release to the end of the first clean 64-word window
in TRACK. The training trace at tt is in doc/training_tt.png and the bathtub at tt in
doc/bathtub_tt.png (both made from that run's model folder at tt, the trace by `python -m model
training`). The model's PRBS7 range (about 2.1 to 4.1 %) is wider than the transistors' (1.25 to
1.88 % on the high side), so the model is optimistic on PRBS7 pull; the BER row is judged with the
1 % residual error, inside both.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| training time, reset to narrow lock (us) | 12.62 | 12.63 | 12.63 | at most 15 |
| code the logic picked on the model | 15 | 28 | 6 |  |
| free-running error at that code, transistors (%) | -0.43 | +0.17 | +0.07 | -1 to +1 |
| BER estimate, PRBS7, 200 ppm, 1 % residual (log10) | -300 (floor) | -300 (floor) | -300 (floor) | at most -12 |
| smallest sampled margin in that run (mV) | 266 | 203 | 295 |  |
| lock range, narrow, PRBS7, model, low and high side (%) | -3.45, 3.61 | -2.11, 2.41 | -3.43, 4.13 | stretch |
| rms clock jitter, narrow (% UI) | **2.94** | **2.68** | 1.93 | at most 2, stretch |
| rms clock jitter, wide (% UI) | 2.16 | 2.54 | 1.56 | stretch |
| slips in 1e6 PRBS7 bits, 1 % ramp, drift loop on | 0 | 0 | 0 | 0 |
| slips in 1e6 PRBS31 bits, 1 % ramp, drift loop on | 0 | 0 | 0 | 0 |

### 3.4 Logic, mismatch and crossed corners

The logic bench (`make logic`, cocotb 2.0.1 on Icarus Verilog 13, closed around model/words.py)
ran 23 cases with no failure, raised cal_timeout on both failing DAC ranges, and left no output
unknown after reset, in 2.6 minutes. Its cases are listed in rtl/README.rst section 10.

The mismatch bench ran eight fixed-seed samples at tt, on the extracted DAC and ring, whose merged
devices carry the kit's mult as the schematics do. The largest DAC frequency step, from DC tail
currents and the ring's fitted slope, lay between 1.25 and 1.32 %, under the 1.6 % limit. Every
multiplied device passes the kit's mult parameter with m, so an array draws the mismatch of its
own area (design note 29). The worst of the six slicers' offsets lay between 4.7 and 17.2 mV,
under 20.

The short block bench ran once at the crossed corners outside CI (`make crossed`, on the circuits
of commit 8e0f6ff, before the block was drawn). The table gives what it measured. `make crossed`
now simulates the extracted block, and it has not been run on it yet.

| Corner | Code (error) | DAC step max (%) | Pushing (%/100 mV) | Termination (ohm) | CTLE boost (dB) | Centre error (UI) |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.71 V | **31** (-0.04 %) | 1.49 | **5.31** | 111.0 | 11.8 | -0.024 |
| sf, -40 C, 1.71 V | 29 (+0.12 %) | 1.51 | **2.62** | 98.1 | 11.3 | **-0.067** |
| ff, 105 C, 1.71 V | 4 (+0.07 %) | 1.11 | 0.20 | 88.6 | 9.4 | +0.046 |
| ff, 105 C, 1.89 V | 3 (-0.08 %) | 1.11 | 0.05 | 88.6 | 9.6 | +0.037 |
| ss, 105 C, 1.71 V, low passives | 27 (+0.46 %) | 1.31 | 1.44 | 88.3 | 9.7 | +0.001 |
| ff, -40 C, 1.89 V, high passives | 8 (-0.57 %) | 1.40 | 0.50 | 111.4 | 12.6 | -0.010 |

Every clock now runs at every crossed corner, and the centre clock stays within 0.05 UI of the eye
centre except at sf and -40 C. At ss and -40 C the DAC's top code only just reaches 625 MHz (624.8
MHz at code 31), so no code is left to spare there. The clock path of design note 28 loads the
injected tails a little more and raised the code nearest 625 MHz by one at tt and ss, and by three
at this corner (code 28 in the ring DAC's own runs of design note 29). Pushing at both cold corners misses its
limit. These misses stand on the pending list.

### 3.5 Drawn oscillator block

layout/ilo.py draws the ring (its four stages on the corners of a square, stages 2 and 3 the turned
copies of stages 0 and 1), the ring DAC (its unit arrays spread along their rows against gradients,
with dummy poly at the row ends and a tap strip between every two rows) and the pulse generator (two
mirrored halves). `signoff run signoff/tuslockrx_ilo.toml` checks the three with the kit's KLayout
deck, Magic's full rules and the LVS match, and runs the bench ilo on the block alone: the
clean-clone run of commit 033e195 ended SIGNOFF PASS. The plot is doc/layout_ilo.png (made by
`make layout`). Areas and the block alone (bench ilo, extracted):

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| DAC range, block alone, pulse generator idle (MHz) | 518.6 to 743.9 | 471.4 to 640.3 | 578.3 to 849.0 |  |
| code nearest 625 MHz | 16 | 28 | 6 |  |
| codes to spare, the smaller side | 15 | 3 | 6 | at least 2 |

| Cell | Area (um2) | Size (um) |
|---|---|---|
| ring | 8309.5 | 89.1 x 93.2 |
| ring_dac | 62211 | 228.7 x 272.0 |
| pulse_gen | 1303.1 | 34.4 x 37.9 |

Wiring capacitance of the extracted cells (Magic, capacitance to every other net summed, fF):

| Net | p0 | p1 | p2 | p3 | p4 | p5 | p6 | p7 | injp | injn | ictl |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ring | 25.2 | 24.9 | 25.2 | 26.2 | 26.0 | 26.6 | 26.0 | 25.1 | 20.4 | 20.4 | 82.2 |
| pulse_gen | | | | | | | | | 14.8 | 15.6 | |

The schematic gave each phase 10 fF and each injected tail 9 fF. The drawn ring ran a quarter slower
on the schematic's sizes, so its tails went from six to nine units (the injected tails and the step
from four to six), and the DAC's last diode from 101 to 97 units; the replica stages of edge_det
and clkbuf carry the extracted phase wiring, and the clkbuf trim capacitors went from 48 to about
24 fF (design note 34). The figures that the drawn block moved, schematic (commit 8e0f6ff) against
extracted (commit dbf16d5):

| Figure | schematic tt, ss, ff | extracted tt, ss, ff | Limit |
|---|---|---|---|
| DAC range (MHz) | 500-743, 454-656, 558-841 | 520-745, 472-641, 580-851 | covers 625 |
| code nearest 625 MHz | 17, 27, 8 | 15, 28, 6 | 2 to 29 |
| pushing (%/100 mV) | 0.59, 1.44, 0.50 | 1.18, **4.01**, 1.18 | at most 1.5 |
| lock range, narrow, 1010, smaller side (%) | 12.5, 10, 15 | 10, 5, 10 | at least 4 |
| lock range, wide, 1010, smaller side (%) | 12, 9, 12 | 9, **6**, 9 | at least 8 |
| lock range, narrow, PRBS7, transistors, high side (%) | 1.875, **1.875**, 1.25 | 1.875, **1.875**, 1.25 | at least 2.5 at ss |
| centre clock from the eye centre (UI) | +0.015, +0.026, -0.030 | +0.031, +0.014, -0.034 | within 0.05 |
| rms clock jitter, narrow, model (% UI) | 3.51, 3.56, 2.29 | 2.94, 2.68, 1.93 | at most 2, stretch |
| words flagged in the detuned lane | 10, 22, 0 | 21, 22, 0 | 0 |
| energy per bit (pJ/bit) | 10.04, 9.72, 10.87 | 11.36, 11.55, 11.95 | at most 26 at tt |

Pushing and the wide lock range at ss are new misses of the drawn block and stand on the pending
list with three attempts each: at 1.71 V and 105 C the nine-unit tails run near triode, and the
injected tails carry about 35 fF of wiring against the 9 fF estimated.

### 3.6 CI time

The whole `.ci/run` on a clean clone of commit 033e195, with an empty HOME, took 25 min 38 s of wall
time on 8 cores and 100.6 CPU-minutes (user 5963 s plus system 75 s, from /usr/bin/time), and ended
with exit 0: SIGNOFF OPEN for the lane and SIGNOFF PASS for the drawn block, whose configuration
runs beside the lane's. The run of commit dbf16d5 took 23 min 15 s and 90.6 CPU-minutes, and
that of commit 66a570c (only this README changed after 033e195) repeated every figure in 23 min
36 s and 99.8 CPU-minutes. The table
gives the CPU minutes of each bench in the run of commit 033e195, summed from the CPU seconds that
each deck and model run logs in its run folder (cpu_seconds.txt).

| Bench | tt | ss | ff | Sum |
|---|---|---|---|---|
| model (blocks, model, training) | 12.2 | 12.6 | 13.0 | 37.8 |
| lane (training, lane, model margin) | 15.5 | 13.9 | 23.8 | 53.2 |
| mismatch (eight samples at tt) | 5.0 | | | 5.0 |
| ilo (the drawn block alone) | 0.4 | 0.4 | 0.4 | 1.2 |
| logic, drawn checks, extraction, set-up, tests and bench scripts | about 3.4 | | | 3.4 |

The drawn block costs little: Magic writes about a thousand finger devices for the DAC, and the
benches simulate them merged into multiplied devices (layout/merge.py), which made the DAC sweep
about eight times faster than the netlist as Magic writes it (design note 34). The cuts that got
here earlier are in design note 31. The lane bench takes 14 to 24 CPU-minutes a corner and sets
the wall time, which is under the 30-minute aim on 8 cores. No run limited to two cores
was made; the CPU minutes above put it near 55 minutes of wall time there.

## 4. Use

The project needs ngspice, Icarus Verilog, Yosys, Python 3 with venv, GNU make and `signoff`, the
sign-off command installed on the design machines. `signoff run` judges every row of the
specification at the three corners, and only its last line SIGNOFF PASS means signed off. SIGNOFF
OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.

The commands below do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make test` | draws the oscillator block, runs the project's own tests, then `signoff run` whole on signoff/tuslockrx.toml and, beside it, on signoff/tuslockrx_ilo.toml, and prints the pending list (this is what .ci/run calls) |
| `make layout` | draws ring, ring_dac and pulse_gen into build/gds (layout/ilo.py) with a plot, extracts them (signoff extract) and merges their parallel fingers into build/merged (layout/merge.py) |
| `make ilo` | runs the drawn block alone at one corner (bench ilo: the codes to spare about 625 MHz) |
| `make lane` | runs the lane on transistors at one corner (CORNER=tt, ss or ff) and writes its eye to doc/eye_CORNER.png |
| `make model` | runs the block benches, the model and the training logic on the model at one corner |
| `make logic` | runs the logic bench (cocotb on Icarus Verilog, closed around the word-level lane model) |
| `make crossed` | runs the short block bench at the crossed corners, outside CI |
| `make channel` | regenerates the channel netlist and its loss plot, byte for byte |

## 5. Contents

The folders of the project are listed below.

| Path | Contents |
|---|---|
| circuits/ | one subcircuit a block, and the lane top; the ring's delay cell, ring_stage, has a file of its own because the edge detector and the clock buffer use it as their replica cell |
| rtl/ | the training logic, one SystemVerilog module a file, and its document rtl/README.rst |
| model/ | the bit-by-bit lane model, and the word-level lane model that the logic bench drives |
| channel/ | the channel generator and the netlist it writes |
| benches/ | the bench script and its measurement package, the mismatch bench, the logic bench and the crossed-corner configuration |
| layout/ | the script that draws the oscillator block, the finger merge of its extraction, and the configuration that `signoff extract` reads |
| signoff/ | the two configurations (the lane, and the drawn oscillator block), their locked limits and the pending list |
| doc/ | design review, design notes, the detuning budget and plots |
| tests/ | the project's own tests, with the inputs they use in tests/cases/ |
