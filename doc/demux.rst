Demultiplexer
=============

rx_demux brings the four sampler streams onto two clock phases, shifts each
stream through a short register, and captures all sixteen taps at once on D0/4.
Every flop is rx_dff, a clocked-inverter master-slave flop with an input
inverter, a local clock inverter and an output inverter (14 devices). Its nodes
are held dynamically for half a clock period, at most 250 ps at the beat
capture, so it has no keepers. The dividers are two rx_div2 cells of the same
structure in ripple from the D0 clock.

The first cut used a static transmission-gate flop with keepers (24 devices).
With 55 flops in the demux that made the lane about 2,400 devices, and a
25 ns lane run would have taken well over an hour a corner, so the flop was
cut to the clocked-inverter form. The retiming table below was measured with
that first flop in the demux benches. The lane bench prints the worst slack
with the present flop at every corner (retiming_setup_slack_ps and
retiming_hold_slack_ps) and writes the whole table to retiming.csv in its run
folder.

Each sampler output is first captured 270 degrees after its own clock. That
capture has 93.75 ps minus d_sa of setup and 31.25 ps plus d_sa of hold,
which suits the whole d_sa range from 12 to 45 ps. After it, every hop between
phases is 180 or 270 degrees, and every shift is a whole period on one clock.
There is no 90 degree hop anywhere.

The shift registers run on E270 (D0 and D180 streams) and D0 (E90 and E270
streams). The D0/4 edge comes from D0 through the 30 um route and two divider
delays, so it lands 40 to 70 ps after D0 depending on the corner. That instant
is inside the data window of both D0 and E270 stages, and no tap changes near
it. The capture flops are clocked by the divider's q, while clk_beat is its qb.
data and edge therefore change on the falling edge of clk_beat, half a beat
away from the logic's capture edge.

Streams
-------

======  =============  ===========  ================  ==============
Stream  First capture  Next stages  Taps              Outputs
======  =============  ===========  ================  ==============
D0      E270           E270 x4      d0_5 to d0_2      data0, 2, 4, 6
E90     D0             D0 x4        e90_5 to e90_2    edge0, 2, 4, 6
D180    E90            E270 x4      d180_4 to d180_1  data1, 3, 5, 7
E270    D180           D0 x4        e270_4 to e270_1  edge1, 3, 5, 7
======  =============  ===========  ================  ==============

At the capture instant the taps hold four consecutive D0 periods, oldest first,
so data0 is the oldest D0 decision of the beat and edge[i] is the edge sample
taken half a UI after data[i]. Which D0 period starts a beat depends only on
the divider state at start-up, which the logic's aligner absorbs.

Clock loads
-----------

Every clock input carries exactly the same load: nine rx_dff clock pins, a
30 um route of three rx_route sections (scale wire_scale*wire_scale_clk) and one
rx_div2 clock pin at its far end. On D0 these are five E90-stream and four
E270-stream stages and the D0/2 divider, and on E270 five D0-stream and four
D180-stream stages. E90 and D180 carry one real stage and
eight dummy flops each, and the routes of E90, D180 and E270 end on an idle
rx_dff, whose clock pin is the same as the divider's.

The load of one clock input is 7.8 fF at tt with wire_scale 1, from the charge
drawn on a rising edge by a probe of the route and the ten pins (5.4 fF of
route and 0.24 fF for each pin). In the demux bench the four inputs drew the
same charge to within 0.01 fF, but a lower figure (6.8 fF at tt, 5.9 fF at
ss_cold and 9.8 fF at ff_cold with doubled wires), which we have not explained
yet. We take 7.8 fF for sizing rx_clkbuf. These charges were measured with the
first flop, whose clock pin was one inverter; the present pin also drives the
master's clocked pull-up and the slave's clocked pull-down.

Retiming
--------

The table lists every transfer in rx_demux. Slack is taken at the flop pins
over the whole run, at each rising clock crossing of vdd/2. Setup slack is the
time since the last data crossing minus the flop's setup, and hold slack is the
time to the next data crossing minus its hold. Setup and hold of rx_dff come
from a bisection at the same corner, with ten steps, where a case fails when
the flop captures the wrong value or its clock to q grows by more than 10%.
The slow column ran with d_sa of 45 ps (measured 45.0 to 45.7 ps), the fast
column with d_sa of 9 ps (measured 8.6 to 9.4 ps, a little below the 12 ps
design value, which only tightens hold) and wire_scale_clk of 2.

==================  =======  ========  ========  ========  ========  ========
Flop                Launch   Capture   Setup     Hold      Setup     Hold
                                       ss_cold   ss_cold   ff_cold   ff_cold
==================  =======  ========  ========  ========  ========  ========
xshift_d0_1         D0       E270      40.6      73.6      80.1      38.3
xshift_d0_2         E270     E270      86.8      26.9      101.3     17.5
xshift_d0_3         E270     E270      86.2      27.6      100.7     18.1
xshift_d0_4         E270     E270      86.2      27.6      100.7     18.1
xshift_d0_5         E270     E270      86.2      27.6      100.7     18.1
xshift_e90_1        E90      D0        40.6      73.7      80.1      38.4
xshift_e90_2        D0       D0        86.8      26.9      101.3     17.5
xshift_e90_3        D0       D0        86.2      27.6      100.7     18.1
xshift_e90_4        D0       D0        86.2      27.6      100.7     18.1
xshift_e90_5        D0       D0        86.2      27.6      100.7     18.1
xsync_d180_a        D180     E90       40.6      73.7      80.1      38.4
xshift_d180_1       E90      E270      24.3      89.4      38.7      80.0
xshift_d180_2       E270     E270      86.1      27.6      100.7     18.1
xshift_d180_3       E270     E270      86.2      27.6      100.7     18.1
xshift_d180_4       E270     E270      86.2      27.6      100.7     18.1
xsync_e270_a        E270     D180      40.6      73.7      80.1      38.4
xshift_e270_1       D180     D0        24.3      89.4      38.7      80.0
xshift_e270_2       D0       D0        86.1      27.6      100.7     18.1
xshift_e270_3       D0       D0        86.2      27.6      100.7     18.1
xshift_e270_4       D0       D0        86.2      27.6      100.7     18.1
xcapture_data0      E270     D0/4      69.3      44.4      60.7      58.1
xcapture_data1      E270     D0/4      69.3      44.4      60.7      58.1
xcapture_edge0      D0       D0/4      38.1      75.7      29.4      89.3
xcapture_edge1      D0       D0/4      38.1      75.6      29.4      89.3
xcapture_data2      E270     D0/4      68.7      45.1      60.1      58.7
xcapture_data3      E270     D0/4      68.7      45.1      60.1      58.6
xcapture_edge2      D0       D0/4      37.4      76.3      28.9      89.9
xcapture_edge3      D0       D0/4      37.4      76.3      28.9      89.9
xcapture_data4      E270     D0/4      68.7      45.1      60.1      58.6
xcapture_data5      E270     D0/4      68.7      45.1      60.1      58.7
xcapture_edge4      D0       D0/4      37.4      76.3      28.9      89.9
xcapture_edge5      D0       D0/4      37.4      76.4      28.9      89.9
xcapture_data6      E270     D0/4      68.7      45.1      60.1      58.6
xcapture_data7      E270     D0/4      68.7      45.1      60.1      58.6
xcapture_edge6      D0       D0/4      37.4      76.3      28.9      89.9
xcapture_edge7      D0       D0/4      38.6      76.3      29.3      89.9
==================  =======  ========  ========  ========  ========  ========

The capture rows use the D0/4 clock at the capture flops (node quarter). Every
slack is 17 ps or more. The tightest hold is a shift within one clock at
ff_cold, where it rests on clock to q alone, so clock skew inside a shift
register must stay well under 15 ps in layout. The tightest setup is the
180 degree hops (E90 to E270 and D180 to D0) at ss_cold.

The flop's own figures, by a ten-step bisection at each corner, are these.

============  ==============  ==============  ==============
Flop figure   first flop, tt  first, ss_cold  first, ff_cold
============  ==============  ==============  ==============
setup         6.0 ps          7.5 ps          4.3 ps
hold          2.2 ps          2.5 ps          1.5 ps
============  ==============  ==============  ==============

The clocked-inverter flop has a setup of 22.6 ps and a hold of -6.0 ps at
ss_cold (benches/lib/retiming.py characterise, run folder
build/integrate/dff2_ss_cold). The longer setup comes from its input inverter,
and it costs the 180 degree hops about 15 ps of setup slack.

Power
-----

rx_demux draws 0.38 mW at tt (0.32 mW at ss_cold, 0.44 mW at ff_cold) from its
own supply, with random data on all four streams. The clock input charge is
drawn from the clock buffers and is not counted here.

Latency
-------

Latency runs from a sampler's decision edge to the rising clk_beat edge at
which the logic first sees the bit, at the far end of the 50 um route.

===========  ===================  ===================
Stream       ss_cold (d_sa 45)    ff_cold (d_sa 9)
===========  ===================  ===================
D0           595 to 970 ps        559 to 934 ps
E90          564 to 939 ps        527 to 902 ps
D180         533 to 908 ps        496 to 871 ps
E270         501 to 876 ps        465 to 840 ps
===========  ===================  ===================

The longest figure belongs to data0, the oldest bit of a beat.

Start-up
--------

The dividers have no reset. At every corner the transient operating point
settles with each divider's slave node at ground, not at the metastable point,
and both dividers toggle from the first D0 edges. The lane can add a
``.nodeset`` guess on the two slave nodes (xdiv_half.s and xdiv_quarter.s)
through ``startup_lines`` in the retiming module. An ``.ic`` on those nodes
stopped the transient operating point from converging at ss_cold, so it is not
used. At ss_cold the operating point of these decks also needs
``.option rshunt=1e9``.

Benches
-------

We run these, each from the repository root with a corner and a run folder:

- ``python3 -m benches.lib.retiming benches/blocks/rx_demux_slow.sp ss_cold FOLDER``
  prints bit_order_errors, the slack of every transfer, latency, d_sa, power and
  the charge of each clock input.
- ``python3 -m benches.lib.retiming benches/blocks/rx_demux_fast.sp ff_cold FOLDER``
  prints the same with d_sa near 12 ps and wire_scale_clk of 2.
- ``python3 -m benches.lib.retiming dff tt FOLDER`` prints rx_dff setup, hold and
  clock to q.
- ``python3 -m benches.lib.spice benches/blocks/rx_div2_startup.sp CORNER FOLDER``
  prints the divider state at the operating point, its first edges and periods.

The demux decks drive the four clocks and four stand-in sampler outputs from
inverters fed by PWL sources through 100 ohm, with fixed random patterns, and
load every output with a 50 um route and one flop input. The bit order check
reads each stand-in's decision from its own waveform and compares it with the
words at clk_beat, with one offset found on the data bits and applied to the
edge bits too. A demux run of 5.2 ns costs 12 to 13 CPU-minutes at a corner.
