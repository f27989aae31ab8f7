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
The blocks are hand-written SPICE subcircuits on the kit's devices. SystemVerilog logic trains the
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

Every transistor figure below comes from the schematic: the blocks in circuits/ with junction areas
and estimated wire loads, simulated in ngspice with KLU. No block is drawn yet, so no figure comes
from an extracted layout. Model figures come from the bit-by-bit model in model/, whose parameters
are the block figures of the same bench at the same corner. Unless a table names another run, the
figures come from the whole `signoff run signoff/tuslockrx.toml` that `.ci/run` made on a clean
clone of commit 8e0f6ff. That run ended SIGNOFF FAIL only because the margin_agreement row, met at
every corner there, still stood on the pending list. The list was then brought up to date, and a
second clean-clone run, of commit 80b00b2, ended SIGNOFF OPEN with every figure repeated exactly.
The circuits and benches have not changed since. Figures in
bold miss their limit. Those of binding rows stand on the pending list with their reason and
attempts, and the stretch rows gate nothing.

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
| DAC code that the logic picked on the model, from transistor probes | 17 | 27 | 8 |  |
| codes probed by the search | 5 | 5 | 5 |  |
| free-running error at that code (%) | -0.14 | +0.46 | -0.58 | -1 to +1 |
| data rate sent, 1.02 % faster than twice the ring (Mb/s) | 1261.0 | 1268.6 | 1255.4 |  |
| PRBS7 bit errors through pads, channel and rail ripple | 0 | 0 | 0 | 0 |
| bits compared after lock | 270 | 270 | 280 | at least 254 |
| centre-clock wander against the data edge grid (UI) | 0.003 | 0.002 | 0.012 | under 0.05 |
| slips against the data edge grid | 0 | 0 | 0 | 0 |
| words flagged early or late, of the compared words | **10** of 27 | **22** of 27 | 0 of 28 | 0 |
| sampling margin, transistors (mV) | 233.2 | 205.5 | 254.9 |  |
| sampling margin, model on the same bits (mV) | 230.2 | 194.9 | 285.6 |  |
| margin agreement (%) | 1.3 | 5.1 | 12.0 | at most 20 |
| rail ripple at the lane's vdd (mVpp) | 206.4 | 154.6 | 195.3 | at least 60 |
| energy per bit, all blocks and the 50 uA reference (pJ/bit) | 10.04 | 9.72 | 10.87 | at most 26 at tt |
| ring start after rstb (ns) | 1.04 | 1.85 | 1.15 | under 10 |
| clock locked to the data grid after rstb (ns) | 1.2 | 4.5 | 5.3 |  |
| termination (ohm) | 99.9 | 116.2 | 84.7 | 84 to 117 |
| CTLE output common mode (V) | 1.282 | 1.260 | 1.303 | 1.2 to 1.35 |

The eye at the slicer input at tt, folded on the recovered centre clocks, is in doc/eye_tt.png
(copied from that run's lane folder). A run of a few hundred bits proves no low error rate, and
ngspice's devices are silent in a transient, so these runs count bits and estimate no rate. The
PRBS7 rows are met on the schematic ring. The specification asks for the extracted ring, which
stands open until the ring, DAC and pulse generator are drawn. At tt
and ss the lane decides every bit, but the late sample reaches the crossings in 10 and 22 of 27
words. The centre clock sits within 0.03 UI of the eye centre at zero detuning (section 3.2), and
the data sent 1.02 % fast adds about 0.09 UI of Adler phase, because the transistor PRBS7 range on
that side is only 1.875 %. A centre clock 0.02 UI earlier brought tt to 3 flagged words and left ss
at 22, and was not kept (design note 33).

### 3.2 Blocks on transistors

The model bench measures the blocks at each corner with the bias block in every ring, lock and
clock deck, as the lane has it. Lock ranges are found by three halvings of a 20 % (narrow) or 24 %
(wide) bracket over fixed offsets, each a settled transient with a slip check, so each figure is
the largest offset shown locked. The PRBS7 range uses 220-bit transients judged on wander, slips
and drift between two pattern periods. The table gives the figures of the three corners.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| DAC range, pulse generator idle (MHz) | 500.1 to 742.9 | 454.3 to 656.4 | 558.1 to 840.8 | covers 625 |
| code nearest 625 MHz | 17 | 27 | 8 | 2 to 29 |
| largest DAC step (%) | 1.37 | 1.31 | 1.40 | at most 1.6 |
| smallest DAC step (%) | 1.17 | 1.07 | 1.23 | at least 0.1 |
| trim step (%) | 0.33 | 0.28 | 0.35 |  |
| pushing, bias block in the deck (%/100 mV) | 0.59 | 1.44 | 0.50 | at most 1.5 |
| ring shift, edge held high against low, narrow and wide (%) | 0.0024 | 0.0022 | 0.0045 | under 0.3 |
| idle shift between inj_en low, narrow and wide (%) | 0.0091 | 0.0071 | 0.0095 | under 0.3 |
| lock range, narrow, 1010, low and high side (%) | 12.5, 17.5 | 10.0, 12.5 | 15.0, 17.5 | at least 4 |
| lock range, wide, 1010, low and high side (%) | 15.0, 12.0 | 12.0, 9.0 | 15.0, 12.0 | at least 8 |
| lock range, narrow, PRBS7, transistors, low and high side (%) | 3.12, 1.88 | **3.12, 1.88** | 3.12, 1.25 | at least 2.5 at ss |
| centre clock after the data crossing, 1010 (UI) | 0.515 | 0.526 | 0.470 |  |
| centre clock from the eye centre (UI) | +0.015 | +0.026 | -0.030 | within 0.05 |
| clock phase spacing error (UI) | -0.023 | -0.023 | -0.021 | under 0.04 |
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
training`). The model's PRBS7 range (about 3 to 4 %) is wider than the transistors' (1.25 to 1.88 % on the
high side), so the model is optimistic on PRBS7 pull; the BER row is judged with the 1 % residual
error, inside both.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| training time, reset to narrow lock (us) | 12.63 | 12.63 | 12.64 | at most 15 |
| code the logic picked on the model | 17 | 27 | 8 |  |
| free-running error at that code, transistors (%) | -0.14 | +0.46 | -0.58 | -1 to +1 |
| BER estimate, PRBS7, 200 ppm, 1 % residual (log10) | -300 (floor) | -300 (floor) | -300 (floor) | at most -12 |
| smallest sampled margin in that run (mV) | 278 | 240 | 296 |  |
| lock range, narrow, PRBS7, model, low and high side (%) | -3.93, 3.86 | -3.36, 3.10 | -4.25, 4.13 | stretch |
| rms clock jitter, narrow (% UI) | **3.51** | **3.56** | **2.29** | at most 2, stretch |
| rms clock jitter, wide (% UI) | 3.19 | 3.27 | 1.88 | stretch |
| slips in 1e6 PRBS7 bits, 1 % ramp, drift loop on | 0 | 0 | 0 | 0 |
| slips in 1e6 PRBS31 bits, 1 % ramp, drift loop on | 0 | 0 | 0 | 0 |

### 3.4 Logic, mismatch and crossed corners

The logic bench (`make logic`, cocotb 2.0.1 on Icarus Verilog 13, closed around model/words.py)
ran 23 cases with no failure, raised cal_timeout on both failing DAC ranges, and left no output
unknown after reset, in 2.6 minutes. Its cases are listed in rtl/README.rst section 10.

The mismatch bench ran eight fixed-seed samples at tt. The largest DAC frequency step, from DC tail
currents and the ring's fitted slope, lay between 1.34 and 1.47 %, under the 1.6 % limit. Every
multiplied device passes the kit's mult parameter with m, so an array draws the mismatch of its
own area (design note 29). The worst of the six slicers' offsets lay between 4.7 and 17.2 mV,
under 20.

The short block bench ran once at the crossed corners outside CI (`make crossed`, on the circuits
of commit 8e0f6ff). The table gives what it measured.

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

### 3.5 CI time

The whole `.ci/run` on a clean clone of commit 8e0f6ff, with an empty HOME, took 21 min 48 s of wall
time on 8 cores and 87.7 CPU-minutes (user 5190 s plus system 69 s, from /usr/bin/time), and the
run of commit 80b00b2 took 22 min 53 s and 86.7 CPU-minutes. The table
gives the CPU minutes of each bench run, summed from the CPU seconds that each deck and model run
logs in its run folder (cpu_seconds.txt).

| Bench | tt | ss | ff | Sum |
|---|---|---|---|---|
| model (blocks, model, training) | 11.0 | 10.7 | 11.2 | 32.9 |
| lane (training, lane, model margin) | 14.5 | 13.2 | 20.5 | 48.2 |
| mismatch (eight samples at tt) | 4.0 | | | 4.0 |
| logic (no corner, wall time) | 1.4 | | | 1.4 |
| set-up, the project's tests and the bench scripts | about 1.2 | | | 1.2 |

This is within the 120 CPU-minutes aimed at for this stage, and leaves about 90 of the 180 budgeted
for the whole CI for the extracted block and its bench, the flow and four faults. The cuts that got
here are in design note 31. The transistor lane deck alone takes 11 to 19 minutes a corner and sets
the wall time, which is under the 30-minute aim on 8 cores. On 2 cores the same work would take
about 45 minutes of wall time.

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
