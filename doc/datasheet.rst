16 Gb/s NRZ receive slice on ASAP7
==================================

The slice is the receive half of a 16 Gb/s NRZ chip-to-chip port. It takes the line from
the pads through a 50 ohm termination, a CML buffer and four StrongARM samplers clocked
by four phase interpolators at 8 GHz, demultiplexes the decisions onto a 2 GHz beat of 8
data and 8 edge bits, and its logic trims the samplers, recovers the clock, aligns the
frames and delivers a 24-bit word of two 12-bit frames at 666.7 MHz. Each frame is a start
1, ten payload bits and a stop 0, as in the embedded-clock Bus LVDS deserialiser, so the
stop-to-start edge gives the clock recovery a transition in every frame and the aligner its
marker.

The analog blocks are transistor netlists on the ASAP7 low-threshold FinFET models with
estimated wire loads. Nothing analog is drawn, so the layout risk is shown by the doubled
wire loads below. The logic is SystemVerilog, run in Icarus against the model, and taken
through the kit's stock OpenROAD flow.

Every table between generated markers is written by ``scripts/datasheet_tables.py`` (the
wire-load table by ``scripts/wires_table.py``) from the logs of the run that its first line
names. A figure's source is the schematic (transistor netlists in ngspice), the model
(model/, with parameters from block simulations at the same corner), the RTL, or the layout
(the routed logic); nothing comes from an extracted layout.

Operating conditions
--------------------

The slice is specified at four corners of process, supply and temperature. Resistors are
the kit's ideal resistors with a 15% spread and capacitors and wire loads have 10%, since
ASAP7 has no resistor or capacitor corner. Mismatch is drawn by the benches from named
fixed seeds (doc/corners.rst gives the law).

.. generated: conditions

From CI's signoff run of commit db87b53 on a clean clone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors
     - Capacitors and wires
   * - tt
     - tt
     - 0.700
     - 25
     - 1.00
     - 1.00
   * - ss_hot
     - ss
     - 0.665
     - 125
     - 1.15
     - 1.10
   * - ss_cold
     - ss
     - 0.665
     - -40
     - 1.15
     - 1.10
   * - ff_cold
     - ff
     - 0.735
     - -40
     - 0.85
     - 0.90

.. end generated

The channel is the project's own model of 8 dB loss at 8 GHz (doc/channel.rst), driven by a
0.45 Vppd source of 50 ohm with 15 ps edges. The line must be AC-coupled: rx_term sets the
input common mode at 0.83 vdd, and every bench that drives the line couples its source
through 10 nF per side. A source connected directly sets the common mode at the pads
instead, and one near ground closes the eye. No compliance with a standard is claimed.

Specification
-------------

Every row of the specification, with its limit, the corners at which it is judged, the
figure at each corner and the verdict of that run's sign-off. A value in parentheses was
printed at a corner where the row is not judged. A short run proves no low error rate: the
transistor lane compares 280 payload bits a corner, and ngspice's devices are silent in
transient. Rates at 1e-12 are estimates from the model, with the noise and jitter that it
assumes (below).

.. generated: rows

From CI's signoff run of commit db87b53 on a clean clone.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Judged at
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Source
     - Verdict
   * - prbs_tt
     - PRBS7 payload errors, transistor lane, typical corner
     - at most 0 bits
     - tt
     - 0
     - (0)
     - (0)
     - (0)
     - schematic, transistor lane
     - met
   * - prbs_bits_tt
     - PRBS7 payload bits compared, transistor lane, typical corner
     - at least 254 bits
     - tt
     - 280
     - (280)
     - (280)
     - (280)
     - schematic, transistor lane
     - met
   * - prbs
     - PRBS7 payload errors, transistor lane, every corner
     - at most 0 bits
     - tt, ss_hot, ss_cold, ff_cold
     - 0
     - 0
     - 0
     - 0
     - schematic, transistor lane
     - met
   * - prbs_bits
     - PRBS7 payload bits compared, transistor lane, every corner
     - at least 254 bits
     - tt, ss_hot, ss_cold, ff_cold
     - 280
     - 280
     - 280
     - 280
     - schematic, transistor lane
     - met
   * - eye_height
     - Eye height at the sampler input, transistor lane
     - at least 50 mVppd
     - ss_hot, ss_cold
     - (246.7)
     - 220.4
     - 240.8
     - (274.4)
     - schematic, transistor lane
     - met
   * - eye_width
     - Eye width at the sampler input, transistor lane
     - at least 0.45 UI
     - ss_hot, ss_cold
     - (0.715)
     - 0.725
     - 0.72
     - (0.72)
     - schematic, transistor lane
     - met
   * - latency
     - Pad to word, transistor lane plus logic cycles, channel flight excluded
     - at most 7.5 ns
     - tt, ss_hot, ss_cold, ff_cold
     - 4.056
     - 4.085
     - 4.07
     - 4.033
     - schematic, transistor lane
     - met
   * - energy
     - Receive energy, all analog blocks and clock buffers
     - at most 0.8 pJ/bit
     - tt
     - 0.2197
     - (0.1841)
     - (0.168)
     - (0.2574)
     - schematic, transistor lane
     - met
   * - energy_stretch
     - Receive energy, stretch goal
     - at most 0.6 pJ/bit (stretch)
     - tt
     - 0.2197
     - (0.1841)
     - (0.168)
     - (0.2574)
     - schematic, transistor lane
     - met
   * - model_height
     - Model against transistors, eye height
     - at most 20 %
     - tt, ss_hot, ss_cold, ff_cold
     - 0.27
     - 2.3
     - 12.66
     - 5.4
     - schematic, transistor lane
     - met
   * - model_width
     - Model against transistors, eye width
     - at most 20 %
     - tt, ss_hot, ss_cold, ff_cold
     - 0
     - 0
     - 1.39
     - 0
     - schematic, transistor lane
     - met
   * - offset_residual
     - Residual sampler offset after trim, worst of the four samplers over every seed
     - at most 12 mV
     - tt, ss_hot, ss_cold, ff_cold
     - 3.205
     - 3.875
     - 2.233
     - 4.127
     - schematic, sampler bench
     - met
   * - offset_seeds
     - Mismatch seeds in the sampler bench, four samplers each
     - at least 16 seeds
     - tt, ss_hot, ss_cold, ff_cold
     - 16
     - 16
     - 16
     - 16
     - schematic, sampler bench
     - met
   * - offset_sigma
     - Threshold mismatch drawn for a one-fin pair, scaled by one over the root of the fin count
     - at least 15 mV
     - tt, ss_hot, ss_cold, ff_cold
     - 15.6
     - 15.6
     - 15.6
     - 15.6
     - schematic, sampler bench
     - met
   * - pi_step
     - Largest interpolator step
     - at most 4 ps
     - tt, ss_hot, ss_cold, ff_cold
     - 2.746
     - 2.644
     - 2.691
     - 3.627
     - schematic, pi bench
     - met
   * - pi_inl
     - Interpolator INL, degrees of the 8 GHz clock
     - at most 15 deg
     - tt, ss_hot, ss_cold, ff_cold
     - 6.865
     - 6.34
     - 5.982
     - 9.003
     - schematic, pi bench
     - met
   * - channel_loss
     - Channel differential insertion loss at 8 GHz, pads excluded
     - at least 7.9 dB, at most 8.1 dB
     - tt
     - 8.006
     -  
     -  
     -  
     - channel model
     - met
   * - timing_margin
     - Timing margin at BER 1e-12 with 300 ppm frequency offset, from the model
     - at least 0.15 UI
     - tt, ss_hot, ss_cold, ff_cold
     - 0.3121
     - 0.2814
     - 0.3305
     - 0.2905
     - model
     - met
   * - lock_drops
     - CDR lock drops after lock, RTL in the loop on the model at +300 and -300 ppm
     - at most 0 drops
     - tt, ss_hot, ss_cold, ff_cold
     - 0
     - 0
     - 0
     - 0
     - model
     - met
   * - lock_words
     - Words run after lock at each sign of the frequency offset, the fewer of the two
     - at least 20000 words
     - tt, ss_hot, ss_cold, ff_cold
     - 2e+04
     - 2e+04
     - 2e+04
     - 2e+04
     - model
     - met
   * - logic_failures
     - Logic bench cases that failed
     - at most 0 cases
     - tt
     - 0
     -  
     -  
     -  
     - RTL on the model
     - met
   * - logic_cases
     - Logic bench cases run
     - at least 8 cases
     - tt
     - 23
     -  
     -  
     -  
     - RTL on the model
     - met
   * - reset_unknown
     - Output bits unknown after reset
     - at most 0 bits
     - tt
     - 0
     -  
     -  
     -  
     - RTL
     - met
   * - reset_checked
     - Output bits checked after reset
     - at least 24 bits
     - tt
     - 96
     -  
     -  
     -  
     - RTL
     - met
   * - flow_setup
     - Worst setup slack of the routed logic, slow and fast corners
     - at least 0 ns
     - tt
     - 0.0554
     -  
     -  
     -  
     - layout, routed logic
     - met
   * - flow_hold
     - Worst hold slack of the routed logic, slow and fast corners
     - at least 0 ns
     - tt
     - 0.0362
     -  
     -  
     -  
     - layout, routed logic
     - met
   * - flow_violations
     - Detailed-route violations of the logic
     - at most 0 markers
     - tt
     - 0
     -  
     -  
     -  
     - layout, routed logic
     - met
   * - flow_unconstrained
     - Logic ports without an input or output delay and endpoints without a timing check, from OpenSTA's check_setup before placement
     - at most 0 items
     - tt
     - 0
     -  
     -  
     -  
     - layout, routed logic
     - met
   * - flow_beat_period
     - Period of the 2 GHz beat clock in the flow's timing
     - at most 0.5 ns
     - tt
     - 0.5
     -  
     -  
     -  
     - layout, routed logic
     - met
   * - flow_word_period
     - Period of the 666.7 MHz word clock in the flow's timing
     - at most 1.5 ns
     - tt
     - 1.5
     -  
     -  
     -  
     - layout, routed logic
     - met
   * - flow_derate
     - On-chip variation derate in the flow's timing
     - at least 5 %
     - tt
     - 5
     -  
     -  
     -  
     - layout, routed logic
     - met
   * - link_prbs_tt
     - PRBS7 payload errors, transmit slice, channel and receive slice on transistors
     - at most 0 bits
     - tt
     - not run
     -  
     -  
     -  
     - link
     - not met, on the pending list
   * - link_bits_tt
     - PRBS7 payload bits compared through the link on transistors
     - at least 254 bits
     - tt
     - not run
     -  
     -  
     -  
     - link
     - not met, on the pending list
   * - tx_swing
     - Differential peak-to-peak swing of the settled levels at the transmit pads into the matched channel
     - at least 0.4 Vppd, at most 0.5 Vppd
     - tt, ss_hot, ss_cold, ff_cold
     - not run
     - not run
     - not run
     - not run
     - tx
     - not met, on the pending list
   * - tx_edge
     - Slower of the 20 to 80% rise and fall times at the transmit pads into the matched channel
     - at most 20 ps
     - tt, ss_hot, ss_cold, ff_cold
     - not run
     - not run
     - not run
     - not run
     - tx
     - not met, on the pending list
   * - tx_return_loss
     - Smallest differential output return loss from 50 MHz to 8 GHz with the driver static, pads included
     - at least 10 dB
     - tt, ss_hot, ss_cold, ff_cold
     - not run
     - not run
     - not run
     - not run
     - tx
     - not met, on the pending list
   * - tx_eye_width
     - Eye width at the transmit pads into 100 ohm with no channel, framed PRBS7 at 16 Gb/s
     - at least 0.85 UI
     - tt, ss_hot, ss_cold, ff_cold
     - not run
     - not run
     - not run
     - not run
     - tx
     - not met, on the pending list
   * - tx_idle
     - Largest magnitude of the differential at the transmit pads in electrical idle
     - at most 5 mV
     - tt, ss_hot, ss_cold, ff_cold
     - not run
     - not run
     - not run
     - not run
     - tx
     - not met, on the pending list
   * - tx_energy
     - Transmit energy, serialiser, clock buffers, pre-driver and driver, from every supply of the transmit slice
     - at most 0.6 pJ/bit
     - tt
     - not run
     -  
     -  
     -  
     - tx
     - not met, on the pending list
   * - pi_glitch_lost_edges
     - Interpolator clock edges lost while the code crosses every quadrant boundary with 30 ps of wire skew in both orders
     - at most 0 edges
     - tt, ss_hot, ss_cold, ff_cold
     - 0
     - 0
     - 0
     - 0
     - schematic, glitch deck
     - met
   * - retiming_moving_setup
     - Worst setup slack of every rx_demux transfer while the interpolator code steps by one in each direction across the retiming window
     - at least 10 ps
     - tt, ss_hot, ss_cold, ff_cold
     - 41.09
     - 19.01
     - 28.96
     - 42.31
     - schematic, retiming bench
     - met
   * - retiming_moving_hold
     - Worst hold slack of every rx_demux transfer while the interpolator code steps by one in each direction across the retiming window
     - at least 10 ps
     - tt, ss_hot, ss_cold, ff_cold
     - 22.12
     - 20.07
     - 25.24
     - 17.93
     - schematic, retiming bench
     - met
   * - model_eye_height
     - The model's eye height at the sampler input at 1e-12, from the pulse response at both signs through the front end's transfer, with the front end's noise and 0.5 ps rms random jitter
     - at least 50 mVppd
     - tt, ss_hot, ss_cold, ff_cold
     - 189.3
     - 166.9
     - 239.7
     - 219.1
     - model, eye bench
     - met
   * - buffer_gain
     - rx_buffer gain at 100 MHz from its gates to the four sampler gates, with its input and output routes
     - at least 1.5 V/V, at most 2.5 V/V (stretch)
     - tt, ss_hot, ss_cold, ff_cold
     - 2.139
     - 1.837
     - 2.086
     - 2.347
     - buffer_ac
     - met
   * - buffer_bandwidth
     - rx_buffer -3 dB bandwidth from its gates to the four sampler gates, with its input and output routes
     - at least 20 GHz (stretch)
     - tt, ss_hot, ss_cold, ff_cold
     - 30.78
     - 24.9
     - 24.19
     - 39.72
     - buffer_ac
     - met

.. end generated

Design targets
--------------

The plan's budgets set targets on blocks that the specification does not name. They gate
nothing, and those not met stand on the pending list with their best figures.

.. generated: targets

From CI's signoff run of commit db87b53 on a clean clone.

.. list-table::
   :header-rows: 1

   * - Target
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Source
   * - Model against transistors, decision point, the worse of D0 and D180 (UI)
     - 0.02 or less
     - 0.022
     - 0.006
     - 0.014
     - -0.015
     - model and schematic
   * - Interpolator duty cycle, lowest (share of the period)
     - 0.45
     - 0.495
     - 0.505
     - 0.479
     - 0.501
     - pi, schematic
   * - Data to edge error with mismatch, \|mean\| + 3 sigma with the code part (ps)
     - 4
     - 1.23
     - 2.10
     - 1.39
     - 1.00
     - model's block simulations, schematic, 16 seeds
   * - Residual at the trim temperature alone (mV)
     - 4
     - 2.23
     - 2.27
     - 2.23
     - 1.56
     - sampler, schematic
   * - Sampler trim range, the smaller of the two full scales (mV)
     - 40
     - 54.3
     - 52.6
     - 54.6
     - 48.7
     - model's block simulations, eight trim codes, schematic

.. end generated

Input buffer
------------

rx_buffer is one resistive-load CML stage with a 96-fin pair and 360 ohm loads. Its tail is
mirrored from a constant-gm bias whose resistor is of the loads' kind, and whose reference
device runs at the pair's current density, so the pair's gm follows 1/Rbias and the gain is
a ratio of resistors. What is left of the spread comes from the devices' inversion level,
which moves with process and temperature. The tail current moves instead, and with it the
output swing at which the stage compresses. A start-up device pulls the bias out of the zero
current state, and the buffer reaches its full current from a 1 us supply ramp at every
corner.

The table gives the buffer_ac deck's figures (``signoff sim signoff/rx.toml buffer_ac
--corner CORNER`` at commit eb193b7, by hand). Gain and bandwidth are taken from the buffer's
gates to the four sampler gates, with the input routes, the termination and the 30 um output
routes in place.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gain at 100 MHz (V/V)
     - 1.5 to 2.5 (design target)
     - 2.139
     - 1.837
     - 2.086
     - 2.347
   * - Bandwidth at -3 dB (GHz)
     - 20 or more (design target)
     - 30.8
     - 24.9
     - 24.2
     - 39.7
   * - Buffer power, bias and start-up included (mW)
     -
     - 0.801
     - 0.812
     - 0.492
     - 0.830
   * - Tail current (mA)
     -
     - 0.846
     - 0.891
     - 0.542
     - 0.841
   * - Bias and start-up current (mA)
     -
     - 0.298
     - 0.329
     - 0.198
     - 0.289
   * - Output common mode (V)
     -
     - 0.548
     - 0.480
     - 0.553
     - 0.606
   * - Pair and tail saturation margins (V)
     -
     - 0.186, 0.137
     - 0.127, 0.066
     - 0.244, 0.122
     - 0.229, 0.195
   * - Supply current after the 1 us ramp, against a buffer powered from the start
     -
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - Differential left between the gates at 1 GHz with cal_en high
     -
     - 0.506
     - 0.586
     - 0.508
     - 0.446
   * - Largest output of the front end's DC transfer, pads to sampler input (V)
     -
     - 0.313
     - 0.367
     - 0.239
     - 0.269
   * - Share of the small-signal gain kept at the pulse's peak
     -
     - 0.83
     - 0.87
     - 0.59
     - 0.77

The last two rows are read from the transfer and pulse of the eye bench (``python3
benches/eye.py --corner CORNER`` at commit 4a728a7, run folder build/eye/CORNER), whose
buffer differs from eb193b7 only in the size of its bias devices and has the same operating
point to four figures. The tail current falls at ss_cold, where the bias holds gm with the
devices nearer weak inversion, so the stage limits soonest there.

The bias sets gm from a drop of 57 to 69 mV across Rbias, so threshold mismatch in the bias
devices moves the tail current and the gain. With the mismatch law on every device of the
buffer, the 16 named seeds give a gain of 2.09 to 2.55 at ff_cold (6.3% sigma about a
nominal 2.35), from the buffer_ac deck run by hand on each seed's draws at eb193b7. The
highest seed lies above the 2.5 of the design target.

The ratio holds only while the devices keep their inversion level. At the crossed corners,
where the resistors spread against the devices, the resistors' spread moves the bias current
and with it that level, and the gain runs from 1.54 (ss_hot with fast passives, tail
saturation margin 26 mV) to 2.61 (ff_cold with slow passives), by ``python3 -m
benches.lib.spice benches/blocks/rx_buffer_ac.sp CORNER`` at commit 31dd69e.

The buffer's output common mode sets the sampler's input common mode, and with it the span
of the trim. With this buffer every seed calibrates at every corner, and the sampler bench
(``python3 benches/sampler.py --corner CORNER`` at commit 575bc10) gives these figures. The
trim range is read from the bench's curve without mismatch in its run folder
(build/sampler/CORNER), which is measured in the seeds' circuit at the trim temperature.

.. list-table::
   :header-rows: 1

   * - Sampler bench at 575bc10
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Worst residual offset (mV)
     - 3.70
     - 3.06
     - 3.11
     - 3.24
   * - Worst residual at the trim temperature (mV)
     - 2.42
     - 2.46
     - 2.54
     - 1.83
   * - Trim range, the smaller end from mid-scale (mV)
     - 43.5 (-40 C), 40.5 (125 C)
     - 42.0
     - 43.4
     - 37.2

The lane at tt decides every bit with a 246.8 mVppd, 0.715 UI eye at the sampler input and
0.220 pJ per bit (``python3 benches/lane.py --corner tt`` at commit 575bc10). The model bench
at ss_hot gives a timing margin of 0.2815 UI and an eye width of 0.492 UI at 1e-12 with the
12 mV offset (``python3 benches/model.py --corner ss_hot`` at commit 7440bcc). Neither was
run at the other corners with this buffer.

Interpolator
------------

Each rx_pi slice mixes two adjacent quadrature phases with 16 thermometer weights and two
quadrant selects, so the four quadrants give 64 codes of 1.95 ps in the 8 GHz period. The
pi bench steps the D0 slice through every code with its clock buffer, sampler and demux
clock pins as the load, and reads each code's delay from the ck0 edge to the sampler clock
pin a whole cycle after the code changes. The largest step and the INL without mismatch
are rows of the specification.

The steps are not equal within a quadrant. At ff_cold the mixing node is fast against the
31.25 ps quadrant spacing, so the fourth and fifth steps of every quadrant are the largest,
and threshold mismatch of the quadrant muxes makes the four quadrants unequal and scales
their steps with them. We therefore also sweep every code of the D0 slice with each of the
16 named mismatch seeds on its interpolator and clock buffer, one run a seed. The draws are
those of the D0 slice in the model bench's skew decks. The worst seed's largest step is a
design target of 4 ps.

The generated tables above are from commit 358aac0, whose mixing node was 60 fF. With the
66 fF node of commit ee46aa9 the pi bench gives these figures without mismatch.

.. list-table::
   :header-rows: 1

   * - Pi bench at ee46aa9
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Largest step (ps)
     - 2.745
     - 2.644
     - 2.691
     - 3.627
   * - INL (deg)
     - 6.87
     - 6.34
     - 5.98
     - 9.00
   * - Duty cycle, lowest and highest
     - 0.495, 0.521
     - 0.505, 0.539
     - 0.479, 0.507
     - 0.501, 0.525
   * - Slice power (uW)
     - 458.8
     - 341.2
     - 360.3
     - 580.8

The seeds' table is from ``make pi-mismatch CORNER=ff_cold`` at the same commit, about 2
CPU-minutes a seed. Every read had settled to 0.0004 ps one edge later.

.. list-table::
   :header-rows: 1

   * - Seed
     - Largest step (ps)
     - INL (deg)
   * - amber
     - 3.811
     - 9.11
   * - basalt
     - 3.704
     - 9.49
   * - cedar
     - 3.904
     - 10.01
   * - dune
     - 3.675
     - 9.06
   * - ember
     - 3.696
     - 9.27
   * - fjord
     - 3.634
     - 9.23
   * - granite
     - 3.780
     - 9.29
   * - heath
     - 3.712
     - 9.40
   * - iris
     - 3.731
     - 9.76
   * - juniper
     - 3.669
     - 9.61
   * - kestrel
     - 3.748
     - 9.73
   * - lichen
     - 3.843
     - 9.61
   * - marble
     - 3.698
     - 9.59
   * - nettle
     - 3.677
     - 9.44
   * - onyx
     - 3.744
     - 9.07
   * - pumice
     - 3.716
     - 9.57

The worst seed is cedar for both, at 3.904 ps and 10.01 degrees, so the target is met with
0.10 ps to spare. With the 60 fF node of commit 410b752 the same sweep gave 4.091 ps on
cedar and 8 of the 16 seeds over 4 ps (doc/failures.rst, Clock path).

Timing margin
-------------

The timing margin is twice the smaller side of the model's bathtub at 1e-12 once the
clock recovery's wander and the data-to-edge error are taken off each side. The bathtub
takes 0.5 ps rms random jitter, the sampler's aperture and sampling instant from its own
decision decks, the noise of the buffer (.noise) and the sampler (a transient S-curve) and a
12 mV threshold offset of either sign, the residual offset row's limit. The wander is the
lowest and highest error of the E90 edge clock at every period of 20,000 words after frame
lock, with the RTL in the loop on the model at +300 and -300 ppm. The data-to-edge error is
\|mean\| + 3 sigma over 16 mismatch seeds of the four interpolators and clock buffers, with
the code-dependent part from the four slices without mismatch at the seeded codes
(doc/model.rst). The table takes the corner
with the least margin.

.. generated: budget

From CI's signoff run of commit db87b53 on a clean clone.

.. list-table::
   :header-rows: 1

   * - Item at ss_hot (UI)
     - Early side
     - Late side
     - Early, every route doubled
     - Late, every route doubled
   * - Half the bathtub width at 1e-12 with the 12 mV offset
     - 0.2454
     - 0.2454
     - 0.1984
     - 0.1984
   * - Locked phase from the bathtub centre, as it moves that side's wall
     - -0.0005
     - +0.0005
     - +0.0030
     - -0.0030
   * - CDR wander at every period, its extreme on that side
     - -0.0705
     - -0.0571
     - -0.0762
     - -0.0587
   * - Data-to-edge error, \|mean\| + 3 sigma with the code part, that side's bound
     - -0.0336
     - -0.0288
     - -0.0443
     - -0.0350
   * - Side's margin
     - 0.1408
     - 0.1599
     - 0.0810
     - 0.1017

The early side binds at ss_hot, so the timing margin is 0.2814 UI, twice that side's 0.1408, against the row's 0.15 UI. With every route doubled (make wires at commit 6737ca7, the same benches and circuits) the early side binds and the margin is 0.1620 UI.

.. end generated

The model is compared with the transistors on the lane's own pattern at every corner. The
agreement row allows 20%, which is far more than the margin's headroom, so it is stated
beside the margin here.

.. generated: agreement

From CI's signoff run of commit db87b53 on a clean clone.

.. list-table::
   :header-rows: 1

   * - Agreement
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Eye height of the model against transistors, lane pattern (%)
     - 0.3
     - 2.3
     - 12.7
     - 5.4
   * - Eye width of the model against transistors, lane pattern (%)
     - 0.0
     - 0.0
     - 1.4
     - 0.0
   * - Decision point of the model against transistors, worse of D0 and D180 (UI)
     - +0.022
     - +0.006
     - +0.014
     - -0.015

.. end generated

Wire loads doubled
------------------

Every route of the slice is a chain of 10 um pi sections of M6 (12 ohm/um, 0.18 fF/um). The
study scales each section's resistance and capacitance both, which is the route drawn twice
as long, with every route at twice its length (wire_scale), and then the interpolator nets
alone (each rx_pi to its rx_clkbuf, wire_scale_pi) and the sampler clock nets alone (each
rx_clkbuf to its sampler and the demux, wire_scale_clk). The 0.15 fF local nets inside the
blocks stay as they are. doc/wire_loads.rst gives the method and what moved. The table is
the study of commit 6737ca7 (``make wires`` with every setting at ss_hot and every route
doubled at tt, the same benches and circuits as CI's run of db87b53), against CI's run of
db87b53 at scale 1. Every row holds with every setting. The interpolator nets and the
sampler clock nets were not doubled alone at tt in this study.

.. generated: wires

.. list-table:: Margins at scale 1 and with each wire setting doubled
   :header-rows: 1

   * - Margin
     - Limit
     - tt baseline
     - tt wire_scale=2
     - tt wire_scale_pi=2
     - tt wire_scale_clk=2
     - ss_hot baseline
     - ss_hot wire_scale=2
     - ss_hot wire_scale_pi=2
     - ss_hot wire_scale_clk=2
   * - Eye height at the sampler input, transistor lane (mVppd) (lane eye_height_mv)
     - 50 or more at ss_hot, ss_cold
     - 247
     - 206
     - not run
     - not run
     - 220
     - 174
     - 220
     - 221
   * - Eye width at the sampler input, transistor lane (UI) (lane eye_width_ui)
     - 0.45 or more at ss_hot, ss_cold
     - 0.715
     - 0.680
     - not run
     - not run
     - 0.725
     - 0.680
     - 0.725
     - 0.725
   * - Eye height at 1e-12, model bench (mV) (model eye_height_mv)
     - none
     - 183
     - 145
     - not run
     - not run
     - 163
     - 101
     - 162
     - 154
   * - Eye width at 1e-12, model bench (UI) (model eye_width_ui)
     - none
     - 0.522
     - 0.430
     - not run
     - not run
     - 0.491
     - 0.397
     - 0.492
     - 0.489
   * - Eye height at 1e-12, eye bench (mVppd) (eye eye_height_mv)
     - 50 or more
     - 189
     - 142
     - not run
     - not run
     - 167
     - 120
     - 167
     - 167
   * - PRBS7 payload and edge errors (lane errors)
     - 0
     - 0
     - 0
     - not run
     - not run
     - 0
     - 0
     - 0
     - 0
   * - PRBS7 payload bits compared (lane bits)
     - 254 or more
     - 280
     - 280
     - not run
     - not run
     - 280
     - 280
     - 280
     - 280
   * - Retiming setup slack with the code moving (ps) (retiming setup_slack_ps)
     - 10 or more
     - 41.1
     - 39.8
     - not run
     - not run
     - 19.0
     - 16.5
     - 18.9
     - 16.5
   * - Retiming hold slack with the code moving (ps) (retiming hold_slack_ps)
     - 10 or more
     - 22.1
     - 25.4
     - not run
     - not run
     - 20.1
     - 13.1
     - 19.6
     - 13.2
   * - D0 to D180 skew, transistor lane (ps) (lane skew_d0_d180_ps)
     - none
     - -0.47
     - -0.62
     - not run
     - not run
     - -0.48
     - -0.52
     - -0.48
     - -0.50
   * - Data to edge error, mean and 3 sigma over 16 seeds (ps) (model data_edge_error_ps)
     - 4 or less (design target)
     - 1.23
     - 1.17
     - not run
     - not run
     - 2.10
     - 2.77
     - 2.45
     - 3.14
   * - Interpolator largest step (ps) (pi step_max_ps)
     - 4 or less
     - 2.75
     - 2.71
     - not run
     - not run
     - 2.64
     - 2.59
     - 2.54
     - 2.78
   * - Interpolator INL (deg) (pi inl_deg)
     - 15 or less
     - 6.87
     - 7.18
     - not run
     - not run
     - 6.34
     - 6.34
     - 5.80
     - 6.90
   * - Interpolator duty cycle, lowest (pi duty_min)
     - 0.45 or more (design target)
     - 0.495
     - 0.489
     - not run
     - not run
     - 0.505
     - 0.490
     - 0.500
     - 0.496
   * - Interpolator duty cycle, highest (pi duty_max)
     - none
     - 0.521
     - 0.517
     - not run
     - not run
     - 0.539
     - 0.530
     - 0.533
     - 0.537
   * - Clock path, ck0 to the D0 sampler clock pin (ps) (pi clock_path_ps)
     - none
     - 66.93
     - 76.28
     - not run
     - not run
     - 83.34
     - 95.40
     - 88.70
     - 90.00
   * - Residual sampler offset, worst of seeds, samplers and temperatures (mV) (sampler offset_residual_mv)
     - 12 or less
     - 3.21
     - 3.14
     - not run
     - not run
     - 3.88
     - 3.07
     - 3.88
     - 3.21
   * - Timing margin at 1e-12, 300 ppm (UI) (model timing_margin_ui)
     - 0.15 or more
     - 0.312
     - 0.245
     - not run
     - not run
     - 0.281
     - 0.162
     - 0.279
     - 0.232
   * - CDR wander, peak to peak (UI) (model wander_pp_ui)
     - none
     - 0.136
     - 0.140
     - not run
     - not run
     - 0.128
     - 0.135
     - 0.122
     - 0.136
   * - CDR wander, lowest (UI) (model wander_low_ui)
     - none
     - -0.072
     - -0.074
     - not run
     - not run
     - -0.070
     - -0.076
     - -0.067
     - -0.078
   * - CDR wander, highest (UI) (model wander_high_ui)
     - none
     - 0.064
     - 0.066
     - not run
     - not run
     - 0.057
     - 0.059
     - 0.055
     - 0.058
   * - CDR lock drops after frame lock (model lock_drops)
     - 0
     - 0
     - 0
     - not run
     - not run
     - 0
     - 0
     - 0
     - 0
   * - Words run after frame lock, the fewer of the two signs (model lock_words)
     - 20000 or more
     - 20000
     - 20000
     - not run
     - not run
     - 20000
     - 20000
     - 20000
     - 20000
   * - Receive energy (pJ/bit) (lane energy_pj_per_bit)
     - 0.8 or less at tt; stretch 0.6 or less at tt
     - 0.220
     - 0.237
     - not run
     - not run
     - 0.184
     - 0.196
     - 0.185
     - 0.189
   * - Pad to word latency at the worst slip (ns) (lane latency_ns)
     - 7.5 or less
     - 4.06
     - 4.09
     - not run
     - not run
     - 4.08
     - 4.12
     - 4.08
     - 4.09

Study started at commit 6737ca7, with runs also at 0aa5b28 (10 runs), 6f43e2f (10 runs), each named in its run folder. Baseline from the signoff run of commit db87b53 at scale 1. A cell reads "stopped" where the bench ended before printing the figure and "not run" where the run has no log.

.. end generated

Power
-----

The lane's power is measured on its supply over whole frames of PRBS7. The interpolators and
clock buffers have supplies of their own in the pi bench, which steps through every code
with the lane's loads, so their figures are the mean over codes. The rest of the analog
slice is the lane's figure less those two, an estimate that takes the pi bench's clock
activity as the lane's. The logic's figure is OpenROAD's estimate on the routed netlist
at the kit's slow and fast libraries, with OpenSTA's default input activity of 0.1 a clock.

.. generated: power

From CI's signoff run of commit db87b53 on a clean clone.

.. list-table::
   :header-rows: 1

   * - Block (mW)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Source
   * - Four interpolator slices
     - 1.84
     - 1.36
     - 1.44
     - 2.32
     - pi bench, every code in turn, the lane's loads
   * - Four clock buffers
     - 0.41
     - 0.37
     - 0.35
     - 0.47
     - pi bench, the sampler and demux clock loads
   * - Termination, buffer, samplers and demux
     - 1.27
     - 1.21
     - 0.90
     - 1.32
     - lane less the two above, an estimate
   * - Lane
     - 3.52
     - 2.95
     - 2.69
     - 4.12
     - lane's supply over whole frames of PRBS7
   * - Logic (rx_logic, routed)
     -  
     - 0.880
     -  
     - 1.450
     - flow, OpenROAD's estimate on the kit's slow and fast libraries

.. end generated

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - pad_p, pad_n
     - in
     - 1 each
     - AC-coupled line input at the pads, 2 x 50 ohm to a centre tap held at 0.83 vdd
   * - ck0, ck90, ck180, ck270
     - in
     - 1 each
     - quadrature phases at 8 GHz
   * - clk_beat
     - in (logic)
     - 1
     - 2 GHz beat clock from rx_demux
   * - rst_n
     - in
     - 1
     - reset, asserted asynchronously, released through a synchroniser in each clock domain
   * - data
     - in (logic)
     - 8
     - one beat, data[0] the oldest bit, launched on the falling edge of clk_beat
   * - edges
     - in (logic)
     - 8
     - the edge bits, edges[i] half a UI after data[i] (edge is a keyword of SystemVerilog)
   * - pi_t, pi_sel_e, pi_sel_o
     - out (logic)
     - 16, 1, 1
     - interpolator weights and quadrant selects, each from a flop
   * - trim_d0, trim_e90, trim_d180, trim_e270
     - out (logic)
     - 8 each
     - sampler trims, bit 5 the sign, bit 6 the raising and bit 7 the lowering coarse line
   * - cal_en
     - out (logic)
     - 1
     - shorts the buffer's gates during the trim
   * - word
     - out
     - 24
     - aligned word, word[0] the start bit of the older frame
   * - clk_word
     - out
     - 1
     - clk_beat divided by three, 666.7 MHz
   * - reg_addr, reg_wdata, reg_we
     - in
     - 6, 16, 1
     - register port on clk_word
   * - reg_rdata
     - out
     - 16
     - register read data, from a register: the register addressed in one word is read a word
       later
   * - status
     - out
     - 4
     - trim done, CDR lock, frame lock, fail (bits 0 to 3)

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Access
     - Fields (reset value)
   * - 0x00
     - control
     - rw
     - [1] code override; [2] trim override (0)
   * - 0x01
     - status
     - r
     - [3:0] status port; [6:4] stage (0 reset, 1 trim, 2 CDR lock, 3 frame alignment, 4
       running, 7 failed); [9:8] failed stage (1 trim, 2 CDR lock, 3 frame alignment); [10]
       far end not idle at the trim's entry; [11] trim failed its convergence check
   * - 0x02
     - code
     - r
     - [5:0] interpolator code driven; [15:8] upper fraction bits of the loop
   * - 0x03
     - code_target
     - rw
     - [5:0] target of a code override (0)
   * - 0x04
     - loop_gain
     - rw
     - [3:0] proportional shift, 2^-p code a word (4); [7:4] integral shift, 2^-i code a
       word each word (11)
   * - 0x05 to 0x08
     - trim_d0, trim_e90, trim_d180, trim_e270
     - rw
     - [7:0] read: trim driven; write: trim used under a trim override (32); bit 6 the
       raising and bit 7 the lowering coarse line, a write with both keeps bit 6 alone
   * - 0x09
     - cal_distance
     - rw
     - [5:0] convergence check distance in trim codes (6)
   * - 0x0A
     - cal_decisions
     - rw
     - decisions a sampler for each trial and check point, 256 at least (256)
   * - 0x0B
     - trim_timeout
     - rw
     - words (4000)
   * - 0x0C
     - link_timeout
     - rw
     - words from the end of the trim to frame lock, CDR lock and frame alignment on one
       timer (4000)
   * - 0x0D
     - command
     - w
     - [0] restart; [1] clear the counters, a word after the write; [2] snapshot of the
       counters, on the write. The register reads 0.
   * - 0x0E
     - slip
     - r
     - [3:0] gearbox slip
   * - 0x10
     - prbs_errors
     - r
     - payload bit errors at the last snapshot, saturating (0)
   * - 0x11, 0x12, 0x13
     - prbs_bits_low, prbs_bits_middle, prbs_bits_high
     - r
     - payload bits checked at the last snapshot, bits [15:0], [31:16] and [47:32],
       saturating (0)
   * - 0x14
     - prbs_flags
     - r
     - [0] checker running; [1] seven zeros running, until the counters are cleared;
       [2] checker locked; [3] checker lost its lock, until the counters are cleared

A code override or a restart never loads a code at once. The code register walks to the
new code one step a word, because only single steps are glitch-free in rx_pi, and a
quadrant select flips in a word of its own while its phase carries no weight.

Estimates and assumptions
-------------------------

- Error rates at 1e-12, the eye at 1e-12 and the timing margin are estimates from the model,
  with 0.5 ps rms random jitter, the buffer's and sampler's noise as measured, a 12 mV
  threshold offset of either sign and 300 ppm of frequency offset. The transistor lane
  shows only that 280 bits a corner pass.
- Wire loads are estimates from the flow's RC table for M6, 0.15 fF on each local net, with
  no coupling. The doubled-load table shows how far the margins move if routes come out
  twice as long.
- Mismatch is drawn from one law for every device (15.5 mV for a one-fin pair, scaled by
  one over the root of the fin count), since ASAP7 has no mismatch models, over 16 named
  seeds. The margin's sigma at its 95% upper bound is printed beside it by the model bench.
- The supply is ideal at each corner's voltage, so supply noise is not in any figure.
- Power is at the lane's activity of framed PRBS7; the rest of the slice is an estimate by
  difference (above).
- The logic's timing and power come from OpenROAD's own views of the kit's libraries on the
  routed design, with the input delays that the demux simulation gives. The kit's libraries
  are timed at 0.63 V and 100 °C (slow) and 0.77 V and 0 °C (fast), so the logic is not
  timed at the analog corners' 125 °C and -40 °C. Setup and hold are read with one
  corner's libraries loaded at a time. Hold is repaired to 40 ps in the flow's two-corner
  session, after the tree and again on the global routes, which read one corner at a time
  gave +36.2 ps at the fast library in CI's run of db87b53.

Plots
-----

.. image:: plots/channel_loss.png

.. image:: plots/eye_ss_hot.png

.. image:: plots/bathtub_ss_hot.png

.. image:: plots/training_trace.png

.. image:: plots/logic_layout.png

Each plot's run is named in the .txt file beside it in doc/plots.
