Lane model
==========

The lane model is a Python peak-distortion and statistical model of the data path from the
bench driver to the data sampler, with a word-by-word model of the clock recovery loop. It
lives in model/ and takes every parameter from block simulations that the model bench
(benches/model.py, bench ``model``) runs at the corner of its header. Nothing is carried
from one corner or one bench to another. The lane bench runs, through ``characterise()``,
the same block simulations that the model's eye, its centre code and the logic's training
come from (pulse response, front end transfer, interpolator code curve, channel flight, the
noise, aperture and S-curve runs and the trim points), and compares that eye with its
transistor eye. The skew seeds feed only the margin, so the lane leaves them to the model
bench.

Every rate that the model gives is an estimate. It assumes random data, 0.5 ps rms of
Gaussian random jitter on the bench phases, Gaussian noise of the rms that the block
simulations give, and a sampler threshold 12 mV off centre, the limit of the residual offset
row. ngspice's devices are silent in transient, so no transistor run can check a rate.

Front end
---------

The front end is the bench driver (50 ohm per side, 15 ps edges, 0.45 Vppd launched,
AC-coupled through 10 nF), the channel, rx_term at the pads, the 20 um routes, rx_buffer and
the 30 um routes to four rx_sampler instances, each clocked through rx_clkbuf, the 25 um
clock route and rx_demux's load on its clock pin, as in the lane (see Sampler clocks in the
pulse run). Its response to a symbol sequence s_k (+1, -1, or 0 for idle) is
modelled as a linear filter followed by the buffer's static compression f:

.. math::

   v(t) = f\Big(\sum_k s_k \, p_{lin}(t - kT)\Big), \qquad p_{lin}(t) = f^{-1}\big(p(t)\big)

Here T is the UI of 62.5 ps and p(t) is the transistor response at the sampler input
(v(samp_p) - v(samp_n)) to an isolated one-UI pulse after idle. The run sends a +1 pulse and,
64 UI later, a -1 pulse, and p is half their difference, which removes the sampler kickback
and any response that does not change sign with the data. The 64 UI window holds the 19 UI of
flight, the tail and the echo that returns after three flights (about 2% of the main cursor,
55 UI after the pulse).

f is the DC transfer from the pads' differential level to the sampler input, from a sweep of
a floating differential drive at the pads, scaled to unit slope at the origin. It saturates
near the buffer's tail current times its load, about 0.31 V at tt and 0.24 V at ss_cold (eye
bench at commit 4a728a7), because the constant-gm bias lowers the tail current at ss_cold.
Plain superposition of
p, without f, put the eye of the lane's pattern 25% below a transistor transient of the same
pattern through the same front end, because the pulse's own peak is already compressed and
long runs cannot reach the linear sum of the cursors. With f the two agree within 7%
(see Agreement with the transistors).

Cursors are p_lin sampled at the phase t and every UI from it. The peak-distortion eye puts
every other cursor at its worst sign:

.. math::

   h(t) = f\Big(h_0 - \sum_{k \ne 0} |h_k|\Big) - f\Big(-h_0 + \sum_{k \ne 0} |h_k|\Big)

and its width is the run of phases around the best one where h is positive.

Sampler clocks in the pulse run
-------------------------------

The half difference removes kickback only where the samplers decide the same way for both
signs of the pulse. Where the pulse is large they follow its sign, so their kickback changes
sign with it and stays in p(t) at the instants where the sampler clocks fire. The model
repeats those instants every UI, so the pulse run must fire its samplers where the lane's
fire against the data, or the model's eye carries a clock difference that the lane does not
have.

The pulse run therefore clocks its samplers at the phase that the lane trains to. The
bench phases are delayed so that the D0 clock pin crosses mid-rail where the lane's D0 pin
does at the model's lock code (the ck0 source's edge plus that code's delay in the
interpolator sweep), and the other three follow a quarter period apart, as the four slices
do at one code. Each clock passes through rx_clkbuf, the 25 um clock route and rx_demux's
load (ten flop clock pins and the divider route), so its edge at the pin is the lane's. The
delay is the code's delay less the path from a bench phase's edge to the clock pin, which the
aperture run measures on the same rx_clkbuf, route and load.

We chose a delayed bench phase over rx_pi at the lock code. The interpolator sweep already
measured the code's delay to the pin, so the four interpolator slices would add devices to
the run without moving the pin's instant, and the pin's edge comes from rx_clkbuf and its
load, which the run carries either way. The run checks its own D0 pin against the lane's over
the pulse windows (pulse_clock_pin_error_ps) and fails beyond one code step (1.95 ps).

The lock code needs a pulse, so a choice of blocks that holds the lock code's blocks (the
model, lane and logic benches) runs the pulse twice: at the bench phases for the lock code,
then at that code. The first is kept as pulse_bench, and the model bench prints its main
cursor and the largest difference between the two (pulse_bench_main_mv,
pulse_phase_change_mv). The skew seeds run at the lock code of the first pulse, beside the
second. The eye bench runs no interpolator sweep or aperture, so it keeps the bench phases.

Sampler
-------

The sampler weighs its input over a short window around its sampling instant. Steps from
-sA to (1-s)A (A = 20 mV) are moved across the clock edge on a grid of 1 ps, and the decision
turns over where the sampler's weight before the step reaches 1-s. s = 0.5 gives the
sampling instant, and s = 0.9 and 0.1 give the 10% and 90% points of the window. The
turnover of each split is bracketed in three rounds, the three splits side by side in one
deck a round: both ends of the 48-point grid and three points between, then three points
inside the bracket, then the rest of it, ten decisions a split in all. A scan of every grid
point gives the same points, because the decisions are noise-free and turn over once.

The aperture and S-curve decks clock their sampler as the lane does: the bench phase
through 100 ohm into rx_clkbuf, the 25 um clock route to the sampler's clock pin, and on
that pin rx_demux's load, ten flop clock pins and the 30 um divider route to one divider
clock pin, each pin an rx_clkpin as rx_demux draws its dummy loads. The
aperture run prints the clock's edge at the sampler pin. On this net it rises 20-80% in
22.4 ps at tt and 33.0 ps at ss_hot, against 9.1 and 13.5 ps with rx_clkbuf driving the
sampler alone, and the window widens from 10.29 to 11.34 ps at tt and from 14.26 to
16.27 ps at ss_hot (``python3 benches/model.py --corner CORNER`` at commit 06ac731 against
the same block simulations at b78ad9e).

The steps come from a stiff source at the sampler pins. The pulse at the pins already
carries the buffer's output resistance and the 30 um input route, so steps driven through
them counted that route twice. With every route doubled at ss_hot such steps read a window
of 26.4 ps against 14.0 ps at the pins, which alone took the margin from about 0.19 to
0.12 UI (design review X1). The decision and the pulse are now both read at the pins, and
the sampling instant is the time from the clock pin's mid-rail crossing to the step's
midpoint there. The aperture run also prints the path from a bench phase's edge to the
clock pin's (sampler_clock_pin_ps), which places the pulse run's clocks.

The model replaces the window by a uniform one 1.25 times as wide as its 10 to 90% span and
averages p_lin over it before the statistical eye is taken. The sampling instant itself drops
out, because the edge samplers carry it too and the loop centres them.

The sampler's input-referred noise comes from its decision S-curve. .noise of one input pair
at its integration bias (clock high, integrating nodes held at 0.75 vdd, gates at the front
end's output common mode) gives the drain current noise density, which over the pair's gm
and for both devices is a differential input density e_n. A seeded PWL source of that
density (2 ps samples of sigma e_n / sqrt(2 * 2 ps), from the named seed scurve-granite) in
series with the sampler's p pin then drives 160 decisions on a shuffled staircase of ten
levels, and a maximum-likelihood fit of a Gaussian S-curve gives the rms. The noise runs only
from 10 ps before to 60 ps after each clock edge at the source, which covers the clock path
and the integration. The samples enter through a behavioural source, which sets no
breakpoint at each sample as a PWL source does, so the run keeps its 1 ps step through the
noise windows. That took the S-curve from 123,000 to 72,000 Newton iterations at tt with
the same 160 decisions.

Unlike the aperture steps, the S-curve's levels still come through the buffer's output
resistance (360 ohm) and the 30 um route, so each decision's kickback settles through the
lane's own source impedance before the next. Its noise is added at the pin, after the route,
because it stands for the pair's own noise referred to its gates. Ahead of the route the
samples were low-passed by the route's RC into the pin capacitance before the sampler weighed
them, so the fit could read less noise than the pair has. The two drives were not compared
in one run.

The buffer's noise is .noise of the whole front end at the sampler input (without KLU, which
breaks .noise), with the samplers in precharge. Its density falls slowly above the buffer's
pole, so it is weighed by the sampler's window, sinc^2(f W), before it is integrated from
100 kHz to 1 THz. Both noises are Gaussian and add in power.

Statistical eye and bathtub
---------------------------

At each phase t on the 0.5 ps grid, the interference I of the other cursors is built as a
density on a 0.1 mV grid over independent, equally likely bits. With noise n of rms sigma
and a threshold offset theta,

.. math::

   BER(t) = \tfrac{1}{2} E_I\Big[Q\Big(\frac{f(h_0 + I) - \theta}{\sigma}\Big)
            + Q\Big(\frac{\theta - f(-h_0 + I)}{\sigma}\Big)\Big]

The random jitter J (0.5 ps rms) then smears BER(t) over phase: each grid value holds over
its own 0.5 ps cell, and its weight is the Gaussian's exact mass over that cell, which keeps
the 1e-12 tail right though the jitter is no wider than a cell. The bathtub walls are the
phases where the smeared rate rises through 1e-12, by log-linear interpolation. A bathtub
that never reaches 1e-12 is closed and has no width. The eye height at 1e-12 is the largest
opening at that rate with the threshold at zero over the open phases.

The threshold offset is held at 12 mV, the residual offset row's limit, so the margin holds
for any trim that meets that row. With random data the interference is symmetric, so both
signs of the offset give the same rate.

Clock recovery and timing margin
--------------------------------

The wander comes from the real loop: the model bench brings the slice model up with
rx_logic in Icarus (doc/logic.rst) at +300 ppm and again at -300 ppm, and runs each until
frame lock has held for 20,000 words (29,000 words at most). At each of the 12 periods of
every word it takes the E90 decision's phase error against the median zero crossing of the
data, and the lowest and highest over every word after frame lock at both signs are the
wander's extremes. The code reaches a phase through the interpolator's measured code to
delay curve, so its steps and INL are in the wander, and at 300 ppm the code turns through
every code in about 280 words, so the INL shows in full. The same runs count the times the
CDR lock status falls after the first frame lock (lock_drops, both signs together) and the
words run after frame lock (lock_words, the fewer of the two signs).

A behavioural loop in model/cdr.py, one 24-bit word at a time on the framed PRBS7 pattern
(seed MODEL_SEED, two turns of the payload) with the RTL's gains (1/16 and 1/2048 code a
word) and three words of latency, is run beside it and its wander printed for comparison
(behavioural_wander_pp_ui). Each transition's zero crossing there is taken from the model
waveform, so the data-dependent jitter of the channel is in the votes, and each edge sample
carries its own 0.5 ps rms jitter (named seed loop-heath). It has no sampler noise and
takes its phase from the D0 clock's curve alone, so it reads less wander than the RTL on the
model (the README's table gives both).

The loop sums the votes of E90 and E270, so it centres their mean on the median crossing,
and each data clock's error is its distance from the middle of the edge clocks on either
side of it,

.. math::

   e_{D0} = D0 - \frac{E90_{after} + E270_{before}}{2}, \qquad
   e_{D180} = D180 - \frac{E90_{before} + E270_{after}}{2}

positive for a late data clock. The 16 named seeds of the sampler bench draw threshold
mismatch on every device of the four interpolator slices and clock buffers, each slice with
its sampler and demux clock load, and each seed runs at the model's lock code and at the
code half a quadrant above it. The four slices without mismatch run both seeded codes in one
deck, for the part that moves with the code; at every fourth code they read under 0.001 ps
at every corner, as four equal slices turned by a quadrant with equal loads must, so the
seeded codes stand for the rest until the four clock loads stop being equal. Every code is held five
periods (seven after the operating point) before the period read, and each of its five edges
must have moved less than 20 fs from the period before, or the bench fails.

A die's late side is h = max(e_D0, e_D180) and its early side l = min(e_D0, e_D180), and the
nominal slices give n_h(c) and n_l(c) alike. The error band is

.. math::

   H = \max_c n_h(c) + \max_k \left[\overline{h - n_h(k)} + 3\sigma\right], \qquad
   L = \min_c n_l(c) + \min_k \left[\overline{l - n_l(k)} - 3\sigma\right]

over the seeds at each seeded code k, with sigma of 16 seeds (ddof 1). The error is fixed for
each die, so 3 sigma is a yield claim, about 99.87% of dies on the binding side, apart from
the 1e-12 of the bathtub. Sixteen seeds read the 3 sigma point low about 40% of the time, so
the bench prints beside the margin timing_margin_sigma_bound_ui, with sigma at its 95% upper
bound (the square root of 15 over the chi-square 5% point of 15 degrees of freedom, 1.437),
as a figure with no row. The extremes of the recovered data phase are

.. math::

   t_{early} = t_{lock} + w_{min} + L, \qquad t_{late} = t_{lock} + w_{max} + H

with w the wander, and the timing margin is

.. math::

   M = 2 \min(t_{early} - t_L,\; t_R - t_{late})

where t_L and t_R are the bathtub walls at 1e-12.

Centre code for the lane
------------------------

``centre_code(parameters, runs)`` gives the interpolator code (0 to 31) that puts the D0
decision nearest the centre of the model's eye for the lane's pattern, in the lane's time
base. The runs are the lane's own (benches/lib/timeline.py: two runs of 1 UI of idle, 14
frames, the channel's flight to its pulse's peak and 20 UI of flush, where the model's block
simulations take the flight from the same channel run as the lane). Both runs are put on the
first run's flight delay, which the lane finds by correlation, and the eye centre is the
midpoint of the opening at zero threshold over both, the run of phases where every one is
above zero and every zero below. That midpoint matches the centre between the bathtub's
walls. The best phase of eye() wanders over a flat eye top: on the parameters of CI's run of
bb03f6e at tt it lies 4.7 ps apart in the model's two runs, so it is not the centre. The D0 decision of code c is the ck0 source's mid-rail
time (16.7 ps), plus the interpolator sweep's delay of code c, which runs from the ck0 node
to the D0 sampler pin, plus the sampling instant of the aperture run; the few tenths of a
picosecond of RC between the ck0 source and its node are left out. The distance is taken
modulo one UI, because D0 and D180 sample alternate bits.

``lock_points(parameters, runs, code)`` gives the model's D0 and D180 decisions at a code
against the same centre, which the lane prints beside its transistor sampling points. The
four slices share the code and take the bench phases rotated, so the model clocks every
sampler from D0's delay of the same code, a whole number of quarter periods later, and D180
lies at the same point of its bit as D0.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation
     - Run folder (under the bench's folder)
   * - Pulse response p(t)
     - Transient of a +1 and a -1 one-UI pulse after idle through driver, channel and front end, four clocked samplers as load, at the bench phases and then at the lock code's phase
     - pulse_bench, pulse
   * - Compression f
     - DC sweep of a floating differential drive at the pads to the sampler input
     - transfer
   * - Buffer noise
     - .noise of the front end at the sampler input, weighed by the sampler's window
     - noise
   * - Sampler noise
     - .noise of an input pair at its integration bias, then a transient S-curve with seeded noise
     - noise, scurve
   * - Aperture window, sampling instant, bench phase to clock pin
     - Transient of steps from a stiff source at the sampler pins moved across the clock edge, three splits, in three rounds
     - aperture/round1 to round3
   * - Interpolator code to delay curve, clock path delay
     - ``pi.code_curve()``: every fourth code through the pi bench's deck, the codes
       between on straight lines (the pi bench runs every code)
     - pi_sweep
   * - Data to edge clock error
     - ``pi.seed_errors()``, 16 mismatch seeds at the lock code and half a quadrant above
       it; ``pi.nominal_errors()``, the four slices without mismatch at the same two codes
     - pi_skew
   * - Trim mean step and range (printed, not used in the margin)
     - ``sampler.trim_points()``: eight codes across the range (the sampler bench runs
       every code)
     - trim

Figures
-------

Each column comes from the model bench in CI's signoff run of commit 4669a9e (run folder
build/signoff/rx/spec/model/CORNER of that run's clone).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Timing margin at 1e-12, 300 ppm (UI, row 0.15 or more)
     - 0.3343
     - 0.2213
     - 0.3051
     - 0.3098
   * - Timing margin with sigma at its 95% upper bound (UI, no row)
     - 0.3228
     - 0.1890
     - 0.2880
     - 0.2973
   * - Left and right margins (UI)
     - 0.1671, 0.1913
     - 0.1107, 0.1512
     - 0.1526, 0.1850
     - 0.1549, 0.1644
   * - Bathtub width at 1e-12, 12 mV offset (UI)
     - 0.5274
     - 0.4730
     - 0.5053
     - 0.5224
   * - Bathtub width at 1e-12, no offset (UI)
     - 0.5644
     - 0.5267
     - 0.5419
     - 0.5544
   * - Eye height at 1e-12 (mVppd)
     - 190.00
     - 144.12
     - 195.93
     - 249.74
   * - CDR wander at every period, lowest and highest (UI)
     - -0.0782, 0.0617
     - -0.0726, 0.0634
     - -0.0694, 0.0548
     - -0.0903, 0.0823
   * - Data-to-edge error, \|mean\| + 3 sigma with the code part (ps)
     - 0.983
     - 2.727
     - 1.389
     - 1.098
   * - Late and early bounds H and L (ps)
     - 0.833, -0.983
     - 1.973, -2.727
     - 1.335, -1.389
     - 0.806, -1.098
   * - Late side mean and sigma over 16 seeds (ps)
     - 0.133, 0.234
     - 0.452, 0.507
     - 0.283, 0.351
     - 0.136, 0.223
   * - Early side mean and sigma over 16 seeds (ps)
     - -0.167, 0.272
     - -0.415, 0.770
     - -0.160, 0.409
     - -0.204, 0.298
   * - Code part without mismatch, lowest and highest (ps)
     - -0.000, 0.000
     - -0.000, 0.001
     - -0.000, 0.000
     - -0.000, 0.000
   * - Largest edge move in the period before a read (fs)
     - 0.0
     - 7.7
     - 0.3
     - 0.0
   * - Codes where the early and the late bound are reached
     - 33, 33
     - 17, 25
     - 19, 27
     - 3, 3
   * - Locked phase from the bathtub centre (UI)
     - -0.0026
     - -0.0097
     - -0.0084
     - 0.0016
   * - Noise at the sampler input, total (mV rms)
     - 1.560
     - 1.559
     - 1.336
     - 1.654
   * - Aperture, 10 to 90% (ps), and sampling instant after the pin (ps)
     - 11.34, 5.12
     - 16.29, 6.55
     - 15.31, 7.70
     - 8.33, 3.71
   * - CDR lock drops, words after frame lock (fewer sign)
     - 0, 20000
     - 0, 20000
     - 0, 20000
     - 0, 20000
   * - Clock path, ck0 to the D0 pin at code 0 (ps)
     - 69.11
     - 85.86
     - 82.08
     - 52.89
   * - CPU of the block simulations and of the bench (s)
     - 1160.7, 1229.9
     - 1179.1, 1250.2
     - 1235.1, 1306.2
     - 1227.4, 1298.5

The early side binds at every corner. At ss_hot the margin is taken line by line as
follows, in UI of 62.5 ps, each fixed error counted twice because the margin is twice the
smaller side.

.. list-table::
   :header-rows: 1

   * - Item at ss_hot
     - Measured
     - In the margin
     - Plan's target
   * - Bathtub width at 1e-12 (0.5 ps rms random jitter, aperture, 1.56 mV rms of noise,
       12 mV threshold offset either sign)
     - 0.4730
     - 0.4730
     - 0.48 or more
   * - CDR wander at every period of 20,000 words after frame lock at each sign of 300 ppm,
       early extreme (peak to peak 0.1359)
     - -0.0726
     - -0.1452
     - 0.14 or less peak to peak
   * - Data-to-edge error, early bound L, \|mean\| + 3 sigma over 16 seeds with the code
       part (-2.727 ps)
     - -0.0436
     - -0.0873
     - 0.13 or less
   * - Centring of the locked phase in the eye, towards the early wall
     - -0.0097
     - -0.0194
     - 0.02 or less
   * - Margin left (row 0.15)
     -
     - 0.2213
     - 0.19 or more

With sigma at its 95% upper bound (3.74 ps of data-to-edge error) the margin at ss_hot is
0.189 UI. The model's lock point and the transistors' agree within 0.020 UI at every
corner in the same run (next section), which the centring line above does not carry; it
would take 0.029 UI more at ss_hot if it were all against the early wall.

With the aperture stepped at the sampler pins and the pulse run's samplers at the lane's
phase, the model bench gave these figures (``python3 benches/model.py --corner CORNER`` at
commits e3e7289 and 78030ed, which hold the same benches and model; the doubled column adds
``--wire-scale 2``, every route doubled):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_hot, every route doubled
   * - Timing margin at 1e-12, 300 ppm (UI, row 0.15 or more)
     - 0.3076
     - 0.2911
     - 0.1656
   * - Timing margin with sigma at its 95% upper bound (UI, no row)
     - 0.2946
     - 0.2690
     - 0.1374
   * - Bathtub width at 1e-12, 12 mV offset (UI)
     - 0.5264
     - 0.4985
     - 0.3781
   * - Aperture, 10 to 90% (ps), and sampling instant after the pin (ps)
     - 8.00, 5.36
     - 11.00, 7.21
     - 14.00, 7.13
   * - Noise at the sampler input, total and sampler's own (mV rms)
     - 1.859, 0.576
     - 1.912, 0.948
     - 1.827, 0.816
   * - CDR wander, peak to peak (UI)
     - 0.1460
     - 0.1286
     - 0.1348
   * - Pulse clock code, and its D0 pin against the lane's (ps)
     - 28, +0.03
     - 20, +0.01
     - 19, -0.00
   * - Pulse main cursor at the lane's phase and at the bench phases (mV)
     - 296.30, 299.86
     - 246.38, 251.40
     - 237.28, 241.31
   * - Largest difference between the two pulses (mV)
     - 16.82
     - 9.83
     - 6.72
   * - CDR lock drops, words after frame lock (fewer sign)
     - 0, 20000
     - 0, 20000
     - 0, 20000
   * - CPU of the bench (s)
     - 1372.5
     - 1356.1
     - 1353.0

The aperture at the pins is 3 to 5 ps narrower than the one stepped through the route in
the table above. Each pulse run took 86 to 115 s of analysis in these runs, so the second
adds about 100 CPU-s a corner to the model, lane and logic benches. The margin with every route doubled is
0.166 UI rather than the 0.190 that the design review estimated from the aperture alone, on
a later design whose noise and pulse also moved. The difference was not split.

The bathtub at ss_hot is in doc/plots/bathtub_ss_hot.png, drawn by
``python3 scripts/plot_bathtub.py ss_hot FOLDER`` from that run's model folder.

.. image:: plots/bathtub_ss_hot.png

The block simulations take 1,160 to 1,235 CPU-s a corner in that run, against 270 to 290
with four seeds before. In the ngspice logs of the skew runs, the deck of the four slices
without mismatch at 18 codes takes 38 to 40% of their analysis time and the 16 seeds the
rest. The RTL's two runs of 20,000 words or more after frame lock take about 70 CPU-s more.

Agreement with the transistors
------------------------------

The lane pattern of that time (40 UI of idle, 27 frames of framed PRBS7 from LANE_SEED,
flush and flight) was run through the transistor front end alone at tt, with the same driver, channel,
termination, buffer, routes and four clocked samplers as the pulse run (run folder
build/model/check_tt/prbs, 12-fin sampler pair). Its eye at the sampler input, by the lane's
eye(), is 278 mV and 0.725 UI. The model with the same corner's parameters gave 297 mV and
0.730 UI (+7% and +1%), and plain superposition without the compression gave 208 mV and
0.665 UI (-25% and -8%).

In CI's signoff run of commit 4669a9e (lane bench, two runs of 14 frames at each corner
on the codes that the logic found on the model), the lane compared its transistor eye at
the sampler input with the model's eye for the same symbols, and its decisions with the
model's at the same code (positive late, from the midpoint of the eye's opening):

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistor eye (mVppd, UI)
     - Model eye (mVppd, UI)
     - Height error
     - Width error
     - Code
     - D0 and D180 decisions, transistors (UI)
     - Model's decision (UI)
     - Difference, the worse of D0 and D180 (UI)
   * - tt
     - 259, 0.715
     - 281, 0.720
     - 8.3%
     - 0.7%
     - 57
     - +0.024, +0.009
     - +0.004
     - +0.020
   * - ss_hot
     - 211, 0.725
     - 221, 0.720
     - 4.5%
     - 0.7%
     - 50
     - +0.039, +0.025
     - +0.025
     - +0.014
   * - ss_cold
     - 278, 0.710
     - 283, 0.720
     - 2.1%
     - 1.4%
     - 51
     - +0.020, +0.007
     - +0.002
     - +0.017
   * - ff_cold
     - 299, 0.715
     - 341, 0.700
     - 13.8%
     - 2.1%
     - 3
     - +0.007, -0.008
     - +0.011
     - -0.019

Every corner ran error-free on these codes, and the model's decisions lie within 0.020 UI of
the transistors' (design target 0.02 UI). The model's eye for the lane's pattern is 2 to 14%
larger than the transistors' (row 20%), against 2 to 9% in CI's run of bb03f6e before the
interpolator's redesign. The front end did not change, but the pulse run's samplers are
clocked from the bench phases through rx_clkbuf, whose input stage doubled in that
redesign, and the pulse at tt moved by up to 13 mV 15 ps after its peak (the lane bench's
parameters in the two runs). Why the pulse moved was not measured.

CI's run of 60b0359 put the model's eye 13.6% above the transistors' at tt, and the design
review (Review of the signed slice, X2) gave half of that to the pulse run's clocks. With the
pulse run's samplers at the lane's phase, the lane bench at tt (``python3 benches/lane.py
--corner tt`` at commit e3e7289) gave these eyes for the same symbols:

.. list-table::
   :header-rows: 1

   * - Eye at the sampler input, tt
     - Height (mVppd)
     - Width (UI)
     - Height error
   * - Transistor lane, code 61 from the logic
     - 319.6
     - 0.720
     -
   * - Model, pulse at the lane's phase (code 28)
     - 328.0
     - 0.725
     - 2.6%
   * - Model, pulse at the bench phases (the same run's first pulse)
     - 346.0
     - 0.715
     - 8.3%

The last row is the model rebuilt from that run's pulse_bench on the same transistor
waveforms, with no further simulation, so the clocks made 5.6 points of the difference at
tt. The two pulses differ by up to 16.8 mV, 7 ps before the main cursor (296.3 against
299.9 mV). The logic trained to code 61, the same phase as the model's lock code 29 on the
second pulse, and the pulse run clocked at 28, the lock code of the first, so its clocks lay
one code (1.95 ps) from the lane's. The 2.6% that remains is in the direction of the static
compression (design review X2): the pulse's main cursor sits where the transfer gives 0.76
of its linear level, so its linearised value is 1.32 times the cursor, and the local slope
there is 0.36 of the small-signal one. We did not split it further. Only tt was run, so the design target of 8% is not shown at the other
corners.

With the constant-gm buffer, whose gain at tt is 2.14 against 2.96 and whose pulse peak
keeps 0.83 of the small-signal gain (eye bench at commit 4a728a7), the lane bench at tt
(``python3 benches/lane.py --corner tt`` at commit 575bc10) gives these eyes. The logic
trained to code 60 and the model's lock code is 28.

.. list-table::
   :header-rows: 1

   * - Eye at the sampler input, tt, constant-gm buffer
     - Height (mVppd)
     - Width (UI)
     - Height error
   * - Transistor lane, code 60 from the logic
     - 246.8
     - 0.715
     -
   * - Model, pulse at the lane's phase (code 28)
     - 247.7
     - 0.715
     - 0.36%

The same run had no errors in 280 bits and 0.220 pJ per bit.

In CI's run of db87b53 the model's eye for the lane's pattern stood 0.27% above the
transistors' at tt, 2.30% at ss_hot, 5.40% at ff_cold and 12.66% at ss_cold. The design
target of 8% is missed at ss_cold alone. There the bias holds gm with the devices nearest
weak inversion, so the tail current is lowest (0.54 mA against 0.85 at tt) and the front end's
transfer keeps only 0.59 of its small-signal gain at the pulse's peak (eye bench at 4a728a7).
The model linearises the pulse through the front end's DC transfer and compresses the sum
again, so it follows a static compression only. The error grows with the compression, as it
did over the pair sizes tried at tt (doc/failures.rst, Front end), which points at the
stage's compression under the pattern's fast edges, but that cause was not measured. The
row's 20% holds at every corner.

The transistor lane runs at the code that the logic found on the model, so its sampling
point against its own eye tests the model's lock point. In CI's run of bb03f6e the lane
printed D0's pin 0.024 to 0.051 UI after its eye's best phase (the figure was printed as
the centre less the pin, so its sign read backwards), and its decisions came 0.05 to 0.12
UI later still. Two errors of the model and one of the measurement made most of that, and
none was a centring error of the design. The model decided at the clock pin, while the
sampler decides 3.0 to 7.4 ps after it, so the logic locked the edge samplers' pins rather
than their decisions on the crossings. It clocked E90, D180 and E270 from D0's curve a
quarter, a half and three quarters of a turn on, which carries another quadrant's INL and
put the edge clocks up to 2 ps off the lane's. And the best phase of a flat eye top wanders
by several picoseconds. The rest was the code that the logic read at the end of its
bring-up, up to 0.9 code from the loop's mean. With decisions a sampling instant after the
pin, every sampler on D0's delay of the same code, and the eye centre taken as the midpoint
of the opening, the model's decisions at the lane's code lay within 0.013 UI of the
transistors' at every corner on those waveforms (``python3 benches/lane.py --corner CORNER
--from-run FOLDER`` on CI's run folders of bb03f6e). A loop locked on the transistors would
put D0 and D180 within 0.015 UI of the opening centre: the crossings' own asymmetry of
-0.006 to +0.003 UI and the data clocks' systematic skew against the edge clocks either
side, +0.3 ps for D0 and -0.5 ps for D180.

Limits of the model
-------------------

- The data are random and independent bit by bit at 1e-12. The frames' fixed start and
  stop bits only add transitions, so the assumption errs on the safe side.
- The compression is static. The buffer's bandwidth with its real load (23.9 GHz or more,
  buffer_ac deck at commit e0973b1) comes after it in the circuit and before it in the
  model, which matters only near transitions.
- The aperture window is applied to the linearised pulse, ahead of the compression.
- The pulse run clocks its samplers at the model's lock code, the eye centre of the first
  pulse, and at mid-scale trims. The lane runs the code and trims that the logic finds on
  the model, which can lie a code or two away.
- The threshold offset of the edge samplers, which widens the crossing distribution for
  rising and falling edges in opposite directions, is left out of the loop's votes.
- The trim curve is printed but does not enter the margin, which is taken at the residual
  row's limit instead.
- The loop runs on the model's waveform with an integral gain of the model's choosing, until
  the logic's own loop filter replaces it.

Eye bench
---------

The eye bench (benches/eye.py, bench ``eye``) runs only the block simulations that the
model's eye at the sampler input needs: the pulse response at both signs, the front end's
transfer and the front end's .noise at the sampler input. It prints that eye's height and
width at 1e-12 from the same statistical eye as the model bench, with the front end's noise
integrated over the whole band of the .noise run and no sampler noise or decision window,
0.5 ps rms of random jitter and, for the width, the 12 mV threshold offset. Its first output
line states these assumptions. The row model_eye_height holds its height to the
specification's 50 mVppd at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Eye height at 1e-12 (mVppd)
     - 195.4
     - 156.3
     - 225.2
     - 263.0
   * - Eye width at 1e-12, 12 mV threshold offset (UI)
     - 0.536
     - 0.478
     - 0.511
     - 0.535
   * - Front end noise at the sampler input (mV rms)
     - 2.318
     - 2.451
     - 2.069
     - 2.235
   * - Eye height with the pad fault (mVppd)
     - -158.6
     - -219.9
     - -243.7
     - -101.7
   * - CPU time of the bench (s)
     - 74
     - 53
     - 65
     - 58

Each column is one run of ``python3 benches/eye.py --corner CORNER --jobs 1`` by hand, at
commits 1032fa3 to 3711098, which share the eye bench and its block simulations; the fault
row is the same command in a copy of the tree at 06ac731 with
tests/faults/model_pad_capacitance.patch applied.

Planted fault
-------------

tests/faults/model_pad_capacitance.patch puts 1.5 pF of pad capacitance on each pin of
rx_term instead of 150 fF, and is judged by the eye bench's row model_eye_height. With it
the eye bench prints a closed eye at every corner (table above), so the row fails by its
value.
