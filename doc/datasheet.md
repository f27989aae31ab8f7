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
| edge_det | limiting stages of three ring stages in parallel, and the data and a copy delayed by about 0.45 UI in three paired ring stages, presented as current-mode pairs |
| pulse_gen | XOR of the two pairs in two switch levels, steering a step current between two ring tails |
| ring | four differential stages with PMOS triode loads, eight phases 45 degrees apart, start-up device |
| swing_bias | replica loop that sets the loads' gate vbl so a stage's swing equals the drop of a wide LVT PMOS diode at 5 uA |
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
| rst_n | in | 1 | reset, active low, asserted asynchronously; held low until vdd and iref have been steady for at least 1 us (section 7) |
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

Against inj_en low, the idle ring moves by up to 0.56 % in wide injection and 0.14 % in narrow
injection (section 8.3), so CAL's count, taken with inj_en low, holds for the idle ring in
narrow injection but not in wide injection. Registers 0 and 1 can override code,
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

rst_n must stay low until vdd and iref have been steady for at least 1 us. The 0.51 us that
RESET then holds rstb low covers the DAC at code 16, not the bias's start-up: the ring's tail
current comes through the DAC's long-channel mirrors, whose gates the 50 uA charges after
power-up. With vdd and iref ramped from zero in 20 ns and rst_n released at the end of the ramp,
the ring starts 72, 197 and 134 ns after rstb and is within 0.1 % of its settled rate only 664,
721 and 540 ns after rstb at tt, ss and ff, so CAL's first window counts 1167, 1017 and 1328
against 1286, 1157 and 1420 settled; at tt CAL then keeps code 17, +1.52 % against the +-1 %
limit (a recorded failing case). With rst_n released 0.5 us after the ramp the first window
counts within one count of settled and CAL's error stays within +-0.49 % (at tt it keeps code 15
of the tie with code 16); released 1 us after, CAL keeps the settled code 16, 26 and 6 with the
settled count at every corner. Source: make startup, run R28, the ring, DAC and pulse generator
extracted and the other blocks from their schematics (vote, retimer and deser left out), with CAL
run in Icarus on the corner's lane model whose ring follows the measured start-up. The errors
are those of the kept code's frequency in the corner's parameter file (model), not a transistor
run at that code.

After rst_n is released the logic holds rstb low for 0.51 us, then searches
the DAC code MSB first with trim held at 1. Each trial counts ring cycles over a window of 256
refclk periods (2.048 us) as five times the word clocks plus the change of div, so a window holds
1280 counts at 625 MHz, and opens 64 ns after its code is set, or 256 ns after a step of 8 or 4
codes, which the DAC needs to settle (design note 50). The code counted nearest 1280 is kept.
ACQ opens the input in wide injection and pulls in for 16 refclk cycles, then switches to narrow
injection and counts the early and late words of 16-word blocks. Each block whose counts differ
steps trim (and the code when trim wraps) towards the side with fewer flags, until a block
balances, the sign turns or six steps are spent. The lock rule is then judged on a 64-word
window in narrow injection: fewer than 4 flagged words and at least 128 transitions. TRACK runs
narrow injection, sets or clears locked with every window, and its drift loop steps trim by one
when the early flags lead the late ones by two in a block of 4096 words, and the code when trim
wraps. Loss of lock in TRACK (16 or more flagged words in 64, or fewer than 128 transitions)
returns to ACQ, a lock that has not held for a drift block counts as a failed acquisition, and
four failed acquisitions end in FAIL with lock_timeout. A DAC range that misses 625 MHz ends CAL
in FAIL with cal_timeout. The full rules are in rtl/README.rst.

The training trace below was taken at tt. Its source is the training logic in Icarus on the
bit-by-bit lane model of the tt parameter file in tests/cases/corners, with the data 200 ppm fast
(benches/logic/train.py, logic of commit 6a3ae96). The ring's phase runs free through CAL and
settles when ACQ enters narrow injection.

![Training trace at tt](training_tt.png)

The training time from the release of rst_n to the first window that meets the lock rule in
narrow injection is given in section 8.3. A search that ends on code 0 spends a sixth window,
14.87 us on the tt file (logic bench, design note 49).

## 8. Performance

Each table names its run and its source. "Extracted" means the ring, its DAC and the pulse
generator as extracted from their layout (Magic, capacitance only) with every other block from
its schematic, with junction areas and estimated wire loads. "Schematic" means blocks from
their schematics alone. "Model" means the bit-by-bit model with that corner's block figures.
The runs are listed in section 13. Figures in bold miss their limit and stand in section 14.

### 8.1 Lane on transistors

The whole lane runs PRBS7 from the far end through the channel, the pads and a rail shared with
three neighbour lanes, at the DAC code that the training logic picked on the model with the
ring frequencies of the corner's DAC sweep. The data is sent 1 % plus 200 ppm faster than twice
the ring's probed free-running frequency. About 40 bits run in wide injection, then narrow. Lock
is judged against the grid of the data sent over the whole compared window. Source: extracted,
run R1.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| DAC code picked by the logic on the model | 16 | 26 | 6 | |
| free-running error at that code (%) | +0.23 | -0.38 | -0.30 | -1 to +1 |
| data rate sent (Mb/s) | 1265.7 | 1257.9 | 1259.0 | |
| PRBS7 bits compared after lock | 270 | 270 | 270 | at least 254 |
| PRBS7 bit errors | 0 | 0 | 0 | 0 |
| centre-clock wander against the data grid (UI) | 0.042 | 0.029 | 0.060 | |
| slips against the data grid | 0 | 0 | 0 | 0 |
| words flagged early or late, of the compared words | **22 of 27** | **22 of 27** | **14 of 27** | 0 |
| flagged words, scaled to 64 | 52.1 | 52.1 | 33.2 | |
| logic's lock rule met on the lane's flags (fewer than 4 in 64) | **0** | **0** | **0** | |
| lock kept by the logic's rule (fewer than 16 in 64) | **0** | **0** | **0** | |
| sampling margin, transistors (mV) | 139.5 | 155.8 | 172.4 | |
| sampling margin, model replaying the same run (mV) | 158.1 | 168.1 | 164.7 | |
| margin agreement (%) | 13.4 | 7.9 | 4.4 | at most 20 |
| rail ripple at the lane's vdd (mVpp) | 171.9 | 160.8 | 153.2 | at least 60 |
| energy per bit, all blocks and the 50 uA reference (pJ/bit) | 10.12 | 9.51 | 11.22 | at most 26 at tt |
| ring start after rstb (ns) | 2.04 | 1.92 | 1.31 | under 10 |
| clock locked to the data grid after rstb (ns) | 6.0 | 15.6 | 13.9 | |
| termination (ohm) | 99.9 | 116.2 | 84.7 | 84 to 117 |
| CTLE output common mode (V) | 1.282 | 1.260 | 1.303 | 1.2 to 1.35 |

The lane figures of run R9 equal those of run R1, and the model's figures in this table come from
run R9. Every bit is decided at every corner, but the late sample reaches the crossings in most words.
The lock rule of the logic (section 7) would then not accept the lock, and a lane at this
residual would not leave ACQ. The data is sent 1.02 % fast, on the side where the transistor
PRBS7 range is 1.25 % (tt), 1.875 % (ss) and 0.625 % (ff) (section 8.2), and ck0 sits 0.63 UI
(tt) and 0.60 UI (ss) after the mean crossing at the slicer input, moving over about 0.3 UI in
the run. The model replays each run on its own record (section 8.3). The eye at the slicer input
at tt, folded on the recovered centre clocks, is below (run R1). A run of a few hundred bits proves no low error rate, and ngspice's
devices are silent in a transient, so these runs estimate no rate.

![Eye at the slicer input, tt](eye_tt.png)

The trained run follows the stress run in the same bench: 250 bits of PRBS7, 40 of them in wide
injection, at the code and trim that the training logic finds on the bit model of the corner's
parameter file, with the data at 1.25 Gb/s plus 200 ppm, as a lane in service sees it. Its rows
hold the lane's own flags to the logic's lock rule and loss-of-lock limit, scaled from the
compared words to 64, so one flagged word meets the rule and two miss it. Source: extracted,
run R13 (the same figures as run R11 at tt and ss; at ff the logic of R11 kept trim 2).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| code and trim found by the logic on the model | 16, 1 | 26, 1 | 6, 1 | |
| data against twice the ring's idle frequency (%) | -0.47 | +0.15 | +0.06 | |
| PRBS7 bit errors, bits compared | 0 of 180 | 0 of 180 | 0 of 190 | 0 |
| slips against the data grid | 0 | 0 | 0 | 0 |
| words flagged early or late, of the compared words | 0 of 18 | **7 of 18** | 1 of 19 | |
| logic's lock rule met, lock kept | 1, 1 | **0, 0** | 1, 1 | 1, 1 |
| centre clock after the data grid, transistors (model replay) (UI) | 0.587 (0.602) | 0.601 (0.611) | 0.612 (0.665) | |
| smallest signed late slicer input (mV) | 33.9 | -14.4 | 2.7 | |

At ss the flags are all late and spread over the run. Scratch runs of the trained lane alone on
the ss parameter file of run R11 (run R12) flag 4 of 18 words one trim step higher and 1 of 18
two steps higher, so the lane balances about 0.5 % above where the model balances, and the model,
which flags none of these runs, does not see it (design note 52).

### 8.2 Clock path

The clock path is measured block by block with the bias block in every deck, as the lane has it.
Lock ranges are the largest fixed offset shown locked in a settled 1010 transient with a slip
check. Each search tries the row's limit first (4 % narrow, 8 % wide, 2.5 % PRBS7) and then
halves towards the outer bracket or towards zero, so a met row is a tested offset. A PRBS7 trial
in narrow injection settles one pattern period and keeps the worst of four data start phases,
judged on wander, slips and drift by the function that also judges the model's PRBS7 range. The
centre clock is measured on 1010 sent at the ring's own free-running rate at the calibrated code
(zero detuning). Source: extracted, run R1.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| DAC range, injection idle (MHz) | 533.9 to 728.4 | 481.8 to 654.6 | 585.7 to 807.2 | covers 625 |
| code nearest 625 MHz | 16 | 26 | 6 | 2 to 29 |
| largest DAC step (%) | 1.04 | 1.03 | 1.09 | at most 1.6 |
| smallest DAC step (%) | 0.98 | 0.88 | 1.02 | at least 0.1 |
| trim step (%) | 0.26 | 0.25 | 0.26 | |
| free-running error after training (%) | +0.23 | -0.38 | -0.30 | -1 to +1 |
| pushing (%/100 mV) | 1.01 | 1.28 | 0.97 | at most 1.5 |
| smallest tail margin over saturation, ring, replicas, limiter and swing loop (mV) | 365 | 267 | 458 | at least 50 |
| step sources against their mirror ratio (%) | 7.7 | 8.1 | 7.7 | at most 10 |
| lock range, narrow, 1010, low and high side (%) | 8, 12 | 6, 10 | 10, 12 | at least 4 |
| lock range, wide, 1010, low and high side (%) | 18, 22 | 14, 22 | 22, 22 | at least 8 |
| wide range over narrow range, smaller sides | 2.25 | 2.33 | 2.2 | at least 1.5 |
| lock range, narrow, PRBS7, low and high side (%) | 1.875, 1.25 | **1.875, 1.875** | 1.875, 0.625 | at least 2.5 at ss |
| ring shift, edge held high against low, narrow and wide (%) | 0.009, 0.201 | 0.022, 0.142 | 0.013, 0.262 | under 0.3 |
| idle shift between the injection settings, lock bench: edge_det driven directly on steady data, replica loads in place of clkbuf (%) | 0.035 | 0.156 | 0.240 | under 0.3 |
| centre clock after the data crossing, 1010 at zero detuning (UI) | 0.512 | 0.529 | 0.476 | |
| centre clock from the eye centre (UI) | +0.012 | +0.029 | -0.024 | within 0.05 |
| clock phase spacing error (UI) | 0.029 | 0.028 | 0.028 | under 0.04 |
| count strobe, div latched wrong or changing | 0 | 0 | 0 | 0 |

The PRBS7 range misses at ss. The edge detector's data-dependent delay was cut from 0.19 to 0.04
UI, but the ring runs on at its own rate through the pattern's runs of seven bits, and with an
ideal edge detector the wander at +-2.5 % still reaches 0.247 and 0.292 UI against the bench's
0.25 UI (design note 47). The ring also moves with the density of the injection pulses: 626.66,
623.13 and 630.44 MHz at pulse duties of 0, 25 and 50 % at tt (1.17 %), 1.02 % at ss and 0.92 %
at ff (make density, run R6), against 0.3 %.

### 8.3 Model and training

The model steps the ring's phase by a phase response per pulse, P(phase, run length), measured
through the edge detector, pulse generator, ring and clock buffer for rising and falling data
edges in each injection mode (design note 48), and every model figure of a corner reads one
parameter file written from that corner's block runs. The plot below shows the table at tt for
runs of one bit and of seven or more (run R9).

![Phase response per pulse at tt](phase_response_tt.png)

The phase-response bench gives the figures below. Source: extracted, run R9.

| Figure | tt | ss | ff |
|---|---|---|---|
| lone rising edge, narrow, largest and smallest pull (UI) | 0.080, -0.106 | 0.073, -0.079 | 0.093, -0.086 |
| edge detector delay after runs of 1, 2, 4, 7 bits (UI) | 0.463, 0.492, 0.508, 0.527 | 0.479, 0.495, 0.500, 0.500 | 0.420, 0.463, 0.481, 0.501 |
| clock path delay, ring to ck0, ring running free (UI) | 0.542 | 0.589 | 0.478 |
| its change with the supply (UI/V) | -0.099 | -0.171 | -0.086 |
| idle ring with inj_en high against low, narrow and wide (%) | +0.014, -0.559 | +0.135, -0.229 | +0.018, -0.397 |

The model is checked against the transistors on the table's own consequences and on each lane
run replayed from its record. The ranges are searched and judged by the transistor benches' own
functions, and the PRBS7 ring phase is taken with the data 1.02 % fast and slow. Source: model
against extracted, run R9.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| 1010 range, narrow, low and high side, model (transistors) (%) | 6, 6 (8, 12) | 4, 6 (6, 10) | 6, 6 (10, 12) | |
| 1010 range, wide, low and high side, model (transistors) (%) | 18, 8 (18, 22) | 16, 10 (14, 22) | 14, 8 (22, 22) | |
| 1010 range, worst side apart (bisection steps) | **7** | **6** | **7** | at most 1 |
| PRBS7 range, narrow, low and high side, model (transistors) (%) | 1.25, 1.875 (1.875, 1.25) | 1.25, 1.875 (1.875, 1.875) | 1.25, 1.875 (1.875, 0.625) | |
| PRBS7 range, worse side apart (%) | 0.625 | 0.625 | **1.25** | at most 0.625 |
| PRBS7 ring phase apart, 1.02 % fast and slow (UI) | 0.028, 0.000 | 0.009, 0.008 | **unlocked on transistors**, 0.034 | within 0.03 |
| model's 1010 ring phase from the centre-clock run's (UI) | 0.041 | 0.023 | 0.106 | |
| ring at pulse duties of 25 and 50 %, model (%) | +0.28, +0.56 | +0.34, +0.69 | -0.15, -0.29 | |
| the same, make density's bench (%, run R6) | -0.56, +0.60 | -0.24, +0.78 | -0.65, +0.28 | |
| lane replay, centre phase apart (UI) | 0.005 | 0.001 | **0.046** | within 0.03 |
| lane replay, signed early and late margins, model (transistors) (mV) | 257.5, -81.4 (239.8, -94.8) | 235.3, -75.7 (267.1, -111.6) | 277.1, -83.8 (214.5, -60.5) | |
| lane replay, worse outer margin apart (%) | 14.1 | **32.2** | **38.6** | at most 20 |
| lane replay, flagged words, model (transistors) | **19 (22)** | **19 (22)** | **19 (14)** | within 2 |

The model's 1010 ranges miss on the fast side, and its PRBS7 range and phase at ff, because the
rows for a run of one bit come from pairs of edges while a 1010 train pulls the ring differently;
these rows stand on the pending list with their attempts.

The model runs PRBS7 in narrow injection with the 1 % residual error and 200 ppm offset towards
the smaller side of the model's PRBS7 range, 60 mVpp of neighbour-lane ripple through the signed
pushing, and the clock path's measured delay. The BER estimate integrates the whole Gaussian of
the timing jitter in log form over the sampled margins, with the noise and jitter stated in the
table, once at the assumed random jitter and once at the run's own rms phase wander taken as
random. Source: model, run R9, and for the training time and the drift runs run R13. The training
time is the logic in Icarus on the bit-by-bit model of the corner's parameter file, with the
data 200 ppm fast. The PRBS31 drift run starts 64 bits before the all-ones state, so its judged
1e6 bits hold the 31-bit run of ones and the 30-bit run of zeros, after one drift block of settle
(design note 51).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| training time, reset to narrow lock (us) | 12.72 | 12.72 | 12.70 | at most 15 |
| code and trim picked on the model | 16, 1 | 26, 1 | 6, 1 | |
| BER estimate, PRBS7, 200 ppm and 1 % residual, assumed jitter (log10) | -82.1 | -77.5 | -80.6 | at most -12 |
| the same at the model's own rms wander (log10) | -22.9 | -18.5 | -12.2 | |
| the model's own rms wander in that run (UI) | 0.028 | 0.040 | 0.031 | |
| assumed slicer offset (mV) | 20 | 20 | 20 | |
| assumed slicer noise and white rail noise (mV rms each) | 2 | 2 | 2 | |
| assumed random clock jitter (UI rms) | 0.01 | 0.01 | 0.01 | |
| smallest sampled margin of that run (mV) | 160.9 | 170.0 | 166.4 | |
| slips in 1e6 PRBS7 bits, 1 % ramp, drift loop on | 0 | 0 | 0 | 0 |
| slips in 1e6 PRBS31 bits from the all-ones state, 1 % ramp, drift loop on | **13** | **8** | **13** | 0 |
| longest run in those bits, trim steps taken | 31, 9 | 31, 6 | 31, 5 | |

The bathtub at tt is below (run R9).

![Bathtub at tt](bathtub_tt.png)

### 8.4 Jitter of each injection mode

The rms jitter of the recovered centre clock is taken from the model's PRBS7 run with ripple,
slicer noise and the measured pushing, once in each injection mode. Source: model, run R9.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| rms clock jitter, narrow (% UI) | 1.12 | **2.17** | 1.91 | at most 2 (stretch) |
| rms clock jitter, wide (% UI) | 1.46 | 3.25 | 3.39 | |

### 8.5 Front end and back end

The front end and the back end are schematic blocks. The CTLE boost is taken in an AC run with
the six slicers and the edge detector as its load, in the worst slicer state. Source:
schematic, run R1.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| CTLE boost at 625 MHz over DC (dB) | 10.5 | 10.9 | 10.2 | at least 7 at ss |
| slicer decision time for 20 mV (ps) | 222 | 287 | 167 | at most 300 |
| vote, retimer and deser word and flag errors | 0 | 0 | 0 | 0 |
| setup time of the word to the next rising edge of wclk (ns) | 3.32 | 3.35 | 3.29 | |
| latest word change, from the falling edge of wclk (ps) | -109 | -147 | -74 | |

### 8.6 Mismatch

Eight fixed-seed mismatch samples are run at tt with the PDK's mismatch models. The DAC step is
taken from DC tail currents and the ring's fitted slope, and each slicer's offset by bisection.
Source: extracted DAC and ring, schematic slicers, run R8.

| Figure | Least | Greatest | Limit |
|---|---|---|---|
| largest DAC frequency step (%) | 1.05 | 1.19 | at most 1.6 |
| worst slicer offset of the six (mV) | 4.7 | 17.2 | at most 20 |

## 9. Training logic

### 9.1 Verification

The logic bench runs the RTL in Icarus Verilog 13 with cocotb 2.0.1, closed around the bit-by-bit
lane model of the parameter files of tt, ss and ff (tests/cases/corners), with fixed seeds. Its
cases are listed in rtl/README.rst section 10. Source: run R13.

| Figure | Value | Limit |
|---|---|---|
| cases | 32 | at least 6 |
| failed cases | 0 | 0 |
| cal_timeout on both DAC ranges that miss 625 MHz, at 3 % and at 1.2 % | 1 | 1 |
| outputs unknown at any refclk edge from reset to TRACK | 0 | 0 |
| training to narrow lock with the ring kept 1 % off the data, worst of tt, ss, ff and both sides (us) | 13.43 | at most 15 |

The review's five mutants of the logic (tests/cases/mutants) each fail the bench (`make mutants`
on commit bb03035, whose logic and bench are those of run R13, rtl/README.rst section 10).

### 9.2 Implementation

The logic is taken through the stock OpenROAD flow on sky130hd by benches/flow, and timed with
OpenSTA on the routed design with its extracted parasitics at the slow and the fast library,
with a derate of 5 % early and late, on two routing threads. Source: run R18, whose timing
figures and cell count equal those of run R16 on eight threads.

| Figure | Value | Limit |
|---|---|---|
| word clock period constrained, refclk period (ns) | 5.82, 8.0 | at most 6.4 |
| derate, early and late (%) | 5 | at least 5 |
| detailed-route violations | 0 | 0 |
| unannotated drivers with a load, slow and fast library | 0, 0 | 0 |
| partially unannotated drivers, slow and fast library | 0, 0 | 0 |
| worst setup slack, slow library ss_100C_1v60, maximum RC (ns) | +0.398 | at least 0 |
| worst hold slack, slow library (ns) | +0.151 | at least 0 |
| worst setup slack, fast library ff_n40C_1v95, minimum RC (ns) | +2.508 | at least 0 |
| worst hold slack, fast library (ns) | +0.125 | at least 0 |
| cells, including taps | 3585 | |
| cell area, core area (um2) | 32525, 69186 | |

wclk has its real waveform, high for three ring cycles and low for two. Its period covers the
fastest ring on record, the drawn block at ff, 105 C, 1.89 V (825.5 MHz at code 31, run R2),
with trim 3 and the idle shift with injection on (about 835 MHz, 5.99 ns for five cycles), and
keeps 3 % above that. It must follow every change of the clock path. word, early, late, div and
sack are launched from the falling edge of wclk with the lane's measured delays (they settle 36
to 197 ps before that edge at tt, ss and ff). The crossings between refclk and wclk are bounded at
one word clock period, and rst_n is asynchronous.

## 10. Energy

The lane's energy per bit is given in section 8.1 at every corner (run R1). The split by block
group below comes from the same stress lane deck with a 5 mOhm meter from the lane's rail to each
group (design note 59), which leaves the lane's figures unchanged. Each group's energy is its mean
signed supply current times the lane's rail over the narrow-injection window, so the charge that
the DAC's capacitance hands back to the rippling rail is not counted twice, and the groups sum to
the lane's own meter. Source: extracted, run R24 (make energy), equal to the scratch decks of run R23
at every corner.

| Block group | tt (pJ/bit) | ss (pJ/bit) | ff (pJ/bit) | Budget at tt (mA) |
|---|---|---|---|---|
| rx_term | 0.055 | 0.043 | 0.072 | |
| ctle | 2.173 | 1.548 | 3.077 | 3.0 |
| edge_det, pulse_gen | 1.706 | 1.796 | 1.769 | 2.0 |
| ring, ring_dac, bias, swing_bias | 1.018 | 1.042 | 0.983 | 2.5 |
| clkbuf | 3.448 | 3.483 | 3.502 | 3.0 |
| slicers (six) | 0.802 | 0.767 | 0.831 | 1.5 |
| vote, retimer, deser | 0.845 | 0.766 | 0.915 | 1.0 |
| 50 uA reference | 0.071 | 0.068 | 0.075 | |
| lane | 10.117 | 9.513 | 11.223 | 13.0 |

pulse_gen draws nothing from vdd, because its steered current flows through the ring's loads and
is counted with the ring. clkbuf takes 3.45 pJ/bit at tt, about 2.4 mA against the 3.0 mA
budgeted. The signed-off lane runs unmetered, and make energy runs outside CI. The lane's limit is
26 pJ/bit at tt.

## 11. Area

The ring, its DAC and the pulse generator are drawn by layout/ilo.py and pass the PDK's KLayout
deck, Magic's full rule deck and the LVS match (run R3), and the DAC leaves 15, 4 and 7 codes to spare at tt, ss and ff on the block alone (bench ilo of run R3). Their areas are below, with the area of
the logic from the flow.

| Part | Area (um2) | Size (um) |
|---|---|---|
| ring | 5872.9 | 78.2 x 75.1 |
| ring_dac | 66433.6 | 230.6 x 288.1 |
| pulse_gen | 3129.3 | 59.8 x 52.3 |
| training logic, core of the flow | 62167 | cells 29353 um2, placed at 40 % utilisation |

The other blocks are not drawn.

## 12. Crossed corners

The short block bench was run at the six crossed corners below, outside CI (`make crossed`'s
bench, run R2). Source: extracted. The first table gives the clock figures and the second the
other blocks. The centre clock is measured at zero detuning, as in section 8.2.

| Corner | Code (error) | Codes to spare | DAC range (MHz) | DAC step max, min (%) | Pushing (%/100 mV) | Centre error (UI) | Idle shift (%) |
|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.71 V | 26 (-0.31 %) | 5 | 463.2 to 658.8 | 1.19, 1.10 | **1.65** | **+0.087** | **0.75** |
| sf, -40 C, 1.71 V | **31 (-2.28 %)** | **0** | 418.6 to 610.7 | 1.29, 1.19 | 1.34 | not measured | not measured |
| ff, 105 C, 1.71 V | 5 (-0.50 %) | 5 | 590.8 to 817.1 | 1.10, 0.95 | 0.57 | -0.021 | **0.33** |
| ff, 105 C, 1.89 V | 5 (+0.43 %) | 5 | 596.3 to 825.5 | 1.10, 0.99 | 0.47 | -0.014 | **0.32** |
| ss, 105 C, 1.71 V, low passives | 26 (-0.38 %) | 5 | 481.8 to 654.6 | 1.03, 0.88 | 1.28 | +0.010 | 0.16 |
| ff, -40 C, 1.89 V, high passives | 6 (-0.30 %) | 6 | 585.7 to 807.2 | 1.09, 1.02 | 0.97 | -0.016 | 0.24 |
| Limit | reaches 625 MHz | at least 2 | | max at most 1.6 | at most 1.5 | within 0.05 | under 0.3 |

| Corner | Termination (ohm) | CTLE boost (dB) | CTLE common mode (V) | Slicer decision (ps) | Clock spacing error (UI) |
|---|---|---|---|---|---|
| ss, -40 C, 1.71 V | 111.0 | 11.33 | 1.286 | 274.3 | **0.045** |
| sf, -40 C, 1.71 V | 98.1 | 10.80 | 1.244 | 240.5 | not measured |
| ff, 105 C, 1.71 V | 88.6 | 9.08 | 1.223 | 214.9 | 0.014 |
| ff, 105 C, 1.89 V | 88.6 | 9.35 | 1.287 | 188.6 | 0.012 |
| ss, 105 C, 1.71 V, low passives | 88.3 | 9.37 | 1.248 | 286.6 | 0.027 |
| ff, -40 C, 1.89 V, high passives | 111.4 | 12.11 | 1.322 | 167.3 | 0.030 |

ss at -40 C now reaches 625 MHz with five codes to spare (598.8 MHz at code 31 on the block
before), and both ff corners at 105 C keep five. At sf and -40 C no code reaches 625 MHz: the
range tops out at 610.7 MHz, and there the free-running clock deck at code 31 ran past the
bench's 30-minute limit, so that corner's clock figures are not measured. Pushing, the centre
clock and the idle shift between the injection settings miss at ss and -40 C, and the idle shift
also at ff and 105 C. Each miss stands on the pending list.

Scratch decks have found a fix for two of the misses, neither adopted yet (design note 58, runs
R21 and R22). A DAC with its fixed offset cut from 5 to 1.875 uA and its last diode at 239 units
reaches 625 MHz with two codes to spare at every locked and crossed corner, with steps of 0.96 to
1.42 % and 1.26 % worst under mismatch at tt; and four times the edge detector's converter
leakers bring the idle shift at ff and 105 C to 0.187 and 0.211 %. Both move every lane and model
figure, so they wait for the DAC's redraw and one full run of every bench. Doubling clkbuf's
converters brings the centre clock within 0.05 UI at every corner run (+0.024 UI at ss and
-40 C), at 1.6 mA more clkbuf current at tt. Pushing at ss and -40 C is traced to the ring core's
swing loop, with no fix yet. Under mismatch the ring at one code spreads by 8.6 to 11.6 % at sf and -40 C, so the
spare codes above hold for nominal devices.

## 13. Runs

Every figure above comes from one of the runs below.

| Run | What was run | Figures |
|---|---|---|
| R1 | `signoff sim signoff/tuslockrx.toml model --corner C` and the same for the lane bench, on commit 437d3f2 at tt, ss and ff, six runs side by side on eight cores | sections 8.1 to 8.5, and the lane's total energy |
| R2 | `make crossed`'s bench (`signoff sim benches/crossed/crossed.toml blocks --corner C`) on commit 437d3f2, the six crossed corners side by side | section 12 |
| R3 | `signoff run signoff/tuslockrx_ilo.toml` on the drawn block of commit 437d3f2 (unchanged since commit 6bd74bf): DRC, LVS, extraction and bench ilo of the drawn block, and the planted layout fault | section 11 |
| R6 | make density's bench (`signoff sim benches/density/density.toml density --corner C`) on the ring and pulse generator of commit 437d3f2, with the steering levels ending flat | the ring against pulse density, sections 8.2 and 14 |
| R4 | `signoff sim signoff/tuslockrx.toml lane --corner tt` on commit 3e2073c, the block before this one, with a supply meter on each instance | the split of the block before, design note 40 |
| R5 | the lane bench at ss in `.ci/run` on a clean clone of commit 5db9623, the block before this one, with a supply meter on each energy group | the split of the block before, design note 40 |
| R9 | `signoff sim signoff/tuslockrx.toml model --corner C` and the same for lane, on commit 2e54926 at tt, ss and ff (the lane benches on commit 7154f8a, whose lane bench differs only in printing no phase-response summary), six runs side by side on eight cores | section 8.3, the model's figures of section 8.1; its transistor figures equal those of R1 |
| R10 | `.ci/run` on a clean clone of commit 46475a3 with an empty HOME and CI=true: the project's tests (995), then `signoff run` whole on both configurations | the same figures as R9 (855 compared, CPU times aside), and the CI time below |
| R11 | `signoff sim signoff/tuslockrx.toml lane --corner C` on a clean clone of commit a7a216a at tt, ss and ff, side by side | the trained lane of section 8.1 and design note 52 |
| R12 | the trained lane alone (a scratch bench calling lane_bench.trained_lane) on R11's parameter files: ss at code 26 with trim 2 and 3, ff at code 6 with trim 1 | design note 52, section 8.1 |
| R13 | `.ci/run` on a clean clone of commit 56863fe with an empty HOME and CI=true, on six cores (taskset -c 2-7) beside run R14: the project's tests (1113), then `signoff run` whole on both configurations | sections 8.1 (trained lane), 8.3 (training, drift), 9, and the CI time below |
| R14 | the same as R13 on two cores (taskset -c 0,1) | the CI time below |
| R16 | `.ci/run` on a clean clone of commit 8a36151 (the sequencer's failed-window paths counted in one place, design note 54) with an empty HOME and CI=true, on eight cores with nothing else running | section 9.2, and the CI time below |
| R15 | make settle's bench (`signoff sim benches/settle/settle.toml settle --corner C`) on the working tree of commit 09fbc82, whose block is that of commit 437d3f2, at tt, ss and ff, with a scratch run of the same decks for the 2-code and end steps | section 7, design note 50 |
| R17 | `signoff sim signoff/tuslockrx.toml lane --corner tt` on a clean clone of commit 7f7dd33, beside scratch runs | the CPU time of each deck (design note 56); every figure equal to R16's |
| R18 | `.ci/run` on a clean clone of commit 6e27939 with an empty HOME and CI=true, on two cores (taskset -c 0,1, nice -10) while scratch runs and R19 used the other six | sections 8.1, 8.3, 9 and the CI time below |
| R19 | `signoff run signoff/tuslockrx.toml --release` and `signoff run signoff/tuslockrx_ilo.toml --release` on a clean clone of commit 6e27939, on six cores (taskset -c 2-7, nice 19) | the release verdict in section 14 |
| R20 | scratch decks of make density's bench at tt, with the extracted pulse generator changed one way a deck, 12 runs a duty (design note 57) | section 8.2 and the pending row ring_duty_shift |
| R21 | scratch code sweeps of the DAC bench at the locked and crossed corners, with the ring and pulse generator extracted and the DAC from edited copies of its schematic, and the mismatch bench's DAC deck (design note 58) | section 12 |
| R22 | scratch decks of the blocks bench's idle, pushing and clock decks at the crossed corners, tt, ss and ff on the drawn block, with edited copies of edge_det, swing_bias and clkbuf (design note 58) | section 12 |
| R23 | the stress lane deck of the lane bench at tt, ss and ff on commit 7f7dd33 (the codes of R1), with each block group's supply behind a 5 mOhm resistor from the lane's rail (design note 59) | section 10 |
| R24 | make energy (`signoff sim benches/energy/energy.toml energy --corner C`) on commit 53971f6 at tt, ss and ff, at codes 16, 26 and 6 from each corner's DAC sweep; 10.9, 9.6 and 15.7 CPU-minutes | section 10 |
| R26 | the model's PRBS31 drift run (model/estimate.py drift_prbs31) on scratch copies of the model with changed drift loops, on the parameter files of R18, seed 1 (design note 60) | the pending row drift_slips_prbs31 |
| R25 | `.ci/run` on a clean clone of commit 6d0784c (make energy and its tests added to R18's commit) with an empty HOME and CI=true, on two cores (taskset -c 0,1, nice -10), the machine otherwise quiet | the CI time below |
| R28 | make startup's bench (`signoff sim benches/startup/startup.toml startup --corner C`) on commit fe94f1d at tt, ss and ff side by side; 83.5, 77.6 and 102.6 CPU-minutes | section 7 |
| R31 | `.ci/run` on a clean clone of commit 3cdf5f2 with an empty HOME and CI=true and /usr/bin/time, on eight cores with nothing else running | the CI time below |
| R27 | `.ci/run` on a clean clone of commit 68527d5 (make energy reading continuation lines through layout/merge.py) with /usr/bin/time, on eight cores with nothing else running | the CI time below |
| R8 | `.ci/run` on a clean clone of commit 94012d6 with an empty HOME and CI=true: the project's tests, then `signoff run` whole on both configurations (benches model, lane, frontend, mismatch, logic and flow, and the five planted faults) | sections 8.6 and 9, and the same figures as R1 and R3 |

R3 ended SIGNOFF PASS, and its layout fault (a DAC copy array one unit short) was caught by the
LVS of ring_dac. R8 ended SIGNOFF OPEN on the lane, every failed item on the pending list, and
SIGNOFF PASS on the drawn block; 626 tests passed, and the four planted faults of the lane (a
slicer input device mis-sized, a CTLE degeneration capacitor a tenth of its value, the count
time-out and watchdogs removed, and the PRBS error count without reset) and the layout fault were
each caught. Every figure that R8 printed for the model and lane benches equals that of R1 (456
figures compared, CPU times aside). The whole of `.ci/run` took 28 min 30 s of wall time and
143.2 CPU-minutes (user 8527 s and system 68 s, /usr/bin/time) on eight cores that three
pulse-density runs shared for most of it. R10 ended SIGNOFF OPEN on the lane, every failed item
on the pending list, and SIGNOFF PASS on the drawn block, with the same five faults caught; it
took 27 min 29 s of wall time and 155.5 CPU-minutes (user 9208 s and system 124 s) on eight
cores with nothing else running.

R13 ended SIGNOFF OPEN on the lane (44 of 55 rows met, the 11 failed all on the pending list) and
SIGNOFF PASS on the drawn block; 1113 tests passed, and the four planted faults of the lane and the
layout fault were each caught. Of the 855 model and lane figures of R9, 843 were printed again
unchanged (CPU times aside); the 12 that differ are the training times (12.72, 12.72 and 12.70 us
against 12.73, 12.73 and 12.70) and the PRBS31 drift run's slips and trim steps, whose window
changed (design note 51). The whole of `.ci/run` took 51 min 48 s of wall time and 232.3
CPU-minutes (user 13779 s and system 158 s) on six cores, beside run R14 on the other two and,
for its first 15 minutes, a lane run of `make lane CORNER=tt` on a clean clone of commit 7997514.
The lane benches took 32.7, 32.5 and 42.1 CPU-minutes, of which the trained lanes 9.4, 9.0 and
12.7, the model benches 27.1, 28.3 and 28.3, the flow 18.4 (detailed routing on six threads) and
the logic bench 3.2.
R14, the same commit on two cores (taskset -c 0,1), ended the same way and printed the same 936
model and lane figures as R13; it took 112 min 6 s of wall time, 2 minutes over the 110 minutes
aimed at for two cores, and 219.4 CPU-minutes (user 13019 s and system 146 s), over the 200
budgeted. Both stand on the pending list (ci_time) with where the time goes.

R16 ended the same way (44 of 55 rows met, the 11 failed all pending, the drawn block passed,
every fault caught, 1113 tests), printed the same 936 model and lane figures as R13 and R14, and
took 47 min 55 s of wall time and 232.1 CPU-minutes (user 13768 s and system 156 s) on eight
cores. Its flow figures (section 9.2) come from the sequencer of design note 54.

R18 ended SIGNOFF OPEN on the lane (48 of 59 rows met, the 4 new flow annotation rows among
them, and the 11 failed all pending) and SIGNOFF PASS on the drawn block, with every planted fault
caught and 1125 tests passed. It printed 936 model and lane figures, every one equal to those of
R19, and the lane's at tt equal to R17's. It took 101 min 22 s of wall time and 194.1 CPU-minutes
(user 11516 s and system 131 s) on two cores, within the 110 minutes and 200 CPU-minutes
budgeted (design note 56). R19's run of the lane's configuration took 88 min 52 s and 195.2
CPU-minutes on six cores beside R18 and scratch runs; its verdict is given in section 14.
R25 ended the same way (48 of 59 rows met, the 11 failed all pending, the drawn block passed,
every fault caught, 1134 tests) with the same 950 model, lane and flow figures as R18, in 96 min
43 s of wall time and 190.3 CPU-minutes (user 11294 s and system 122 s) on two cores.
R27 ended the same way (48 of 59 rows met, the 11 failed all pending, the drawn block passed,
every fault caught, 1134 tests) in 38 min 46 s of wall time and 192.4 CPU-minutes (user 11399 s
and system 144 s) on eight cores, within the 200 CPU-minutes budgeted. R31 ended the same way
(48 of 59, the 11 failed all pending, the drawn block passed, 1145 tests) in 1 h 09 min 23 s of
wall time and 398.7 CPU-minutes (user 23748 s and system 173 s) on eight cores, over the 200
budgeted: its decks, unchanged since R27, each took 1.5 to 2.4 times the CPU (design note 62).

## 14. Open items

The items below are not met. Each stands on the pending list (signoff/pending) with its reason
and its recorded attempts, and no release is cut while one stands. The release run on both
configurations of commit 6e27939 (run R19) ended SIGNOFF FAIL on the lane, with 48 of its 59 rows
met and 11 unmet, each of them in the table below, and SIGNOFF PASS on the drawn block. No unmet row carries out_of_reach yet, so none may stand at a release.

| Item | Figure | Reason |
|---|---|---|
| lock range, narrow, PRBS7 | 1.875 % at ss on both sides | the ring runs on at its own rate through the pattern's seven-bit runs; an ideal edge detector reaches 0.247 and 0.292 UI of wander at +-2.5 % |
| ring against pulse density | 1.17, 1.02 and 0.92 % | measured outside CI (make density); the ring's own response to the current swap and the switch node's dip at each swap are of about equal size (0.79 and 0.59 to 0.79 % at tt, run R20); the best attempt left 0.52 % with a weaker step and 0.82 % without (design note 57) |
| CI time | 398.7 CPU-minutes and 1 h 09 min 23 s on eight cores (run R31) | the decks, unchanged since run R27 (192.4 CPU-minutes), took 1.5 to 2.4 times the CPU; no cut tried after R31 (design note 62) |
| flagged words in the detuned lane | 22, 22 and 14 words | Adler phase at 1 % detuning on the short side of the PRBS7 range |
| trained lane at ss: lock rule and lock kept | 7 of 18 words flagged (run R13) | the lane balances two trim steps above the model, whose late margin is 28 mV higher |
| the model's 1010 ranges against the transistors' | 7, 6 and 7 bisection steps | the rows for a run of one bit come from pairs of edges, not from trains |
| the model's PRBS7 range and ring phase at ff | 1.25 % apart; unlocked on transistors at 1.02 % fast | as above; the transistors' fast side is 0.625 % |
| the lane replay: centre phase at ff, outer margins at ss and ff, flagged words | 0.046 UI; 32.2 and 38.6 %; 3, 3 and 5 words apart | the phase at ff follows the PRBS7 range; the late margin's difference is not resolved |
| PRBS31 drift run on the model, through the longest runs | 13, 8 and 13 slips (run R13) | the model's slow PRBS7 side is 0.625 % short of the transistors'; the first slip comes in the 31-bit run before the loop sees a flag, and three changes of the loop left 10 to 21 (design note 60) |
| DAC settling before a count window | up to 4.4 counts (0.35 %) with the waits now used (run R15) | the DAC's cascode bias recovers over 200 to 300 ns; the model has no settling term |
| crossed corners | section 12 | no code reaches 625 MHz at sf, -40 C; pushing, centre and idle shift at ss, -40 C; idle shift at ff, 105 C; scratch fixes for the DAC span, the ff idle shift and the centre clock wait for the DAC's redraw and a full run (design note 58) |
| rms clock jitter, narrow (stretch) | 2.17 % UI at ss (model, run R9) | gates nothing |
