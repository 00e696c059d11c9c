# 16 Gb/s NRZ receive slice on ASAP7

This IP is the receive half of a 16 Gb/s NRZ chip-to-chip port, for a retimer die that sits beside a
network switch on a line card. It takes the line from the pads to 8 data and 8 edge bits a beat
at 2 GHz, and (once the logic is built) to a 24-bit word of two 12-bit frames at 666.7 MHz. It is
built in the style of the embedded-clock Bus LVDS deserialiser: every frame is a start 1, ten
payload bits and a stop 0, and the stop-to-start edge gives the clock recovery a transition in
every frame and the word aligner its marker. The design is pre-layout, on the ASAP7 low-threshold
FinFET models at 0.7 V +-5% from -40 to 125 C.

The clock recovery is half-rate with no recovery PLL. Four bench phases at 8 GHz are rotated by a
phase interpolator, and the rotated phases clock two data and two edge StrongARM samplers. The
interpolator code is thermometer-weighted with a quadrant select, so a code change passes only
through neighbouring phases whatever the skew of its wires.

## Block diagram

```
 bench driver --- channel, 8 dB at 8 GHz --- rx_term at the pads --- 20 um --- rx_buffer (CML) --- 30 um ---+
 0.45 Vppd, 50 ohm, 15 ps                    (150 fF, 2 x 50 ohm, vcm)                                       |
                                                                                                             |
 ck0 ck90 ck180 ck270 --- rx_pi x4 --- 15 um --- rx_clkbuf x4 --- 25 um --- rx_sampler D0 E90 D180 E270 <----+
 8 GHz, 20 ps edges        ^                                                  |
                           | thermometer code, quadrant                       v
                           +------------------------------------------- rx_demux (rx_dff, rx_div2)
                                                                              |
                                                                       50 um  v
                                                          data[7:0], edge[7:0], clk_beat 2 GHz
```

| Block | File | Function |
|---|---|---|
| rx_term | circuits/rx_term.sp | 150 fF pad and ESD per pin, 2 x 50 ohm to a centre tap held by a divider and 1 pF |
| rx_buffer | circuits/rx_buffer.sp | one resistive-load CML stage, 96-fin pair, no peaking; cal_en shorts the gates |
| rx_pi | circuits/rx_pi.sp | one interpolator slice, 16 units between adjacent quadrature phases, 64 codes |
| rx_clkbuf | circuits/rx_clkbuf.sp | two inverters from a slice to its sampler and the demux |
| rx_sampler | circuits/rx_sampler.sp | StrongARM, buffered NAND SR latch, capacitive trim on the integrating nodes |
| rx_dff, rx_div2 | circuits/rx_dff.sp, circuits/rx_div2.sp | clocked-inverter flop and divider of the demux |
| rx_demux | circuits/rx_demux.sp | retiming and 1:8 demultiplexing onto clk_beat (parent) |
| rx_lane | circuits/rx_lane.sp | the slice top with its routes (parent) |
| rx_route | circuits/rx_route.sp | 10 um of M6 route, one pi section |

## Results

Every figure below is from the schematic (transistor netlists with estimated wire loads) in
ngspice; nothing here comes from a model or an extracted layout. A lane run carries 40 UI of
electrical idle, 27 frames of framed PRBS7 (seed LANE_SEED) and 32 UI of flush through the channel
and the whole slice, and compares the payload read at the logic's pins with the bits sent. A
short run proves no low error rate: each lane run compares 270 payload bits, and ngspice's
devices are silent in transient.

The lane figures come from `python3 benches/lane.py --corner CORNER` (the lane bench, run folder
build/lane/CORNER) with a 3 ps limit on the internal step at tt, ss_hot and ss_cold and 2 ps at
ff_cold; the bench now uses 2 ps at every corner, which is what `signoff run` runs in CI.
The retiming slack at ss_hot was computed from that run's waveforms after it, because the run
stopped in the flop characterisation (since fixed), and so was the sampling point at tt and
ss_hot, which the bench did not print yet when those runs started.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| PRBS7 payload and edge errors | 0 | 0 | 0 | 0 | 0 |
| Payload bits compared | 254 or more | 270 | 270 | 270 | 270 |
| Eye height at the sampler input (mVppd) | 50 or more at ss | 272 | 219 | 288 | 305 |
| Eye width at the sampler input (UI) | 0.45 or more at ss | 0.730 | 0.730 | 0.725 | 0.730 |
| Receive energy (pJ/bit) | 0.8 or less at tt (stretch 0.6) | 0.118 | 0.094 | 0.092 | 0.144 |
| Pad to beat launch, analog part of the latency (ns) | 7.5 ns with the logic | 0.717 | 0.749 | 0.732 | 0.691 |
| Worst retiming setup slack in rx_demux (ps) | 10 or more (design target) | 11.4 | 5.9 (1.5 in CI's run) | 8.1 | 10.3 |
| Worst retiming hold slack in rx_demux (ps) | 10 or more (design target) | 22.3 | 27.7 | 26.7 | 17.5 |
| D0 to D180 clock skew (ps) | | -0.55 | -0.52 | -0.42 | -0.50 |
| Interpolator code from the search | | 22 | 9 | 12 | 31 |
| D0 sampling point from the eye centre (UI) | | -0.059 | -0.093 | -0.034 | -0.023 |

Until the logic drives them, the lane runs with every trim code at mid-scale (100000, no
correction) and with an interpolator code found by a search in the lane bench. A short run
(8 UI of idle and 4 frames) at code 0 measures how far the eye centre at the D0 sampler's input
lies from the D0 clock edge at its pin. The 64 codes span exactly one clock period at every
corner, so that distance over the mean step of 1/32 UI gives the code, with the interpolator's
INL as the error left; D0 and D180 sample alternate bits, so codes c and c+32 are equivalent.
The search runs at the corner of the lane run.

The latency row of the specification runs from the pad to the word and adds the logic's beat and
word cycles, which are not built yet, so only the analog part is given. The energy covers the
slice's own supply (termination, buffer, interpolators, clock buffers, samplers and demux) and
none of the bench's.

Block figures, each from its block bench in benches/blocks (run with
`python3 -m benches.lib.spice DECK CORNER FOLDER`):

| Figure | Limit | Value | Bench, corner |
|---|---|---|---|
| Channel loss at 8 GHz, pads excluded | 7.9 to 8.1 dB | 8.006 dB | channel deck (`signoff sim`), tt |
| Interpolator largest step | 4 ps or less | 2.73 ps; 5.04 ps at ss_hot | rx_pi_sweep.sp, tt and ss_hot |
| Interpolator INL | 15 deg or less | 8.06 deg; 6.55 deg at ss_hot | rx_pi_sweep.sp, tt and ss_hot |
| Interpolator edges lost under skewed code changes | 0 (project row) | 0 at every corner; shortest high pulse 41% of the period at tt, 32% at ss_hot | rx_pi_glitch.sp (`signoff sim ... pi_glitch`) |
| Buffer gain and bandwidth with its real load | 1.5 to 2.5, 20 GHz at ss_hot | 2.25 and 35.1 GHz at tt; 1.75 and 27.9 GHz at ss_hot; 2.74 at ff_cold | rx_buffer_ac.sp |
| Sampler decisions at +-6 mV after +-150 mV | all right | 12 of 12, clock to q 47 ps | rx_sampler_decide.sp, ss_cold |
| Sampler trim range | +-40 mV (design target) | +-36 mV at tt, +-28 mV at ss_cold | rx_sampler_trim.sp |

The rows of the specification that are not met yet, and every part not built yet, are listed in
signoff/pending with the reason.

![Channel loss](doc/plots/channel_loss.png)

![Eye at the sampler input, tt](doc/plots/eye_tt.png)

Eyes at the other corners are in doc/plots (eye_ss_hot.png, eye_ss_cold.png, eye_ff_cold.png),
made by `make plots` from the same lane runs.

## Commands

| Command | What it does |
|---|---|
| `make lane` | checks the tools, installs the Python packages, runs the transistor lane at tt and prints its figures (`make lane CORNER=ss_cold` for another corner) |
| `make test` | installs what it uses, runs the unit tests, then `signoff run signoff/rx.toml`, whole |
| `make plots` | the channel loss plot in doc/plots |

Both commands set up what they need on a fresh machine with ngspice, the ASAP7 kit under
`$PDK_ROOT` and `signoff` installed.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine, which judges every
figure against the locked limits in signoff/rx.limits.toml. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list,
signoff/pending, which `make test` prints. That list also holds the cells and faults of the
specification that are not built yet.

## Documents

- doc/design_review.rst: findings of the plan's reviews, their fixes and the runs that cover them
- doc/channel.rst: the channel model
- doc/demux.rst: the demultiplexer and its retiming table
- doc/failures.rst: design failures met, with cause and fix
