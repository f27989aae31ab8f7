# tuslockrx

tuslockrx is one receive lane of a network switch port, 1.25 Gb/s NRZ from the pad to a 10-bit
word, on SKY130 at 1.8 V. Its clock is recovered by a four-stage differential ring at 625 MHz that
data edges pull into lock. An edge detector presents the data and a copy delayed by about 0.45 UI
as current-mode pairs, and the pulse generator's two switch levels form their XOR, so every data
transition steers a constant current between the tails of ring stages 3 and 1 for a pulse. These
tails move in antiphase at twice the ring frequency, so the steered current locks the ring to the
1.25 GHz edge grid of the data. There is no phase detector and no loop filter. Six StrongARM
slicers sample each half-rate bit at -0.25, 0 and +0.25 UI, a two-of-three vote decides it, and a
retimer and a 2:10 deserialiser give the word on a 125 MHz word clock, the ring divided by five.
The blocks are hand-written SPICE subcircuits on the kit's devices. The ring, its DAC and the pulse
generator are also drawn by one script (layout/ilo.py), and every bench simulates them extracted. SystemVerilog logic trains the
lane: it sets the DAC code by a binary search on a count of ring cycles, pulls in with wide
injection, trims the ring in narrow injection to the balance of the outer samples' flags before it
judges lock there, and tracks in narrow injection with a drift loop on the same flags. A bit-by-bit Python model,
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

## 2. Results

The datasheet, doc/datasheet.md, gives every figure at tt, ss and ff with the run that made it
and its source (model, schematic or extracted layout), together with the pins, modes, registers,
training sequence, energy by block, area and crossed corners. The table below gives the main
figures. Transistor figures come from the extracted ring, DAC and pulse generator with every
other block from its schematic. They come from the model and lane benches on commit 2e54926
(datasheet section 13, run R9), whose transistor figures equal those of commit 437d3f2 (run R1),
and the training, trained-lane and logic rows from `.ci/run` on a clean clone of commit 56863fe
(run R13). `.ci/run` on a clean clone of commit 6e27939, limited to two cores (run R18), printed
the same model and lane figures and gives the flow rows. It ended SIGNOFF OPEN on the lane, 48 of
59 rows met and the 11 failed all on the pending list, and SIGNOFF PASS on the drawn block, with
all five planted faults caught and 1125 tests passed, in 101 min 22 s of wall time and 194.1
CPU-minutes, within the 110 minutes aimed at for two cores and the 200 CPU-minutes budgeted. The
same on commit 6d0784c (run R25), which adds make energy, ended the same way with the same
figures and 1134 tests in 96 min 43 s and 190.3 CPU-minutes. On eight cores with nothing else
running, `.ci/run` on a clean clone of commit 68527d5 (run R27) ended the same way in 38 min 46 s
of wall time and 192.4 CPU-minutes. The same on commit 3cdf5f2 (run R31), on a machine whose
decks now take 1.5 to 2.4 times the CPU they took in R27, ended the same way with 1145 tests in
1 h 09 min 23 s and 398.7 CPU-minutes, over the 200 budgeted; the pending list keeps the CPU
budget open (ci_time).

The release run, `signoff run --release` on both configurations of commit 6e27939 (run R19),
ended SIGNOFF FAIL on the lane and SIGNOFF PASS on the drawn block, so no release is cut. The
lane's 11 unmet rows are lane_flagged_words (every corner), lane_trained_lock_rule_met and
lane_trained_lock_kept (ss), lock_range_narrow_prbs7_transistors (ss), drift_slips_prbs31 (every
corner), model_lock_1010_agreement (every corner), model_prbs7_range_agreement,
model_prbs7_phase_agreement and lane_phase_agreement (ff), lane_outer_margin_agreement (ss and
ff) and lane_flag_agreement (every corner). Each stands on the pending list with its best figure,
its analysis and its recorded attempts, and none carries out_of_reach yet. The crossed corners,
the ring against pulse density and the DAC's settling are the project's own open items on the
same list (datasheet section 14). Figures in bold in the table below miss their limit.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 bit errors through channel, pads and rail ripple, bits compared | 0 of 270 | 0 of 270 | 0 of 270 | 0, at least 254 |
| words flagged early or late in the detuned lane | **22 of 27** | **22 of 27** | **14 of 27** | 0 |
| logic's lock rule met on the lane's flags, lock kept | **0, 0** | **0, 0** | **0, 0** | |
| free-running error after training (%) | +0.23 | -0.38 | -0.30 | -1 to +1 |
| lock range, narrow and wide, 1010, smaller side, each search starting at the limit (%) | 8, 18 | 6, 14 | 10, 22 | at least 4 and 8 |
| wide range over narrow range | 2.25 | 2.33 | 2.2 | at least 1.5 |
| lock range, narrow, PRBS7, smaller side, worst of four start phases (%) | 1.25 | **1.875** | 0.625 | at least 2.5 at ss |
| pushing (%/100 mV) | 1.01 | 1.28 | 0.97 | at most 1.5 |
| centre clock from the eye centre at zero detuning (UI) | +0.012 | +0.029 | -0.024 | within 0.05 |
| smallest tail margin over saturation in the clock path (mV) | 365 | 267 | 458 | at least 50 |
| CTLE boost at 625 MHz (dB) | 10.5 | 10.9 | 10.2 | at least 7 at ss |
| energy per bit (pJ/bit) | 10.12 | 9.51 | 11.22 | at most 26 at tt |
| margin agreement, model replaying the lane's record against transistors (%) | 13.4 | 7.9 | 4.4 | at most 20 |
| centre phase, model against transistors in the detuned lane (UI) | 0.005 | 0.001 | **0.046** | within 0.03 |
| signed outer margins, model against transistors, worse side (%) | 14.1 | **32.2** | **38.6** | at most 20 |
| flagged words, model against transistors | **19, 22** | **19, 22** | **19, 14** | within 2 |
| model's 1010 range against the transistors', worst side (bisection steps) | **7** | **6** | **7** | at most 1 |
| model's PRBS7 range against the transistors', worse side (%) | 0.625 | 0.625 | **1.25** | at most 0.625 |
| model's PRBS7 ring phase, 1.02 % fast and slow, against the transistors' (UI) | 0.028 | 0.009 | **0.5** (fast side unlocked on transistors) | within 0.03 |
| training time, logic on the model, data 200 ppm fast (us) | 12.72 | 12.72 | 12.70 | at most 15 |
| trained lane at the logic's code and trim, 1.25 Gb/s plus 200 ppm: bit errors, flagged words | 0, 0 of 18 | 0, **7 of 18** | 0, 1 of 19 | 0 errors, lock rule met |
| BER estimate, model (log10), at the assumed 0.01 UI and at the model's own jitter | -82.1, -22.9 | -77.5, -18.5 | -80.6, -12.2 | at most -12 |
| logic bench on the bit model of each corner, failed of 32 cases | 0 | | | 0 |
| logic in the stock flow, worst setup and hold slack, slow library (ns) | +0.398, +0.151 | | | at least 0 |
| logic in the stock flow, worst setup and hold slack, fast library (ns) | +2.508, +0.125 | | | at least 0 |

The model steps the ring by a phase response per pulse, measured on the extracted block through
the real edge detector, pulse generator, ring and clock buffer for rising and falling edges,
four run lengths and both injection modes, and every model figure of a corner reads one
parameter file written from that corner's block runs (design note 48). Replaying the detuned
lane's own record it meets the locked margin agreement at every corner and the centre phase at
tt and ss. Its 1010 ranges miss the transistors' on the fast side, because the rows for a run of
one bit come from pairs of edges, not from trains, and at ff its PRBS7 range and phase miss for
the same reason; these rows stand on the pending list with their attempts.

The clock path is the triode-load ring stage with its swing held by a replica loop (swing_bias),
the injection set by a step current in both modes, an edge detector whose limiting stages settle
within a bit, and the ring, DAC and pulse generator drawn again (design notes 42 to 47). It fixes
pushing, the wide range and its ratio to the narrow one at every corner, and keeps every tail in
saturation at ss. The lane decides every bit at every corner, but the late sample still reaches
the data crossings in most compared words, because the lane's data is sent 1.02 % fast, on the
side where the transistor PRBS7 range is shortest. lock_rule_met is 1 when the lane's own early
and late flags meet the training logic's lock rule (fewer than 4 flagged words in 64) and
lock_kept is 1 when they stay under its loss-of-lock limit (16 in 64). At
the crossed corners (datasheet section 12) every corner but sf, -40 C, 1.71 V reaches 625 MHz
with five codes or more to spare; pushing and the centre clock miss at ss, -40 C.

The detuned lane, 1.02 % fast, on the block before this one and on this one:

| Detuned lane, 1.02 % | tt | ss | ff |
|---|---|---|---|
| words flagged, previous block (1f88329) | 21 of 27 | 22 of 28 | 0 of 28 |
| words flagged, this block (437d3f2) | 22 of 27 | 22 of 27 | 14 of 27 |
| lock_rule_met and lock_kept, previous block | 0, 0 | 0, 0 | 1, 1 |
| lock_rule_met and lock_kept, this block | 0, 0 | 0, 0 | 0, 0 |
| bit errors, previous block and this block | 0, 0 | 0, 0 | 0, 0 |

## 3. Use

The project needs ngspice, Icarus Verilog, Yosys, the OpenROAD flow scripts with the sky130hd
platform, Magic, netgen, KLayout, Python 3 with venv, GNU make and `signoff`, the sign-off
command installed on the design machines. `signoff run` judges every row of the specification at
the three corners, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, which CI prints.

The two commands below do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make test` | draws the oscillator block, runs `signoff run` whole on signoff/tuslockrx.toml and, beside it, on signoff/tuslockrx_ilo.toml and the project's own tests, and prints both reports, the pending list and the tests' output (this is what .ci/run calls) |
| `make lane CORNER=tt` | runs the lane bench at one corner (the stress run and the trained run on transistors), writes the stress run's eye to doc/eye_CORNER.png whatever its rows say, and exits non-zero when a row misses |

The Makefile also runs single benches at one corner (`make model`, `make ilo`, `make frontend`,
`make logic`, `make flow`), the crossed corners, the pulse-density bench and the one-stage bench
outside CI (`make crossed`, `make density`, `make stage`), the DAC's settling after a code step
(`make settle`), the energy per bit of each block group (`make energy`), CAL's first window
after power-up with rst_n released at three times after the supply ramp (`make startup`), the review's mutants of the logic against its bench (`make mutants`), the drawing
and extraction (`make layout`) and the channel generator (`make channel`).

## 4. Contents

The folders of the project are listed below.

| Path | Contents |
|---|---|
| circuits/ | one subcircuit a block, and the lane top; the ring's delay cell, ring_stage, has a file of its own because the edge detector and the clock buffer use it as their replica cell |
| rtl/ | the training logic, one SystemVerilog module a file, and its document rtl/README.rst |
| model/ | the bit-by-bit lane model, also run a word at a time against the logic bench (model/stream.py) |
| channel/ | the channel generator and the netlist it writes |
| benches/ | the bench script and its measurement package, the mismatch bench, the logic bench, the flow bench, the crossed-corner configuration and the benches outside CI (pulse density, DAC settling, energy by block, start-up, one ring stage) |
| flow/ | the logic's flow settings, constraints and timing script |
| layout/ | the script that draws the oscillator block, the finger merge of its extraction, and the configuration that `signoff extract` reads |
| signoff/ | the two configurations (the lane, and the drawn oscillator block), their locked limits and the pending list |
| doc/ | datasheet, design review, design notes, the detuning budget and plots |
| tests/ | the project's own tests, with the inputs they use in tests/cases/ |
