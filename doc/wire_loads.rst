Doubled wire loads
==================

Nothing analog is drawn on ASAP7, so the slice's layout risk is judged by running
its margins with the wire loads doubled. Every route longer than 10 um is a chain
of rx_route sections, each a pi section of 10 um of M6 (120 ohm with 0.9 fF at
each end at scale 1, from the flow's RC table of 12 ohm/um and 0.18 fF/um). The
scale of a section multiplies both its resistance and its capacitance, so a
doubled route is the same route twice as long, with four times its own RC delay.

Scaled routes
-------------

Three parameters set the scales. wire_scale applies to every route, and two
further factors apply to the interpolator nets and to the sampler clock nets on
their own.

.. list-table::
   :header-rows: 1

   * - Route
     - Length
     - Sections
     - Scale of each section
   * - Pads to the rx_buffer gates, each pin
     - 20 um
     - 2
     - wire_scale
   * - rx_buffer to the four samplers, each side
     - 30 um
     - 3
     - wire_scale
   * - Each rx_pi to its rx_clkbuf (interpolator nets)
     - 15 um
     - 2
     - 0.75 wire_scale wire_scale_pi
   * - Each rx_clkbuf to its sampler and the demux clock pins (sampler clock nets)
     - 25 um
     - 3
     - 25/30 wire_scale wire_scale_clk
   * - E90 clock to the dividers in rx_demux, and its dummy twins on D0, D180 and E270
     - 30 um
     - 3
     - wire_scale wire_scale_clk
   * - data, edge and clk_beat to the logic
     - 50 um
     - 5
     - wire_scale

The benches build the same routes into their own decks with the same scale
expressions. The pi bench and the model's interpolator runs carry the
interpolator net, the sampler clock net and the divider route. The sampler
bench carries the front end routes, an interpolator net from a 500 ohm source
that stands for the output stage of rx_pi, the sampler clock net and the
divider route. The retiming bench carries every route of the lane from the
interpolators on, and the model's front end, pulse, noise and aperture decks
carry the front end routes, the sampler clock net and the divider route. The
model's sampler decks drive rx_clkbuf from a bench phase through 100 ohm, with
no rx_pi ahead of it, so wire_scale_pi reaches the model only through its
interpolator runs (clock path, code curve and data to edge error).

Every margin bench takes ``--wire-scale``, ``--wire-scale-pi`` and
``--wire-scale-clk`` (default 1, which gives signoff's decks unchanged) and
prints the three scales as figures at its start. The setting reaches every
deck that the bench writes, the block decks of the model and the lane's own
code search included. A scale that is not a finite number above zero fails.

Loads that do not scale
-----------------------

* The local nets. Every internal node of a leaf carries a fixed 0.15 fF, and so
  does each node of the demux's divider routes and of the benches' load
  networks. These stay at 0.15 fF in every setting, so the study doubles the
  routes but not the short wiring inside each block.
* Device and pad capacitance: the 150 fF pad and ESD capacitance and the 1 pF
  centre-tap decoupling of rx_term, and the sampler's trim capacitors.
* Bench stand-ins that are not wires: the 3.7 fF per side that stands for the
  other samplers' inputs in the sampler's trim curve deck, the fin-sized
  inverters that stand for the demux clock pins in the sampler bench, and the
  bench sources' impedances.
* The channel flight deck, which holds rx_term at the pads and no route, so the
  flight delay is the same in every setting.

Running the study
-----------------

``make wires`` runs the margin benches (lane, model, sampler, retiming, pi and
eye) at tt and at ss_hot, first with wire_scale=2, then with wire_scale_pi=2 and
with wire_scale_clk=2, the other two scales at 1. The ss_hot corner is the one
whose timing margin is least at scale 1 (0.221 UI). Each run has its own
folder ``build/wires/SETTING/CORNER/BENCH`` with its log, exit code, commit and
CPU-seconds. Runs go side by side up to ``WIRES_PROCESSES`` ngspice processes
(default 4), each bench counting the two that it runs at once (one for pi), and
the queue starts with the longest bench. A bench that fails fails the target
once the others have finished. ``scripts/wires_run.py --only
SETTING/CORNER/BENCH`` runs single runs of the study again in place.

The whole study is budgeted at about 360 CPU-minutes from CI's costs. The runs
in the table below took 300 CPU-minutes, less than the budget because several
ss_hot runs stop before their longest stage.

``make wires-table`` writes the table below from the study's folders and a
baseline signoff run at scale 1 (``WIRES_BASELINE``, default
``build/signoff/rx/spec``).

Results
-------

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
     - 259
     - 220
     - 260
     - 262
     - 211
     - stopped
     - 211
     - 212 (run failed)
   * - Eye width at the sampler input, transistor lane (UI) (lane eye_width_ui)
     - 0.45 or more at ss_hot, ss_cold
     - 0.715
     - 0.690
     - 0.715
     - 0.715
     - 0.725
     - stopped
     - 0.725
     - 0.710 (run failed)
   * - Eye height at 1e-12, model bench (mV) (model eye_height_mv)
     - none
     - 190
     - 135
     - 190
     - 181
     - 144
     - stopped
     - stopped
     - stopped
   * - Eye width at 1e-12, model bench (UI) (model eye_width_ui)
     - none
     - 0.527
     - 0.446
     - 0.527
     - 0.529
     - 0.473
     - stopped
     - stopped
     - stopped
   * - Eye height at 1e-12, eye bench (mVppd) (eye eye_height_mv)
     - 50 or more
     - 189
     - 150
     - 189
     - 199
     - 154
     - 109
     - 154
     - 157
   * - PRBS7 payload and edge errors (lane errors)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - stopped
     - 0
     - 0 (run failed)
   * - PRBS7 payload bits compared (lane bits)
     - 254 or more
     - 280
     - 280
     - 280
     - 280
     - 280
     - stopped
     - 280
     - 280 (run failed)
   * - Retiming setup slack with the code moving (ps) (retiming setup_slack_ps)
     - 10 or more
     - 39.1
     - 36.0
     - 39.3
     - 36.4
     - 17.6
     - 13.5 (run failed)
     - 17.8
     - 13.7 (run failed)
   * - Retiming hold slack with the code moving (ps) (retiming hold_slack_ps)
     - 10 or more
     - 24.3
     - 24.6
     - 24.3
     - 24.6
     - 19.0
     - 10.7 (run failed)
     - 19.1
     - 15.9 (run failed)
   * - D0 to D180 skew, transistor lane (ps) (lane skew_d0_d180_ps)
     - none
     - -0.88
     - -0.75
     - -0.91
     - -0.77
     - -0.86
     - stopped
     - -0.82
     - -0.56 (run failed)
   * - Data to edge error, mean and 3 sigma over 16 seeds (ps) (model data_edge_error_ps)
     - 4 or less (design target)
     - 0.98
     - 1.24
     - 0.87
     - 1.13
     - 2.73
     - stopped
     - stopped
     - stopped
   * - Interpolator largest step (ps) (pi step_max_ps)
     - 4 or less
     - 2.83
     - 2.97
     - 2.81
     - 2.95
     - 2.64
     - 3.35 (run failed)
     - 2.87
     - 3.12 (run failed)
   * - Interpolator INL (deg) (pi inl_deg)
     - 15 or less
     - 9.20
     - 10.82
     - 9.32
     - 10.74
     - 8.69
     - 12.51 (run failed)
     - 8.92
     - 12.14 (run failed)
   * - Interpolator duty cycle, lowest (pi duty_min)
     - 0.45 or more (design target)
     - 0.485
     - 0.463
     - 0.484
     - 0.465
     - 0.506
     - 0.477 (run failed)
     - 0.500
     - 0.486 (run failed)
   * - Interpolator duty cycle, highest (pi duty_max)
     - none
     - 0.529
     - 0.521
     - 0.528
     - 0.522
     - 0.569
     - 0.579 (run failed)
     - 0.565
     - 0.585 (run failed)
   * - Clock path, ck0 to the D0 sampler clock pin (ps) (pi clock_path_ps)
     - none
     - 69.11
     - 78.71
     - 72.27
     - 75.54
     - 85.86
     - 95.05 (run failed)
     - 90.72
     - 90.12 (run failed)
   * - Residual sampler offset, worst of seeds, samplers and temperatures (mV) (sampler offset_residual_mv)
     - 12 or less
     - 3.77
     - 3.94
     - 3.88
     - 3.97
     - 5.12
     - 5.12
     - 5.12
     - 5.12
   * - Timing margin at 1e-12, 300 ppm (UI) (model timing_margin_ui)
     - 0.15 or more
     - 0.334
     - 0.237
     - 0.335
     - 0.292
     - 0.221
     - stopped
     - stopped
     - stopped
   * - CDR wander, peak to peak (UI) (model wander_pp_ui)
     - none
     - 0.140
     - 0.160
     - 0.146
     - 0.154
     - 0.136
     - stopped
     - stopped
     - stopped
   * - CDR wander, lowest (UI) (model wander_low_ui)
     - none
     - -0.078
     - -0.089
     - -0.080
     - -0.088
     - -0.073
     - stopped
     - stopped
     - stopped
   * - CDR wander, highest (UI) (model wander_high_ui)
     - none
     - 0.062
     - 0.071
     - 0.066
     - 0.066
     - 0.063
     - stopped
     - stopped
     - stopped
   * - CDR lock drops after frame lock (model lock_drops)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - stopped
     - stopped
     - stopped
   * - Words run after frame lock, the fewer of the two signs (model lock_words)
     - 20000 or more
     - 20000
     - 20000
     - 20000
     - 20000
     - 20000
     - stopped
     - stopped
     - stopped
   * - Receive energy (pJ/bit) (lane energy_pj_per_bit)
     - 0.8 or less at tt; stretch 0.6 or less at tt
     - 0.234
     - 0.246
     - 0.237
     - 0.240
     - 0.175
     - stopped
     - 0.177
     - 0.179 (run failed)
   * - Pad to word latency at the worst slip (ns) (lane latency_ns)
     - 7.5 or less
     - 4.06
     - 4.09
     - 4.06
     - 4.07
     - 4.09
     - stopped
     - 4.09
     - 4.10 (run failed)

Study started at commit bd5203d, with runs also at 4d5eb4f (2 runs), 684c87a (6 runs), 7498d3f (4 runs), 8b7e50a (1 run), 95b505e (4 runs), cb94ecf (9 runs), f4b45e8 (2 runs), each named in its run folder. Baseline from the signoff run of commit eef96c8 at scale 1. A cell reads "stopped" where the bench ended before printing the figure and "not run" where the run has no log.
Runs that exited with a failure: lane at ss_hot with wire_scale=2 (exit 1); model at ss_hot with wire_scale=2 (exit 1); pi at ss_hot with wire_scale=2 (exit 1); retiming at ss_hot with wire_scale=2 (exit 1); model at ss_hot with wire_scale_pi=2 (exit 1); lane at ss_hot with wire_scale_clk=2 (exit 1); model at ss_hot with wire_scale_clk=2 (exit 1); pi at ss_hot with wire_scale_clk=2 (exit 1); retiming at ss_hot with wire_scale_clk=2 (exit 1).

.. end generated

What moved
----------

* The sampler clock nets set the result. Doubling them (wire_scale=2 or
  wire_scale_clk=2) slows the 20-80% rise at the sampler clock pin from 22.1 to
  40.7 ps at tt, and the clock in the model's aperture deck swings only from
  8% to 89% of vdd. rx_clkbuf's
  16-fin output stage drives the 25 um net, ten demux clock pins and the 30 um
  divider route behind it, and its edge nearly doubles with that load. At
  ss_hot the 32.5 ps edge of scale 1 becomes longer than the 62.5 ps half
  period, so the clock at the model's sampler pin swings from 14% to 78% of vdd
  and never completes an edge.
* At ss_hot with the sampler clock nets doubled the lane still passes on
  transistors (0 errors in 280 bits, eye 212 mVppd and 0.710 UI) and the
  retiming bench keeps 13.7 ps of setup and 15.9 ps of hold slack. The timing margin,
  however, cannot be computed. The model bench stops because its skew runs do
  not settle: edges still move 38 to 50 fs a period at the first read of the
  seeded runs, and 20.5 fs in the nominal run, against the bench's 20 fs limit.
  The interpolator's steps do not settle within a period either (0.32 ps
  against 0.3 ps), with the largest step at 3.12 ps and the INL at 12.1 deg.
  Both benches fail, with their figures printed. This is the binding failure of
  the study: the timing margin at ss_hot (0.221 UI at scale 1) has no figure
  with doubled clock wires, and the clock buffer is the block to mend.
* With every route doubled at ss_hot the model bench also fails its aperture
  search (a step's midpoint crossing is not found beside its clock edge), so
  neither the model nor the lane, which takes its codes from the model, gives
  a figure. The retiming holds 13.5 ps of setup and 10.7 ps of hold slack, the
  hold within 0.7 ps of its 10 ps row. The D0 to D180 skew of the retiming
  bench's static clocks grows from 1.8 to 5.5 ps with every route doubled and
  to 5.7 ps with the clock nets doubled. Its cause has not been traced.
* At tt every row holds with every setting. The timing margin falls from
  0.334 to 0.292 UI with doubled clock nets and to 0.237 UI with every route
  doubled. The slower clock edge widens the sampler's aperture (11.3 to
  14.3 ps), and the doubled buffer-to-sampler and pad routes (wire_scale only)
  cut the front end's bandwidth, which takes the model's eye from 190 to
  135 mV and widens the aperture to 20.5 ps.
* The eye bench, which has no clock, shows the front end alone: its eye falls
  from 189 to 150 mVppd at tt and from 154 to 109 mVppd at ss_hot with every
  route doubled, and does not move with the interpolator or clock nets.
* The interpolator nets matter little. Doubled on their own they add 3.2 ps to
  the clock path at tt and 4.9 ps at ss_hot, the lane and the retiming are
  unchanged, and the step and INL move by less than 0.3 ps and 0.3 deg. At
  ss_hot the model bench stops because the seeded skew runs' first reads still
  move 20.6 to 25.0 fs a period against the 20 fs limit, while the nominal run
  settles. A run that read the first code two periods later (commit 95b505e,
  ``python3 benches/model.py --corner ss_hot --wire-scale-pi 2
  --skew-first-extra 4``) still moved 21.4 to 24.2 fs, so the move is not
  settling from the operating point. Its cause has not been traced, and the
  data to edge error and the timing margin have no figure at this setting.
* Energy and latency move by less than 5%: 0.246 pJ/bit at tt with every route
  doubled against 0.234, and 4.09 ns against 4.06 ns.
* The residual sampler offset does not move at ss_hot (5.12 mV in every
  setting) and moves by 0.2 mV at tt, because the trim runs on the samplers'
  own static inputs.
