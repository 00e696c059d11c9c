Corners and mismatch
====================

The locked corners hold the slow process at 0.665 V at both ends of the temperature range
and the fast process at 0.735 V and -40 C, with the passives moving with the process. The
ranges of the specification allow more crossings than these, so each block's shortest
bench was run once at the crossings below, outside CI. They are defined in the bench
library (benches/lib/spice.py, CROSSINGS) and any bench takes them by name
(``--corner x_ff_hot_low``).

=====================  =======  =======  ======  ==========  ==========
Crossing               Process  vdd (V)  Temp    res_spread  cap_spread
=====================  =======  =======  ======  ==========  ==========
x_ss_cold_fast_rc      ss       0.665    -40 C   0.85        0.90
x_ss_hot_fast_rc       ss       0.665    125 C   0.85        0.90
x_ff_hot_low           ff       0.665    125 C   0.85        0.90
x_ff_hot_low_slow_rc   ff       0.665    125 C   1.15        1.10
x_ff_cold_slow_rc      ff       0.735    -40 C   1.15        1.10
=====================  =======  =======  ======  ==========  ==========

Mismatch
--------

The kit has no mismatch models, so every bench that needs mismatch draws each device's
threshold shift (delvtrand) from a normal law of sigma/sqrt(2)/sqrt(nfin), from fixed named
seeds (benches/lib/mismatch.py). The specification's sigma is 15 mV for a one-fin pair. We
draw from a law of 15.5 mV, a guard band of about two standard errors of the estimate that
16 seeds of the sampler bench give (it scatters about 1.5% around its law). With a law of
exactly 15 mV, a correct bench misses the row on the one-fin pair sigma about half the time
(14.913 mV from the 16 named seeds). With the guard band, the sigma estimated from the draws
stays at or above 15 mV, so every row is judged on no less mismatch than specified. The row
itself is unchanged.

Interpolator
------------

``make corners`` runs the interpolator sweep, the trim curve without mismatch and the
retiming bench at each crossing (scripts/corners_run.py, run folders build/corners/BENCH/NAME)
and prints the three tables below. They come from its run at commit 6f43e2f, with rx_pi's
66 fF mixing node, the constant-gm rx_buffer and the sampler with its coarse range lines.
Every crossing meets the step and INL rows.

====================  ============  ========  =============
Crossing              Largest step  INL       Duty
====================  ============  ========  =============
x_ss_cold_fast_rc     2.627 ps      6.15 deg  49.2 to 51.9%
x_ss_hot_fast_rc      2.730 ps      6.65 deg  51.1 to 54.4%
x_ff_hot_low          2.922 ps      8.31 deg  50.5 to 53.6%
x_ff_hot_low_slow_rc  2.686 ps      7.14 deg  50.1 to 52.9%
x_ff_cold_slow_rc     3.375 ps      8.47 deg  50.1 to 52.0%
====================  ============  ========  =============

Sampler trim
------------

Threshold at every fine trim code without mismatch and with both coarse lines off, through
the sampler bench's curve deck (``python3 benches/sampler.py --corner NAME --curve-only``).
The fine DAC stays monotonic and within the 1.5 mV step at every crossing. Its range alone
is short of +-40 mV, and a coarse line moves the threshold by a further 22 to 26 mV at the
locked corners, but the lines were not run at the crossings. The curve deck gives each
sampler its own 360 ohm source, which reads the trim's ends about 10% nearer mid-scale than
the seeds' own circuit (doc/failures.rst, Front end).

====================  =========  ============
Crossing              Range      Largest step
====================  =========  ============
x_ss_cold_fast_rc     +-30.5 mV  1.22 mV
x_ss_hot_fast_rc      +-31.5 mV  1.22 mV
x_ff_hot_low          +-26.3 mV  1.12 mV
x_ff_hot_low_slow_rc  +-29.2 mV  1.12 mV
x_ff_cold_slow_rc     +-33.5 mV  1.22 mV
====================  =========  ============

Demultiplexer retiming
----------------------

``python3 benches/retiming.py --corner NAME``, with the code stepping by one across the
retiming window in all four divider phases, the samplers' coarse lines off and the bench's
start held by .ic. Every crossing holds 10 ps of setup and hold. The two dividers toggle from
the first edges at every crossing (benches/blocks/rx_div2_startup.sp).

====================  ===========  ==========
Crossing              Setup slack  Hold slack
====================  ===========  ==========
x_ss_cold_fast_rc     35.01 ps     22.79 ps
x_ss_hot_fast_rc      24.50 ps     22.10 ps
x_ff_hot_low          43.04 ps     21.58 ps
x_ff_hot_low_slow_rc  39.59 ps     22.93 ps
x_ff_cold_slow_rc     43.33 ps     19.50 ps
====================  ===========  ==========

What failed
-----------

- At both ff, 125 C, 0.665 V crossings the retiming bench once found no operating point, and
  ngspice's gmin and source stepping both failed inside rx_pi (node xpi_d0.mux_a_ns). The
  cause was the bench's start-up state, not rx_pi: with every bench clock low at DC, each
  divider's closed latch has only a mid-rail solution and each sampler's SR latch sits at its
  metastable point. The bench then started from zero, and its first captures were made before
  the idle buffer's common mode had settled. Fix: the dividers' state nodes, the flops' slave
  nodes and the SR latches are held by .ic (without uic), and the start from zero is gone, so
  a deck with no operating point fails. Both crossings now converge (table above).
- The sampler bench's transient operating point failed at ff and 125 C for one mismatch seed
  (basalt) in its measurement at the other temperature, so the sampler bench did not run at
  ff_cold. That failure was KLU's: the sampler decks now use ngspice's default solver, and
  the bench runs at every locked corner in CI.
- The model was not run at the crossings.
