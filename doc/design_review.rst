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
     - retiming bench at every corner with the code moving, in each of the four divider phases (rows retiming_moving_setup and retiming_moving_hold); the lane bench prints the static data-to-clock times of every transfer
   * - R3
     - The D180 stream changed on the D0 edge that also clocked the D0/2 capture flops, so bits landed in the wrong group by corner.
     - serious
     - Same table as R2. The beat capture runs on the divided clock taken from the other edge of D0, in the middle of the shift register's window.
     - lane bench: no errors at every corner; retiming bench: the capture flops' slack in each divider phase
   * - R4
     - Only the D0 buffer drove the divider route, so D0 fired about 3.9 ps late and sat off centre by the whole skew.
     - serious
     - The other three clock inputs of rx_demux carry a dummy route and dummy clock pins (rx_clkpin, the part of an idle rx_dff that its clock loads), so all four loads are equal.
     - lane bench: D0 to D180 skew of -0.87 ps at tt and -0.70 ps at ss_cold in CI's run of 832cb2d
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
     - 28 frames in two runs; the flush of 20 UI after the flight to the pulse's peak leaves 3 UI beyond the last compared bit's capture at the logic's pins (ss_hot).
     - prbs_bits_tt and prbs_bits (lane.bits, 280 at every corner in CI's run of 832cb2d)
   * - R9
     - Latency was counted at slip 0, not at the worst slip.
     - minor
     - Latency is taken for the first bit of a word at the worst slip.
     - lane bench: the worst analog part over every bit position plus the logic's part at the worst of all 12 slips, measured with the RTL on the model (row latency at every corner)
   * - R10
     - A driver that starts on a data level charges the AC-coupling capacitors and offsets the eye by up to 225 mV.
     - minor
     - The driver holds electrical idle for its first UI, so the operating point is taken with no differential charge on the 10 nF coupling capacitors; the receiver settles while the first bit is in flight.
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
       case edge_byte_late (an edge byte one sample late pairs each transition with the edge
       of the bit before, which agrees with the runs in 0.62 to 0.81 of them against 15 of 16,
       so CDR lock is never declared and the link time-out fails the bring-up in CDR lock
       4,001 words after the trim; the case requires that outcome)
   * - S3
     - data and edge left rx_demux on the clk_beat edge that also clocks the logic, so with
       the logic's clock tree and the 50 um routes some flops would take the old beat and
       some the new one.
     - serious
     - rx_demux launches data and edge on the falling edge of clk_beat (the capture flops
       run on the divider's other output), so the logic captures half a beat later.
     - demux bench: 207 ps of setup and 290 ps of hold at the logic pins at ss_cold; flow
       bench: input delays of 4.6 to 13.2 ps from its own demux runs at ss_hot, ss_cold and
       ff_cold in the SDC of the routed logic, with 248 ps of setup and 155 ps of hold slack
       on data and edges at the slow corner (flow bench by hand at d4ef82b)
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
     - retiming bench with the code stepping by one in each direction across the retiming window in each of the four divider phases, project rows retiming_moving_setup and retiming_moving_hold (10 ps); 18.1 ps of setup and 18.1 ps of hold at ss_hot, the worst over the four divider phases, in CI's run of 832cb2d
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
     - The lane runs as two runs of 14 frames side by side, each with its own idle and flush, with the KLU solver (335 s against 437 s on the 87 UI search deck at tt, same eye and sampling point), and takes its code from the model instead of a search run. Its runs are now 209 UI each (V1 below).
     - README, CPU-minutes of each bench from CI's run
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
     - logic bench: the code walks to an override one step a word, and in every case at most one interpolator wire moves in a word
   * - T5
     - The data to edge clock skew with mismatch had no bench behind its 1.5 ps line.
     - minor
     - The model's block simulations draw threshold mismatch on every device of the four slices and clock buffers from four named seeds and measure the data to edge skew at a mid-quadrant code and at a quadrant boundary.
     - model bench at every corner; the four seeds became 16 at the lock code and half a quadrant above it, with the slices without mismatch at every fourth code (row U1)
   * - T6
     - The model's threshold was its own calibration's, while the residual across
       temperature can reach about 10 mV, so the margin could not see that loss.
     - minor
     - The model takes its margin with the threshold at the residual row's limit, 12 mV of
       either sign.
     - model bench (timing_margin at every corner)

Review of the trained slice
---------------------------

After the logic landed, the slice was read again with short simulations in a copy: the
transistor circuits and their benches, the logic and its bench, and the model's margin.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The margin took the data-to-edge error as the worst of four seeds at two codes, E90
       against D0 only. At \|mean\| + 3 sigma of CI's own values the ss_hot margin is about
       0.09 UI against the 0.15 row.
     - serious
     - 16 seeds at the lock code and half a quadrant above it, each data clock against the mean of the edge clocks on both sides, a die's late and early sides, \|mean\| + 3 sigma with the code-dependent part (doc/model.rst). With that method the one-fin rx_pi gave 7.62 ps and a margin of 0.084 UI at ss_hot (model bench by hand at b11c8e5). rx_pi was redesigned with six-fin units, a 72 fF mixing node and select drivers of its own, and then with five-fin units and 60 fF for its duty cycle and power (doc/failures.rst, Clock path).
     - model bench at every corner, data_edge_error_ps and timing_margin (CI's run of 4669a9e: 0.98, 2.73, 1.39 and 1.10 ps and 0.334, 0.221, 0.305 and 0.310 UI at tt, ss_hot, ss_cold and ff_cold)
   * - U2
     - The CDR wander was read once a word over 1,500 words.
     - moderate
     - Wander at every period of 20,000 words or more after lock at each sign.
     - model bench at every corner, wander_pp_ui, lock_words and lock_drops (CI's run of 4669a9e: wander 0.140, 0.136, 0.124 and 0.173 UI at tt, ss_hot, ss_cold and ff_cold, 20,000 words at each sign, no drop)
   * - U3
     - The skew was measured at two codes, while without mismatch it moves with the code.
     - moderate
     - Code-dependent part from every fourth code, read settled. Settled, the four slices without mismatch keep their clocks a quarter period apart within 0.012 ps at every fourth code; the review's -0.30 to -1.58 ps came from reading E90 one period after a jump of eight codes (doc/failures.rst, Model).
     - model bench at every corner, data_edge_code_low_ps and data_edge_code_high_ps (CI's run of 4669a9e: within 0.001 ps)
   * - U4
     - The lock detector drops lock on one failing window, so a healthy link at ss_hot and
       300 ppm dropped lock about once in 27,000 words.
     - serious
     - Once locked, a window keeps lock if it shows an open eye (transitions, equal pairs, agreement), whatever its balance; lock drops after three windows running without one, or at once on a window whose up and down words differ by more than 48, twice the largest imbalance of healthy runs (23 at ss_hot, gain 1/32, 300 ppm, about 100,000 words at each sign). Lock is still declared on two windows that pass every test, balance included.
     - logic bench cases stressed_lock (ss_hot parameters, +300 ppm, gain 1/32: no drop in 20,000 words after lock, where the detector without hysteresis dropped 15 times in a copy) and lock_loss (lock drops 171 words after the data stops and frame lock is back 160 words after it returns); tests/test_rtl_lock.py; model bench rows lock_drops and lock_words at every corner
   * - U5
     - A return from alignment to CDR lock clears the sequencer's timer, so a flickering lock
       with no frames never fails.
     - serious
     - CDR lock and frame alignment count on one timer against the link time-out register (4000 words, over twice the slowest bring-up of 1,805 words after the trim, at ss_hot and -300 ppm); a return from alignment to CDR lock does not clear it.
     - logic bench case flickering_lock (five CDR locks with frames that never align, then the failed state naming alignment 4,001 words after the trim); tests/test_rtl_lock.py
   * - U6
     - The code walk changes a weight and a select in one word at a quadrant boundary, and an
       asynchronous reset moves ten wires at once.
     - latent
     - At codes 0, 16, 32 and 48 one phase carries no weight, and a step that needs its select changed spends a word on the select alone, after the weight step going up and before it going down. A reset still drives code 0 at once; doc/logic.rst (Clocks and reset) says what that does to the clocks and why bring-up absorbs it.
     - every logic bench case requires one interpolator wire a word (wire_changes_max 1, wire_violations 0); reset_mid_cdr counts the wires a reset moves (7 at code 58) against the wires the code held; tests/test_rtl_regs.py walks every quadrant edge both ways
   * - U7
     - The trim failure cases checked only that the stage failed in trim.
     - latent
     - offset_beyond_range requires the convergence flag and no not-idle flag, far_end_not_idle the reverse; edge_byte_late requires its one outcome, a time-out in CDR lock.
     - logic bench; with the entry check removed in a copy, far_end_not_idle fails
   * - U8
     - Clearing the counters wrote the override bits to zero.
     - moderate
     - Restart and the counter clear are pulses in a command register of their own (0x0D); the control register holds only the two overrides.
     - logic bench case registers (the counters cleared under code and trim overrides: both overrides, the code and the trims 33/34/1/35 hold, the error count goes from 30 to 0); tests/test_rtl_regs.py
   * - U9
     - The sampler bench read E270 and D180 at their first decision after the operating
       point: at ss_hot their thresholds were 1.5 mV off and the step at the trim's sign
       change read 2.25 mV.
     - moderate
     - Each trim code's bisection runs in one transient that is paused after each read and resumed with the next levels, so every read follows a decision of the same sampler one period earlier, as in use; the nominal curve reads the second of two decisions at the same level. The decision before a read is at the level then on the shared input, which is the previous sampler's. Holding the read's own level across that decision gave the same thresholds within one 0.75 mV bracket (seed amber, ss_hot) at 2.3 times the CPU, so the bench does not. The model point at index 31 is gone.
     - sampler bench at every corner in CI's run of 832cb2d (worst residual 3.77, 5.12, 3.75 and 4.89 mV at tt, ss_hot, ss_cold and ff_cold, 1.76 to 2.49 mV at the trim temperature alone); seed amber at ss_hot by hand: D180 and E270 step 0 and 0.75 mV at the sign change
   * - U10
     - The model's decision decks and the sampler decide deck clocked the sampler without
       the demux load, a 13.5 ps edge where the lane has about 32 ps, and rx_clkbuf's
       comment claimed under 15 ps.
     - latent
     - The aperture and S-curve decks and benches/blocks/rx_sampler_decide.sp clock the sampler through rx_clkbuf, the 25 um route, ten flop clock pins, the 30 um divider route and a divider pin, each pin an rx_clkpin as in rx_demux. rx_clkbuf's comment gives the edge measured at the pin (22 ps at tt, 33 ps at ss_hot, 20 to 80%).
     - model bench at every corner (sampler_clock_rise_ps, aperture_ps) in CI's run of 832cb2d (clock edge at the sampler pin 22.4, 33.0, 26.0 and 16.3 ps 20 to 80%, aperture 11.3, 16.3, 14.4 and 8.4 ps at tt, ss_hot, ss_cold and ff_cold)
   * - U11
     - The one-fin pair sigma estimated from 16 seeds scatters about 1.5% around its law, so
       a correct 15 mV law missed the row offset_sigma about half the time (14.913 mV).
     - serious
     - Every bench draws its mismatch from a law of 15.5 mV for a one-fin pair, a guard band of about two standard errors (doc/corners.rst); the row is unchanged.
     - sampler bench, row offset_sigma: 15.410 mV at every corner in CI's run of 832cb2d

Review of the plan for the margin and the lock
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - CI's signoff run took 93 minutes on 8 cores at the start of this work, and one lane run
       of 27 frames alone takes 27 to 32 minutes on one core.
     - serious
     - The lane's idle, flight and flush were cut to what settling needs (263 to 209 UI a run), the demux dummies became rx_clkpin, the lane, retiming and demux decks start from held dividers and latches, the sampler bench bisects in one transient a code with every seed's trim in one Icarus run, the model's aperture is searched in 30 decisions, and the pad fault is judged by the short eye bench.
     - README time table from CI's run of 832cb2d (28 minutes on 8 cores for the whole .ci/run; the lane 14 to 16 CPU-minutes a corner, the sampler bench 13 to 14)
   * - V2
     - A shared timer checked against each stage's own limit fails a healthy bring-up at
       +300 ppm.
     - serious
     - One timer with one link time-out.
     - logic bench bring-up cases at +-300 ppm on the one timer (frame lock at words 1,805 and 1,612) and flickering_lock
   * - V3
     - The budget dropped the lock-bias line, and the transistor lane puts D0's clock
       0.052 UI before its eye centre at ss_hot.
     - serious
     - The centring line is back; the model's lock point is compared with the transistors' eye centre. The 0.052 UI was the lane running the model's code with the model deciding at the clock pin and clocking E90, D180 and E270 from another quadrant, and a sign printed backwards (doc/model.rst, Agreement with the transistors); the model now decides a sampling instant after each pin with every sampler on D0's delay of the same code.
     - lane bench at every corner, sampling_d0_ui, sampling_d180_ui, model_lock_d0_ui and centring_difference_ui (CI's run of 4669a9e: +0.020, +0.014, +0.017 and -0.019 UI at tt, ss_hot, ss_cold and ff_cold)
   * - V4
     - \|mean\| + 3 sigma from 16 seeds reads the 3 sigma point low about 40% of the time, and
       a single data-to-edge pair is not what the loop centres.
     - serious
     - D - (E90 + E270)/2, a die's worse of D0 and D180, and the margin with sigma at its 95% upper bound printed beside.
     - model bench at every corner, timing_margin_sigma_bound_ui (CI's run of 4669a9e: 0.323, 0.189, 0.288 and 0.297 UI at tt, ss_hot, ss_cold and ff_cold); tests/test_margin.py
   * - V5
     - A 95% upper bound on the drawn sigma guards the wrong side, and a new figure name
       would leave the locked row with nothing to read.
     - moderate
     - The locked row reads the same figure; the law carries the 15.5 mV guard band.
     - sampler bench, row offset_sigma (15.410 mV)

Review of the project's own tests
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Mutation that passed every test
     - Severity
     - Fix
     - Covered by
   * - W1
     - model/margin.py analyse(): the skew's sign flipped, or max for min on the wander.
     - a row could pass wrongly
     - analyse() on synthetic parameters against hand values, both orders.
     - tests/test_margin.py: analyse() on a rectangular pulse by hand, the band on a known table with D0 and D180 swapped and the seeds reversed, a missing seed or code; the skew's sign flipped on either side, max for min on the wander and on a die's late side, and ddof 0 each fail it
   * - W2
     - benches/lib/retiming.py: min for max on the setup slack, and min for max over the rise
       and fall setup in characterise().
     - a row could pass wrongly
     - Square-wave columns with tight transfers in both orders, and characterise() on a faked flop with unequal rise and fall setup and hold in both orders.
     - tests/test_retiming.py; each mutation fails it
   * - W3
     - step_max_ps: max(steps) for max(abs(steps)).
     - a row could pass wrongly
     - A per-quadrant sawtooth with an 8 ps gain error (largest step 5.547 ps backwards), and a backward step larger than every forward one at two codes in both orders.
     - tests/test_pi_code.py; the mutation fails it
   * - W4
     - energy_per_bit was said to accept an all-zero supply record.
     - a row could pass wrongly
     - The code already refused it; a test pins the refusal.
     - tests/test_energy.py; the mutation mean > 0 fails it
   * - W5
     - find_frame_offset's refusal of too few frames was never reached.
     - weak test
     - A stream with a marker at one phase for three frames must raise at the default minimum.
     - tests/test_framing.py

Review of the signed slice
--------------------------

After the margin, the wire study and the flow landed, the slice was read again with
simulations in copies: the front end and the layout view, the logic's flow and timing, and
the logic at limits and mode changes. On the front end, X4's step target with a coarse
line set and X2's design target at ss_cold are not met yet and stand on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - With every route doubled at ss_hot the aperture, stepped through the buffer's output
       and the doubled input route, reads 26.4 ps against 14.0 ps at the sampler pins, so the
       model counts the route twice: margin 0.121 UI, about 0.190 with the pin aperture.
     - serious
     - Aperture steps from a stiff source at the sampler pins, so the input route enters the
       model once, through the pulse. With every route doubled the aperture reads 14.00 ps
       at ss_hot, and the margin is 0.162 UI there and 0.245 UI at tt.
     - make wires at 6737ca7, every setting at ss_hot and every route doubled at tt
       (doc/datasheet.rst, Wire loads doubled); tests/test_model_decks.py
   * - X2
     - The model's eye for the lane's pattern is 13.6% above the transistors' at tt, half
       from the buffer's compression and half from the pulse deck's bench-phase clocks.
     - serious
     - The pulse deck's samplers are clocked at the lane's trained phase, by bench phases
       delayed so that each clock pin crosses where the lane's does at the model's lock code.
       With the constant-gm buffer the eye then stands 0.27% above the transistors' at tt,
       2.30% at ss_hot, 5.40% at ff_cold and 12.66% at ss_cold, where the buffer compresses
       most.
     - lane bench in CI's run of db87b53 (lane.model_height_error_pct); pending:
       model_height_like_clocks for ss_cold
   * - X3
     - rx_buffer's gain is 2.25 at ss_hot to 3.66 at ff_cold against 1.5 to 2.5.
     - serious
     - Constant-gm bias on the load's kind of resistor, whose reference runs at the pair's
       current density, and a 96-fin pair. The gain is 2.14 at tt, 1.84 at ss_hot, 2.09 at
       ss_cold and 2.35 at ff_cold, with 24.9 GHz at ss_hot.
     - buffer_ac bench at every corner (stretch rows buffer_gain and buffer_bandwidth);
       sampler bench at every corner and lane bench at tt at 575bc10
   * - X4
     - The trim spans +-29.2 mV at ff_cold, 4.7 sigma of the raw offset.
     - serious
     - A coarse range line on each integrating node (1.0 fF on its own switch) with smaller
       fine capacitors, and a coarse retry in rx_offset_cal for a sampler whose check codes
       fall outside the fine DAC. The trim reaches +-48.70 mV at ff_cold to +-54.61 at
       ss_cold in CI's run of db87b53. With the earlier buffer the fine DAC stepped 1.41 mV
       at most, but 1.69 mV with the raising line set at ss_hot. Clock to q at ss_hot is 49.99 ps with the lines off and 52.96 ps with
       both grounded, and the retiming bench keeps 16.60 ps of setup with both grounded.
     - model bench's trim points, curve and decide decks, retiming bench at ss_hot (doc/
       failures.rst, Front end); logic bench case offset_coarse_line; pending:
       sampler_trim_range for the step with a line set
   * - X5
     - The interpolator's largest step at ff_cold is 3.93 ps without mismatch.
     - latent
     - Step and INL of every code with the 16 seeds at ff_cold. With a 60 fF mixing node 8
       seeds exceeded 4 ps, so the node went to 66 fF. The worst seed (cedar) is then
       3.904 ps and 10.01 degrees.
     - make pi-mismatch CORNER=ff_cold at ee46aa9 (doc/datasheet.rst)
   * - Y1
     - At the slow library after the tree, rx_cdr's chain from the votes to pi_t is 2.4 ns
       against the 1.5 ns word, and rx_prbs_check's counts miss too (314 endpoints).
     - serious, a row failed
     - The vote counts, the integral branch and the code target take register stages
       (a vote reaches pi_t four words after its word, against two), and the checker's
       word counts are registered.
     - flow bench, row flow_setup (+0.056 ns slow, +0.243 ns fast at f4e561a); model bench at
       ss_hot (margin 0.263 UI, wander 0.131 UI, no lock drop at f52823c); tests/test_rtl_lock.py,
       LatencyTest
   * - Y2
     - rx_offset_cal, the slip into the gearbox's word load, reg_addr to reg_rdata and the
       checker's running flag also miss; the setup repair after the tree is off.
     - serious
     - The trim's counts, run and measurement end registered, the slip applied on the
       clk_word side of an unshifted window, reg_rdata registered, the checker seeded from a
       whole word; the setup repair after the tree back on, bounded by a count of moves.
     - flow bench, row flow_setup (f4e561a); doc/flow.rst, Results
   * - Y3
     - The clk_word output port is exempt from the constraint check and untimed.
     - serious
     - clk_word_out generated on the port once the tree is built; word, status and the
       register port are timed against it one corner at a time; the exemption is gone.
     - flow bench, rows flow_unconstrained and flow_setup (output ports +199 ps against
       clk_word_out at the slow corner, f4e561a)
   * - Y4
     - The layout fault is judged on a row that it cannot move.
     - serious, a fault uncounted
     - The bench prints flow.unconstrained after check_setup and stops before placement
       when it is not zero; the fault is judged on flow_unconstrained.
     - fault flow_edges_without_delay (unconstrained = 16 on a copy of 4732c7d);
       tests/test_flow_reports.py
   * - Y5
     - Hold stopped at the repair's own margin; read one corner at a time it was +14.4 ps.
     - moderate
     - Hold repaired to 40 ps in the two-corner session, after the tree and again on the
       global routes, judged from the one-corner read-back; the libraries' temperatures are
       stated.
     - flow bench, row flow_hold (+36.2 ps at the fast corner in CI's run of db87b53;
       +11.2 ps in CI's run of 60b0359 with one repair on placement estimates); doc/flow.rst,
       Corners; doc/datasheet.rst
   * - Z1
     - A step from -300 to +300 ppm after frame lock kept CDR lock while frame lock fell
       again and again, delivered errors under both lock bits, and never timed out.
     - serious
     - A frame-lock loss while running clears the held CDR lock, alignment needs CDR lock,
       acquisition refuses a window with a run of one decision past 32 words, a held lock
       drops on 8 unanimous words running in one direction, and running clears the link
       timer only after 512 words of frame lock.
     - logic bench, cases ppm_step, ppm_step_ss_hot and slipping_link (before the fix at
       9c16500, after it at 100dc9d: one loss, no errored word under both lock bits, back
       in 1897 and 1892 words); model bench lock_drops at every corner
   * - Z2
     - A trim override written mid-trim and released drives the interrupted trial codes
       with trim done in the status.
     - serious
     - Releasing the override before the trim has ended restarts the trim.
     - logic bench, case trim_override_release; sequencer unit tests
   * - Z3
     - The checker seeds once per frame lock, so a bad seed or a dropped frame counts half
       the bits as errors for as long as frame lock holds.
     - serious
     - A word seeds only if it obeys the PRBS7 recurrence; more than 8 errors in four words
       drop the seed; locked and lost flags.
     - logic bench, case frame_drop; tests/test_rtl_prbs.py
   * - Z4
     - The bit counter saturates at 2^32 while the error counter runs on, and the halves are
       read in separate words.
     - moderate
     - A 48-bit bit counter, errors stop with it, a snapshot command.
     - tests/test_rtl_prbs.py and tests/test_rtl_regs.py (counters forced near the top)
