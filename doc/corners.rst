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
(benches/blocks/rx_div2_startup.sp).

=====================  =============  ============
Crossing               Setup slack    Hold slack
=====================  =============  ============
x_ss_cold_fast_rc      30.48 ps       26.67 ps
x_ss_hot_fast_rc       23.13 ps       20.71 ps
x_ff_hot_low           41.47 ps       23.28 ps
x_ff_hot_low_slow_rc   38.76 ps       24.58 ps
x_ff_cold_slow_rc      46.39 ps       21.06 ps
=====================  =============  ============

What failed
-----------

- At both ff, 125 C, 0.665 V crossings the retiming bench finds no operating point, and
  ngspice's gmin and source stepping both fail inside rx_pi (node xpi_d0.mux_a_ns). The
  bench then starts from zero (it prints started_from_zero = 1), and in the short run the
  idle buffer's common mode has not settled (0.66 V against about 0.52 V elsewhere), so the
  first captures there were made at a common mode near vdd. The slacks above at those two
  crossings are therefore not those of the real input. This is listed on the pending list.
- The sampler bench's transient operating point failed at ff and 125 C for one mismatch seed
  (basalt) in its measurement at the other temperature, so the sampler bench did not run at
  ff_cold. That failure was KLU's: the sampler decks now use ngspice's default solver, and
  the bench runs at every locked corner in CI.
- The retiming bench's failure is not rx_pi's, although ngspice names a node inside it. With
  every bench clock low at DC, each divider's closed latch has only a mid-rail solution and
  each sampler's SR latch sits at its metastable point, so at ff, 125 C and 0.665 V neither
  gmin nor source stepping finds a solution (the last iterates are not finite across rx_pi,
  the samplers and rx_demux). Holding the dividers and the SR latches at logic states with
  .ic (without uic) found the operating point at both crossings in a trial outside the bench.
  The trial is not in the bench yet: it moved the worst hold slack at ss_hot from 18.0 to
  24.9 ps, which showed that the bench judges only the dividers' start phase that its
  operating point happens to give. Both stand on the pending list.
- The model was not run at the crossings.
