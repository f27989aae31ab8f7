# tuslockrx

tuslockrx is one receive lane of a network switch port, 1.25 Gb/s NRZ from the pad to a 10-bit
word, on SKY130 at 1.8 V. Its clock is recovered by a four-stage differential ring at 625 MHz that
data edges pull into lock. An XOR edge detector turns every data transition into a pulse, and a
pulse generator then steers a constant current between the tails of ring stages 3 and 1. These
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
clone of commit 8e597ff, which ended SIGNOFF OPEN with every miss on the pending list. Figures in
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
| DAC code that the logic picked on the model, from transistor probes | 16 | 25 | 8 |  |
| codes probed by the search | 5 | 5 | 5 |  |
| free-running error at that code (%) | -0.50 | +0.26 | -0.05 | -1 to +1 |
| data rate sent, 1.02 % faster than twice the ring (Mb/s) | 1256.4 | 1266.0 | 1262.1 |  |
| PRBS7 bit errors through pads, channel and rail ripple | 0 | 0 | 0 | 0 |
| bits compared after lock | 270 | 280 | 280 | at least 254 |
| centre-clock wander against the data edge grid (UI) | 0.006 | 0.012 | 0.009 | under 0.05 |
| slips against the data edge grid | 0 | 0 | 0 | 0 |
| words flagged early or late, of the compared words | 0 | **27** | 0 | 0 |
| sampling margin, transistors (mV) | 277.3 | 81.0 | 209.5 |  |
| sampling margin, model on the same bits (mV) | 267.6 | 105.7 | 249.7 |  |
| margin agreement (%) | 3.5 | **30.5** | 19.2 | at most 20 |
| rail ripple at the lane's vdd (mVpp) | 173.0 | 184.1 | 224.6 | at least 60 |
| energy per bit, all blocks and the 50 uA reference (pJ/bit) | 8.28 | 7.73 | 9.32 | at most 26 at tt |
| ring start after rstb (ns) | 1.17 | 0.88 | 0.42 | under 10 |
| clock locked to the data grid after rstb (ns) | 13.8 | 2.2 | 13.7 |  |
| termination (ohm) | 99.9 | 116.2 | 84.7 | 84 to 117 |
| CTLE output common mode (V) | 1.282 | 1.260 | 1.303 | 1.2 to 1.35 |

The eye at the slicer input at tt, folded on the recovered centre clocks, is in doc/eye_tt.png
(copied from that run's lane folder). A run of a few hundred bits proves no low error rate, and
ngspice's devices are silent in a transient, so these runs count bits and estimate no rate. The
PRBS7 rows are met on the schematic ring. The specification asks for the extracted ring, which
stands open until the ring, DAC and pulse generator are drawn. At ss
the lane decides every bit, but the late sample sits on the crossings in 27 of 28 words, because
the centre clock runs 0.12 UI late there (section 3.2) and the detuning adds about 0.08 UI of
Adler phase.

### 3.2 Blocks on transistors

The model bench measures the blocks at each corner with the bias block in every ring, lock and
clock deck, as the lane has it. Lock ranges are found by three halvings of a 20 % (narrow) or 24 %
(wide) bracket over fixed offsets, each a settled transient with a slip check, so each figure is
the largest offset shown locked. The PRBS7 range uses 220-bit transients judged on wander, slips
and drift between two pattern periods. The table gives the figures of the three corners.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| DAC range, pulse generator idle (MHz) | 499.6 to 754.4 | 455.0 to 670.6 | 556.7 to 850.6 | covers 625 |
| code nearest 625 MHz | 16 | 25 | 8 | 2 to 29 |
| largest DAC step (%) | 1.48 | 1.43 | 1.51 | at most 1.6 |
| smallest DAC step (%) | 1.15 | 0.99 | 1.23 | at least 0.1 |
| trim step (%) | 0.35 | 0.30 | 0.37 |  |
| pushing, bias block in the deck (%/100 mV) | 0.58 | 1.35 | 0.62 | at most 1.5 |
| ring shift, edge held high against low, narrow and wide (%) | 0.0027 | 0.0043 | 0.0035 | under 0.3 |
| idle shift between inj_en low, narrow and wide (%) | 4.3e-07 | 5.2e-07 | 7.0e-07 | under 0.3 |
| lock range, narrow, 1010, low and high side (%) | 15.0, 17.5 | 12.5, 12.5 | 15.0, 17.5 | at least 4 |
| lock range, wide, 1010, low and high side (%) | 15.0, 15.0 | 12.0, 12.0 | 18.0, 18.0 | at least 8 |
| lock range, narrow, PRBS7, transistors, low and high side (%) | 3.12, 1.88 | **3.12, 1.88** | 3.75, 1.88 | at least 2.5 at ss |
| centre clock after the data crossing, 1010 (UI) | 0.442 | 0.624 | 0.274 |  |
| centre clock from the eye centre (UI) | **-0.058** | **+0.124** | **-0.226** | within 0.05 |
| clock phase spacing error (UI) | -0.023 | -0.025 | -0.021 | under 0.04 |
| CTLE boost at 625 MHz over DC, slicers as load (dB) | 10.9 | 11.4 | 10.5 | at least 7 at ss |
| slicer decision time, 20 mV (ps) | 222 | 287 | 167 | at most 300 |
| back-end word and flag errors | 0 | 0 | 0 | 0 |
| count strobe: wrong or stray div | 0 | 0 | 0 | 0 |

### 3.3 Model and training

The model figures below are those of the model bench at each corner, on that corner's block
figures. The BER estimate assumes a slicer offset of 20 mV (the mismatch row's limit), 2 mV rms of
slicer noise, 2 mV rms of white rail noise and 0.01 UI rms of random clock jitter, with 60 mVpp of
neighbour-lane ripple through the measured pushing. At tt and ff every Gaussian term lies below
1e-300, which the model prints as -300. The training time is the logic in Icarus on the word-level
model with the corner's DAC table, from reset release to the end of the first clean 64-word window
in TRACK. The training trace at tt is in doc/training_tt.png and the bathtub at tt in
doc/bathtub_tt.png (both made from that run's model folder at tt, the trace by `python -m model
training`). The model's PRBS7 range (about 3 to 4 %) is wider than the transistors' (1.88 % on the
high side), so the model is optimistic on PRBS7 pull; the BER row is judged with the 1 % residual
error, inside both.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| training time, reset to narrow lock (us) | 12.62 | 12.65 | 12.62 | at most 15 |
| code the logic picked on the model | 16 | 25 | 8 |  |
| free-running error at that code, transistors (%) | -0.50 | +0.26 | -0.05 | -1 to +1 |
| BER estimate, PRBS7, 200 ppm, 1 % residual (log10) | -300 (floor) | -267 | -300 (floor) | at most -12 |
| smallest sampled margin in that run (mV) | 296 | 165 | 221 |  |
| lock range, narrow, PRBS7, model, low and high side (%) | -4.35, 3.86 | -3.86, 3.10 | -4.25, 4.13 | stretch |
| rms clock jitter, narrow (% UI) | **3.85** | **3.92** | **2.29** | at most 2, stretch |
| rms clock jitter, wide (% UI) | 3.56 | 3.76 | 2.55 | stretch |
| slips in 1e6 PRBS7 bits, 1 % ramp, drift loop on | 0 | 0 | 0 | 0 |
| slips in 1e6 PRBS31 bits, 1 % ramp, drift loop on | 0 | 0 | 0 | 0 |

### 3.4 Logic, mismatch and crossed corners

The logic bench (`make logic`, cocotb 2.0.1 on Icarus Verilog 13, closed around model/words.py)
ran 23 cases with no failure, raised cal_timeout on both failing DAC ranges, and left no output
unknown after reset, in 2.6 minutes. Its cases are listed in rtl/README.rst section 10.

The mismatch bench ran eight fixed-seed samples at tt. The largest DAC frequency step, from DC tail
currents and the ring's fitted slope, lay between 1.40 and **1.81 %**, four samples above the
1.6 % limit (pending). The worst of the six slicers' offsets lay between 4.7 and 17.2 mV, under 20.

The short block bench ran once at the crossed corners outside CI (`make crossed`, on commit
73f4d60, whose circuits differ from this one in comments only). The table gives what it measured.

| Corner | Code (error) | DAC step max (%) | Pushing (%/100 mV) | Termination (ohm) | CTLE boost (dB) | Centre error (UI) |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.71 V | 28 (+0.52 %) | **1.65** | **5.04** | 111.0 | 11.9 | clocks fail, see below |
| sf, -40 C, 1.71 V | 27 (+0.54 %) | **1.67** | **1.75** | 98.1 | 11.3 | **+0.254** |
| ff, 105 C, 1.71 V | 4 (-0.05 %) | 1.19 | 0.51 | 88.6 | 9.4 | **-0.154** |
| ff, 105 C, 1.89 V | 3 (-0.32 %) | 1.19 | 0.38 | 88.6 | 9.6 | **-0.261** |
| ss, 105 C, 1.71 V, low passives | 25 (+0.25 %) | 1.43 | 1.35 | 88.3 | 9.7 | **+0.151** |
| ff, -40 C, 1.89 V, high passives | 8 (-0.05 %) | 1.51 | 0.62 | 111.4 | 12.6 | **-0.219** |

The DAC keeps two codes to spare at every crossed corner. At ss and -40 C the clock buffer's input
inverters lose gain and two clocks stop short of the rail, so the phase-spacing bench fails there. A
mend is described in design note 24 and is not merged yet. Pushing at ss and -40 C also misses.
Both stand on the pending list.

### 3.5 CI time

The whole `.ci/run` on a clean clone of commit 8e597ff, with an empty HOME, took 33 min 50 s of wall
time on 8 cores and 185.7 CPU-minutes (user 11041 s plus system 102 s, from /usr/bin/time). The
table gives the CPU minutes of each bench run, from the first and last file of its run folder
(each run is one single-threaded process, and the machine held about as many runs as cores).

| Bench | tt | ss | ff | Sum |
|---|---|---|---|---|
| model (blocks, model, training) | 30.2 | 29.4 | 31.3 | 90.9 |
| lane (training, lane, model margin) | 25.6 | 23.5 | 30.6 | 79.7 |
| mismatch (eight samples at tt) | 11.4 | | | 11.4 |
| logic (no corner) | 2.6 | | | 2.6 |
| set-up and the project's tests | about 1.7 | | | 1.7 |

This is over the 120 CPU-minutes aimed at for this stage and over the 180 budgeted for the whole
CI with the drawn block, its bench, the flow and four faults still to come. The model bench spends
about a third of its time in the lock-range bisections and the PRBS7 lock bench, and a seventh in the
back-end transient. The lane bench spends about 18 to 25 minutes a corner in the 340-bit transistor lane and about
4 in the block runs for the model's margin. The wall
time is close to the 30-minute aim only because the six long runs go side by side on 8 cores; on 2
cores it would be about 95 minutes.

## 4. Use

The project needs ngspice, Icarus Verilog, Yosys, Python 3 with venv, GNU make and `signoff`, the
sign-off command installed on the design machines. `signoff run` judges every row of the
specification at the three corners, and only its last line SIGNOFF PASS means signed off. SIGNOFF
OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.

The commands below do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make test` | runs the project's own tests, then `signoff run signoff/tuslockrx.toml` whole, and prints the pending list (this is what .ci/run calls) |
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
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design notes, the detuning budget and plots |
| tests/ | the project's own tests, with the inputs they use in tests/cases/ |
