# tuslockrx

tuslockrx is one receive lane of a network switch port, 1.25 Gb/s NRZ from the pad to a 10-bit
word, on SKY130 at 1.8 V. Its clock is recovered by a four-stage differential ring at 625 MHz that
data edges pull into lock. An XOR edge detector turns every data transition into a pulse, and a
pulse generator then steers a constant current between the tails of ring stages 3 and 1. These
tails move in antiphase at twice the ring frequency, so the steered current locks the ring to the
1.25 GHz edge grid of the data. There is no phase detector and no loop filter. Six StrongARM
slicers sample each half-rate bit at -0.25, 0 and +0.25 UI, a two-of-three vote decides it, and a
retimer and a 2:10 deserialiser give the word on a 125 MHz word clock, the ring divided by five.
The blocks are hand-written SPICE subcircuits on the kit's devices.

## 1. Block diagram

The data path runs along the top and the recovered clock along the bottom.

```
 inp/inn ─► rx_term ─► ctle ─┬──────────────► slicer x6 ─► vote ─► retimer ─► deser ─► word[9:0], early, late
                             │                     ▲ ck0..ck7                 ▲          wclk, div[2:0]
                             └─► edge_det ─► pulse_gen ─► ring ─► clkbuf ─────┴──────────┘
                                              ▲ inj_en, wide  ▲ rstb
                                  iref ─► bias ─► ring_dac ◄── code[4:0], trim[1:0]
```

## 2. Ports

The lane top, `lane` in circuits/lane.spice, has the ports below.

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | line from the pad, AC-coupled; the lane sets the common mode at 1.2 V |
| iref | in | 50 uA reference current into the pin |
| code[4:0] | in | ring DAC code |
| trim[1:0] | in | ring trim of a quarter DAC step, moved by the drift loop |
| wide | in | 1 selects the wide injection strength |
| inj_en | in | 0 holds the steered current split, so the ring runs free |
| rstb | in | ring start-up, divider and flag reset, active low |
| word[9:0], wclk | out | received word, word[0] first in time; loaded when wclk falls, sampled on its rising edge |
| early, late | out | an outer sample disagreed with the centre during this word |
| div[2:0] | out | divide-by-5 state 000, 001, 011, 111, 110; the step back to 000 changes two bits |
| vdd, vss | supply | 1.8 V +-5 % |

## 3. Results

RESULTS_TABLE

## 4. Use

The project needs ngspice, Python 3 with venv, GNU make and `signoff`, the sign-off command
installed on the design machines. `signoff run` judges every row of the specification at the three
corners, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything
that failed is on the pending list, signoff/pending, which CI prints.

These two commands do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make lane` | runs the typical lane on transistors, prints bit errors, bits compared and energy per bit, and writes the eye to doc/eye_tt.png |
| `make test` | runs the project's own tests, then `signoff run signoff/tuslockrx.toml` whole, and prints the pending list (this is what .ci/run calls) |

`make model` runs the block benches at one corner (CORNER=tt, ss or ff), and `make channel`
regenerates the channel netlist and its loss plot.

## 5. Contents

| Path | Contents |
|---|---|
| circuits/ | one subcircuit a block, and the lane top |
| channel/ | the channel generator and the netlist it writes |
| benches/ | the bench script, its measurement package and the behavioural stand-ins |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, logic rules, design notes and plots |
| tests/ | the project's own tests, with the inputs they use in tests/cases/ |
