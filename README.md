# 16 Gb/s NRZ receive slice on ASAP7

This IP is the receive half of a 16 Gb/s NRZ chip-to-chip port, for a retimer die that sits beside a
network switch on a line card. It takes the line from the pads to 8 data and 8 edge bits a beat
at 2 GHz, and through its logic to a 24-bit word of two 12-bit frames at 666.7 MHz. It is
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
 AC-coupled, 0.45 Vppd, 50 ohm, 15 ps        (150 fF, 2 x 50 ohm, vcm)                                       |
                                                                                                             |
 ck0 ck90 ck180 ck270 --- rx_pi x4 --- 15 um --- rx_clkbuf x4 --- 25 um --- rx_sampler D0 E90 D180 E270 <----+
 8 GHz, 20 ps edges        ^                                                  |
                           | thermometer code, quadrant                       v
                           +------------------------------------------- rx_demux (rx_dff, rx_div2)
                                                                              |
                                                                       50 um  v
                                                          data[7:0], edge[7:0], clk_beat 2 GHz
                                                                              |
                                                                              v
               pi_t, pi_sel_e, pi_sel_o, trims, cal_en <--- rx_logic (SystemVerilog) ---> word[23:0], clk_word
```

| Block | File | Function |
|---|---|---|
| rx_term | circuits/rx_term.sp | 150 fF pad and ESD per pin, 2 x 50 ohm to a centre tap held by a divider and 1 pF |
| rx_buffer | circuits/rx_buffer.sp | one resistive-load CML stage, 168-fin pair at the current of a 96-fin tail, no peaking; cal_en shorts the gates |
| rx_pi | circuits/rx_pi.sp | one interpolator slice, 16 five-fin units between adjacent quadrature phases, 64 codes, select drivers of their own |
| rx_clkbuf | circuits/rx_clkbuf.sp | two inverters from a slice to its sampler and the demux, 16 then 48 fins, so that the sampler clock keeps 34 ps edges at ss_hot with doubled clock wires |
| rx_clkpin | circuits/rx_clkpin.sp | the part of an idle rx_dff that its clock input loads, the demux's dummy clock load |
| rx_sampler | circuits/rx_sampler.sp | StrongARM with a 16-fin pair, buffered NAND SR latch, capacitive trim DAC of constant total capacitance on the integrating nodes |
| rx_dff, rx_div2 | circuits/rx_dff.sp, circuits/rx_div2.sp | clocked-inverter flop and divider of the demux |
| rx_demux | circuits/rx_demux.sp | retiming and 1:8 demultiplexing onto clk_beat, every hop between phases 270 degrees, dividers from E90, equal loads on the four sampler clocks (parent) |
| rx_lane | circuits/rx_lane.sp | the slice top with its routes (parent) |
| rx_route | circuits/rx_route.sp | 10 um of M6 route, one pi section |
| rx_logic | rtl/rx_logic.sv and the modules beside it | gearbox, aligner, clock recovery loop, offset trim, bring-up sequencer, PRBS7 checker and registers (doc/logic.rst) |

## Results

The datasheet (doc/datasheet.rst) gathers every row of the specification with its source,
corner and run, the timing margin's budget, the doubled wire loads and power by block.

Every figure below comes from CI's signoff run (`signoff run signoff/rx.toml` through
`.ci/run` on a clean clone, 2026-12-23) of commit db87b53, unless a row names another run.
The tables between the generated markers are written by `make readme`
(scripts/readme_results.py) from that run's logs. The source of each figure is the schematic
(transistor netlists with estimated wire loads, in ngspice), the model (model/, with
parameters from block simulations at the same corner) or the RTL (rtl/, in Icarus, on the
model); nothing comes from an extracted layout.

### Lane on transistors

The lane bench (`python3 benches/lane.py`) first runs the model's block simulations at the
corner that the logic needs (front end, interpolator code curve, trim points, noise), brings
the model up with the real RTL in Icarus (trim, CDR lock and frame alignment, at 0 ppm), and
then runs the whole slice on the interpolator and trim codes that the logic found, as two
runs side by side. The dividers, the retiming flops' slave nodes and the samplers' SR
latches are held by .ic for the operating point, so each run starts from one defined state.
Each run carries 1 UI of electrical idle (the operating point is taken with no differential
charge on the coupling capacitors, and the receiver settles while the first bit is in
flight), 14 frames of framed PRBS7 (seed LANE_SEED, the second run carrying on where the
first stops), the channel's flight (the whole UI to the peak of the channel's own pulse
response at the pads, 20 UI) and 20 UI of flush, 209 UI in all, and compares the payload
read at the logic's pins with the bits sent. A short run proves no low error rate: each
corner compares 280 payload bits, and ngspice's devices are silent in transient. The
interpolator code at the model's eye centre is printed beside the logic's for comparison
(codes c and c + 32 sample the same points). The lane's own rx_demux timing is printed as
the worst time from a data change to the capture edge and from the capture edge to the next
change, before any flop setup or hold; the retiming bench characterises the flop and owns
the slack rows. The lane prints D0's and D180's sampling points against the midpoint of the
transistor eye's opening, at the clock pin and at the decision a measured sampling instant
later, beside the model's decisions at the same code for the same runs and their
difference; `python3 benches/lane.py --corner CORNER --from-run FOLDER` recomputes them from
a finished run.

<!-- generated: lane -->
| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| PRBS7 payload and edge errors | 0 | 0 | 0 | 0 | 0 | schematic |
| Payload bits compared | 254 or more | 280 | 280 | 280 | 280 | schematic |
| Eye height at the sampler input (mVppd) | 50 or more at ss | 247 | 220 | 241 | 274 | schematic |
| Eye width at the sampler input (UI) | 0.45 or more at ss | 0.715 | 0.725 | 0.720 | 0.720 | schematic |
| Model eye for the same pattern (mVppd) |  | 247 | 225 | 271 | 289 | model |
| Model eye width for the same pattern (UI) |  | 0.715 | 0.725 | 0.730 | 0.720 | model |
| Model against transistors, height (%) | 20 or less | 0.3 | 2.3 | 12.7 | 5.4 | model and schematic |
| Model against transistors, width (%) | 20 or less | 0.0 | 0.0 | 1.4 | 0.0 | model and schematic |
| Receive energy (pJ/bit) | 0.8 or less at tt (stretch 0.6) | 0.220 | 0.184 | 0.168 | 0.257 | schematic |
| Pad to word latency at the worst slip, flight excluded (ns) | 7.5 or less | 4.06 | 4.08 | 4.07 | 4.03 | schematic and RTL |
| Pad to beat launch, analog part of the latency (ns) |  | 0.806 | 0.835 | 0.820 | 0.783 | schematic |
| Beat launch to word, logic part at the worst slip (ns) |  | 3.25 | 3.25 | 3.25 | 3.25 | RTL on the model |
| Worst time from a data change to the capture edge in rx_demux, setup not taken off (ps) |  | 33.8 | 32.3 | 39.1 | 57.1 | schematic |
| Worst time from the capture edge to the next data change in rx_demux, hold not taken off (ps) |  | 14.2 | 13.9 | 17.7 | 11.5 | schematic |
| D0 to D180 clock skew (ps) |  | -0.47 | -0.48 | -0.41 | -0.45 | schematic |
| Interpolator code found by the logic |  | 60 | 51 | 53 | 3 | RTL on the model |
| D0 trim code found by the logic |  | 0 | 0 | 0 | 0 | RTL on the model |
| E90 trim code found by the logic |  | 0 | 0 | 0 | 0 | RTL on the model |
| D180 trim code found by the logic |  | 0 | 0 | 0 | 0 | RTL on the model |
| E270 trim code found by the logic |  | 0 | 0 | 0 | 0 | RTL on the model |
| Words from reset to frame lock on the model |  | 600 | 793 | 793 | 857 | RTL on the model |
| Interpolator code at the model's eye centre |  | 28 | 19 | 21 | 3 | model |
| D0 clock pin from the transistor eye centre, positive late (UI) |  | -0.038 | -0.096 | -0.095 | -0.081 | schematic |
| D0 decision from the transistor eye centre, positive late (UI) |  | 0.032 | 0.019 | 0.012 | -0.027 | schematic |
| D180 decision from the transistor eye centre, positive late (UI) |  | 0.024 | 0.011 | 0.004 | -0.035 | schematic |
| Model's D0 decision from its eye centre, same code and runs (UI) |  | 0.010 | 0.013 | -0.002 | -0.019 | model |
| Model against transistors, decision point, the worse of D0 and D180 (UI) | 0.02 or less (design target) | 0.022 | 0.006 | 0.014 | -0.015 | model and schematic |
| Channel flight to the pads (UI) |  | 20 | 20 | 20 | 20 | schematic |
<!-- end generated -->

The latency runs from a bit's centre at the pad to the clk_word edge that presents its word,
for the first bit of a word at the worst slip, with the channel's flight taken out. The
transistor run gives the part up to the clk_beat edge that carries the bit out of rx_demux
(the worst over every bit compared), and the RTL on the model gives the rest at the worst
of all 12 slips. The energy covers
the slice's own supply (termination, buffer, interpolators, clock buffers, samplers and demux)
and none of the bench's.

### Blocks at every corner

<!-- generated: blocks -->
| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Bench, source |
|---|---|---|---|---|---|---|
| Interpolator largest step (ps) | 4 or less | 2.75 | 2.64 | 2.69 | 3.63 | pi, schematic |
| Interpolator INL (deg) | 15 or less | 6.87 | 6.34 | 5.98 | 9.00 | pi, schematic |
| Interpolator duty cycle, lowest (share of the period) | 0.45 (design target) | 0.495 | 0.505 | 0.479 | 0.501 | pi, schematic |
| Data to edge error with mismatch, \|mean\| + 3 sigma with the code part (ps) | 4 (design target) | 1.23 | 2.10 | 1.39 | 1.00 | model's block simulations, schematic, 16 seeds |
| Data to edge error with sigma at its 95% upper bound (ps) |  | 1.69 | 2.89 | 1.93 | 1.35 | model's block simulations, schematic, 16 seeds |
| Mismatch sigma of the late side at its worst code (ps) |  | 0.25 | 0.46 | 0.30 | 0.23 | model's block simulations, schematic, 16 seeds |
| Mismatch sigma of the early side at its worst code (ps) |  | 0.35 | 0.60 | 0.41 | 0.27 | model's block simulations, schematic, 16 seeds |
| Interpolator edges lost under skewed code changes | 0 (project row) | 0 | 0 | 0 | 0 | pi_glitch deck, schematic |
| Residual sampler offset, worst of seeds, samplers and temperatures (mV) | 12 or less | 3.21 | 3.88 | 2.23 | 4.13 | sampler, schematic |
| Residual at the trim temperature alone (mV) | 4 (design target) | 2.23 | 2.27 | 2.23 | 1.56 | sampler, schematic |
| Seeds | 16 or more | 16 | 16 | 16 | 16 | sampler |
| One-fin pair sigma from the draws (mV) | 15 or more | 15.599 | 15.599 | 15.599 | 15.599 | sampler |
| Raw offset sigma before trim (mV) |  | 5.76 | 5.34 | 5.64 | 6.26 | sampler, schematic |
| Sampler trim range, the smaller of the two full scales (mV) | 40 (design target) | 54.3 | 52.6 | 54.6 | 48.7 | model's block simulations, eight trim codes, schematic |
| Sampler trim mean step (mV) |  | 1.05 | 1.08 | 1.09 | 0.88 | model's block simulations, schematic |
| Retiming setup slack with the code moving (ps) | 10 or more (project row) | 41.1 | 19.0 | 29.0 | 42.3 | retiming, schematic |
| Retiming hold slack with the code moving (ps) | 10 or more (project row) | 22.1 | 20.1 | 25.2 | 17.9 | retiming, schematic |
| Timing margin at 1e-12, 300 ppm (UI) | 0.15 or more | 0.312 | 0.281 | 0.331 | 0.290 | model |
| Timing margin with sigma at its 95% upper bound (UI) |  | 0.297 | 0.256 | 0.313 | 0.279 | model |
| Eye width at 1e-12, 12 mV threshold offset (UI) |  | 0.522 | 0.491 | 0.528 | 0.536 | model |
| Eye height at 1e-12 (mV) |  | 183 | 163 | 182 | 206 | model |
| CDR wander at +-300 ppm at every period, peak to peak (UI) |  | 0.136 | 0.128 | 0.125 | 0.172 | RTL on the model |
| CDR lock drops after frame lock, both signs of 300 ppm | 0 | 0 | 0 | 0 | 0 | RTL on the model |
| Words run after frame lock, the fewer of the two signs | 20000 or more | 20000 | 20000 | 20000 | 20000 | RTL on the model |
| CDR wander of the behavioural loop, for comparison (UI) |  | 0.115 | 0.106 | 0.103 | 0.147 | model |
| Noise, buffer and sampler (mV rms) |  | 1.72 | 1.86 | 1.56 | 1.92 | model from .noise and S-curve |
| Block simulations of the model (CPU-s) |  | 1310 | 1360 | 1226 | 1485 | model bench |
| Model eye height at the sampler input at 1e-12 (mVppd) | 50 or more (project row) | 189 | 167 | 240 | 219 | model, eye bench |
| Model eye width at the sampler input at 1e-12, 12 mV threshold offset (UI) |  | 0.528 | 0.469 | 0.514 | 0.524 | model, eye bench |
<!-- end generated -->

The sampler bench draws threshold mismatch on every device of rx_buffer and the four samplers
from 16 named seeds, trims each seed with the buffer's gates shorted at one temperature
extreme of the corner's process and supply and measures it at both. Every bench draws its
mismatch from a law of 15.5 mV for a one-fin pair (15.5 mV/sqrt(2)/sqrt(nfin) a device),
the specified 15 mV plus a guard band of about two standard errors of the 16-seed estimate,
so the pair sigma estimated from the draws stays at or above the specified 15 mV and every
row is judged on no less mismatch than specified (doc/corners.rst). The trim codes come from
rx_offset_cal in Icarus, run on every seed's model in one simulation: each seed's thresholds
at trim indices 0, 32 and 63, measured in the seed's own deck, joined by the shape of the
trim curve without mismatch, which is measured in the same circuit without the draws at the
same corner and temperature, with 1.8 mV rms of noise. A seed whose calibration sets a
coarse line has each such sampler measured again with its line, and is calibrated again.
Each trim code and each temperature is bisected in one transient, paused after each read and
resumed with the next levels, so no threshold is read at a sampler's first decision after
the operating point. At ss_hot every seed is trimmed at 125 C and at ss_cold at -40 C, so the
two corners trim the same draws at opposite extremes; at tt the seeds alternate, and at
ff_cold they are trimmed cold. Offsets are referred to the sampler input. The data-to-edge
error comes from the model's block simulations. They draw threshold mismatch on every device
of the four interpolator slices and clock buffers from the 16 named seeds of the sampler
bench and run each seed at the model's lock code and half a quadrant above it, and the four
slices without mismatch at the same two codes. Every edge is read after its code has been
held five periods and has moved less than 20 fs from the period before. The figure is
|mean| + 3 sigma of each die's later and earlier data clock against the mean of the edge
clocks on both sides, with the part that moves with the code; the margin takes it on each
side, and the bench prints beside it the margin with sigma at its 95% upper bound. The
wander is read at every 8 GHz period of 20,000 words or more after frame lock at each sign
of 300 ppm, and lock_drops and lock_words come from the same runs. The retiming
bench runs the real interpolators, clock buffers, samplers and rx_demux with the code
stepping by one in each direction across the retiming window, once in each of the four
phases that the two dividers can start in, and reports the worst over the phases. The eye
bench (`python3 benches/eye.py`) runs only the pulse response, the transfer and the front
end's noise, and prints the model's eye at the sampler input at 1e-12, with the front end's
whole-band noise, 0.5 ps rms of random jitter on the bench phases and the 12 mV threshold
offset taken either side.

<!-- generated: channel -->
| Figure | Limit | tt | Bench |
|---|---|---|---|
| Channel differential loss at 8 GHz, pads excluded (dB) | 7.9 to 8.1 | 8.006 | channel deck |
<!-- end generated -->

Other block figures, each with the run that made it (by hand, `python3 benches/NAME.py
--corner CORNER` or `python3 -m benches.lib.spice DECK CORNER FOLDER`, unless it names CI's run):

| Figure | Target | Value | Bench, corner |
|---|---|---|---|
| Sampler trim range and largest step | +-40 mV, 1.5 mV (design targets) | +-48.70 mV at ff_cold to +-54.61 mV at ss_cold with the coarse lines (model bench's trim points in CI's run of db87b53); the fine DAC steps 1.41 mV at most (ss_hot) and 1.69 mV with the raising line set at ss_hot, both read with the earlier buffer, whose common mode the curve deck takes | CI's run of db87b53 for the range; every code through the sampler bench's curve deck (`python3 benches/sampler.py --corner ss_hot --curve-only`) at f7ebda4, and with a line set by hand at 9de4e63, before the constant-gm buffer was merged |
| Sampler clock to q at 6 mV after 150 mV | | 49.99 ps at ss_hot with both coarse lines off and 52.96 ps with both grounded (the bound for one line set), from the pin's 50% point on the lane's clock net (rx_clkbuf, 25 um route, ten flop pins, divider route and pin); 0 wrong decisions | benches/blocks/rx_sampler_decide.sp, ss_hot, commit f7ebda4, and a copy with both lines grounded at d6e9ffd |
| Buffer gain and bandwidth with its real load | 1.5 to 2.5, 20 GHz at ss_hot (design targets, stretch rows buffer_gain and buffer_bandwidth) | 1.84 and 24.9 GHz at ss_hot (2.14 and 30.8 GHz at tt, 2.09 and 24.2 GHz at ss_cold, 2.35 and 39.7 GHz at ff_cold) | the buffer_ac bench (benches/blocks/rx_buffer_ac.sp) at each corner in CI's run of db87b53 |

The rows that are not met yet, every part not built yet and the design targets still missed
are listed in signoff/pending with the reason. Each block's shortest bench was also run at five
crossed corners (slow and cold with fast passives, fast and hot at low supply, passives against
transistors), outside CI; doc/corners.rst gives the table.

![Channel loss](doc/plots/channel_loss.png)

![Bathtub at ss_hot, from the model](doc/plots/bathtub_ss_hot.png)

![Eye at the sampler input, ss_hot](doc/plots/eye_ss_hot.png)

Every plot is drawn by `make plots`. The eye (from the lane's two runs at ss_hot), the
bathtub (from the model bench at ss_hot, which keeps the RTL loop's errors beside its
parameters so that the plot shows the margin that the bench prints) and the training trace
below (from the logic bench's parameters) and the logic's layout come from CI's run of
db87b53 (`make plots LANE_RUNS=build/signoff/rx/spec/lane MODEL_RUNS=build/signoff/rx/spec/model
LOGIC_RUN=build/signoff/rx/spec/logic/tt FLOW_RUN=build/signoff/rx/spec/flow/tt` in that run's
clone), and the channel loss from the plot's own .ac run.
The text file beside each plot in doc/plots names the run folder and command that it was
drawn from.

### Logic

rx_logic (rtl/, doc/logic.rst) trains the slice from reset: it trims the four samplers
with the buffer's gates shorted, closes the clock recovery loop around the interpolator,
aligns the frames and checks the PRBS7 payload. The logic bench (`python3 benches/logic.py`)
runs the model's block simulations at tt, and at ss_hot for the stressed lock and a
frequency step, and then 22 cases with the RTL in Icarus through cocotb, the model driving its data and edge inputs each beat. Words are checked against the
bits that the model's far end sent, not only by the RTL's own checker. The reset test
(`python3 benches/reset.py`) releases reset in Icarus and reads every output bit and every
register twice, and any X or Z fails it. `make lint` runs Verilator's lint and reads the RTL
into Yosys with a check for latches.

<!-- generated: logic -->
| Figure | Limit | Value | Source |
|---|---|---|---|
| Logic bench cases failed | 0 | 0 | RTL in Icarus on the model |
| Logic bench cases run | 8 or more | 23 | RTL in Icarus on the model |
| Output bits unknown after reset | 0 | 0 | RTL in Icarus |
| Output bits checked after reset | 24 or more | 96 | RTL in Icarus |
| Logic part of the latency at the worst slip (ns) |  | 3.25 | RTL in Icarus on the model |
| Words to frame lock at 0 ppm |  | 600 | RTL in Icarus on the model |
| Words to frame lock at +300 ppm |  | 984 | RTL in Icarus on the model |
| Words to frame lock at -300 ppm |  | 1240 | RTL in Icarus on the model |
| Largest trim residual of the 64 random offsets (mV) |  | 0.83 | RTL in Icarus on the model |
<!-- end generated -->

The logic's ports and registers are tabled in the datasheet (doc/datasheet.rst, sections
Ports and Registers).

![Training trace at +300 ppm on the model](doc/plots/training_trace.png)

The training trace is drawn by `scripts/plot_training.py` (`make plots`) from the model
parameters of the logic bench in CI's run of db87b53, with the RTL of that commit: trim, CDR
lock while the integral path pulls in the frequency offset, frame lock, then 1000 words
checked against the bits sent.

### Time

CI's whole `.ci/run` of db87b53 on a clean clone, with an empty HOME, took 58 minutes on
8 cores (3484 s: lint and unit tests, then `signoff run signoff/rx.toml`: spec check 3168 s,
the four faults 248 s), past the limit of 45 and the aim of 30. It ended SIGNOFF OPEN with
every receive row met, the four faults caught and only the transmit rows open. The spec check
used about 400 CPU-minutes (lane 96, model 97, sampler 85, flow 57, retiming 48, logic 12),
and the sampler bench at tt, which trims at both temperature extremes, ended last, 46 minutes
in. CI's runs of b80956e and b7bb4a7 took 59 and 57 minutes, that of 358aac0 41 minutes,
and that of 4668815 93 minutes. Every bench prints its own CPU-seconds as cpu_s (ngspice
and Icarus included; the pi_glitch deck prints its ngspice process's through
benches/lib/deck_cpu.py). The table gives CPU-minutes by bench and corner in that run, and
each bench's minutes from its start to its end at tt / ss_hot / ss_cold / ff_cold; signoff
runs up to eight benches side by side, so those overlap.

<!-- generated: time -->
| Bench | tt | ss_hot | ss_cold | ff_cold | Minutes from start to end |
|---|---|---|---|---|---|
| lane | 22.2 | 24.5 | 23.6 | 26.0 | 13 / 25 / 22 / 16 |
| model | 23.7 | 24.5 | 22.5 | 26.5 | 25 / 25 / 22 / 24 |
| eye | 0.0 | 0.0 | 0.0 | 0.0 | 0 / 0 / 0 / 0 |
| pi | 2.7 | 2.6 | 2.8 | 3.1 | 8 / 7 / 9 / 5 |
| sampler | 24.0 | 18.3 | 19.7 | 23.1 | 45 / 14 / 22 / 24 |
| retiming | 13.3 | 11.1 | 11.5 | 11.9 | 19 / 10 / 7 / 7 |
| pi_glitch | 0.8 | 1.1 | 1.0 | 1.1 | 1 / 1 / 1 / 1 |
| logic (runs once) | 12.1 |  |  |  | 24 |
| reset (runs once) | 0.0 |  |  |  | 0 |
| flow (runs once) | 56.9 |  |  |  | 22 |
<!-- end generated -->

The faults rerun the pi bench and the eye bench at every corner and the logic bench once.
What each change saved, measured on one bench at one corner by hand unless a line names
CI's run (CPU figures on the shared machine moved by up to 30% with its load, so the
saving in UI, decisions or time points is the firmer figure):

| Change | Saving |
|---|---|
| Lane idle 40 to 1 UI, flight to the pulse's peak (23 to 20 UI), flush 32 to 20 UI | 54 UI of 263 a run (21%), the same 280 bits compared |
| rx_clkpin in place of the 21 dummy rx_dff of rx_demux | 168 of 1,924 transistors of the lane deck (8.7%); 5% of the retiming deck's CPU |
| Dividers, flop slave nodes and SR latches held by .ic | the retiming deck's operating point and first periods, 83.3 to 50.1 CPU-s on 8 periods at tt |
| KLU in the retiming decks | 47.6 to 31.3 CPU-s on 8 periods at tt, crossings within 0.0003 ps; the whole bench with four divider phases 880 to 440 CPU-s at tt |
| Flop characterisation out of the lane, into the retiming bench alone | about 46 CPU-s a lane corner |
| Sampler bisection in one transient a trim code, paused after each read | a seed's model deck 74 to 46 CPU-s at ss_hot, nominal curve 134 to 64 |
| Every seed's calibration in one Icarus run | 37 to 7 CPU-s a corner |
| Aperture searched on its 1 ps grid in three rounds | 144 to 29 decisions, 201 to 41 CPU-s at tt, the same points within 0.004 ps |
| S-curve noise through a behavioural source, no breakpoint at each sample | 41% fewer Newton iterations, the same 160 decisions |
| Glitch deck with one code change every 1.0625 periods | 101.5 to 53.0 CPU-s at ss_hot, the same 146 changes |
| Pad fault judged by the eye bench | four fault reruns of the model bench (about 13 minutes each in the run of 4668815) replaced by four of the eye bench |

The lane deck uses ngspice's KLU solver, which gave the same eye and sampling point as the
default solver on the 87 UI search deck at tt in 335 s against 437 s (a one-off comparison
run outside CI). Other settings were tried on the first 100 UI of the tt lane deck (one run
each, outside CI, alone on the machine): against 400 CPU-seconds as it stood, reltol of
2e-3 took 409 s, a 3 ps step limit 380 s, both 370 s, and bench clocks without breakpoints
(a smoothed sine with the same mid-rail slope) 367 s. Device evaluation at each Newton
iteration sets the cost, about 45 time points a UI with 3.9 iterations each, so none of
them was kept. The interpolator sweep keeps its 2 ps step limit, because 4 ps moved the
delays by up to 0.77 ps.

## Commands

| Command | What it does |
|---|---|
| `make lane` | checks the tools, installs the Python packages, runs the transistor lane at tt and prints its figures (`make lane CORNER=ss_cold` for another corner); it prints each run's start and end |
| `make blocks` | the pi, sampler, retiming and model benches at one corner (`make blocks CORNER=ss_hot`) |
| `python3 benches/eye.py --corner CORNER` | the eye bench: the model's eye at the sampler input at 1e-12 from the pulse response, the transfer and the front end's noise |
| `make test` | installs what it uses, runs the lint and the unit tests, then `signoff run signoff/rx.toml`, whole |
| `make lint` | Verilator's lint of rtl/ and a Yosys read with a check for latches |
| `make logic` | the logic bench: the model's block simulations at tt and ss_hot and the 22 cases around the RTL |
| `make reset` | the reset test in Icarus |
| `make plots` | the channel loss plot, the eye and bathtub plots at every corner with a lane or model bench run (build/lane and build/model, or the folders given as LANE_RUNS and MODEL_RUNS), and the training trace from a logic bench run (LOGIC_RUN); each plot's run is named in the .txt file beside it |
| `make readme` | rewrites the README's generated tables from the last signoff run in build/signoff |
| `make datasheet` | rewrites the datasheet's generated tables from the last signoff run (SIGNOFF_RUN, default build/signoff/rx; RUN_NAME names it in the tables) |
| `make wires` | the doubled wire-load study: every margin bench with wire_scale=2, wire_scale_pi=2 and wire_scale_clk=2 in turn at tt and ss_hot, into build/wires (about 360 CPU-minutes; WIRES_PROCESSES ngspice processes at a time, default 4) |
| `make wires-table` | writes the study's table into the datasheet, against the baseline signoff run (WIRES_BASELINE) |
| `make flow` | the logic's flow bench: the demux runs for the input delays, then rx_logic through the stock OpenROAD flow, and the figures read back from the timer and the router |

The commands need Python 3.11 or later, ngspice and the ASAP7 kit under `$PDK_ROOT` (default
/opt/pdk), Icarus Verilog (iverilog, vvp), Verilator and Yosys; `make test` also needs
`signoff`. Python packages come from requirements.txt (cocotb drives the RTL in Icarus).

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine, which judges every
figure against the locked limits in signoff/rx.limits.toml. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list,
signoff/pending, which `make test` prints. That list also holds the cells and faults of the
specification that are not built yet and the design targets not met yet. Four planted
faults are judged in every run, each a patch in tests/faults/ applied to a copy: a weight
unit of rx_pi drawn with twice its fins (caught by the pi bench's step row), 1.5 pF in place of
150 fF at the pads (caught by the eye bench's row model_eye_height, the model's eye at the
sampler input at 1e-12, a project row at the specification's 50 mVppd), a frame aligner that locks on
any offset that has held the marker for 8 words (caught by the logic bench's
repeated-payload case), and the logic's beat inputs constrained without edges (caught by the
flow bench's row flow_unconstrained, the count of ports and endpoints without constraints that
the bench prints after its check on the synthesised netlist before it stops the flow).

## Documents

- doc/flow.rst: the layout of the logic, its constraints and the flow's figures
- doc/wire_loads.rst: the doubled wire-load study, what it scales and what moved
- doc/datasheet.rst: the datasheet, with every row of the specification, the margin's budget, the doubled wire loads, power by block, ports and registers
- doc/design_review.rst: findings of the plan's reviews, their fixes and the runs that cover them
- doc/channel.rst: the channel model
- doc/demux.rst: the demultiplexer and its retiming table
- doc/model.rst: the lane model, its parameters and its figures
- doc/logic.rst: the logic, its bring-up and the model that it runs on
- doc/corners.rst: the mismatch law and the crossed corners
- doc/failures.rst: design failures met, with cause and fix
