Layout of the logic
===================

rx_logic is placed and routed by the stock OpenROAD flow scripts of this machine on the
ASAP7 platform. The flow bench (``python3 benches/flow.py``, ``make flow``) first takes
the input delays of data and edges from its own transistor runs of rx_demux, writes the
design's configuration and constraints into its run folder, and runs the flow from
synthesis to the final database on four threads. It then reads every figure back from the
timer and the router. The project's files are benches/flow/config.mk, the constraint
template benches/flow/constraint.sdc, the one-clock SDC that synthesis reads
(benches/flow/synth.sdc), and two hooks: benches/flow/word_gate.tcl after synthesis and
benches/flow/post_cts.tcl after the clock tree.

.. image:: plots/logic_layout.png

Corners
-------

The flow times the kit's slow and fast NLDM libraries in one session (CORNERS = slow fast,
the WC and BC lists of the platform, RVT), and synthesis maps to the slow one (CORNER = WC).
Hold is repaired with a 40 ps margin (HOLD_SLACK_MARGIN) in the two-corner session, which
reads 4 to 8 ps lower one corner at a time (35.7 ps in the run below, 22.3 ps with a 30 ps
margin at 4732c7d). Every figure is then read on the
final database and its extracted parasitics with one corner's libraries loaded at a time,
because with both in one session a generated clock's latency mixes the two corners. The
read-back reads the project's SDC afresh, as it stands once the tree is built.

The kit's libraries are characterised at one supply and one temperature each, and neither
temperature reaches those of the analog corners:

=======  =======  ===========  ================  =================================
Library  Supply   Temperature  Analog corners    Their supply and temperature
=======  =======  ===========  ================  =================================
slow     0.63 V   100 C        ss_hot, ss_cold   0.665 V, 125 C and -40 C
fast     0.77 V   0 C          ff_cold           0.735 V, -40 C
=======  =======  ===========  ================  =================================

The logic's slacks are those of the kit's two corners, and no figure here is scaled to
125 C or -40 C.

Clocks
------

=============  =======  ==================================================================
Clock          Period   Source
=============  =======  ==================================================================
clk_beat       500 ps   the clk_beat port, from rx_demux
clk_word       1500 ps  generated from clk_beat, high for two beats and low for one
                        (edges 1, 5 and 7 of clk_beat)
clk_word_out   1500 ps  clk_word as it leaves on its port, generated from clk_word once
                        the tree is built, in sessions with one corner's libraries
=============  =======  ==================================================================

clk_word comes from the divider register in rx_gearbox. A generated clock on that
register's own output crashes the clock tree builder, so the flow inserts a buffer
(clk_word_gate, BUFx4f) on the clk_word net just after synthesis, marks it dont-touch, and
the clock is created on its output. The RTL instantiates no kit cell. The clock tree
builder then builds both trees, and the whole SDC is read again on the built tree
(SKIP_CTS_REPAIR_TIMING with POST_CTS_TCL) before the timing repair. A 10 ps setup and 5 ps
hold uncertainty is set on every clock, and a derate of 5% early and late on every cell and
net.

clk_word also leaves the block, and the next block and the register host run on it as it
arrives at the port, which is ahead of the registers inside. At the fast corner of the run
below it reaches the port 149 to 173 ps after clk_beat's edge and the registers 211 to
246 ps after it (162 ps against 357 to 436 ps in design review Y3). The budgets of word,
status and the register port therefore count from the port. The constraint check and the
read-back create clk_word_out on the port and time those ports against it. The flow's own
session has both corners loaded, where a generated clock on the port mixes their latencies,
so it counts the same budgets from clk_word's arrival at the port through a reference pin
instead. The tree builder never sees the port clock.

Input delays
------------

data and edges leave rx_demux on the falling edge of clk_beat and reach the logic through
50 um routes beside clk_beat's own. The input delay is the change of a bit at the logic's
pin less the fall of clk_beat at the logic's clk_beat pin, because the SDC counts it from
the clk_beat port. The bench runs rx_demux with its samplers, interpolators and clock
buffers on transistors (the retiming bench's deck, static code, 8 beats of a fixed-seed
pattern after 2 beats of settling) at ss_hot, ss_cold and ff_cold. Each far end is loaded
with the Liberty capacitance of the cell that the flow puts there: 0.58 fF on data and
edges (BUFx2's A, the port buffer) and 2.60 fF on clk_beat (BUFx16f's A, the root of the
tree), the larger of the SS and FF values. The measurement takes every change of every bit
in both directions against the nearest falling clock edge, and fails on a bit that does
not change both ways or a change more than a quarter beat from a falling edge.

=========  ==========================  ==========================
Corner     Earliest change (ps)        Latest change (ps)
=========  ==========================  ==========================
ss_hot     10.09 (edge3 falling)       13.16 (edge2 rising)
ss_cold    8.22 (data5 falling)        9.47 (edge1 rising)
ff_cold    4.70 (data4 rising)         5.69 (data3 falling)
=========  ==========================  ==========================

The SDC takes -max 13.16 ps and -min 4.70 ps, with clk_beat's falling edge
(``python3 benches/flow.py``, commit 4732c7d, every bit of 66 to 67 changes a corner).

The maximum is the later of the two slow corners and the minimum the fast corner. The
data changes only 5 to 13 ps after the clock at the pins, because clk_beat and the capture
flops of rx_demux come from the same divider and the routes match. The largest 10-90% edge
at the pins is given to the flow as the input transition (98.9 ps on data and edges,
89.0 ps on clk_beat, both at ss_hot).

Other ports
-----------

===========================  ===============================================================
Port                         Constraint
===========================  ===============================================================
rst_n                        false path; asserted asynchronously and released through a
                             synchroniser in each clock domain, whose recovery and removal
                             are timed
reg_addr, reg_wdata, reg_we  input delay 450 ps max, 0 min, on clk_word at the port
reg_rdata                    output delay 450 ps max, 0 min, on clk_word at the port; no hold
                             check from the register inputs, which the host holds through
                             a read
word, status                 output delay 450 ps max, 0 min, on clk_word at the port, 5 fF
clk_word                     generated clock clk_word_out, 5 fF
pi_t, pi_sel_e, pi_sel_o,    output delay 750 ps max on clk_word at the mean arrival of its
trim_*, cal_en               registers, no hold check, 10 fF; the analog blocks take the
                             level and the code moves one wire a word
===========================  ===============================================================

The analog controls count from the mean arrival of clk_word at the registers (at_mean_arrival
of the sign-off tool's SDC helper), because the blocks that take them are clocked inside the
slice and not by the clock that leaves.

Exceptions
----------

One transfer in the gearbox is timed as the RTL uses it. The window registers
(data_window, edge_window) load once in three beats, one beat before clk_word rises, and
the clk_word registers take the word from them at that edge, so setup has one beat. Their
next change comes three beats after the launch, so the hold check is moved two beats later
(multicycle -hold 2 -start) than the default, which would compare them with a launch at
the capture edge itself.

slip needs no exception. It changes just after a clk_word rising edge, which reaches the
gearbox some 400 ps after clk_beat, so it is not taken into a beat register. The gearbox
loads its window unshifted, and slip selects the word from it on the way to the clk_word
registers, a single-cycle path of the word clock. No other path is excepted.

Flow settings
-------------

- The adder map of the platform is left out of synthesis. The kit's half adder has a
  timing arc from its CON output to its SN output, and the hold repair took SN for a load
  and stopped (ODB-1200). Synthesis then builds the adders from simple gates.
- After the tree, setup and hold are repaired. The setup repair is bounded at 300 moves
  (-max_iterations), after which it makes one more move at each endpoint still failing
  (718 moves in all in the run below), because on rx_cdr's paths, 0.9 ns over, an
  unbounded repair made 1,130 moves in ten minutes for 59 ps. Setup and hold are repaired
  again after global routing, on its parasitics (SKIP_INCREMENTAL_REPAIR off), because hold
  repaired on placement estimates alone came back at +11.2 ps in CI's run of 60b0359 and
  +35.7 ps in the bench's run of f4e561a from the same files. With the input delays of CI's
  run given (``--given-delays 13.16 4.70 98.91 89.01``, commit 7568b54 settings) the hold
  slack read back at the fast library was +37.3 ps with the second repair and +30.6 ps
  without it.
- Synthesis buffers are removed at the floorplan (REMOVE_ABC_BUFFERS), and timing is
  repaired once placed.
- Core utilisation 40%, placement density 0.50, 2 um core margin. At 45% and 0.60 the
  detailed router met 2,743 violations in its first pass and used 30 CPU-minutes in CI's run
  of 60b0359; at 40% and 0.50 it met 2,579 and used 27 to 28 in the two runs above, so most
  of its work is the kit's pin access on M2, and the lower density is kept for the room it
  leaves the hold buffers.

Results
-------

The figures below come from CI's signoff run of commit db87b53 on a clean clone (the flow
bench's whole run: demux runs, constraint check, flow and read-back), each timed with one
corner's libraries loaded and clk_word forwarded on its port. That RTL holds rx_offset_cal's
coarse retry and the eight-bit trims.

==============================================  ========  ========  ===========
Figure                                          Slow      Fast      Row
==============================================  ========  ========  ===========
Unconstrained ports and endpoints               0                   0
Worst setup slack (ns)                          0.055     0.249     0 or more
Worst hold slack (ns)                           0.088     0.036     0 or more
clk_beat period as timed (ns)                   0.500     0.500     0.5 or less
clk_word period as timed (ns)                   1.500     1.500     1.5 or less
Derate, the smaller of early and late (%)       5.00      5.00      5 or more
Worst setup slack of data and edges (ns)        0.254     0.249
Worst hold slack of data and edges (ns)         0.149     0.190
Detailed-route violations                       0                   0
Standard cells, fillers and taps excluded       9,932
Cell area (um^2)                                1,451
==============================================  ========  ========  ===========

The input delays of that run were 4.68 ps (ff_cold) and 13.15 ps (ss_hot), with 98.9 ps
and 89.0 ps input transitions. The hold repair after the tree inserted 530 buffers and the
repair on the global routes 12 more.

The worst setup path at the slow corner is in the clk_beat domain, from the gearbox's beat
counter to the load enable of its edge window (+55 ps). Every group that missed in the run
of 4732c7d meets, because rx_cdr, rx_prbs_check, rx_offset_cal and rx_regs took register
stages (doc/logic.rst). The worst hold is +36.2 ps at the fast corner, from the checker's
word error count into its recent-error history, against the 40 ps margin of the repairs.
CI's run of b80956e, before the coarse retry, gave +62 ps of setup and +37.3 ps of hold.

The beat inputs have 254 ps of setup slack and 149 ps of hold slack at the slow corner with
the clock tree built, so every gearbox flop takes the same beat.

CI's signoff run of commit 60b0359, with one repair after the tree on placement estimates,
45% utilisation and a density of 0.60, gave a hold slack of only +11.2 ps at the fast
corner, from reg_wdata into cal_decisions, where the bench's own run of f4e561a on the same
files gave +35.7 ps. The second repair on the global routes' parasitics closes that spread.

Cost
----

In CI's run of db87b53 the bench took 3,416 CPU-seconds (57 CPU-minutes) and 22 minutes
from start to end on four threads beside seven other benches, 767 CPU-seconds of them the
demux runs (three corners side by side). In CI's run of b80956e the detailed router took
about 28 CPU-minutes of 53. Alone on the machine, with the input delays given, the flow took 2,309
CPU-seconds and 14 minutes. In the run of 4732c7d, whose RTL still missed setup, the
bounded setup repair alone took 8 minutes.

Constraint check
----------------

Once synthesis has run, the bench reads the synthesised netlist with the slow libraries and
the whole SDC into OpenSTA, as it stands once the tree is built (so clk_word_out is on its
port), and runs check_setup for inputs without an input delay, outputs without an output
delay and endpoints without a timing check. It prints the sum of the three lists as
``unconstrained = N`` and stops before placement when N is not zero, with exit code 0 and no
other flow figure printed, so a constraint slip
fails the flow_unconstrained row before the flow spends its half hour. The check also stops
the bench on a name in the SDC that the netlist lacks.

OpenSTA lists an output port that carries a generated clock among the outputs without a
delay, and as an endpoint without a check. The bench counts such a port as constrained only
when the session holds a clock whose source is that port, so clk_word counts as soon as its
port clock goes missing.

Planted fault
-------------

The fault flow_edges_without_delay (tests/faults/flow_edges_without_delay.patch) collects
the beat inputs as data alone, so edges has no input delay and the paths from its pins to
the gearbox go untimed, a slip that leaves every slack row passing. On a copy of commit
4732c7d with the patch applied, ``python3 benches/flow.py``
printed ``unconstrained = 16`` (the eight edges ports and the eight edge_history flops that
they load) after the demux runs and synthesis, and stopped before the floorplan, five
minutes after its start. It then exited with code 1, and signoff took no figure from the
run, so CI's run of 60b0359 did not count the fault as caught. The bench now exits with
code 0 after the count, and the other flow rows fail for want of a figure. The row flow_unconstrained then goes from met to
missed, which is how the fault is counted as caught. A first fault, clk_beat constrained
with the word clock's 1500 ps, was caught by the beat period row in a run of the patched
bench on a copy of 19f231c, and met setup by 0.890 ns there, which shows how such a slip
hides a real setup miss; it reran the whole flow, so it was replaced.

Not done
--------

- No LVS. The flow's ``make lvs`` fails as installed.
- No GDS, DEF, ODB or report is committed. The run folder holds them (build/flow, or
  the signoff run's folder).
- The input delays are taken at one interpolator code and one divider phase, because the
  output flops of rx_demux are clocked by the divider's q and clk_beat is its qb in every
  phase.
- The setup repair after the tree stops at its bound whether or not it still gains. On the
  RTL of f4e561a it found no violation and made no move.
- The flow's own session counts the port budgets from a reference pin at the port, which
  is not the same as the port clock of the read-back. On the synthesised netlist with both
  corners loaded (OpenSTA by hand), reg_addr to reg_rdata, whose input and output count
  from that one pin, took its launch from the slow corner and its capture from the fast
  one. The flow's repair may chase that path, and the read-back remains the judge.
