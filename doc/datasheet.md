# tuslockrx receive lane datasheet

## 1. Description

tuslockrx is one receive lane of a network switch port. It takes 1.25 Gb/s NRZ from the pad
and delivers 10-bit words on a 125 MHz word clock, on SKY130 at 1.8 V +-5 % from -40 to 105 C.
The clock is recovered by a four-stage differential ring oscillator at 625 MHz that the data
pulls into lock. An edge detector marks every data transition, and the pulse generator then
steers a constant current between the tails of ring stages 3 and 1. Those tails move in
antiphase at twice the ring frequency, so the ring locks to the 1.25 GHz edge grid of the data
with no phase detector and no loop filter. Six StrongARM slicers sample each half-rate bit at
-0.25, 0 and +0.25 UI, a two-of-three vote decides it, and a retimer and a 2:10 deserialiser
form the word.

The lane is delivered as hand-written SPICE subcircuits on the PDK's devices (circuits/), with
the ring, its DAC and the pulse generator also drawn (layout/ilo.py), the training logic in
synthesisable SystemVerilog (rtl/), and a bit-by-bit Python model (model/) whose parameters are
taken from the block benches of each corner. The channel in every figure is the project's own
model of 75 cm of FR4 backplane with two connectors, 14 dB down at 625 MHz (doc/channel_loss.png),
and no compliance with a standard is claimed.

## 2. Block diagram

The data path runs along the top and the recovered clock along the bottom.

```
 inp/inn ─► rx_term ─► ctle ─┬──────────────► slicer x6 ─► vote ─► retimer ─► deser ─► word[9:0], early, late
                             │                     ▲ ck0..ck7                 ▲          wclk, div[2:0], sack ◄─ strobe
                             └─► edge_det ─► pulse_gen ─► ring ─► clkbuf ─────┴──────────┘
                                 ▲ inj_en, wide              ▲ rstb
                                  iref ─► bias ─► ring_dac ◄── code[4:0], trim[1:0]
```

The blocks are listed below with their job.

| Block | Job |
|---|---|
| rx_term | 100 ohm differential termination in res_high_po, centre tap at two thirds of vdd |
| ctle | one source-degenerated stage, tail current from a V/R replica so the load drop tracks the load |
| edge_det | data and a copy delayed by one replica ring cell, presented as current-mode pairs |
| pulse_gen | XOR of the two pairs in two switch levels, steering a step current between two ring tails |
| ring | four differential current-starved stages, eight phases 45 degrees apart, start-up device |
| ring_dac | 5-bit DAC of nearly equal frequency steps and two trim bits of a quarter step |
| clkbuf | ring phases to CMOS clocks through current-mode converters, replica trim of the mean latency |
| slicer | StrongARM with NAND SR latch, six in all |
| vote, retimer, deser | two-of-three vote, 1:2 retimer, 2:10 deserialiser and divide-by-5 word clock |
| bias | mirrors the 50 uA reference into the CTLE replica, pulse_gen and ring_dac |

## 3. Pins

### 3.1 Lane

The lane top, `lane` in circuits/lane.spice, has the pins below.

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | line from the pad, AC-coupled; the lane sets the common mode at two thirds of vdd |
| iref | in | 50 uA reference current into the pin |
| code[4:0] | in | ring DAC code |
| trim[1:0] | in | ring trim, a quarter of one code step |
| wide | in | 1 selects the wide injection setting |
| inj_en | in | 0 holds the steered current on its idle tail, so the ring runs free |
| rstb | in | ring start-up, divider and flag reset, active low |
| strobe | in | count strobe, a toggle from the logic, synchronised by two ring-clocked flops |
| word[9:0] | out | received word, word[0] first in time, loaded when wclk falls |
| wclk | out | word clock, the ring divided by five, high for three ring cycles and low for two |
| early, late | out | an outer sample disagreed with the centre during this word |
| div[2:0] | out | divide-by-5 state (000, 001, 011, 111, 110) latched at the synchronised strobe |
| sack | out | toggles once for each synchronised strobe, presented with div |
| vdd, vss | supply | 1.8 V +-5 % |

### 3.2 Training logic

The logic top, `tuslock_logic` in rtl/, drives code, trim, wide, inj_en, rstb and strobe, and
samples word, early, late, div and sack on the rising edge of wclk. Its other pins are below.

| Pin | Direction | Width | Function |
|---|---|---|---|
| refclk | in | 1 | reference clock, 125 MHz |
| rst_n | in | 1 | reset, active low, asserted asynchronously |
| addr, wdata, write | in | 3, 16, 1 | register port |
| rdata | out | 16 | register read data, one refclk cycle after addr |
| pattern | out | 10 | PRBS test pattern on refclk |
| state | out | 3 | 0 RESET, 1 CAL, 2 ACQ, 3 TRACK, 4 FAIL |
| cal_timeout | out | 1 | CAL found no code within 1 % of 625 MHz, or its count never arrived |
| lock_timeout | out | 1 | four acquisitions failed |
| locked | out | 1 | a clean 64-word window was seen in TRACK |

## 4. Operating conditions

Every figure of this datasheet is taken at one of the corners below unless its table says
otherwise. The crossed corners of section 12 cover the rest of the operating range.

| Corner | Process | vdd (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 | 27 | typical |
| ss | slow | 1.71 | 105 | high |
| ff | fast | 1.89 | -40 | low |

The far end is 50 ohm and 800 mVppd with 100 ps edges. Three neighbouring lanes load the shared
rail through a package R and L with seeded current steps, which gives 147 to 155 mVpp of ripple
at the lane's vdd in the lane runs. iref is 50 uA.

## 5. Modes

The injection has three settings, selected by inj_en and wide.

| inj_en | wide | Setting | Used in |
|---|---|---|---|
| 0 | x | ring runs free, the steered current held split | RESET, CAL, FAIL |
| 1 | 1 | wide injection, acquisition | ACQ |
| 1 | 0 | narrow injection, tracking | TRACK |

A pulse swaps the two injected tails exactly, so the idle ring runs at the same frequency in
all three settings (mode shift under 0.03 %, section 8.2). Registers 0 and 1 can override code,
trim, inj_en and wide while the sequencer runs on, and register 0 selects PRBS7 or PRBS31 for the
generator and the checker.

## 6. Registers

The registers are 16 bits wide on refclk. Reset values of the control fields are given in
parentheses.

| Addr | Name | Access | Fields |
|---|---|---|---|
| 0 | CONTROL | rw | [0] enable (1), [1] mode override (0), [2] inj_en value, [3] wide value, [4] DAC override (0), [5] PRBS31 select (0), [6] write 1 to clear the error count |
| 1 | DAC | rw | [4:0] code value (16), [6:5] trim value (0) |
| 2 | STATUS | ro | [2:0] state, [3] cal_timeout, [4] lock_timeout, [5] locked, [6] checker synced, [8:7] failed acquisitions |
| 3 | CODE | ro | [4:0] code, [6:5] trim, as driven to the lane |
| 4 | COUNT | ro | last count of CAL (1280 at 625 MHz) |
| 5 | FLAGGED | ro | flagged words in the last 64-word window |
| 6 | TRANSITIONS | ro | transitions in the last 64-word window |
| 7 | ERRORS | ro | PRBS error count, saturating at 65535 |

## 7. Training

After rst_n is released the logic holds rstb low for 0.51 us of bias settling, then searches
the DAC code MSB first. Each trial counts ring cycles over a window of 256 refclk periods
(2.048 us) as five times the word clocks plus the change of div, so a window holds 1280 counts
at 625 MHz. The code counted nearest 1280 is kept. ACQ opens the input in wide injection, pulls
in for 16 refclk cycles and then judges lock over 64-word windows: fewer than 4 flagged words
and at least 128 transitions. TRACK runs narrow injection, and its drift loop steps trim by one
when the early flags lead the late ones by two in a block of 4096 words, and the code when trim
wraps. Loss of lock in TRACK (16 or more flagged words in 64, or fewer than 128 transitions)
returns to ACQ, and four failed acquisitions end in FAIL with lock_timeout. A DAC range that
misses 625 MHz ends CAL in FAIL with cal_timeout. The full rules are in rtl/README.rst.

The training trace below was taken at tt. Its source is the training logic in Icarus on the
word-level lane model with the DAC table of that corner's block runs.

![Training trace at tt](training_tt.png)

The training time from the release of rst_n to the end of the first clean window in TRACK is
given in section 8.3. A search that ends on code 0 spends a sixth window, 14.87 us on the
nominal table of the logic bench.

## 8. Performance

Each table names its run and its source. "Extracted" means the ring, its DAC and the pulse
generator as extracted from their layout (Magic, capacitance only) with every other block from
its schematic, with junction areas and estimated wire loads. "Schematic" means blocks from
their schematics alone. "Model" means the bit-by-bit model with that corner's block figures.
The runs are listed in section 13. Figures in bold miss their limit and stand in section 14.

### 8.1 Lane on transistors

The whole lane runs PRBS7 from the far end through the channel, the pads and a rail shared with
three neighbour lanes, at the DAC code that the training logic picked on the model with the
ring frequencies of five transistor probes. The data is sent 1 % plus 200 ppm faster than twice
the ring's probed free-running frequency. About 40 bits run in wide injection, then narrow. Lock
is judged against the grid of the data sent over the whole compared window. Source: extracted,
run R1.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| DAC code picked by the logic on the model | 15 | 28 | 6 | |
| free-running error at that code (%) | -0.43 | +0.17 | +0.07 | -1 to +1 |
| data rate sent (Mb/s) | 1257.4 | 1264.9 | 1263.6 | |
| bits sent, of which in wide injection | 340, 40 | 340, 40 | 340, 40 | |
| PRBS7 bits compared after lock | 270 | 280 | 280 | at least 254 |
| PRBS7 bit errors | 0 | 0 | 0 | 0 |
| centre-clock wander against the data grid (UI) | 0.010 | 0.011 | 0.010 | |
| slips against the data grid | 0 | 0 | 0 | 0 |
| words flagged early or late, of the compared words | **21 of 27** | **22 of 28** | 0 of 28 | 0 |
| flagged words, scaled to 64 | 49.8 | 50.3 | 0 | |
| logic's lock rule met on the lane's flags (fewer than 4 in 64) | **0** | **0** | 1 | |
| lock kept by the logic's rule (fewer than 16 in 64) | **0** | **0** | 1 | |
| sampling margin, transistors (mV) | 214.0 | 165.5 | 244.9 | |
| sampling margin, model on the same bits (mV) | 218.7 | 195.5 | 284.9 | |
| margin agreement (%) | 2.2 | 18.2 | 16.3 | at most 20 |
| rail ripple at the lane's vdd (mVpp) | 154.6 | 146.9 | 155.4 | at least 60 |
| energy per bit, all blocks and the 50 uA reference (pJ/bit) | 11.36 | 11.55 | 11.95 | at most 26 at tt |
| ring start after rstb (ns) | 0.94 | 1.18 | 0.69 | under 10 |
| clock locked to the data grid after rstb (ns) | 18.7 | 3.6 | 5.3 | |
| termination (ohm) | 99.9 | 116.2 | 84.7 | 84 to 117 |
| CTLE output common mode (V) | 1.282 | 1.260 | 1.303 | 1.2 to 1.35 |

Every bit is decided at every corner, but at tt and ss the late sample reaches the crossings in
most words. The lock rule of the logic (section 7) would then not accept the lock, and a lane at
this residual would not leave ACQ. The cause is the Adler phase of the 1.02 % detuning on the
side where the transistor PRBS7 range is only 1.875 % (section 8.2). The eye at the slicer input
at tt, folded on the recovered centre clocks, is below. A run of a few hundred bits proves no low
error rate, and ngspice's devices are silent in a transient, so these runs estimate no rate.

![Eye at the slicer input, tt](eye_tt.png)

### 8.2 Clock path

The clock path is measured block by block with the bias block in every deck, as the lane has it.
Lock ranges are the largest fixed offset shown locked in a settled 1010 transient with a slip
check. Each search tries the row's limit first (4 % narrow, 8 % wide, 2.5 % PRBS7) and then
halves towards the outer bracket or towards zero, so a met row is a tested offset. A PRBS7 trial
in narrow injection settles one pattern period and keeps the worst of four data start phases,
judged on wander, slips and drift by the function that also judges the model's PRBS7 range.
Source: extracted, run R1.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| DAC range, injection idle (MHz) | 519.5 to 745.0 | 472.0 to 640.9 | 579.7 to 850.8 | covers 625 |
| code nearest 625 MHz | 15 | 28 | 6 | 2 to 29 |
| largest DAC step (%) | 1.27 | 1.18 | 1.32 | at most 1.6 |
| smallest DAC step (%) | 1.05 | 0.71 | 1.15 | at least 0.1 |
| trim step (%) | 0.29 | 0.21 | 0.30 | |
| free-running error after training (%) | -0.43 | +0.17 | +0.07 | -1 to +1 |
| pushing (%/100 mV) | 1.18 | **4.01** | 1.18 | at most 1.5 |
| lock range, narrow, 1010, low and high side (%) | 10, 14 | 6, 8 | 10, 18 | at least 4 |
| lock range, wide, 1010, low and high side (%) | 10, 8 | **6, 6** | 10, 12 | at least 8 |
| wide range over narrow range, smaller sides | **0.8** | **1.0** | **1.0** | at least 1.5 |
| lock range, narrow, PRBS7, low and high side (%) | 2.5, 1.875 | **2.5, 1.875** | 2.5, 1.25 | at least 2.5 at ss |
| ring shift, edge held high against low, both modes (%) | 0.007 | 0.003 | 0.055 | under 0.3 |
| idle shift between the injection settings (%) | 0.012 | 0.019 | 0.021 | under 0.3 |
| centre clock after the data crossing, 1010 (UI) | 0.531 | 0.514 | 0.466 | |
| centre clock from the eye centre (UI) | +0.031 | +0.014 | -0.034 | within 0.05 |
| clock phase spacing error (UI) | -0.029 | -0.025 | -0.030 | under 0.04 |
| count strobe, div latched wrong or changing | 0 | 0 | 0 | 0 |

Pushing and the wide range miss at ss because the nine-unit ring tails run near triode at
1.71 V and 105 C, and the injected tails carry about 35 fF of drawn wiring. Wide mode lengthens
the pulse instead of raising the step, so it is no wider than narrow at any corner. The ring also
moves with the density of the injection pulses, by 1.71, 0.61 and 2.10 % between pulse duties of
0, 25 and 50 % at tt, ss and ff (make density's bench as it ran in the model bench of commit
555b948, extracted, design note 41), and under PRBS7 it runs slow, so the PRBS7 range is short on
the fast side.

### 8.3 Model and training

The model runs PRBS7 in narrow injection with the 1 % residual error and 200 ppm offset towards
the smaller side of the range, 60 mVpp of neighbour-lane ripple through the measured pushing,
and the measured clock latency. The BER estimate integrates the Gaussian terms of the sampled
margins with the noise and jitter stated in the table. It integrates each term over +-8 sigma
only and prints -300 where every term lies beyond that grid, so -300 is the edge of the grid and
not a resolved figure (section 14). Source: model, with that corner's block figures of run R1.
The training time is the logic in Icarus on the word-level lane model with the corner's DAC
table.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| training time, reset to narrow lock (us) | 12.70 | 12.72 | 12.70 | at most 15 |
| code picked on the model | 15 | 28 | 6 | |
| BER estimate, PRBS7, 200 ppm and 1 % residual (log10) | -300 | -300 | -300 | at most -12 |
| assumed slicer offset (mV) | 20 | 20 | 20 | |
| assumed slicer noise and white rail noise (mV rms each) | 2 | 2 | 2 | |
| assumed random clock jitter (UI rms) | 0.01 | 0.01 | 0.01 | |
| smallest sampled margin of that run (mV) | 265.8 | 208.4 | 295.5 | |
| bits of the BER run, of which settling | 8128, 1016 | 8128, 1016 | 8128, 1016 | |
| lock range, narrow, PRBS7, model, low and high side (%) | 2.61, 2.80 | 2.02, 2.31 | 2.82, 3.12 | |
| slips in 1e6 PRBS7 bits, 1 % ramp, drift loop on | 0 | 0 | 0 | 0 |
| slips in 1e6 PRBS31 bits, 1 % ramp, drift loop on | 0 | 0 | 0 | 0 |
| trim steps in those runs, PRBS7 and PRBS31 | 0, 0 | 2, 5 | 0, 1 | |
| vertical eye within 0.05 UI of the eye centre, PRBS7 (mV) | 275.7 | 264.9 | 294.1 | at least 40 |

The vertical eye comes from the front-end bench. Its 40 mV limit is the margin that
the stated 20 mV offset and 2 plus 2 mV rms of noise need at 1e-12. The model's PRBS7 range is
wider than the transistors' on the high side, so the model is optimistic on PRBS7 pull. The BER
row is judged with the 1 % residual error, inside both. The bathtub at tt is below.

![Bathtub at tt](bathtub_tt.png)

### 8.4 Jitter of each injection mode

The rms jitter of the recovered centre clock is taken from the model's PRBS7 run with ripple,
slicer noise and the measured pushing, once in each injection mode. Source: model, run R1.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| rms clock jitter, narrow (% UI) | **2.83** | **2.77** | 1.95 | at most 2 (stretch) |
| rms clock jitter, wide (% UI) | 2.12 | 2.54 | 1.62 | |

### 8.5 Front end and back end

The front end and the back end are schematic blocks. The CTLE boost is taken in an AC run with
the six slicers and the edge detector as its load, in the worst slicer state. Source:
schematic, run R1.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| CTLE boost at 625 MHz over DC (dB) | 10.9 | 11.4 | 10.5 | at least 7 at ss |
| slicer decision time for 20 mV (ps) | 222 | 287 | 167 | at most 300 |
| vote, retimer and deser word and flag errors | 0 | 0 | 0 | 0 |
| setup time of the word to the next rising edge of wclk (ns) | 3.32 | 3.35 | 3.29 | |
| latest word change, from the falling edge of wclk (ps) | -109 | -147 | -74 | |

### 8.6 Mismatch

Eight fixed-seed mismatch samples are run at tt with the PDK's mismatch models. The DAC step is
taken from DC tail currents and the ring's fitted slope, and each slicer's offset by bisection.
Source: extracted DAC and ring, schematic slicers, run R1.

| Figure | Least | Greatest | Limit |
|---|---|---|---|
| largest DAC frequency step (%) | 1.25 | 1.32 | at most 1.6 |
| worst slicer offset of the six (mV) | 4.7 | 17.2 | at most 20 |

## 9. Training logic

### 9.1 Verification

The logic bench runs the RTL in Icarus Verilog 13 with cocotb 2.0.1, closed around the
word-level lane model, with fixed seeds. Its cases are listed in rtl/README.rst section 10.
Source: run R1.

| Figure | Value | Limit |
|---|---|---|
| cases | 27 | at least 6 |
| failed cases | 0 | 0 |
| cal_timeout on both DAC ranges that miss 625 MHz | 1 | 1 |
| outputs unknown at any refclk edge from reset to TRACK | 0 | 0 |

### 9.2 Implementation

The logic is taken through the stock OpenROAD flow on sky130hd by benches/flow, and timed with
OpenSTA on the routed design with its extracted parasitics at the slow and the fast library,
with a derate of 5 % early and late. Source: run R1.

| Figure | Value | Limit |
|---|---|---|
| word clock period constrained, refclk period (ns) | 5.82, 8.0 | at most 6.4 |
| derate, early and late (%) | 5 | at least 5 |
| detailed-route violations | 0 | 0 |
| worst setup slack, slow library ss_100C_1v60, maximum RC (ns) | +1.007 | at least 0 |
| worst hold slack, slow library (ns) | +0.085 | at least 0 |
| worst setup slack, fast library ff_n40C_1v95, minimum RC (ns) | +2.535 | at least 0 |
| worst hold slack, fast library (ns) | +0.100 | at least 0 |
| cells, including taps | 3223 | |
| cell area, core area (um2) | 29353, 62167 | |

wclk has its real waveform, high for three ring cycles and low for two. Its period is that of
the fastest ring that the DAC and trim can set at ff (850.8 MHz at code 31, about 858 MHz with
trim 3), and it must follow every change of the clock path. word, early, late, div and sack are
launched from the falling edge of wclk with the lane's measured delays (they settle 36 to 197 ps
before that edge at tt, ss and ff). The crossings between refclk and wclk are bounded at one word
clock period, and rst_n is asynchronous.

## 10. Energy

The lane's energy per bit is given in section 8.1 at every corner (run R1). Each block's share
was read from lane runs whose supply pins were metered apart, over the same compared window and
time-weighted. Each block's energy is its mean signed supply current times the lane's vdd, so the
charge that the DAC's capacitance to vdd hands back to the rippling rail is not counted twice.
Source: extracted, runs R4 (tt) and R5 (ss).

| Block | tt (pJ/bit) | ss (pJ/bit) | Budget at tt (mA) |
|---|---|---|---|
| rx_term | 0.055 | 0.042 | |
| ctle | 2.186 | 1.538 | 3.0 |
| edge_det, pulse_gen | 2.337 | 2.692 | 2.0 |
| ring, ring_dac, bias | 1.774 | 2.011 | 2.5 |
| clkbuf | 3.286 | 3.658 | 3.0 |
| slicers (six) | 0.802 | 0.768 | 1.5 |
| vote, retimer, deser | 0.843 | 0.770 | 1.0 |
| 50 uA reference | 0.071 | 0.067 | |
| lane | 11.355 | 11.546 | 13.0 |

pulse_gen draws almost nothing from vdd, because its steered current flows through the ring's
loads and is counted with the ring. There is no split at ff. The meters change the solver's step
sequence, and the metered lane stalled at ff (and, with the meters grouped, at tt), so the
signed-off lane runs unmetered and the split is not part of the sign-off. The lane's limit is
26 pJ/bit at tt.

## 11. Area

The ring, its DAC and the pulse generator are drawn by layout/ilo.py and pass the PDK's KLayout
deck, Magic's full rule deck and the LVS match (run R3). Their areas are below, with the area of
the logic from the flow.

| Part | Area (um2) | Size (um) |
|---|---|---|
| ring | 8309.5 | 89.1 x 93.2 |
| ring_dac | 62211 | 228.7 x 272.0 |
| pulse_gen | 1303.1 | 34.4 x 37.9 |
| training logic, core of the flow | 62167 | cells 29353 um2, placed at 40 % utilisation |

The other blocks are not drawn.

## 12. Crossed corners

The short block bench was run at the six crossed corners below, outside CI (`make crossed`,
run R2). Source: extracted. The first table gives the clock figures and the second the other
blocks.

| Corner | Code (error) | Codes to spare | DAC range (MHz) | DAC step max, min (%) | Pushing (%/100 mV) | Centre error (UI) |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.71 V | **31 (-4.19 %)** | **0** | 416.6 to 598.8 | 1.40, 0.96 | **7.79** | **+0.074** |
| sf, -40 C, 1.71 V | 30 (+0.16 %) | **1** | 423.8 to 633.1 | 1.45, 1.02 | **5.21** | **-0.086** |
| ff, 105 C, 1.71 V | 1 (-0.43 %) | **1** | 616.0 to 827.7 | 1.03, 0.85 | 0.58 | **+0.087** |
| ff, 105 C, 1.89 V | 1 (+0.38 %) | **1** | 620.9 to 840.8 | 1.04, 0.89 | 0.46 | +0.048 |
| ss, 105 C, 1.71 V, low passives | 28 (+0.17 %) | 3 | 472.0 to 640.8 | 1.18, 0.71 | **4.01** | +0.001 |
| ff, -40 C, 1.89 V, high passives | 6 (+0.08 %) | 6 | 579.8 to 850.9 | 1.32, 1.15 | 1.18 | -0.020 |
| Limit | reaches 625 MHz | at least 2 | | max at most 1.6 | at most 1.5 | within 0.05 |

| Corner | Termination (ohm) | CTLE boost (dB) | CTLE common mode (V) | Slicer decision (ps) | Clock spacing error (UI) |
|---|---|---|---|---|---|
| ss, -40 C, 1.71 V | 111.0 | 11.85 | 1.286 | 274.3 | -0.033 |
| sf, -40 C, 1.71 V | 98.1 | 11.26 | 1.244 | 240.6 | -0.033 |
| ff, 105 C, 1.71 V | 88.6 | 9.37 | 1.223 | 214.9 | -0.022 |
| ff, 105 C, 1.89 V | 88.6 | 9.63 | 1.287 | 188.6 | -0.021 |
| ss, 105 C, 1.71 V, low passives | 88.3 | 9.71 | 1.248 | 286.6 | -0.025 |
| ff, -40 C, 1.89 V, high passives | 111.4 | 12.56 | 1.322 | 167.3 | -0.030 |

At ss and -40 C no code reaches 625 MHz, and three corners keep only one code to spare, so the
DAC span falls short at both ends. Pushing misses at both cold corners and at ss with low
passives, and the centre clock lies more than 0.05 UI from the eye centre at both cold corners
and at ff, 105 C, 1.71 V.

## 13. Runs

Every figure above comes from one of the runs below.

| Run | What was run | Figures |
|---|---|---|
| R1 | `.ci/run` on a clean clone of commit 1f88329 with an empty HOME and CI=true: the project's tests, then `signoff run signoff/tuslockrx.toml` whole (benches model, lane, frontend, mismatch, logic and flow, and the four planted faults), on eight cores shared with two other runs | sections 8, 9, and the lane's total energy |
| R2 | `make crossed` on commit 7b46f26, outside CI, the six crossed corners three at a time | section 12 |
| R3 | `signoff run signoff/tuslockrx_ilo.toml` in the same `.ci/run` as R1: DRC, LVS, extraction and bench ilo of the drawn block, and the planted layout fault | section 11 |
| R6 | the pulse-density bench inside the model bench of commit 555b948 (`signoff sim signoff/tuslockrx.toml model --corner C`), before it moved to make density | the ring against pulse density, sections 8.2 and 14 |
| R4 | `signoff sim signoff/tuslockrx.toml lane --corner tt` on commit 3e2073c, with a supply meter on each instance | section 10, tt |
| R5 | the lane bench at ss in `.ci/run` on a clean clone of commit 5db9623, with a supply meter on each energy group | section 10, ss |

Run R1 ended SIGNOFF OPEN, every failed item on the pending list, and R3 ended SIGNOFF PASS. The
four planted faults of R1 (a slicer input device mis-sized, a CTLE degeneration capacitor a tenth
of its value, the count time-out and watchdogs removed, and the PRBS error count without reset)
were each caught, by slicer_offset_mismatch, eye_centre, logic_failures and logic_reset_unknowns,
and the layout fault of R3 (a DAC copy array one unit short) by the LVS of ring_dac. The whole of
`.ci/run` took 33 min 39 s of wall time and 166.4 CPU-minutes (user 9907 s and system 75 s,
/usr/bin/time), on eight cores that two other simulation runs shared. `.ci/run` on a clean clone
of commit 6c6b2bc, which differs from 1f88329 only in documents and pending reasons, gave every
figure the same on eight unshared cores in 26 min 23 s of wall time and 139.8 CPU-minutes (user
8320 s and system 68 s). The lane's figures equal those of the run of commit a496d97 before it. The lock ranges, the PRBS7 ranges and the model's
figures that use them changed, because every lock search now starts at its limit and every PRBS7
trial keeps the worst of four start phases (design note 41), which also doubled the model
bench's CPU time. The CPU time of each bench in the run of commit 6c6b2bc is given below, summed
from the CPU seconds that each deck logs in its run folder.

| Bench | tt | ss | ff | Sum |
|---|---|---|---|---|
| model (blocks, model, training) | 17.8 | 18.4 | 16.7 | 52.9 |
| lane (training, lane, model margin) | 14.6 | 13.3 | 21.3 | 49.2 |
| frontend | 0.1 | 0.1 | 0.1 | 0.3 |
| mismatch (eight samples at tt) | 4.7 | | | 4.7 |
| logic (wall time, run of commit a496d97) | 1.5 | | | 1.5 |
| flow (on commit 699de82, /usr/bin/time) | 11.9 | | | 11.9 |

The lane bench sets the wall time, and the planted faults add about 4 minutes at the end.

## 14. Open items

The items below are not met. Each stands on the pending list (signoff/pending) with its reason
and its recorded attempts, and no release is cut while one stands.

| Item | Figure | Reason |
|---|---|---|
| pushing | 4.01 %/100 mV at ss | ring tails near triode at 1.71 V and 105 C |
| lock range, wide | 6 % at ss | wide mode lengthens the pulse instead of raising the step, and the step source runs in triode at ss |
| wide range over narrow range | 0.8, 1.0 and 1.0 | the same cause as the wide range |
| ring against pulse density | 1.71, 0.61 and 2.10 % | measured outside CI (make density); the pulses' switching slows the ring |
| lock range, narrow, PRBS7 | 1.875 % at ss (high side) | the ring runs slow under PRBS7 pulse density, so the range is off centre |
| flagged words in the detuned lane | 21 and 22 words at tt and ss | Adler phase at 1 % detuning on the short side of the PRBS7 range |
| DAC settling before a count window | not measured on the drawn DAC | the window opens 64 ns after a code change while the DAC still settles |
| crossed corners | section 12 | DAC span, pushing and centre error at the cold corners and ff at 105 C |
| BER estimate resolution | -300 at every corner | the figure is the edge of a +-8 sigma grid, not integrated in log form |
| PRBS31 drift run | 0 slips on a window without the 30- and 31-bit runs | the window from the all-ones start slipped in the review's runs |
| model and transistors compared | margin agreement met | the model is compared at another narrow range and ripple than the lane's, and not yet on phase and flags |
| rms clock jitter, narrow (stretch) | 2.83 % UI at tt | gates nothing |
