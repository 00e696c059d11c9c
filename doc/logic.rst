Logic
=====

rx_logic is synthesisable SystemVerilog in rtl/, one module a file. It takes one beat of
8 data and 8 edge bits from rx_demux at 2 GHz, makes the 24-bit word at 666.7 MHz, and
trains the slice: it trims the four samplers, closes the clock recovery loop around the
interpolator and aligns the frames. The README gives its ports, and the registers are
listed below.

Clocks and reset
----------------

rx_gearbox runs on clk_beat and makes clk_word by three. Everything else runs on clk_word.
rx_demux launches data and edges on the falling edge of clk_beat, so the gearbox captures
them on the rising edge, half a beat later. rst_n is asserted asynchronously and released
through a two-flop synchroniser (rx_reset_sync) in each domain. clk_word does not run
while rst_n is low, so the word domain needs a falling edge of rst_n to clear, which every
reset gives.

The interpolator wires keep their asynchronous reset. A reset drives them to code 0 at
once, so it moves every wire that the code held high, from 1 at code 1 up to 18 at code 48
reached from below, in any order and at any time within a clock period. The sampler clocks
may then show a runt pulse and the dividers of rx_demux may slip a count, which moves the
bits within the beat. This is harmless, because a reset starts the bring-up again: the trim
runs on an idle far end with the code at 0, the loop locks from there, and the aligner
searches all 12 offsets of the word, so it finds whatever slip the dividers took. Wire
flops taken out of the reset would be unknown from power-up, and they would no longer match
the code register, which the reset clears. The logic bench's reset_mid_cdr case counts the
wires that a reset moves and requires that count to equal the wires that the code held
(7 at code 58 in the run of ``python3 benches/logic.py`` at commit 9b49adb).

The port that carries the plan's edge bits is named ``edges``, because ``edge`` is a
keyword of SystemVerilog.

Data path
---------

The gearbox keeps the last 35 bits of each stream and loads them unshifted into a window
register every third beat, one beat before clk_word rises. The slip register then selects
24 of those bits on the way to the clk_word registers, so a slip of 0 to 11 reaches every
frame offset of a two-frame word. The slip is applied on the clk_word side because it
changes just after a clk_word edge, which reaches the gearbox about 400 ps after clk_beat,
too late for a beat register (design review Y2). The loop takes the selected word directly,
a word ahead of the output word register. The aligner, the trim and the PRBS7 checker take
the output word register, which is also the ``word`` port.

Bring-up
--------

rx_sequencer runs three stages: offset trim, CDR lock and frame alignment. The trim has
its own time-out (register trim_timeout). CDR lock and frame alignment share one timer with
one limit, the link time-out (register link_timeout, 4000 words), which starts at the end
of the trim and which a return from alignment to CDR lock does not clear. A lock that
flickers while the frames never align therefore still ends in the failed stage, and a
healthy slow bring-up is never cut short by a shorter limit of its own. The reset value is
more than twice the slowest bring-up that CI's model bench gave at +-300 ppm (run of
bb03f6e), counted in words from the end of the trim to frame lock:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25

   * - Corner
     - +300 ppm
     - -300 ppm
   * - tt
     - 1550
     - 1357
   * - ss_hot
     - 1357
     - 1805
   * - ss_cold
     - 1357
     - 1677
   * - ff_cold
     - 1293
     - 1487

A failed check or a time-out stops in the failed stage (stage 7), with the stage that was
running in the status register, until a restart is written. A lost CDR lock sends the
sequencer back to CDR lock. A lost frame lock while running does the same, and it also
clears the held CDR lock, so the loop must pass the acquisition test again before the
frames are searched (design review Z1). Frame alignment is enabled only under CDR lock,
and frame lock is shown only while alignment is enabled, so frame lock is never set while
CDR lock is clear.

Running clears the link timer only once frame lock has held for 512 words. Before that the
timer runs on from the trim, so a link that keeps slipping reaches the link time-out at its
next loss and stops in the failed stage. We chose 512 words for two reasons:

- A loop that slips cycles loses frame lock far more often. After the frequency step below,
  the RTL before this rule lost frame lock 30 times in 4910 words at tt, about every 160
  words.
- The slowest bring-up, 1805 words from the trim to frame lock, plus 512 words still leaves
  1683 words of the default time-out for one early loss and its recovery.

While running, the timer stops at its top value, so a time-out passed while running is
taken at the next loss.

A trim override skips the trim. Releasing the override before the trim has run to its end
starts the trim again (design review Z2). Without this the trim block drove the trial codes
at which it was interrupted, with the trim-done bit set. A failed stage stays failed and
only clears the trim-done bit.

Frequency step
~~~~~~~~~~~~~~

The far end of the logic bench's ppm_step cases moves from -300 to +300 ppm 2000 words
after frame lock, on tt's model and on ss_hot's. The loop's integral path holds -300 ppm
at the step, so the data slides 0.46 code a word against the clock, far more than the
proportional path's 1/16 code, and the loop slips cycles until the integral path has moved
600 ppm. Before the fix, CDR lock was held while frame lock fell again and again, and the
words under both lock bits carried errors. The fix is the relock and the timer rule above,
together with four changes in the loop and the aligner:

- The integral gain is four times the register's until CDR lock is declared (Clock
  recovery).
- A window with a run of one decision longer than 32 words is not good for acquisition
  (Clock recovery).
- Frame lock is lost at once when the marker is found one bit to either side in both
  frames of a word, which is a one-bit slip, instead of after 4 bad words.
- A held CDR lock drops on 8 unanimous words running in one direction (Clock recovery).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure after the step
     - tt, before
     - tt, after
     - ss_hot, before
     - ss_hot, after
   * - Frame-lock losses
     - 30
     - 1
     - 17
     - 1
   * - Words of CDR lock from the first loss of frame lock
     - 694
     - 0
     - 1142
     - 0
   * - Words with both lock bits set that carried errors
     - 230
     - 0
     - 126
     - 0
   * - Of these, words more than 4 words before a loss
     - 119
     - 0
     - 64
     - 0
   * - Bit errors in words with frame lock
     - 689
     - 0
     - 407
     - 0
   * - Words from the step to the last frame lock, which then held 1000 clean words
     - 4910
     - 1897
     - 4974
     - 1892

The figures before the fix come from ``python3 benches/logic.py`` at commit 9c16500, and
those after from the same bench at commit 100dc9d. With the relock alone (run at 76177aa),
7 words at tt and 3 at ss_hot still carried payload errors under both lock bits more than
4 words before frame lock fell, because the errors start 33 words after the step, as the
sampling phase reaches the edge of the eye, and the slip that moves the marker comes about
9 words later. The held CDR lock now drops on 8 unanimous words running in one direction
(Clock recovery), which the run reaches 23 words after the step at tt and 18 at ss_hot,
so CDR lock and then frame lock fall before any payload error, and frame lock never rises
without CDR lock.

The slipping_link case slips the beat by 2 UI every 300 words after frame lock, so frame
lock never holds 512 words. It ends in the failed stage, CDR lock named, 4001 words after
the trim (bench run at 76177aa). The trim_override_release case writes a trim override 40
words after reset, during the entry check at index 63, and releases it 20 words later. The
trim runs again, and no word drives a code other than the final or override codes with the
trim-done bit set. Before the fix 1762 words drove code 63 under trim done (run at
9c16500).

Offset trim
-----------

rx_offset_cal trims the four samplers together, counting each sampler's own decisions in
the word (data[0], data[2] and so on come from D180, the odd bits from D0, and likewise
E270 and E90 for the edges). A trial counts whole words, so it takes 264 decisions a
sampler for the default of 256. Four words are dropped after every trim change, because
a new trim reaches the counts through rx_demux, the gearbox, the word register and the
count register up to four words later.

- Entry check, with cal_en low: each sampler at trim index 0 and at index 63. An idle
  line gives a steady decision at both ends of the trim, while data swings across a
  full-scale threshold. At least 90% of the decisions at each end must agree, or the stage
  fails with the not-idle flag. An offset beyond the trim range passes this check.
- Successive approximation with cal_en high (buffer gates shorted), from index 32 down to
  the last bit. A bit is kept when more than half of the decisions read 1.
- Coarse retry. A sampler whose check indices would fall outside 0 to 63 takes the coarse
  line on that side (bit 6, which raises the threshold, above 63, and bit 7, which lowers
  it, below 0) and searches the whole fine DAC again from index 32. The other samplers
  hold their result through the second search. The retry is taken once.
- Convergence check at the final index minus and plus cal_distance, with the lines held.
  At least 90% of the decisions must read 1 below and 0 above, and both check indices must
  lie in 0 to 63. Otherwise the stage fails with the convergence flag, so an offset beyond
  the reach of a line still fails the stage.

A trim output is the fine code in bits 5 to 0 (bit 5 the sign) with the lines above it,
bit 6 for the line on int_p and bit 7 for the line on int_n. The block never sets both,
and a failed stage drives mid-scale with both lines off. The retry adds six trials, so a
trim with a line takes 16 trials in all against 10.

The block keeps no count of ones. Each sampler holds three margins instead, which are
9 taken + 108 - 10 ones for the 90% rule on ones, taken + 12 - 10 ones for zeros and
taken + 12 - 2 ones for the majority, and a word of n ones moves each by a fixed step. The
verdict for every n that a word can hold is formed from the margins alone, and the word's
own count only selects one. The ones of each sampler in a word take a register of their
own, the end of a measurement is found a word ahead, and run from the sequencer is
registered, because the count tree, the verdicts and the state together missed the
1.5 ns word at the slow library by 102 ps after the clock tree (design review Y2). The
verdicts and their cycles are those of plain counts.

The check distance defaults to 6 codes, 4.6 mV at the smallest mean trim step that the
model's block simulations gave at any corner (0.759 mV at ff_cold, trim points at
b63f143). With 4 codes the random offsets case failed one trim in 64 (doc/failures.rst).
The check also sets where the retry starts: an offset trimmed at an index below 6 or above
57 takes a line, and with it the trim reaches the line's far end less the check distance.

Clock recovery
--------------

rx_cdr pairs edge[i] with the transition from data[i] to data[i+1] (the last bit of the
previous word with data[0]). An edge sample equal to the new bit is a late vote and one
equal to the old bit an early vote. The word's decision is the sign of early less late.

The filter holds the phase as a 6-bit code with 16 fraction bits. The proportional path
adds 2^-4 code a word for each decision (register loop_gain) and the integral path adds
2^-11 code a word each word to a frequency term, which saturates at two codes a word. The
integral gain was chosen on the model at ss_hot and 300 ppm, where the interpolator's INL
dominates the loop's wander as the code turns (doc/failures.rst). The
driven code moves at most one step a word toward the filter's code, along the shorter way
round the 64 codes. The interpolator wires are decoded from the next code and registered
with it, so pi_t, pi_sel_e and pi_sel_o come straight from flops. A code override or a
restart walks the code the same way, one step a word.

Until CDR lock is declared the integral gain is four times the register's (2^-9 code a word
each word by default). After a step of the far end from -300 to +300 ppm the loop slips
cycles, and the votes then lean only weakly one way, so at 2^-11 the integral path of the
RTL took about 8000 words to move 600 ppm on a stand-in slice, twice the link time-out.
With the higher gain the link came back 1727 words after the step at tt and 2230 at ss_hot
(Bring-up). Once lock is declared the register's gain applies, and the wander after lock is
that of the register's gains.

The loop is pipelined, because the single-word chain from the votes through the counts,
the filter and the code walk to pi_t was about 2.4 ns against the 1.5 ns word at the slow
library (design review Y1). Each stage is one clk_word register:

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Word
     - Register
   * - 0
     - The gearbox word register, which the loop reads directly.
   * - 1
     - The early, late, equal and agreeing votes of each pair.
   * - 2
     - The four vote counts, the word's decision and its proportional term.
   * - 3
     - The phase and the frequency term. The phase adds the frequency term registered the
       word before, so a decision reaches the integral path's share of the phase a word
       after the proportional share.
   * - 4
     - The driven code and the interpolator wires, one step toward the phase register's
       code.

A decision therefore moves the interpolator wires four words after its word is in the
gearbox register, against two before the counts and the code target were registered, and
inside the 5 words that the plan allows. The LatencyTest cases of tests/test_rtl_lock.py
count this on rx_cdr and rx_regs together, and they also compare the filter word by word
with a model of it over 3,300 words. The phase accumulates in two halves of 11 bits. The
carry out of the low half reaches the high half a word later, which moves the code at most
a sixteenth of a code late, because a single 22-bit sum of three terms did not keep its
carry-select form through synthesis. At the slow library after repair_design, with ideal
clocks, the worst setup slack on rx_cdr's endpoints is +199.8 ps, on the vote registers
that read the gearbox register one beat after it loads, and +239.3 ps on pi_t (synthesis
timing command at 76177aa). Before the stages it was -930 ps on pi_t and -472 ps inside
rx_cdr.

The two added words of loop delay cost little wander. The model bench at ss_hot
(``python3 benches/model.py --corner ss_hot``), with the RTL in the loop for 20,000 words
after frame lock at each sign of 300 ppm, gave these figures against CI's run of 358aac0:

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure at ss_hot
     - 358aac0 (CI)
     - 4fc8425 (stages)
     - f52823c (step fixes)
     - d0bc813 (unanimous drop)
   * - Timing margin (UI), row 0.15 or more
     - 0.280
     - 0.271
     - 0.263
     - 0.263
   * - CDR wander, peak to peak (UI), 0.14 or less
     - 0.121
     - 0.126
     - 0.131
     - 0.131
   * - CDR wander, lowest and highest (UI)
     - -0.067, 0.054
     - -0.071, 0.055
     - -0.076, 0.055
     - -0.076, 0.055
   * - CDR lock drops after frame lock, row 0
     - 0
     - 0
     - 0
     - 0
   * - Words after frame lock, fewer of the two signs
     - 20000
     - 20000
     - 20000
     - 20000

The wander stays inside its budget, so the default gains were kept. The model bench at ss_cold and ff_cold
with the unanimous-run drop (commit db872d0) held CDR lock with no drop for 20,000 words
after frame lock at each sign, with timing margins of 0.305 and 0.301 UI. Its wander at
ff_cold is 0.185 UI peak to peak (-0.094 to 0.091), above the 0.14 of the wander row, and
the RTL of f4e561a gave exactly the same errors on those parameters, because no drop
happened (tracking run by hand outside the bench).

Every word moves at most one wire. At codes 0 and 32 the odd phase carries no weight, and at
16 and 48 the even phase carries none, so each of these codes holds with either level of
that phase's select. A step into such a code moves one weight and keeps the selects, and a
step out of it that needs the other select level takes a word of its own for the select,
with the code held. Going up, code 15 to 16 moves t15, then sel_e flips, then 16 to 17 moves
t15 back. Going down the select flips first. A quadrant then costs 17 words at most, so the
walk keeps up with the 0.23 code a word of a 300 ppm offset.

CDR lock is judged over windows of 64 words. A window is good when it holds at least 256
transitions, at least 64 pairs of equal bits, the edge sample agreeing with such a run in
15 of 16 of them, and as many up as down decisions within 16. Lock needs two good windows
running. The agreement test tells an open eye from an idle line or noise, which agree about
half the time. The balance test and the second window keep lock from being declared while
the integral path is still pulling in at 300 ppm. Each window is judged in the first word
of the next one, from its registered totals, so that the sums and the tests never share a
word.

A loop that slips cycles after a 600 ppm step balances its windows within 16 all the same,
because it votes one way while a bit slides past and the other way on the far side of it.
It does hold one decision for tens of words at a time, so a good window must also hold no
run of one decision longer than 32 words (a word with no decision extends the run). The
longest run in a locked window was 25 words in four runs of 20,000 words after frame lock
at ss_hot, at +300 and -300 ppm with proportional gains of 1/16 and 1/32 (model parameters
of the model bench at 4fc8425, every window's longest run printed from a copy of rx_cdr,
run by hand outside the bench). A held lock ignores these runs. We tried dropping it on a
run of 24 words, and it fell once in three of those four runs.

A held lock drops instead on a run of unanimous words. A word is unanimous when it holds at
least 6 votes and every one of them goes the same way. Eight unanimous words running in one
direction drop a held lock at once and start the windows again, so lock is declared again
only after two whole good windows. A word that is not unanimous ends the run, and a
unanimous word the other way starts a new one. The drop is waived under a code override,
like the wide imbalance. In lock each transition votes either way about equally often, so
a word of 12 transitions is unanimous with a probability near 2^-11, and a run of them
needs a phase error beyond the spread of the crossings. After a frequency step that comes
well before the sampling phase reaches the edge of the eye.

We measured the runs on the model with the RTL of f4e561a, reading rx_cdr's registered
early and late counts every word in a copy of the logic bench's harness (run by hand
outside the bench, block simulations of f4e561a at tt and ss_hot, the bench's own case
settings and seeds). The longest run of unanimous words under CDR lock was the same for a
least vote count of 1 to 6:

.. list-table::
   :header-rows: 1
   :widths: 46 12 20 22

   * - Run
     - Corner
     - Words under CDR lock
     - Longest unanimous run
   * - bring_up_0ppm
     - tt
     - 1013
     - 0
   * - bring_up_p300ppm and bring_up_m300ppm
     - tt
     - 1013 each
     - 0 and 1
   * - stressed_lock (+300 ppm, proportional gain 1/32)
     - ss_hot
     - 20,013
     - 1
   * - 20,000 words after frame lock at +300 and -300 ppm, default gains, like the model
       bench's tracking but on the logic bench's block simulations
     - ss_hot
     - 20,014 and 20,013
     - 1 and 1
   * - payload_errors, zero_payload
     - tt
     - 573, 213
     - 0, 0
   * - repeated_payload, both far-end starts
     - tt
     - 3809 each
     - 0 and 1
   * - ppm_step and ppm_step_ss_hot, up to the step
     - tt, ss_hot
     - 2013 each
     - 1, 0

After the step the votes turn from even to one-sided in 11 words at ss_hot and 16 at tt,
and from then on every word holds late votes only (4 to 16 of them) until the slip.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Words after the step at which
     - tt
     - ss_hot
   * - the unanimous run reached 8 words
     - 23
     - 18
   * - the first payload error came
     - 33
     - 33
   * - frame lock fell without the drop
     - 42
     - 42

The limit of 8 words is eight times the longest healthy run and still leaves about 10
words between the run's end and the first payload error. A word with fewer than 6 votes
never counts, so that a sparse payload such as all zeros, whose few crossings sit at fixed
places in the pattern, cannot build a run. The tests of tests/test_rtl_lock.py drive runs
of 7 and 8 unanimous words in each direction, a turn and a leaning word inside a run.

The drop clears frame lock in the same word, because alignment is enabled only under CDR
lock. With it the logic bench (``python3 benches/logic.py`` at commit 9da5f03) passed both
ppm_step cases:

.. list-table::
   :header-rows: 1
   :widths: 70 15 15

   * - Figure after the step
     - tt
     - ss_hot
   * - Frame-lock losses
     - 1
     - 1
   * - CDR lock drops
     - 1
     - 1
   * - Words of CDR lock from the first loss of frame lock
     - 0
     - 0
   * - Words with both lock bits set that carried errors
     - 0
     - 0
   * - Bit errors in words with frame lock
     - 0
     - 0
   * - Words from the step to the last frame lock, which then held 1000 clean words
     - 1897
     - 1892

In the same run stressed_lock held both lock bits for 20,000 words after frame lock with
no drop and no word error.

The run counter reads the registered counts, so it stays off the critical paths. At the
slow library after repair_design, with ideal clocks, its registers have +1044 ps of setup
slack and the lock flop +584 ps, while rx_cdr's worst endpoint is still the vote register
fed from the gearbox window at +39.8 ps (synthesis timing command at 4b2a70d, recovery
paths from the reset synchroniser left out).

Once declared, lock has hysteresis. A held lock needs only an open eye in each window (the
transition, equal-pair and agreement tests), and it drops after three windows running
without one, at once on a window whose up and down decisions differ by more than 48, or
at once on 8 unanimous words running. The balance test of 16 and the run test still decide
when lock is first declared. A loss of frame lock while running clears a held lock at once
(Bring-up).

The limits come from the windows of four long runs of the RTL of bb03f6e, without
hysteresis, on the model with ss_hot's parameters from CI's model bench run of that commit
(far-end seed seed-granite, about 100,000 words after frame lock each, run by hand outside
the bench), every window's figures read from rx_cdr at its end:

.. list-table::
   :header-rows: 1
   :widths: 18 10 12 16 14 14 16

   * - Proportional gain, offset
     - Windows
     - Least agreement
     - Windows past the balance of 16
     - Most failing running
     - Largest imbalance
     - Drops without hysteresis
   * - 1/16, +300 ppm
     - 1678
     - 1.000
     - 5
     - 1
     - 19
     - 5 in 107,388 words
   * - 1/16, -300 ppm
     - 1562
     - 1.000
     - 0
     - 0
     - 16
     - 0 in 100,000 words
   * - 1/32, +300 ppm
     - 1661
     - 1.000
     - 51
     - 2
     - 23
     - 43 in 106,300 words
   * - 1/32, -300 ppm
     - 1647
     - 1.000
     - 24
     - 2
     - 21
     - 24 in 105,404 words

Every failing window failed on its balance alone. The eye tests never failed (at least 832
transitions, 696 equal pairs and full agreement), so a held lock judged on them does not
see the balance at all, and the wide limit of 48 is twice the largest healthy imbalance.
The same runs at 1/32 with the hysteresis (RTL of 9b49adb) held lock with no drop for
100,000 words after frame lock at each sign.

With no data after lock (tt, 600 words of idle, a run of the same kind) the windows hold
676 to 783 transitions, because the samplers decide on noise, but agreement falls to 0.56
to 0.72 against 15 of 16 and the imbalance stays between 2 and 16. So a real loss fails
the eye tests in every window, and before the relock the lock_loss case saw CDR lock drop
171 words after the data stopped, within the three windows (run of ``python3
benches/logic.py`` at commit 9c16500). Frame lock drops after 4 bad words, and since the
relock that clears CDR lock too, 8 words after the data stops (run at 76177aa). The price
is paid on a slip that the loop itself survives: the slip_2ui case now regains frame lock
150 words after the slip, against 20 words when CDR lock was kept, because the loop must
pass two windows first.

Frame alignment
---------------

rx_aligner looks for the marker (a stop 0 followed by a start 1) at each of the 12 offsets
in both frames of the word, with the last bit of the previous word in its window. Each
offset has a run counter of words with the marker. Lock is declared when exactly one
offset has held the marker for 8 words and no other offset has a run going. The gearbox
slip then moves so that the start bit lands at word[0]. A repeated payload such as
0000011111 holds a second 0 to 1 edge six bits after the start bit, in every frame, so two
offsets count together and neither locks. Lock is lost after 4 bad words running.

PRBS7 checker
-------------

rx_prbs_check runs on the 20 payload bits of the aligned word (word[1] to word[10], then
word[13] to word[22]) while frame lock holds. It seeds from one whole word. The word's 20
bits must obey the PRBS7 recurrence among themselves and its last seven bits must not all
be zero, and the register then takes those seven. A single bit error anywhere in the word
breaks the recurrence, so such a word is refused and the next one is tried. Once seeded,
the register runs on its own prediction, so an error is counted once and never enters the
register. Seven zeros running set a sticky flag, because PRBS7 never holds more than six.

A wrong seed, or a frame dropped with the markers kept, makes about half of the bits
disagree for as long as frame lock holds. The checker therefore sums the errors of the last
four words, and more than 8 in them make it drop the seed and seed again from the next
clean word. It reports this in three flags:

- running: seeded and comparing.
- locked: four words compared since the seed without a burst. It falls with a burst.
- lost: a burst since the counters were cleared (sticky).

A burst is counted once. The counters hold at most 48 errors from it: up to 8 in the words
before, the 20 bits of the word that completes the burst and those of the word in which the
checker reacts. In the logic bench's frame_drop case (``python3 benches/logic.py`` at
commit 7e76553) a frame dropped on the model cost 17 counted errors, the checker showed the
loss of its lock 6 words after the drop and was locked again 12 words after it.

Each word's error count and its bit count wait a word in a register before they are added,
which keeps the 48-bit add off the comparison path. The bit counter has 48 bits, about 5.9
hours of payload at 13.3 Gb/s (10 of every 12 bits at 16 Gb/s), where the 32 bits it had
lasted 0.32 s (design review Z4). Both counters saturate. The 16-bit error counter also
stops when the bit counter saturates, so the two always cover the same bits, and a
saturated error count gives a lower bound of the error rate.

The host reads the counters through a snapshot. A write of bit 2 of the command register
copies both counters into snapshot registers on the edge of that write, and addresses 0x10
to 0x13 read the snapshot, so the error count and the three words of the bit count belong
to the same word. A write that sets bits 1 and 2 together takes the snapshot, then clears
the counters a word later, so the bits and errors of one word are counted in neither.

Latency
-------

The logic's part of the latency runs from the falling edge of clk_beat that carries a
word's first bit out of rx_demux to the clk_word edge that presents the word. It depends
on the slip: the first bit waits for the rest of the word's beats, then the gearbox
register, the word register and the port. The lane bench measures it on the model at every
slip (all 12 are reached by moving the far end's frame offset) and adds the worst to the
transistor part.

The model the logic runs on
---------------------------

model/slice.py is the slice as the logic sees it. It is built from the same block
simulations as the lane model at the corner (pulse response, front-end transfer,
interpolator code curve, trim points and noise), and gives each beat's data and edge bits
for the code, trims and cal_en that the logic drives:

- The far end launches slot k at k UI / (1 + ppm 1e-6), idle or framed PRBS7 or a test
  payload.
- The sampler input is the compressed sum of the linearised pulse response over the
  symbols, taken only at the sampling instants.
- D0 samples at ck0 plus the code's delay, E90, D180 and E270 at the codes 16, 32 and 48
  further on, as the slices share the code wires with the phases rotated. Every instant
  carries 0.5 ps rms of random jitter.
- A sampler decides 1 when its input plus normal noise (the buffer's and the sampler's,
  from the block simulations) exceeds its threshold, the trim curve at its trim index plus
  any offset a case adds.
- With cal_en high the line reaches the samplers at 0.3 of its swing, the upper end of the
  0.13 to 0.30 Vppd that the plan's review found through the shorted gates. With an idle
  far end this is zero.
- Decisions reach the logic two beats after they are taken, which rounds the demux's
  0.7 ns up.

benches/lib/logic_loop.py runs rx_logic in Icarus through cocotb with this model driving
its inputs, and checks every word against the bits that the far end sent, independently of
the RTL's own checker.

Registers
---------

rx_regs holds the registers on clk_word. reg_rdata comes from a register: the register
addressed in one word appears on reg_rdata after the next clk_word edge, so the host reads
it a word after it presents the address. A read in the word of a write to the same address
returns the old value. The register port's budgets (450 ps in and 450 ps out of the 1.5 ns
word) left no room for the address decode and the read multiplexer at the slow library
after the clock tree (design review Y2), which is why the read takes a word. Addresses
that hold no register read 0.

.. list-table::
   :header-rows: 1
   :widths: 12 18 8 62

   * - Address
     - Register
     - Access
     - Fields (reset value)
   * - 0x00
     - control
     - rw
     - [1] code override; [2] trim override (0). Bits 0 and 3 hold nothing and read 0.
   * - 0x01
     - status
     - r
     - [3:0] status port; [6:4] stage (0 reset, 1 trim, 2 CDR lock, 3 frame alignment,
       4 running, 7 failed); [9:8] failed stage (1 trim, 2 CDR lock, 3 frame alignment);
       [10] far end not idle at the trim's entry; [11] trim failed its convergence check
   * - 0x02
     - code
     - r
     - [5:0] interpolator code driven; [15:8] upper fraction bits of the loop
   * - 0x03
     - code_target
     - rw
     - [5:0] target of a code override (0)
   * - 0x04
     - loop_gain
     - rw
     - [3:0] proportional shift, 2^-p code a word (4); [7:4] integral shift, 2^-i code a
       word each word (11)
   * - 0x05 to 0x08
     - trim_d0, trim_e90, trim_d180, trim_e270
     - rw
     - [7:0] read: trim driven; write: trim used under a trim override (32). Bits 5 to 0
       are the fine code, bit 6 the raising and bit 7 the lowering coarse line. A write
       with both lines keeps bit 6 alone.
   * - 0x09
     - cal_distance
     - rw
     - [5:0] convergence check distance in trim codes (6)
   * - 0x0A
     - cal_decisions
     - rw
     - decisions a sampler for each trial and check point, 256 at least (256)
   * - 0x0B
     - trim_timeout
     - rw
     - words (4000)
   * - 0x0C
     - link_timeout
     - rw
     - words from the end of the trim to frame lock, CDR lock and alignment together (4000)
   * - 0x0D
     - command
     - w
     - [0] restart; [1] clear the counters, a word after the write; [2] snapshot of the
       counters, on the write. The register reads 0.
   * - 0x0E
     - slip
     - r
     - [3:0] gearbox slip
   * - 0x10
     - prbs_errors
     - r
     - payload bit errors at the last snapshot, saturating (0)
   * - 0x11, 0x12, 0x13
     - prbs_bits_low, prbs_bits_middle, prbs_bits_high
     - r
     - payload bits checked at the last snapshot, bits [15:0], [31:16] and [47:32],
       saturating (0)
   * - 0x14
     - prbs_flags
     - r
     - [0] checker running; [1] seven zeros running, until the counters are cleared;
       [2] checker locked; [3] checker lost its lock, until the counters are cleared

The pulses have a register of their own, so a restart or a clear of the counters never
writes the override bits. A code override or a restart never loads a code at once: the
code walks to it one step a word.

Logic bench
-----------

benches/logic.py runs the model's block simulations at tt, and again at ss_hot for the
stressed lock, and then these cases, each from reset unless it says otherwise. A case
that fails stays in and counts in logic.failures. In every case at most one interpolator
wire, weight or select, may move in a word, and the code may move one step at most; the
bench prints the most wires moved in any word of any case (wire_changes_max) and the words
that broke the rule (wire_violations).

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Case
     - What must hold
   * - bring_up_0ppm, bring_up_p300ppm, bring_up_m300ppm
     - Trim, CDR lock and frame lock, then 1000 words with no error against the bits sent
       and none counted by the checker, at 0, +300 and -300 ppm.
   * - stressed_lock
     - On ss_hot's parameters at +300 ppm with a proportional gain of 1/32, CDR lock and
       frame lock held with no drop and no error for 20,000 words after frame lock.
   * - offset_beyond_range
     - A D180 offset 15 mV past the measured end of the trim with the coarse lines stops
       in the failed stage, trim named, with the convergence flag and not the not-idle
       flag, never frame lock.
   * - offset_coarse_line
     - Offsets halfway from the fine DAC's end to the end with the lines, positive on D180
       and negative on E90: D180 takes the lowering line and E90 the raising line, in the
       outputs and the read-back registers, the other two neither, and the slice comes up
       with 1000 clean words.
   * - far_end_not_idle
     - Frames from the first word stop the trim in the failed stage with the not-idle flag
       and not the convergence flag.
   * - no_data
     - An idle far end after the trim times out in CDR lock.
   * - lock_loss
     - The far end idles for 600 words, 200 words after frame lock. CDR lock drops within
       four windows of the data stopping, and frame lock comes back after the data with
       1000 clean words.
   * - flickering_lock
     - Frames of the payload 0000011111, which never meet the aligner's rule, with four
       idle stretches of 300 words 800 words apart that drop CDR lock, which comes back
       after each. The link time-out ends the bring-up in the failed stage, CDR lock or
       frame alignment named, within 4002 words of the end of the trim, after two CDR
       locks or more.
   * - slip_2ui
     - Two UI dropped from the beat stream 200 words after frame lock lose frame lock, which
       then comes back with 1000 clean words.
   * - payload_errors
     - Ten payload bits inverted on the line, one at a time, are each counted once by the
       checker (its count, read through a snapshot every third word, steps by one at most)
       and found in the words.
   * - frame_drop
     - Twelve UI, one whole frame, dropped from the beat stream 200 words after frame lock.
       Frame lock holds, the checker loses its lock and locks again, counts more than 8 and
       at most 48 errors and none after the snapshot 100 words later, and the words on each
       side of the drop agree with the bits sent, 12 bits apart.
   * - zero_payload
     - An all-zero payload sets the zero-run flag.
   * - repeated_payload
     - A payload of 0000011111 in every frame, with the frames starting at two offsets,
       never locks on a wrong offset.
   * - edge_byte_late
     - An edge byte one sample late pairs each transition with the edge of the bit before.
       The edge agrees with the runs in 0.62 to 0.81 of them (windows read by hand at tt
       on the RTL of bb03f6e), so CDR lock is never declared and the link time-out ends
       the bring-up in CDR lock.
   * - registers
     - Register writes read back, a code override walks one step a word and holds, and a
       restart from the command register keeps the trim override and brings the link up on
       the trims from the registers. The counters are then cleared under code and trim
       overrides together: the control register still reads both, the code and the trims
       driven stay as they were, and a snapshot after the clear reads no error and fewer
       bits than 20 words hold.
   * - random_offsets
     - 64 sampler offsets drawn inside the usable range of a uniform trim of 0.76 mV a step,
       with 1.8 mV rms of noise, all trim and pass the convergence check.
   * - reset_mid_cdr
     - Reset asserted for 8 beats 100 words into CDR lock, with the far end idle again for
       the trim. The reset moves every wire that the code held high and no other, and the
       slice comes back up to 1000 clean words.
