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

``python3 benches/pi.py --corner NAME --jobs 1 --no-skew``, run folders build/pi/NAME. These
runs predate two changes to the bench: its sweep then built all four slices (it now builds
the measured slice and the other three slices' input stages), and the skew with mismatch now
runs in the model bench, so the pi bench sweeps alone unless given ``--skew``.
Every crossing meets the step and INL rows.

=====================  ==============  =========  ==============
Crossing               Largest step    INL        Duty
=====================  ==============  =========  ==============
x_ss_cold_fast_rc      2.681 ps        7.46 deg   47.5 to 51.3%
x_ss_hot_fast_rc       2.618 ps        8.63 deg   46.5 to 52.4%
x_ff_hot_low           2.890 ps        9.17 deg   49.2 to 52.7%
x_ff_hot_low_slow_rc   2.810 ps        8.07 deg   48.4 to 52.0%
x_ff_cold_slow_rc      3.193 ps        9.09 deg   49.9 to 52.2%
=====================  ==============  =========  ==============

Sampler trim
------------

Trim threshold at 14 codes (23 at x_ss_cold_fast_rc) that include both carries of the
magnitude, from short trim curves through the sampler bench's curve deck, run by a script
that is not part of the project (run folders build/sampler/crossed_NAME). The trim stays
monotonic over the codes run, and no crossing reaches the +-40 mV design
target, which stands on the pending list with the locked corners' figures.

=====================  ===========  =============
Crossing               Range        Largest step
=====================  ===========  =============
x_ss_cold_fast_rc      +-33.0 mV    1.31 mV
x_ss_hot_fast_rc       +-35.1 mV    1.50 mV
x_ff_hot_low           +-28.6 mV    1.22 mV
x_ff_hot_low_slow_rc   +-30.9 mV    1.41 mV
x_ff_cold_slow_rc      +-30.5 mV    1.41 mV
=====================  ===========  =============

Demultiplexer retiming
----------------------

``python3 benches/retiming.py --corner NAME``, run folders build/retiming/NAME, with the code
stepping by one across the retiming window. Every crossing holds 10 ps of setup and hold.
The two dividers toggle from the first edges at every crossing
(benches/blocks/rx_div2_startup.sp). The first three and the last crossing were run with the
bench as it stood before its start was held and before it judged every divider phase. The two
ff, 125 C, 0.665 V crossings were run again at commit abe122c, whose bench holds the dividers,
the flops' slave nodes and the samplers' SR latches with .ic and judges all four divider
phases; both found their operating point in every phase.

=====================  =============  ============  ===============================
Crossing               Setup slack    Hold slack    Run
=====================  =============  ============  ===============================
x_ss_cold_fast_rc      30.48 ps       26.67 ps      one divider phase, before .ic
x_ss_hot_fast_rc       23.13 ps       20.71 ps      one divider phase, before .ic
x_ff_hot_low           41.10 ps       23.21 ps      four phases, .ic start, abe122c
x_ff_hot_low_slow_rc   37.76 ps       24.48 ps      four phases, .ic start, abe122c
x_ff_cold_slow_rc      46.39 ps       21.06 ps      one divider phase, before .ic
=====================  =============  ============  ===============================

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
