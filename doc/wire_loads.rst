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

The whole study is budgeted at about 360 CPU-minutes from CI's costs. The study of commit
df07bdc took 334 CPU-minutes (model 129, lane 78, sampler 72, retiming 42, pi 9, eye 4)
and 74 minutes from start to end with six processes on a shared machine.

``make wires-table`` writes the study's table into the datasheet (section Wire loads
doubled) from the study's folders and a baseline signoff run at scale 1
(``WIRES_BASELINE``, default ``build/signoff/rx/spec``).

What moved
----------

The study of commit 6737ca7 ran every setting at ss_hot and every route doubled at tt
(``make wires WIRES_SETTINGS="wire_scale_2/ss_hot wire_scale_pi_2/ss_hot
wire_scale_clk_2/ss_hot wire_scale_2/tt"``), with the model's aperture at the sampler pins,
the pulse at the lane's phase, the constant-gm buffer and the coarse trim lines. Every row
holds with every setting. With every route doubled the timing margin is 0.162 UI at ss_hot
and 0.245 UI at tt, against 0.281 and 0.312 at scale 1 in CI's run of db87b53, and the lane
runs its 280 bits without error with a 174 mVppd, 0.680 UI eye at ss_hot. With the
interpolator nets or the sampler clock nets doubled at ss_hot the margin is 0.279 or 0.232
UI, and the retiming keeps 16.5 ps of setup and 13.2 ps of hold with the clock nets doubled.
The datasheet's table (section Wire loads doubled) gives every cell. The points below are
from the earlier study of commit df07bdc.


The figures are from the study of commit df07bdc, the design that CI ran after it (the
RTL's offset trim changed later with the same cycles and codes), against CI's run at scale
1; the datasheet's table gives every cell.

* Every row holds with every setting at tt, and at ss_hot with the interpolator nets or the
  sampler clock nets doubled: the timing margin at ss_hot is 0.272 UI with doubled
  interpolator nets and 0.238 UI with doubled clock nets, the lane runs its 280 bits without
  error in every setting, and the retiming keeps 16.5 ps of setup and 13.5 ps of hold.
* With every route doubled at ss_hot the model's timing margin was 0.121 UI, under the
  row's 0.15, because its aperture deck counted the input route twice (next section). The
  model's eye width at 1e-12 fell from 0.493 to 0.322 UI and its height from 186 to 81 mV.
  The sampler's aperture, found by steps driven through the buffer's output resistance and
  the 30 um route, grew from 13.3 to 26.4 ps, while doubling the clock nets alone grew it to
  17.3 ps with the same clock edge (34.4 ps), so about 9 ps of it was the doubled input
  route's RC seen through the steps. The pulse at the sampler input carries that route as
  well, so the model counted it twice (design review X1). On transistors at the same
  setting the lane's eye at the sampler input is 194 mVppd and 0.670 UI (256 and 0.715 at scale 1 in CI's run of 358aac0) with no
  error in 280 bits, and the eye bench gives 117 mVppd at 1e-12.
* The sampler clock nets set the clock's edge. rx_clkbuf's 48-fin output stage keeps the
  sampler pin at 8 to 93% of vdd with 34 ps edges at ss_hot with doubled clock nets (the
  16-fin stage before it swung 17 to 82% and the pi bench found no whole edge; see the
  design failures). The slower edge widens the aperture and takes 0.05 UI off the margin at
  ss_hot.
* The interpolator nets matter little: doubled alone they add 5.2 ps to the clock path at
  ss_hot (82.3 to 87.5 ps), and the step and INL move by under 0.2 ps and 0.2 deg.
* Energy and latency move by less than 5%, and the residual sampler offset by under 1 mV,
  because the trim runs on the samplers' own static inputs.

Aperture at the sampler pins
----------------------------

The model's aperture steps now come from a stiff source at the sampler pins, so the input
route enters the model once, through the pulse, and the pulse run clocks its samplers at
the lane's phase (doc/model.rst). With every route doubled the model bench gave (``python3
benches/model.py --corner CORNER --wire-scale 2`` at commits e3e7289 for ss_hot and
78030ed for tt, which hold the same benches and model):

.. list-table::
   :header-rows: 1

   * - Figure, every route doubled
     - tt
     - ss_hot
   * - Timing margin at 1e-12, 300 ppm (UI, row 0.15 or more)
     - 0.2351
     - 0.1656
   * - Timing margin with sigma at its 95% upper bound (UI, no row)
     - 0.2237
     - 0.1374
   * - Bathtub width at 1e-12, 12 mV offset (UI)
     - 0.4302
     - 0.3781
   * - Eye height at 1e-12 (mVppd)
     - 185.80
     - 108.08
   * - Aperture, 10 to 90% (ps), and sampling instant after the pin (ps)
     - 10.00, 5.24
     - 14.00, 7.13
   * - CDR lock drops, words after frame lock (fewer sign)
     - 0, 20000
     - 0, 20000

At ss_hot the aperture reads 14.00 ps against 26.4 ps through the doubled route, and the
margin meets the row. make wires was not run again, so the other benches and settings
stand as the study of df07bdc left them.

The three scales multiply, so ``--wire-scale 2 --wire-scale-pi 2 --wire-scale-clk 2`` is
not every route doubled but the interpolator and sampler clock nets at four times their
length. At ss_hot that setting left the sampler clock at 27 to 72% of vdd,
the skew runs short of settling and the bench without a margin (doc/failures.rst, Model).
