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
     - lane bench: eye_height_mv and eye_width_ui at the sampler input, every corner
   * - R2
     - Retiming each sampler stream half a period after its own phase left about 9 ps for the StrongARM at the slow corner.
     - serious
     - rx_demux is designed from a table of every transfer (doc/demux.rst); a sampler output is first taken 270 degrees after its own clock.
     - lane bench: retiming_slack_ps, every corner; demux block bench at ss_cold and ff_cold
   * - R3
     - The D180 stream changed on the D0 edge that also clocked the D0/2 capture flops, so bits landed in the wrong group by corner.
     - serious
     - Same table as R2. The beat capture runs on the divided clock taken from the other edge of D0, in the middle of the shift register's window.
     - lane bench: retiming_slack_ps and errors, every corner
   * - R4
     - Only the D0 buffer drove the divider route, so D0 fired about 3.9 ps late and sat off centre by the whole skew.
     - serious
     - The other three clock inputs of rx_demux carry a dummy route and dummy clock pins, so all four loads are equal.
     - lane bench: skew_d0_d180_ps, every corner
   * - R5
     - A 12 mV residual offset with noise narrows a 100 mVppd eye by about 0.16 UI, not the 0.05 UI allotted.
     - serious
     - Residual offset design target 4 mV, design eye 150 mVppd at the slow corners, buffer noise counted.
     - not built yet: model bench (timing_margin) and sampler bench
   * - R6
     - The offset-trim stage could not fail, so a trim out of range, a far end that was not idle or a stuck sampler ended with trim done.
     - serious
     - Far-end idle is the stage's entry condition, and a convergence check around the final code fails the stage.
     - not built yet: logic bench case and planted logic fault
   * - R7
     - A self-synchronising PRBS7 checker accepted an all-zero payload and counted each error three times.
     - serious
     - The checker seeds, refuses the zero state and seven zeros running, then free-runs.
     - not built yet: logic bench; the lane bench compares the payload with the bits sent, counting each error once (tests/test_framing.py)
   * - R8
     - The lane run held exactly 254 payload bits and the last were still in flight when it ended.
     - serious
     - 27 frames and 32 UI of flush.
     - prbs_bits_tt (lane.bits, 270 at tt)
   * - R9
     - Latency was counted at slip 0, not at the worst slip.
     - minor
     - Latency is taken for the first bit of a word at the worst slip.
     - lane bench prints the worst analog part over every bit position (latency_analog_ns); the logic's cycles are not built yet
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
     - not built yet: model bench
   * - R13
     - A proportional gain of a whole code a word dithers 0.35 UI.
     - minor
     - Default proportional gain 1/16 code a word or less, with fraction bits.
     - not built yet: logic bench at 300 ppm
   * - R14
     - An 8-fin buffer pair at a gain of 2.5 put 13 mV sigma at the samplers, beyond a 30 mV trim.
     - minor
     - Buffer pair of 32 fins or more, trim range 40 mV, buffer in the sampler bench.
     - circuits/rx_buffer.sp sizes; sampler bench not built yet
