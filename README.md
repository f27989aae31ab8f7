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

Every figure below comes from the schematic: the blocks in circuits/ with junction areas and
estimated wire loads, simulated in ngspice. No block is drawn yet, so no figure comes from an
extracted layout, and the model is not built yet. The lane runs at the DAC code nearest 625 MHz
from the bench's own sweep, because the training logic that will find the code is not built yet.

The lane figures come from the lane bench. The typical column is from `make lane` (`signoff sim
signoff/tuslockrx.toml lane --corner tt`), which took 36 min 45 s of wall time on one core. The ss
and ff columns are from a whole `signoff run signoff/tuslockrx.toml` on this tree, which gave the
same typical figures and took 41 min 41 s for both benches at the three corners on 8 cores.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 bit errors through pads, channel and rail ripple | 0 | 0 | 0 | 0 |
| bits compared after lock | 310 | 310 | 320 | at least 254 |
| rail ripple at the lane's vdd (mVpp) | 136.0 | 149.4 | 154.9 | at least 60 |
| energy per bit, all blocks and the 50 uA reference (pJ/bit) | 7.51 | 7.02 | 8.49 | at most 26 at tt |
| ring start after rstb (ns) | 1.25 | 1.06 | 0.47 | under 10 |
| clock locked after rstb (ns) | 9.0 | 26.1 | 12.1 | |
| termination (ohm) | 99.9 | 116.2 | 84.7 | 84 to 117 |
| CTLE output common mode (V) | 1.280 | 1.257 | 1.301 | 1.2 to 1.35 |
| DAC code used, and its free-running error | 15, -0.32 % | 28, +0.03 % | 4, -0.23 % | |

The eye at the slicer input at tt, folded on the recovered centre clocks, is in doc/eye_tt.png.
A run of a few hundred bits proves no low error rate, and ngspice's devices are silent in a
transient, so these runs count bits and estimate no rate.

The block figures at the three corners come from the model bench in a whole `signoff run
signoff/tuslockrx.toml` on this tree. The wall times are those of `signoff sim
signoff/tuslockrx.toml model --corner C` for one corner at a time.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| DAC range, pulse generator idle (MHz) | 523.5 to 711.7 | 476.4 to 637.4 | 591.5 to 812.5 | covers 625 |
| code nearest 625 MHz | 15 | 28 | 4 | |
| largest DAC step (%) | 1.39 | 1.36 | 1.37 | at most 1.6 |
| smallest DAC step (%) | 0.73 | 0.63 | 0.77 | at least 0.1 |
| pushing (%/100 mV) | 0.78 | **1.57** | 0.93 | at most 1.5 |
| CTLE boost at 625 MHz over DC (dB) | 11.3 | 11.8 | 10.8 | at least 7 at ss |
| lock range, narrow, 1010, low and high side (%) | -6.4, +5.3 | **-3.4, +3.0** | -8.3, +7.5 | at least 4 |
| lock range, wide, 1010, low and high side (%) | -13.5, +9.8 | **-7.5, +5.3** | -17.3, +14.3 | at least 8 |
| ring phase p0 after the data crossing, zero detuning (UI) | 0.38 | 0.47 | 0.34 | |
| clock phase spacing error (UI) | 0.014 | 0.021 | 0.008 | under 0.04 |
| centre clock ck0 after the data crossing, 1010 at the CTLE output (ps) | 354 | 465 | 266 | |
| the same in UI | 0.44 | 0.58 | 0.33 | |
| model bench wall time | 13 min 46 s | 12 min 25 s | 19 min 35 s | |

Figures in bold miss their limit and stand on the pending list with their reason. The lock ranges
are found by bisection over fixed frequency offsets (five transients a side), with an offset counted
as locked only when the ring's phase settles without a slip.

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
