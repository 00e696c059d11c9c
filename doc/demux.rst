Demultiplexer
=============

rx_demux brings the four sampler streams onto two clock phases, shifts each
stream through a short register, and captures all sixteen taps at once on a
quarter-rate clock divided from E90. Every flop is rx_dff, a clocked-inverter
master-slave flop with an input inverter, a local clock inverter and an output
inverter (14 devices). Its nodes are held dynamically for half a clock period,
at most 250 ps at the beat capture, so it has no keepers. The dividers are two
rx_div2 cells of the same structure in ripple from the E90 clock. The demux
holds 59 flops (22 in the streams, 16 at the capture and 21 idle clock loads)
and two dividers, 854 devices.

The first cut used a static transmission-gate flop with keepers (24 devices).
With 55 flops in the demux that made the lane about 2,400 devices, and a
25 ns lane run would have taken well over an hour a corner, so the flop was
cut to the clocked-inverter form.

Every hop between two clocks is 270 degrees (93.75 ps), and every shift is a
whole period on one clock. A sampler output is first captured 270 degrees
after its own clock, which leaves 93.75 ps minus d_sa for setup and 31.25 ps
plus d_sa for hold. The D180 and E270 streams then take a second 270 degree
hop (D180 to E90 to D0, and E270 to D180 to E90) before their shift registers,
because a direct hop onto the shift clock would be 180 degrees.

The shift registers run on E270 (D0 and D180 streams) and D0 (E90 and E270
streams). The capture clock (node quarter, E90/4 in the tables) comes from E90
through the 30 um route and two divider delays, so it lands 43 to 71 ps after
E90, that is 74 to 104 ps after D0, depending on the corner. That instant is
inside the data window of both the D0 and the E270 stages, which change
at their clock plus the flop's clock to q. The capture flops are clocked by the
divider's q, while clk_beat is its qb. data and edge therefore change on the
falling edge of clk_beat, half a beat away from the logic's capture edge.

Streams
-------

======  =============  =================  ================  ==============
Stream  First capture  Next stages        Taps              Outputs
======  =============  =================  ================  ==============
D0      E270           E270 x4            d0_5 to d0_2      data1, 3, 5, 7
E90     D0             D0 x4              e90_5 to e90_2    edge1, 3, 5, 7
D180    E90            D0, then E270 x4   d180_4 to d180_1  data0, 2, 4, 6
E270    D180           E90, then D0 x4    e270_4 to e270_1  edge0, 2, 4, 6
======  =============  =================  ================  ==============

The second stage of the D180 and E270 streams puts them one period behind the
D0 and E90 streams. At the capture instant in D0 period n, the D0 and E90 taps
hold periods n-5 to n-2 and the D180 and E270 taps hold periods n-6 to n-3.
A beat therefore starts on a D180 decision. data0 is the D180 decision of
period n-6 and the oldest bit, data7 is the D0 decision of period n-2, and
edge[i] is the edge sample taken half a UI after data[i]. Which decision starts
a beat depends only on the divider state at start-up, which the logic's
aligner absorbs.

Clock loads
-----------

Every clock input carries exactly the same load: ten flop clock pins and a
30 um route of three rx_route sections (scale wire_scale*wire_scale_clk) with
one rx_div2 clock pin or a dummy pin at its far end. rx_div2 has the same
clock pin as rx_dff. Each dummy is an rx_clkpin, the part of an idle rx_dff
(d low) that its clock input loads: the clock inverter and the four clocked
series devices with their other terminals where the idle flop holds them. It
has 6 devices where a dummy rx_dff had 14, so the 21 dummies take 168
transistors out of the lane deck.

=====  ====================================================  ==================
Clock  Flop clock pins                                       End of the route
=====  ====================================================  ==================
D0     five E90-stream and four E270-stream shift stages,    rx_clkpin
       the second D180 stage
E90    the first D180 and second E270 stages, eight dummies  xdiv_half
D180   the first E270 stage, nine dummies                    rx_clkpin
E270   five D0-stream and four D180-stream stages, a dummy   rx_clkpin
=====  ====================================================  ==================

A probe of the first flop's clock pins gave 7.8 fF at tt for one clock input
with wire_scale 1 (5.4 fF of route and 0.24 fF for each pin). The present pin
also drives the master's clocked pull-up of 5 fins and the slave's clocked
pull-down, and each input now carries ten pins, so the load is higher. It has
not been measured again.

Retiming
--------

The retiming bench (``python3 benches/retiming.py --corner CORNER``, bench
``retiming`` in signoff/rx.toml) checks every transfer while the interpolator
code moves. The four rx_pi slices run from the four bench phases with the
lane's sources, through the 15 um routes, the four rx_clkbuf and the 25 um
routes to the sampler clock pins. Each rx_sampler has its own input pair,
driven through the buffer's 360 ohm load resistance and the 30 um route at the
buffer's idle common mode, with 6 mV differential and 15 ps edges. Each input
changes half a period ahead of its sampler's clock edge, found in a short run
at a static code, so the sampler always decides on a settled 6 mV, which is
where it is slowest. The four patterns change in about three periods of four,
with holds at random from named seeds. rx_demux drives its 50 um routes into
the logic's input pins.

The code wires are driven through 1 kohm with 15 ps edges. The code runs
15, 16, 15, 14 and round again, twelve changes two periods and 1/12 of a
period apart, so a step inside a quadrant and a step across a quadrant boundary
each land at three timings in the period in each direction. The four slices
then take the new code on different edges, so a capture clock can move by a
whole step before its launch clock does. The shortest sampler clock period
seen in the run is printed as clock_period_min_ps.

Slack is taken at the flop pins at each rising clock crossing of vdd/2 from
the fourth period on, static periods included. In the first three periods the
interpolators settle from the operating point, and at ss_hot an edge comes up
to 13 ps early, which no running slice does. Setup slack is the time since the
last data crossing minus the flop's setup, and hold slack is the time to the
next data crossing minus its hold. Setup and hold of rx_dff come from a bisection at
the same corner, with ten steps, where a case fails when the flop captures the
wrong value or its clock to q grows by more than 10%. The bench also checks
the bit order against each sampler's own decisions and fails on any bit out
of place, and it fails when a sampler decides against its input pattern.
Every slack must be 10 ps or more at every corner (rows retiming_moving_setup
and retiming_moving_hold).

Each rx_div2 stores one bit, so the two dividers start in one of four states,
and each state puts the rising edge of the quarter-rate capture clock on a
different E90 edge of four. The bench holds the dividers, the slave node of
every flop and rx_clkpin and the samplers' SR latches with .ic (without uic),
runs the moving code once in each divider phase and prints the worst over the
phases as setup_slack_ps and hold_slack_ps, with each phase's worst beside
them. At ss_hot the first E90 pulse from the operating point is a runt (0.44 V
of 0.665 V) that flips a half-rate divider held high, so the bench holds only
the two starts with that divider low and runs each a second time with the
code and the sampler inputs one period later, which puts the capture edge one
E90 edge later against them. It counts the E90 edges before each capture edge,
modulo four, and fails unless the four runs give four different alignments.
The decks solve with KLU. The bench costs about 8 CPU-minutes a corner.

==========================  ===============  ===============  ===============  ===============
Figure                      tt               ss_hot           ss_cold          ff_cold
==========================  ===============  ===============  ===============  ===============
Worst setup slack (ps)      38.6             18.1             25.1             44.0
Worst hold slack (ps)       24.4             18.1             24.3             19.6
Sampler d_sa at 6 mV (ps)   30.3 to 36.3     42.5 to 50.2     38.0 to 44.8     22.0 to 26.5
Sampler clock period (ps)   121.7 to 127.3   120.7 to 129.1   120.9 to 128.7   123.1 to 126.3
==========================  ===============  ===============  ===============  ===============

The next table gives the worst slack of every transfer in ps over the four
divider phases, from CI's run of 832cb2d (retiming.csv in each run folder,
build/signoff/rx/spec/retiming/CORNER, one row a transfer and phase). The
figures above come from the same runs. The worst hold at ss_hot and ss_cold is
a capture flop in the phase whose quarter-rate edge lands just after an E270
edge; the other three phases give 22.5 to 25.3 ps at ss_hot.

================  =======  ========  =======  =======  =======  =======  =======  =======  =======  =======
Flop              Launch   Capture   Setup    Hold     Setup    Hold     Setup    Hold     Setup    Hold
                                     tt       tt       ss_hot   ss_hot   ss_cold  ss_cold  ff_cold  ff_cold
================  =======  ========  =======  =======  =======  =======  =======  =======  =======  =======
xshift_d0_1       D0       E270      38.6     69.2     18.1     82.4     25.1     76.7     53.7     59.4
xshift_d0_2       E270     E270      87.6     24.4     72.3     31.9     78.7     29.0     96.3     19.6
xshift_d0_3       E270     E270      86.3     25.9     72.2     33.9     77.1     30.8     95.8     20.3
xshift_d0_4       E270     E270      86.4     26.0     70.2     33.9     77.7     30.8     96.2     20.3
xshift_d0_5       E270     E270      86.9     26.0     73.1     34.0     78.9     30.8     95.7     20.3
xshift_e90_1      E90      D0        40.5     65.9     20.1     76.4     27.9     71.2     54.1     57.3
xshift_e90_2      D0       D0        87.7     24.4     71.3     31.9     78.2     29.1     96.7     19.7
xshift_e90_3      D0       D0        87.6     26.0     73.8     33.9     79.3     30.7     96.5     20.3
xshift_e90_4      D0       D0        85.5     26.0     71.2     33.9     76.3     30.8     95.3     20.3
xshift_e90_5      D0       D0        87.4     26.0     73.0     33.8     78.3     30.7     96.3     20.3
xsync_d180_a      D180     E90       41.3     69.2     21.2     82.1     28.5     76.2     54.5     59.4
xsync_d180_b      E90      D0        55.2     52.2     40.0     55.7     45.7     54.7     65.1     48.5
xshift_d180_1     D0       E270      54.9     56.5     40.5     63.8     45.5     61.2     64.5     50.8
xshift_d180_2     E270     E270      86.4     26.0     70.3     33.5     77.1     30.5     95.6     20.3
xshift_d180_3     E270     E270      86.9     26.0     72.7     33.9     78.9     30.8     96.1     20.3
xshift_d180_4     E270     E270      86.3     26.0     70.2     33.8     77.1     30.8     95.6     20.3
xsync_e270_a      E270     D180      39.1     69.5     18.1     82.7     25.6     76.0     52.7     59.8
xsync_e270_b      D180     E90       56.0     55.2     41.6     58.0     45.8     59.5     66.0     50.6
xshift_e270_1     E90      D0        58.0     52.8     40.8     60.2     49.4     55.5     66.8     48.5
xshift_e270_2     D0       D0        85.5     26.1     73.0     33.5     76.3     30.5     95.3     20.3
xshift_e270_3     D0       D0        86.8     26.0     71.2     33.8     77.3     30.7     96.1     20.3
xshift_e270_4     D0       D0        87.1     26.1     70.1     33.9     78.6     30.8     96.0     20.3
xcapture_data0    E270     E90/4     79.0     32.5     78.9     23.0     78.2     26.1     77.0     38.3
xcapture_data1    E270     E90/4     80.3     30.4     81.0     18.1     80.5     24.3     76.7     38.3
xcapture_edge0    D0       E90/4     48.7     62.1     48.2     54.6     48.8     56.8     46.5     68.7
xcapture_edge1    D0       E90/4     45.9     62.1     44.5     52.0     44.0     56.8     44.7     68.7
xcapture_data2    E270     E90/4     77.7     31.3     76.6     19.2     75.9     25.2     76.1     37.9
xcapture_data3    E270     E90/4     78.3     32.8     78.6     22.5     78.0     27.0     76.9     37.9
xcapture_edge2    D0       E90/4     47.5     64.9     48.2     56.8     46.8     59.6     45.3     70.2
xcapture_edge3    D0       E90/4     47.0     64.8     48.3     57.7     45.1     59.6     45.0     70.0
xcapture_data4    E270     E90/4     78.3     33.2     77.9     23.9     77.3     27.0     76.3     38.6
xcapture_data5    E270     E90/4     79.5     34.4     80.3     26.2     77.9     30.4     76.6     38.9
xcapture_edge4    D0       E90/4     47.1     65.1     43.5     54.9     45.1     61.3     45.0     70.9
xcapture_edge5    D0       E90/4     45.1     63.0     43.5     53.1     43.1     57.7     44.0     69.3
xcapture_data6    E270     E90/4     77.7     31.3     76.6     19.0     75.9     25.1     76.1     38.0
xcapture_data7    E270     E90/4     77.7     31.3     76.6     19.2     75.9     25.2     77.2     39.7
xcapture_edge6    D0       E90/4     45.1     64.3     48.5     56.4     43.1     59.4     44.0     70.3
xcapture_edge7    D0       E90/4     47.5     65.0     49.6     57.7     47.9     59.6     45.2     70.2
================  =======  ========  =======  =======  =======  =======  =======  =======  =======  =======

The tightest setup is now the first capture of a sampler stream, which carries
the sampler's clock to q at 6 mV and the step of the moving code. The tightest
hold is a shift within one clock at ff_cold, where it rests on clock to q
alone, and the E270 taps at the capture at ss_hot, where the capture instant
lands just after the E270 edge. Clock skew inside a shift register must stay
well under 15 ps in layout.

The crossed corners (benches/lib/spice.py CROSSINGS), run once each with the
same command, gave these figures (run folders build/retiming/CORNER).

====================  ==========  ==========  ==============  ==========  ==========
Corner                Setup       Hold        d_sa            rx_dff      Shortest
                      slack       slack                       setup       period
====================  ==========  ==========  ==============  ==========  ==========
x_ss_cold_fast_rc     30.5 ps     26.7 ps     34.9 to 41.4    18.7 ps     121.4 ps
x_ss_hot_fast_rc      23.1 ps     20.7 ps     38.8 to 46.3    20.7 ps     121.3 ps
x_ff_hot_low          41.5 ps     23.3 ps     28.2 to 33.9    15.8 ps     122.2 ps
x_ff_hot_low_slow_rc  38.8 ps     24.6 ps     29.9 to 36.2    16.4 ps     122.1 ps
x_ff_cold_slow_rc     46.4 ps     21.1 ps     24.2 to 28.9    13.5 ps     123.2 ps
====================  ==========  ==========  ==============  ==========  ==========

These runs predate the held start and the four divider phases. At the two ff,
125 C, 0.665 V crossings the bench then found no operating point and ran from
zero with ``uic``, so the first captures there were made before the idle
buffer's common mode settled. With the held start the operating point
converges at both, and the bench with all four phases (commit abe122c, by hand)
gave 41.10 ps of setup and 23.21 ps of hold at x_ff_hot_low and 37.76 ps and
24.48 ps at x_ff_hot_low_slow_rc (doc/corners.rst).

The flop's own figures, by the ten-step bisection in the same runs, are these.
The setup is the worse of a rising and a falling d, and a rising d is the slower.

====================  =========  =========  =========  =========
rx_dff                tt         ss_hot     ss_cold    ff_cold
====================  =========  =========  =========  =========
setup                 16.4 ps    21.9 ps    19.8 ps    13.0 ps
hold                  -7.7 ps    -9.9 ps    -7.5 ps    -6.3 ps
clock to q, slowest   19.1 ps    26.9 ps    23.3 ps    14.2 ps
====================  =========  =========  =========  =========

With the dividers on D0 and a single stage before the D180 and E270 shift
registers, the capture instant came only 40 to 70 ps after D0 and two hops
were 180 degrees. The moving-code bench then gave 11.8 ps of setup at tt on
the D0-stage taps and 21 to 23 ps on the 180 degree hops, and the lane had
measured 1.5 ps at ss_hot. The master's clocked pull-up stack was 3 fins,
which gave 25.7 ps of setup for a rising d at ss_hot.

Power
-----

rx_demux drew 0.38 mW at tt (0.32 mW at ss_cold, 0.44 mW at ff_cold) from its
own supply in the demux benches, with random data on all four streams and the
arrangement before the 270 degree hops, which had four flops fewer. The clock
input charge is drawn from the clock buffers and is not counted here. The
power has not been measured again.

Latency
-------

Latency runs from a sampler's decision edge to the rising clk_beat edge at
which the logic first sees the bit, at the far end of the 50 um route.

======  ================  ================  ================  ================
Stream  tt                ss_hot            ss_cold           ff_cold
======  ================  ================  ================  ================
D0      623 to 999 ps     661 to 1035 ps    642 to 1019 ps    600 to 974 ps
E90     593 to 968 ps     633 to 1005 ps    612 to 988 ps     569 to 944 ps
D180    687 to 1062 ps    725 to 1100 ps    707 to 1081 ps    663 to 1038 ps
E270    655 to 1030 ps    692 to 1066 ps    675 to 1049 ps    631 to 1006 ps
======  ================  ================  ================  ================

The longest figure belongs to data0, the oldest bit of a beat. It is about
110 ps longer than with the dividers on D0 (970 ps at ss_cold in the demux
bench), because the capture instant is later and a beat now starts half a UI
earlier.

Start-up
--------

The dividers have no reset. At 25 C and -40 C the transient operating point of
the start-up deck settles with the first divider's slave node near ground and
the second's near vdd. At 125 C (ss_hot and the hot crossings) both slave nodes
sit at mid-rail, on the metastable point, and they resolve at the first E90
edge. The divider as it was before the 5-fin pull-up sat at the same point at
ss_hot. At every corner and crossing in the table both dividers toggle from
the first edges with the right period, so start-up only sets which decision
begins a beat, which the aligner absorbs. The lane, the retiming bench and the
demux decks hold the state for the operating point with ``.ic`` (without
``uic``) through ``startup_lines`` in the retiming module: the first divider's
slave node, the node of the second that stores its state, the slave node of
every flop and rx_clkpin, and qb of each sampler's SR latch, with levels
written as numbers from the corner's vdd, and ``.option noopiter``. An ``.ic``
on the dividers alone once stopped the operating point from converging at
ss_cold, and a port seen from inside its instance cannot be held, so only
nodes inside the cells are. At ss_cold the operating point of these decks also
needs ``.option rshunt=1e9``.

The figures below come from
``python3 -m benches.lib.spice benches/blocks/rx_div2_startup.sp CORNER FOLDER``
(run folders build/retiming/startup/CORNER). Edges are the first vdd/2
crossings of half and quarter.

====================  ===========  ===========  ===========  ===========  ===========
Corner                half.s       quarter.s    half edge    quarter      half period
                      at op (V)    at op (V)    (ps)         edge (ps)    (ps)
====================  ===========  ===========  ===========  ===========  ===========
tt                    0.074        0.699        143          292          250.4
ss_hot                0.330        0.322        134          151          249.7
ss_cold               0.002        0.665        156          306          250.4
ff_cold               0.003        0.735        132          276          250.4
x_ss_cold_fast_rc     0.002        0.665        150          299          250.4
x_ss_hot_fast_rc      0.330        0.322        130          146          249.6
x_ff_hot_low          0.326        0.318        120          132          249.6
x_ff_hot_low_slow_rc  0.326        0.318        123          135          249.6
x_ff_cold_slow_rc     0.003        0.735        136          280          250.4
====================  ===========  ===========  ===========  ===========  ===========

Benches
-------

We run these, each from the repository root:

- ``python3 benches/retiming.py --corner CORNER`` prints the worst setup and
  hold slack with the code moving over the four divider phases and in each,
  the flop's figures, d_sa, the clock period extremes, the clock edges and
  skews of its static run, the bit order and sampler checks and cpu_s, and
  writes every transfer's slack in each phase to retiming.csv in its run
  folder (build/retiming/CORNER).
- ``python3 -m benches.lib.retiming benches/blocks/rx_demux_slow.sp ss_cold FOLDER``
  prints bit_order_errors, the slack of every transfer, latency, d_sa, power and
  the charge of each clock input, from stand-in sampler outputs with d_sa of
  45 ps and static clocks.
- ``python3 -m benches.lib.retiming benches/blocks/rx_demux_fast.sp ff_cold FOLDER``
  prints the same with d_sa near 12 ps and wire_scale_clk of 2.
- ``python3 -m benches.lib.retiming dff CORNER FOLDER`` prints rx_dff setup, hold
  and clock to q.
- ``python3 -m benches.lib.spice benches/blocks/rx_div2_startup.sp CORNER FOLDER``
  prints the divider state at the operating point, its first edges and periods.

The demux decks drive the four clocks and four stand-in sampler outputs from
inverters fed by PWL sources through 100 ohm, with fixed random patterns, and
load every output with a 50 um route and one flop input. A demux run of 5.2 ns
costs 12 to 13 CPU-minutes at a corner. They have not been run with the
present arrangement.
