# rx16: 16 Gb/s NRZ receive slice on ASAP7

rx16 is the receive half of a 16 Gb/s NRZ chip-to-chip port, for a retimer die that sits beside a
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

RESULTS_TABLE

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
