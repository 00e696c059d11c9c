Design review
=============

The plan was reviewed before any design work, and again in a second reading of the plan
and the specification. Each finding below is a concrete failing case worked by arithmetic or
a short simulation. The plan was fixed for every case that held, and no limit was eased.
The last column names the test or run that covers the case in this project, or says that
the part is not built yet; those parts stand on the pending list (signoff/pending).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 20 um route ahead of the termination put 240 ohm in series with each 50 ohm leg, so the buffer saw 0.29 of the incident wave and the slow-corner eye fell to about 30 mVppd.
     - serious
     - rx_term sits at the pads and the route runs from the termination to the buffer gates (circuits/rx_lane.sp).
     - lane bench: eye at the sampler input of 219 mVppd and 0.73 UI at ss_hot, 288 mVppd and 0.725 UI at ss_cold
   * - R2
     - Retiming each sampler stream half a period after its own phase left about 9 ps for the StrongARM at the slow corner.
     - serious
     - rx_demux is designed from a table of every transfer (doc/demux.rst); a sampler output is first taken 270 degrees after its own clock.
     - retiming bench at every corner with the code moving (rows retiming_moving_setup and retiming_moving_hold); the lane bench prints the static slack of every transfer
   * - R3
     - The D180 stream changed on the D0 edge that also clocked the D0/2 capture flops, so bits landed in the wrong group by corner.
     - serious
     - Same table as R2. The beat capture runs on the divided clock taken from the other edge of D0, in the middle of the shift register's window.
     - lane bench: no errors and the capture flops' slack of 11.4 ps or more at tt
   * - R4
     - Only the D0 buffer drove the divider route, so D0 fired about 3.9 ps late and sat off centre by the whole skew.
     - serious
     - The other three clock inputs of rx_demux carry a dummy route and dummy clock pins, so all four loads are equal.
     - lane bench: D0 to D180 skew of -0.55 ps at tt and -0.42 ps at ss_cold
   * - R5
     - A 12 mV residual offset with noise narrows a 100 mVppd eye by about 0.16 UI, not the 0.05 UI allotted.
     - serious
     - Residual offset design target 4 mV, design eye 150 mVppd at the slow corners, buffer noise counted.
     - model bench (timing_margin at every corner, threshold offset at the row's 12 mV) and sampler bench (offset_residual)
   * - R6
     - The offset-trim stage could not fail, so a trim out of range, a far end that was not idle or a stuck sampler ended with trim done.
     - serious
     - Far-end idle is the stage's entry condition, and a convergence check around the final code fails the stage.
     - logic bench cases offset_beyond_range (stops in trim with the convergence flag), far_end_not_idle (stops in trim with the not-idle flag) and random_offsets (64 offsets inside the usable range, none fails); rx_offset_cal is in doc/logic.rst
   * - R7
     - A self-synchronising PRBS7 checker accepted an all-zero payload and counted each error three times.
     - serious
     - The checker seeds, refuses the zero state and seven zeros running, then free-runs.
     - logic bench cases payload_errors (ten single errors, each counted once by rx_prbs_check and seen in the words against the bits sent) and zero_payload (the zero-run flag); tests/test_rtl_prbs.py on the checker alone
   * - R8
     - The lane run held exactly 254 payload bits and the last were still in flight when it ended.
     - serious
     - 27 frames and 32 UI of flush.
     - prbs_bits_tt (lane.bits, 270 at tt and at ss_hot and ss_cold)
   * - R9
     - Latency was counted at slip 0, not at the worst slip.
     - minor
     - Latency is taken for the first bit of a word at the worst slip.
     - lane bench: the worst analog part over every bit position plus the logic's part at the worst of all 12 slips, measured with the RTL on the model (row latency at every corner)
   * - R10
     - A driver that starts on a data level charges the AC-coupling capacitors and offsets the eye by up to 225 mV.
     - minor
     - The driver holds electrical idle for the first 40 UI, 10 nF per side.
     - lane bench driver (benches/lane.py)
   * - R11
     - The route resistance of 12 ohm/um is M6's, while the plan said M5 to M6.
     - minor
     - Long routes run on M6 (circuits/rx_route.sp).
     - wire-load study, not run yet
   * - R12
     - The eye width line came from the transistor PRBS7 eye, which reads wider than the 1e-12 eye.
     - minor
     - The line comes from the model's 1e-12 eye, and the buffer's floor is 20 GHz at ss_hot.
     - model bench: the eye width at 1e-12 comes from the model (eye_width_ui); buffer bandwidth 24.6 GHz at ss_hot (benches/blocks/rx_buffer_ac.sp)
   * - R13
     - A proportional gain of a whole code a word dithers 0.35 UI.
     - minor
     - Default proportional gain 1/16 code a word or less, with fraction bits.
     - rx_cdr's default gains are 1/16 and 1/2048 code a word; logic bench cases bring_up_p300ppm and bring_up_m300ppm, and the model bench's CDR wander from the RTL at +-300 ppm
   * - R14
     - An 8-fin buffer pair at a gain of 2.5 put 13 mV sigma at the samplers, beyond a 30 mV trim.
     - minor
     - Buffer pair of 32 fins or more, trim range 40 mV, buffer in the sampler bench.
     - sampler bench: buffer and four samplers with mismatch on every device, 16 seeds

Second review
-------------

A second reading of the plan and the specification gave five more cases. Each was worked
against the design as built, with the shortest simulation that shows it where the part
exists. The case is kept in the design review only where it held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A binary interpolator code passing 31 to 32 changes all six wires. With 30 ps of skew
       between them the slice briefly sees code 63, half a period away, and a runt edge makes
       the dividers miscount, so the word slips by 2 UI.
     - serious
     - rx_pi takes a thermometer weight (t0 to t15) and two quadrant selects instead of a
       binary code. Each code step changes one weight wire, and at a quadrant boundary also
       one select, so skewed wires pass only through neighbouring codes. The logic must
       drive these wires from flops.
     - project row pi_glitch_lost_edges (benches/blocks/rx_pi_glitch.sp): 146 code changes
       across every boundary with 30 ps of skew in both orders, no lost edge at any corner,
       shortest high pulse 41% of the period at tt and 32% at ss_hot; rx_regs drives the
       wires from flops decoded from the next code, and the logic bench case registers
       counts the wires that change in every word
   * - S2
     - The order of edge and data bits in a beat was not defined. An edge byte one sample
       early or late, or E90 and E270 swapped, makes the early/late vote constant and the
       loop runs away, while a lane bench that compares only payload still passes.
     - serious
     - data0 is the oldest bit and edge[i] is the sample half a UI after data[i]
       (doc/demux.rst). The lane bench counts, wherever data[i] equals data[i+1], an edge[i]
       that differs, and adds it to lane.errors.
     - lane bench (edge_errors within errors); tests/test_lane.py shows an edge byte one bit
       late is caught; demux benches check the bit order at ss_cold and ff_cold; logic bench
       case edge_byte_late (an edge byte one sample late never reaches CDR lock, and the
       stage times out)
   * - S3
     - data and edge left rx_demux on the clk_beat edge that also clocks the logic, so with
       the logic's clock tree and the 50 um routes some flops would take the old beat and
       some the new one.
     - serious
     - rx_demux launches data and edge on the falling edge of clk_beat (the capture flops
       run on the divider's other output), so the logic captures half a beat later.
     - demux bench: 207 ps of setup and 290 ps of hold at the logic pins at ss_cold; the
       flow's input delays from the demux simulation stand on the pending list
   * - S4
     - With a repeated idle payload such as 0000011111, every frame shows a second 0 to 1
       edge at a fixed offset, and an aligner that takes the first offset holding the marker
       for 8 words can lock there for good.
     - serious
     - Frame lock only when exactly one of the 12 offsets holds the marker for 8 words, with
       a repeated two-edge payload in the logic bench.
     - logic bench case repeated_payload, run with the far end's frames starting at two offsets so that the false edge lies once before and once after the true marker in the word; the planted fault aligner_first_offset must fail it. rx_aligner also waits until no other offset has a marker run going, so a bit error that restarts the true offset's run cannot let the false one reach 8 words alone
   * - S5
     - A capacitive trim's input-referred step scales with the input pair's I/gm, so codes
       found at -40 C over- or under-correct at 125 C, while the sampler bench trims afresh
       at each corner.
     - serious
     - The 1.49 ratio came from an incomplete reset of the trimmed node and from slow trim
       switches, not from the pair. With 8-fin precharge devices, a DAC of constant total
       capacitance and switches of about 1.5 ps RC, magnitude 20 gives 36.1 mV at ss_hot and
       35.8 mV at ss_cold. Each seed of the sampler bench is trimmed at one extreme and
       measured at both.
     - sampler bench (offset_residual): 3.1 mV worst at ss_hot over 16 seeds, four samplers
       and both temperatures

Review of the first lane
------------------------

The first transistor lane was read with three short block simulations (a keeperless flop at
ff, 125 C and 0.665 V, the interpolator sweep at ss_cold, the buffer at ss_cold). The
keeperless flops held their nodes for 250 ps at that crossing, the buffer's tail and pair
stayed saturated at ss_cold, sampler kickback settled in about 5 ps, and the energy figure
left out only the drive of the bench phases (about 0.001 pJ/bit). Three cases failed.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The interpolator's largest step was 5.04 ps at ss_hot against the 4 ps row, and the
       sweep found no operating point at ss_cold, because that deck had no shunt
       conductance on the dynamic nodes.
     - serious
     - The slice needed no repair. The 5.04 ps came from the old sweep deck's 6 fF stand-in and slow edges; the pi bench, with the real load and the lane's sources and a 1 Gohm shunt, finds the operating point at -40 C and gives 2.57 ps at ss_hot and 3.69 ps at ff_cold. Three repairs were tried and each made one end worse.
     - pi bench at every corner (rows pi_step and pi_inl), and at five crossed corners (doc/corners.rst)
   * - L2
     - The four slices take a new code on different edges, so for one period a capture
       clock moves a whole step before its launch clock. With 1.5 ps of static setup slack
       at ss_hot a cross-phase transfer in rx_demux fails while the code steps.
     - serious
     - Every hop between sampler clocks in rx_demux is now 270 degrees (a second synchronising stage on the D180 and E270 streams), the dividers run from E90, and the flop's master pull-up is 5 fins (doc/demux.rst).
     - retiming bench with the code stepping by one in each direction across the retiming window, project rows retiming_moving_setup and retiming_moving_hold (10 ps); 15.8 ps of setup and 18.0 ps of hold at ss_hot
   * - L3
     - The interpolator benches loaded the sampler clock pin with a 6 fF stand-in, while the
       real net carries about 12.6 fF, and their phase sources had 20 ps 0 to 100% edges.
     - moderate
     - The pi bench loads each slice with its clock buffer, routes, a real sampler clock pin
       and the demux clock pins, and drives the phases as the lane does (100 ohm, 20 ps 20
       to 80% edges).
     - pi bench at every corner

Review of the plan for the logic and the model
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A trim convergence check two codes from the final code fails a healthy sampler up
       to 70% of the time at ss_hot.
     - serious
     - Check distance of at least 4 mV at the smallest step, 256 decisions or more each
       side, both check codes inside full scale.
     - rx_offset_cal checks at 5 codes (4.5 mV at 0.9 mV a step) with 264 decisions a side; logic bench case random_offsets (64 offsets at 0.9 mV a step with 1.8 mV rms of noise)
   * - T2
     - The lane costs 4.6 CPU-seconds a UI with every core busy, so one 415 UI run is about
       32 CPU-minutes, and CI with block simulations in series misses its 30-minute aim.
     - serious
     - The lane runs as two runs of 14 frames side by side, each with its own idle and flush, with the KLU solver (335 s against 437 s on the 87 UI search deck at tt, same eye and sampling point), and takes its code from the model instead of a search run.
     - README, minutes of each bench from CI's run
   * - T3
     - A StrongARM has no operating point that represents a decision, so .noise gives only
       the buffer's noise and the sampler's own noise was left out.
     - serious
     - The model bench takes the buffer's noise from .noise and the sampler's from a decision S-curve in a transient with seeded noise sources sized from .noise of its devices at their integration bias (doc/model.rst).
     - model bench (noise_rms_mv, sampler_noise_mv) at every corner
   * - T4
     - A code override or restart loads a code that differs in many wires at once.
     - minor
     - The code register walks to any new code one step a word.
     - logic bench case registers: the code walks to an override one step a word, and at every beat no more than one weight wire and one select (at a quadrant boundary) change in a word
   * - T5
     - The data to edge clock skew with mismatch had no bench behind its 1.5 ps line.
     - minor
     - The model's block simulations draw threshold mismatch on every device of the four slices and clock buffers from four named seeds and measure the data to edge skew at a mid-quadrant code and at a quadrant boundary.
     - model bench (skew_sigma_ps, skew_worst_ps) at every corner in CI; the 1.5 ps line of the budget is not met at ss_hot (pending list), and the margin takes the worst seed
   * - T6
     - The model's threshold was its own calibration's, while the residual across
       temperature can reach about 10 mV, so the margin could not see that loss.
     - minor
     - The model takes its margin with the threshold at the residual row's limit, 12 mV of
       either sign.
     - model bench (timing_margin at every corner)
