Design failures
===============

Each entry is a failure met while building the slice, with its cause and the fix. The run
or bench that showed it is named where it is kept in the project.

Channel
-------

- **Lumped line too lossy.** Scaling the physical line straight into a short ladder came out
  0.4 to 2 dB too lossy, because the dielectric branches had no inductance to pair with.
  Fix: the flight delay was taken out into T lines and the ladder's L and C, branch scales
  and top dielectric pole were tuned together (doc/channel.rst).
- **Dielectric fit missed G.** Fitting the whole shunt admittance missed the conductance by
  62%, since G is only 2% of it. Fix: the conductance is fitted alone, in units of loss.

Front end
---------

- **Buffer gain too low.** A 64-fin pair with 330 ohm loads gave a gain of 1.18 at ss_hot.
  Fix: 96-fin pair, 360 ohm loads and a 2.2 kohm bias resistor (gain 1.75 at ss_hot).
- **Eye width at ss_hot short by the offset.** The model's bathtub width at 1e-12 with the
  12 mV threshold offset was 0.473 UI at ss_hot against the budget's 0.48, and the offset
  cost 0.054 UI of it. The offset's cost falls as the front end's gain rises at equal
  bandwidth. Tried and kept out: 400 and 440 ohm loads on the 96-fin pair (gain 1.90 and 2.05
  at ss_hot, but 23.2 and 22.0 GHz, a lower output common mode and a wider aperture, width
  0.475 and 0.476 UI), and a larger tail with 320 to 350 ohm loads (gain about 2.0 at 25 to 27
  GHz, but 0.94 to 1.11 mW at tt against the buffer's 1.0 mW budget). Fix: a 168-fin pair at
  the same tail current, which runs at a lower current density and a higher gm/I, gain 2.25
  at ss_hot for 24.1 GHz and a width of 0.484 UI (model bench at ss_hot by hand at 26d7004).
  A 192-fin pair gave 0.4835 UI, since the pair's own input capacitance starts to narrow the
  eye.
- **Buffer gain followed the corners.** The tail was mirrored from a 2.2 kohm resistor to vdd,
  so its current and the pair's gm followed process, supply and temperature. The gain was
  2.25 at ss_hot, 2.96 at tt and 3.66 at ff_cold against 1.5 to 2.5, and at tt the pulse's
  peak sat where the transfer kept 0.745 of its small-signal gain (design review X3, X2).
  Fix: a constant-gm bias on the loads' kind of resistor, whose reference runs at the pair's
  current density, with a 96-fin pair (next entry). The gain is 2.14 at tt, 1.84 at ss_hot,
  2.09 at ss_cold and 2.35 at ff_cold, with 24.9 GHz at ss_hot (buffer_ac deck at each
  corner, commit 4a728a7). Tried and kept out: a degenerated pair (120 ohm between two
  tails), whose gain fell to 1.53 at ss_hot with 0.07 V of pair saturation margin, and Nwide
  at twice Nref's fins in place of four times, which left the gain's spread from ss_hot to
  ff_cold at 1.24 against 1.20 (buffer_ac deck on each variant by hand).
- **Pair too large under a constant-gm bias.** With gm held by the bias, a larger pair runs
  at less tail current and compresses the pulse's peak harder. A 168-fin pair needed only
  0.55 mA at tt, and the peak went past the front end's swing, so the eye bench stopped there
  ("a level lies beyond the front end's swing"). 120 fins kept 0.69 of the small-signal gain
  at the peak at tt, and the model's eye for the lane's pattern came out 34.2% above the
  transistors' there (314 against 234 mVppd, lane bench at e0973b1) against the row's 20%.
  The error grew with the compression, which points at the model's static transfer, but the
  cause was not measured further. Fix: 96 fins at 0.85 mA, which keep 0.83 at tt (eye bench
  by hand on each variant's netlist, bench code of 67e6262).
  The lane then gave 17.4% at tt (283 against 241 mVppd, no errors in 280 bits, lane bench
  at 4a728a7), against 13.6% in CI's run of 60b0359 with the 168-fin pair at a gain of 2.96.
  That run still took the model's pulse at the bench phases. With the pulse at the lane's
  phase the lane gives 0.36% at tt (247.7 against 246.8 mVppd, no errors in 280 bits, lane
  bench at 575bc10), within the design target of 8%. Only tt was run.
- **Bias mismatch spread the gain.** The constant-gm bias sets gm from a drop of only 57 to
  69 mV across Rbias, and with 8-fin reference and mirror devices their threshold mismatch
  moved the tail current from 0.48 to 1.23 mA over the 16 named seeds at ff_cold, so the
  gain ran from 1.76 to 2.70 (buffer_ac deck by hand on each seed's draws). The sampler bench
  stopped at ff_cold on the first seeds (amber: "threshold below every level tried
  (-33.75 mV)" at trim index 0), whose drive to sampler input gain came out 0.39 to 0.54
  against one another (sampler bench at 4a728a7). Fix: every bias device four times larger at
  the same current density, with Rbias a quarter (gain 2.09 to 2.55 over the seeds, 0.15 mW
  more). Not fixed: the spread is still 6.3% sigma, and the highest seed stands above 2.5.
- **Sampler bench stopped at ff_cold with the new buffer.** With the larger bias devices the
  sampler bench still stopped at ff_cold, on seed amber ("threshold above every level tried
  (44.25 mV)" at trim index 63, sampler bench at eb193b7). The seeds' trim points at indices
  0 and 63 lay 36.7 to over 39 mV from the mid-scale threshold, where the curve without
  mismatch put them 33.9 and 34.3 mV away, so they fell at or past the edges of the +-6 mV
  end windows. That curve came from the curve deck, in which each sampler has its own 360 ohm
  source, while the seeds are measured with the buffer driving all four samplers. Without
  mismatch at ff_cold the seeds' circuit puts indices 0 and 63 at -37.2 and +37.8 mV, 10%
  further out. The drive to sampler input gain was not the cause, because the input at the
  clock crossing was 0.99 of the level referred through it. Nor was the common mode, which
  was 0.606 V at the operating point in both circuits and 0.600 and 0.598 V at the clock
  crossing, nor the codes of the other samplers (index 0 read the same with them at
  mid-scale). One sampler moved from its 360 ohm source to the buffer read index 0 at
  -35.8 mV, and the other three samplers on the same node took it the rest of the way. The
  former buffer's lower common mode (0.532 V) gave a shorter trim (29.1 mV to index 0 in the
  curve deck), so the gap was smaller and stayed inside the windows. These were decks by hand
  on the bench's circuits at 2965e50. Fix: the bench measures the curve without mismatch in
  the seeds' circuit with the draws left out, four indices a deck. The seeds' points then lie
  34.2 to 40.2 mV from mid-scale against 37.4 and 37.6 mV for the curve, and they rise as the
  seed's drive gain falls (0.466 to 0.569), so the buffer's bias mismatch moves them. The
  bench passes at ff_cold with a worst residual of 3.24 mV, and at the other three corners
  with 3.06 to 3.70 mV (sampler bench at 575bc10). The
  six decks of the curve take 176 CPU-s a trim temperature at ff_cold, run without the shared
  results. The curve deck still gives the model bench's trim points and the sampler bench's
  printed curve.
- **Curve without mismatch fell at the sign change.** Measured four indices a deck, index 31
  on e90 read 0.14 mV and index 32 on d180 read -0.23 mV at ff_cold, so the curve fell at the
  sign change and the bench stopped. A sampler's reading moves by a few tenths of a mV with
  the levels of the samplers read before it. Read by the same sampler in two decks that are
  alike in every other code, both indices gave 0.23 mV, so the step at the sign change lies
  within the 0.09 mV bracket. Fix: 31 and 32 are read that way, and two neighbouring points
  within one bracket of each other are taken as flat.
- **Start-up ramp stalled at ff_cold.** The AC deck's supply ramp stopped with a time step
  too small on the ramped buffer's pads at ff_cold for some bias variants. Fix: Gear
  integration and a 1 ns step limit on the ramp.
- **Trim capacitors with no DC path.** An off trim switch left its capacitor plate floating,
  and a MOS varactor with a floating channel gave a singular operating point at ss_cold.
  Fix: each capacitor reaches vss through two series switches (magnitude bit and sign), with
  the local-net capacitance on every plate.
- **Trim range short at ff_cold.** The capacitive DAC spans +-29.2 mV at ff_cold and
  +-43.0 at ss_hot (the model bench's trim points in CI's run of 358aac0) against +-40 mV.
  Its largest step at ss_hot is 2.25 mV against 1.5 mV, at the carry of bit 4 on each sign
  (every code through the sampler bench's curve deck at 17fae94). The 1.69 mV read at 832cb2d
  came before the stronger rx_clkbuf of 945ea8b, and the range at ss_hot has grown from
  +-37.45 to +-43.0 mV since then with the sampler unchanged. Its input-referred step is (dC/C)(I/gm): the trim capacitors follow cap_spread while most of the
  integrating node's capacitance is the devices' own, and I/gm moves with process and
  temperature, so its gain varies 1.47 times from ff_cold to ss_hot (1.30 from ff_cold to
  ss_cold, where cap_spread alone moves 1.22, and 1.13 from -40 to 125 C), where 31 steps of
  1.5 mV allow 1.16. Tried and kept out: an earlier larger DAC (+-40.7 mV at
  ss_hot, but 56.9 ps clock to q), every trim capacitor and switch 1.4 times
  larger (35.3 mV at ff_cold, about 2 mV steps at ss_hot, 55.8 ps clock to q), 2 fF fixed on
  each integrating node (ratio 0.97 but 25 mV of range), a 32-fin sampler tail (30.6 mV at
  ff_cold, the same spread), 0.7 fF fixed with the DAC twice as large (38.8 mV at ff_cold but
  63.1 ps clock to q, more than the retiming setup slack can carry), and the DAC at 1.8 with
  a 40-fin tail and 12-fin precharge (41.95 mV at ff_cold, but a 1.97 mV step and 56.4 ps clock
  to q; the flat ratios came from an incomplete reset at ss_hot). Also left out: a trim whose
  step is a ratio of like devices, such as an auxiliary pair driven from a ladder, would meet
  it; one trial of such a pair moved every trim point alike and its gain ran the other way
  over the corners (0.82 of vdd), but it is a new block and was not built (trim points from
  the model bench's trim deck by hand on each variant).

  Fix: a coarse range line on each side (the eighth trial). Each integrating node carries a
  1.0 fF capacitor that its own 5-fin switch grounds and that floats otherwise, and the fine
  capacitors are 0.78 (bit 4) to 0.87 (bits 0 and 1) times their earlier values, so that the
  fine steps hold 1.5 mV at ss_hot with the lines off. rx_offset_cal sets the line of the
  side where the first search leaves a check code outside full scale and searches the whole
  fine DAC again.

  With both lines off the fine DAC spans +-23.86 mV at ff_cold and +-35.20 at ss_hot, with a
  largest step of 0.94 and 1.41 mV (every code through the sampler bench's curve deck at
  f7ebda4; the 1.41 mV is the 1.31 mV step of the study at the carry of bit 3 on the
  negative side read one bisection bracket wider), and 1.22 mV at tt and at ss_cold (the
  same deck at 9de4e63). A line moves the threshold by 20.8 to 25.9 mV at the near end of
  the fine span and 17.8 to 20.0 mV at its far end, and the trim with the lines reaches
  +-41.67 mV at ff_cold, +-50.86 at tt, +-49.17 at ss_cold and +-55.17 at ss_hot, each line
  sharing 26.9 mV or more with the fine span (the model bench's trim points by hand at
  b63f143). Clock to q at ss_hot is 49.99 ps with both lines off and 52.96 ps with both
  lines grounded, a bound for one line set, against 50.75 ps before
  (benches/blocks/rx_sampler_decide.sp at f7ebda4, and a copy with the trim6 and trim7 pins
  of the sampler under test at vdd at d6e9ffd). The decide deck cannot run with one line
  set, because its inputs of +-6 mV then all decide one way and the edge it measures never
  comes. The retiming bench at ss_hot keeps 19.86 ps of setup and 20.07 ps of hold slack
  with the lines off (b63f143), and 16.60 and 20.07 ps with both lines grounded in all four
  samplers (by hand at ab503d6).

  The sampler bench trims all 16 seeds with a residual of 6.12 mV at ff_cold and 5.13 mV at
  ss_hot without setting a line, since no raw offset passes 14.6 mV (sampler bench at
  6fdc815, and the same figures at 8391cdd with the check distance of 6). The logic bench
  passes its 23 cases, the coarse line case among them (b63f143 and ab503d6). Seed lichen at
  ff_cold with 15.5 mV added to E90's input device and 11 mV taken from D180's (raw offsets
  of +21.38 and -22.12 mV) went through the bench's own decks: E90 took the lowering line at
  fine code 34, the line deck measured it, the second calibration kept it, and its residual
  was 0.32 mV at -40 C and 1.56 mV at 125 C, while D180 stayed in the fine range at index 56
  (the sampler bench's offsets by hand at b9541b8, 28 CPU-s for the line deck). The model
  deck reads a raw offset within +-24 mV only, so a seed past that fails the bench.

  Not met with a line set: at ss_hot the raising line gives a largest step of 1.69 mV, from
  magnitude 1 to 0 on sign 0, and the lowering line 1.50 mV, and on each the carry of bit 4
  on the far sign gives no step, so one threshold is reached from two codes (every fine code
  with each line through the curve deck by hand at 9de4e63). The cause was not isolated. A
  grounded line adds 1 fF to one integrating node only, which is the likely source, since
  the fine DAC was sized with the lines off. A DAC sized for both states was not tried.

  A single coarse line that follows the sign bit was tried first and cannot work at ff_cold.
  With the fine sign held, its shift must stay a check distance below the fine range, while
  the fine steps shrink by a quarter with the coarse capacitor in (2.4 fF behind two series
  switches gave 26.9 mV of shift against 24.1 mV of fine range, a gap, and 45.0 mV in all).
  The variants were run with each netlist in place of rx_sampler's (curve deck at the key
  codes, the decide deck and the retiming and sampler benches by hand, at 17fae94).
- **Sampler hysteresis.** With the NAND SR latch driven straight from the StrongARM outputs,
  the side that had to flip the latch carried its Miller charge and regenerated slower. The
  sampler then followed its previous decision for inputs of 6 mV at ss_cold
  (benches/blocks/rx_sampler_decide.sp gave 6 wrong decisions of 12). Fix: two small
  inverters on each output ahead of the latch; the same bench gives none.
- **Trim weights not binary.** An off capacitor still reaches vss through its switch's drain
  capacitance and the local net, so small capacitors move the threshold by less than their
  share and large ones compress. Binary capacitors of 0.035 to 0.56 fF gave only 16 mV of
  range. Fix: capacitors set from the trim bench (0.2 to 1.45 fF), and later the DAC with a
  constant total capacitance below.
- **Trim cancelled by an incomplete reset.** The 2-fin precharge left the trimmed
  integrating node at 0.53 V at ss_hot, so code 63 gave no correction there, and the 1.49
  ratio of the correction from ss_cold to ss_hot came from this and not from the pair's
  I/gm. Fix: 8-fin precharge devices.
- **Trim steps halved at full scale.** A capacitor switched in on one side only changes the
  node's total capacitance, so the steps shrank toward full scale. Fix: each bit keeps a
  capacitor w on each side that is grounded while the bit is off, and switches a 2w
  capacitor through bit and sign switches, so the total is the same at every code.
- **Trim weights moved with temperature.** Series trim switches of 5 to 6 ps RC gave bit
  weights hot of 0.69 to 0.95 of their cold value. Fix: switches sized for about 1.5 ps, so
  every bit's ratio from hot to cold is 1.05 to 1.08. PMOS switches to vdd were tried first
  and gave twice the correction cold and a trim that was not monotonic.
- **Sampler bench drove the neighbour's level.** The drive moved to the next sampler's level
  40 ps after a clock edge at the source, before the edge had reached the sampler through
  rx_clkbuf, so samplers decided on their neighbour's level. Fix: the drive moves 75 ps
  after the edge.
- **Floating drive in the sampler bench.** A drive source floating between the two 50 ohm
  legs made the operating point fail at -40 C. Fix: each side is a grounded source at the
  termination's centre tap.
- **Operating point lost under KLU at ff and 125 C.** The sampler bench stopped at ff_cold:
  seed basalt's transient found no operating point at 125 C (trouble at buf_p) with KLU.
  The same deck run with ngspice's default sparse solver finds it at every step, and took
  131 s against 167 s. Fix: the sampler decks use the default solver.
- **Residual window narrower than a trim step.** The sampler bench stopped at tt: seed
  heath's search decided 1 at code 1 with no drive, one bisection later the same code
  decided 0, so the search ended a code early and the code above it lay 2.3 mV or more off,
  outside the +-3 mV window in which the two codes beside the crossing are bisected. Fix: a
  +-6 mV window in four steps, the same 0.75 mV bracket.

Clock path
----------

- **Old sweep understated the interpolator's load.** The design-time sweep loaded the slice
  with a 6 fF stand-in and drove it with 20 ps 0 to 100% edges and no shunt, which gave a
  5.04 ps step at ss_hot and no operating point at ss_cold. Fix: the pi bench loads each
  slice as the lane does and drives the lane's phase sources; the unchanged slice gives
  2.57 ps at ss_hot.
- **Interpolator output still moving after a code step.** At ss_hot the mixing node swings
  only 0.17 to 0.46 V, so each edge starts where the last one left it and a delay taken on
  the first edge after a step is 0.5 to 1.3 ps off. Fix: the pi bench measures each code a
  whole cycle after it changes and checks the settling on every eighth pair.
- **Little drive margin at ss_hot.** Two-fin quadrant muxes, tried to improve the steps at
  ff_cold, stopped the clock at ss_hot. Fix: none, the 3-fin muxes are kept, and with them
  the skew with mismatch at ss_hot is 2.2 ps sigma against the plan's 1.5 ps (on the pending
  list).

- **Mismatch of the one-fin slice.** The one-fin units drove a 12 fF mixing node that swung
  only 0.17 to 0.46 V at ss_hot, so threshold mismatch of the units, muxes and restoring
  inverter turned into timing: |mean| + 3 sigma of the data-to-edge error over 16 seeds
  was 7.3 ps for D0 and 6.1 ps for D180 at ss_hot, against a 4 ps target, and the timing
  margin fell to 0.084 UI with the error taken honestly. Fix: the six-fin slice below
  (3.1 ps for D0 at ss_hot, 16 seeds, settled reads).
- **Stronger units into the same mixing node.** Two- and three-fin units with 12 to 24 fF
  of mixing capacitance put the steps at ff_cold 4 to 6 codes into every quadrant (5.0 to
  5.5 ps), the shape of a mixing node that crosses the restoring threshold before the later
  phase's units have switched. Fix: 12 fF of mixing capacitance for each fin of a unit.
- **The first cut scaled by four.** At ff_cold its 4.30 ps step came from the mux edge into
  the units: halving the muxes moved it to 3.64 ps, while the restoring and drive stages
  moved it by under 0.2 ps. Fix: about two mux fins for each unit fin.
- **Mixing node too slow at ss_hot.** More mixing capacitance or slower muxes alone made the
  node swing so little at ss_hot that the restoring stage passed runt pulses (the sampler
  pin reached 0.51 V), and the pi bench found no whole edge. Fix: 12 fF a unit fin and about
  two mux fins a unit fin, which hold at both ends.
- **Select bounce.** With 9- to 13-fin muxes, the switch gates kicked the select nets, held
  by a one-fin inverter on one side and by the code wire through its 1 kohm on the other,
  so the two polarities of a select moved differently and the quadrants came out of unequal
  width (22 to 36 ps, INL 18.5 to 19.2 degrees at ss_hot). Fix: a six-fin select inverter and
  a second six-fin inverter that drives the true select, so both polarities are held
  locally and alike (INL 8.7 degrees at ss_hot).
- **Slower muxes, more mismatch.** A 4-fin slice with 9-fin muxes met every row but gave
  4.4 ps of data-to-edge error at ss_hot, because a slower mux edge turns the mux and unit
  mismatch into more timing. Fix: every size 1.5 times larger, 6-fin units with 72 fF. At
  8-fin units the step at ff_cold came back (4.17 ps).

- **High time stretched by the mux at ss_hot.** The six-fin slice's high time reached 56.9%
  at ss_hot against 45 to 55%. Stage delays at code 0 showed the quadrant mux stretching the
  high time most (its output rises slowly through two series PMOS into the unit gates), and
  the one-fin code complements let the mixing node kick the unit enable gates, so the
  all-even and all-odd codes differed by 2 points. Tried and kept out: a mux balanced at
  15-fin PMOS and 11-fin NMOS (28.8 to 35.6% at ss_hot, and the sampler pin reached only 0.54
  to 0.58 V, because the rest of the path was sized to cancel the mux's stretch), one more
  fin on both mux PMOS (44.8 to 49.4% at ss_hot, too coarse a step), and a higher restoring
  threshold (15-fin PMOS, 49.2 to 54.4% at ss_hot, which moves every corner alike and so
  cannot close their spread). Fix: four-fin code complements and one more fin on the mux's
  input PMOS only, which moves ss_hot twice as far as ss_cold, carried into the five-fin
  slice below.
- **Slice power in the units.** The six-fin slice drew 520 uW at tt against 500, three
  quarters of it in the units while the even and odd units fight between their phases.
  Five-fin units with 60 fF, 11-fin muxes with a 12-fin input PMOS and the four-fin
  complements drew 443 uW, but the high time sat at 45.9% at ss_cold. Fix: restoring PMOS 11
  fins, which gives 442.6 uW at tt and 47.0 to 51.9% over the four corners, with a
  data-to-edge error of 2.55 ps at ss_hot against 2.73 (pi and model benches by hand at
  00240c6).
- **Largest step past 4 ps with mismatch at ff_cold.** With the 16 named seeds on the D0
  slice's interpolator and clock buffer, the largest step at ff_cold reached 4.091 ps on
  seed cedar against the 4 ps design target, and 8 seeds were over (``make pi-mismatch
  CORNER=ff_cold`` at 410b752). The largest step is always the fifth of a quadrant, where
  the fast mixing node already gives 3.93 ps without mismatch, twice the mean step. Unit
  sizing was not the cause: cedar with its draws kept on the units alone gave 3.924 ps, on
  the restoring, drive and clock buffer devices alone 3.928 ps, and on the quadrant muxes
  and select inverters alone 4.090 ps (pi bench sweeps by hand at 410b752). Mux mismatch
  makes the quadrants unequal (0.28 ps sigma on 31.25 ps over the seeds' 64 quadrants),
  and each step scales with its quadrant. Fix: 66 fF on the mixing node, 13.2 fF a unit
  fin, which slows the node at ff_cold and takes the step there to 3.627 ps without
  mismatch and 3.904 ps on the worst seed (cedar again), with the steps, INL and duty met
  at every corner (pi bench and ``make pi-mismatch CORNER=ff_cold`` at ee46aa9). No edge
  was lost in the glitch bench at any corner. The slower node costs 16 uW a slice at tt
  and turns more mismatch into data-to-edge error: the skew deck at ss_hot, codes 0 and 8,
  gave errors 4 to 19% larger on seeds cedar and amber (1.650 to 1.831 ps on cedar's D0 at
  code 8), by hand at ee46aa9 against the same deck with 60 fF.
- **Sampler clock short of the rails with doubled wires.** The 8 then 16 fin clock buffer
  drove the 25 um sampler route, the demux clock pins and the divider route, and with their R
  and C doubled the sampler pin swung only 17 to 82% of vdd at ss_hot with 59 ps edges, so the
  pi bench found no whole edge (pi bench at ss_hot with --wire-scale-clk 2 and with
  --wire-scale 2, commit 65d5a95). Output stages of 24 and 32 fins still gave 46 and 40 ps
  edges, and 64 fins gained only 2.6 ps on 48 for 12 uW more, since the route's own RC sets
  the edge there. Fix: 16 then 48 fins, equal p and n to keep the duty that the interpolator
  was tuned to. With doubled clock wires the pin swings 8.7 to 92.5% of vdd with 34 ps edges,
  and at scale 1 its edge is 15.6 ps at ss_hot; a buffer draws 102.6 uW at tt against 78.9
  (pi bench by hand at 945ea8b).
- **Mux could not drive the units.** A 1-fin quadrant mux never reached vdd into 32 unit
  gates within a half period, and the duty cycle was 64%. Fix: 3-fin muxes.
- **Uneven steps with a fast mixing node.** With 4 fF on the mixing node its edge was 13 to
  16 ps, much faster than the 31 ps quadrant spacing, so the leading phase dominated and the
  step at 15 to 16 was 4.8 ps. Fix: 12 fF on the mixing node.
- **Slow edges at the sampler.** A 2 then 8 fin clock buffer gave 23 ps edges at the sampler
  pin. Fix: 4 then 16 fins, and a 4-fin driver at the interpolator output.
- **Duty cycle of 46% mid-quadrant.** The units pull down harder than they pull up. Fix:
  restoring inverter at 3 n-fins and 2 p-fins.

Demultiplexer
-------------

- **Lane too slow to simulate.** The first demux used a static transmission-gate flop with
  keepers (24 devices) for 52 flops and 5 dividers, and the lane came to about 2,400
  devices. ngspice spends about 5 to 10 us on each BSIM-CMG device at each iteration, so a
  25 ns lane would have taken over an hour a corner. Fix: rx_dff became a clocked-inverter
  flop of 14 devices, which brought the lane to about 1,800 devices.
- **Dummy clock pins as bare devices.** A dummy pin made of the flop's clock devices with
  source and drain tied to one rail left internal model nodes with no conductance, and the
  operating point failed with a singular matrix. Fix: the dummies are idle rx_dff cells.
- **No DC path through dynamic nodes.** The clocked-inverter flop leaves its storage node
  floating when its stage is off, so the lane's operating point failed at tt. Fix: the lane
  deck sets rshunt to 1 Gohm, which draws under a nanoampere a node.

- **Half-period hops in the demux.** With the clocked-inverter flop, the E90 to E270 and
  D180 to D0 hops left 1.5 ps of setup slack at ss_hot and no room for a code step. Fix: a
  second 270 degree synchronising stage on the D180 and E270 streams, with the taps swapped
  so that data0 stays the oldest bit.
- **Beat capture too early.** The D0/4 edge landed 40 to 70 ps after D0, which left 12 ps of
  setup at tt for the taps on D0 stages. Fix: the dividers run from E90.
- **Slow master pull-up.** Two 3-fin PMOS in series gave 25.7 ps of setup for a rising input
  at ss_hot. Fix: 5 fins, in rx_div2 too so that the clock pins stay equal.
- **No operating point at ff, 125 C, 0.665 V.** With every clock low at DC the dividers'
  closed latches have only a mid-rail solution and the samplers' SR latches sit at their
  metastable point, so the retiming bench found no operating point at the fast, hot, low
  supply crossings and started from zero. Fix: not in the bench yet. Holding those nodes
  with .ic converged in a trial, which also showed that the bench judges one divider phase
  only; both stand on the pending list.
- **Repeating pattern in the retiming bench.** A pattern that repeated every ten periods let
  the bit-order fit take the wrong beat offset. Fix: holds at random from a named seed, and
  the check fails when more than one offset fits.

Model
-----

- **Model eye 12.7% high at ss_cold.** With the constant-gm buffer the model's eye for the
  lane's pattern stood 12.66% above the transistors' at ss_cold against the design target of
  8% (0.27 to 5.40% at the other corners, CI's run of db87b53). At ss_cold the buffer runs at
  its lowest tail current and keeps 0.59 of its small-signal gain at the pulse's peak, and
  the model follows the compression through a static transfer only. Not fixed yet.
- **Model eye 24% low.** Linear superposition of a pulse whose peak is already compressed by
  the buffer understated the eye. Fix: a DC transfer run of the front end; the pulse is
  linearised through its inverse and the sum is compressed again.
- **Echo cut from the pulse.** A 48 UI window lost the echo that returns after three
  flights, 55 UI after the pulse. Fix: 64 UI windows.
- **Time-step collapse at the pads.** With the 16-fin sampler pair, the front-end runs
  collapsed at pad_p under gear with a 2 ps limit at tt. Fix: a 1 ps limit in those runs.
- **Bathtub tails wrong at 1e-12.** A sampled Gaussian of 0.5 ps on a 0.5 ps grid gave wrong
  tails. Fix: the Gaussian's exact mass over each grid cell.
- **Block simulations over budget.** The full interpolator sweep, four skew seeds and the
  full trim curve took 25 to 35 CPU-minutes a corner in the model bench, which the lane
  repeats. Fix: the model takes every fourth interpolator code (the rest on straight lines),
  three skew seeds and eight trim codes; the pi and sampler benches still run every code.
- **Margin's block simulations run twice.** The lane ran every one of the model's block
  simulations before its transistor runs, although its code and model eye come from four of
  them, and it took 62 minutes a corner in CI. Fix: the lane runs the pulse, transfer,
  interpolator curve and flight runs; noise, S-curve, aperture, skew and trim run in the
  model bench alone.
- **Skew seeds run twice and three slices built for nothing.** The pi bench and the model
  ran the same interpolator skew seeds at every corner, and each sweep built all four
  slices to measure one, so a sweep cost 1136 s at tt. Fix: the skew with mismatch runs in
  the model bench alone (all four seeds), and a sweep builds the measured slice whole and
  only the input stages of the other three, which load the bench phases as before: five
  codes at ss_hot moved by 0.06 ps at most in delay and 0.15 ps in high time, and the run
  took a third of the time.
- **Model's lane timeline out of date.** The model kept its own copy of the lane's
  timeline (27 frames in one run, 19 UI of flight) after the lane went to two runs of 14
  frames and a flight taken from the channel; the code it chose was still within 0.051 UI
  of the transistor eye centre. Fix: one timeline module for both, the model's flight from
  the same channel run.

- **No margin when the loop cannot lock.** With the CDR wander taken from the RTL, the
  model bench stopped at tt, ss_hot and ss_cold under the planted 1.5 pF pad fault, since
  the RTL found no frame lock to start its tracking from, so the fault left the row without
  a value instead of failing it (CI's run of a57e041). Fix: without frame lock the loop's
  errors are taken from the end of the trim, where the loop starts, and the margin is
  printed (-1.13 UI at tt on that run's fault parameters).

- **Skew read before it settled.** The slices settle by about a factor of 0.2 a period after
  a code change, and E270 more slowly from the operating point: four periods after the
  operating point its edge still moved 223 fs a period at ss_hot, and four periods after a
  change the edges moved 65 fs. Fix: each code is held six periods (eight after the
  operating point) before the period read, and the read fails unless every edge moved less
  than 20 fs from the period before.
- **Code-dependent skew from unsettled reads.** The -0.30 to -1.58 ps of data-to-edge skew
  without mismatch that the review of the trained slice found at ss_hot came from reading
  E90 one period after a jump of eight codes. Settled, the four slices without mismatch keep
  their clocks a quarter period apart within 0.012 ps at every fourth code, as one circuit
  with equal loads turned by a quadrant must. Fix: none needed in the circuit; the nominal
  deck stays as the check.
- **Lock code asked before the aperture.** Once the slice model decided a sampling instant
  after each clock pin, the model's centre code needed the aperture run, but the model
  bench still took the skew seeds' lock code from the pattern blocks alone, so the bench
  stopped at every corner with "the parameters hold no aperture/instant_s" (CI's run of
  bc6aca5). Fix: the skew waits for the aperture as well, and a test refuses skew without
  it.
- **Decisions at the clock pin.** The slice model decided at each sampler's clock pin,
  while the sampler decides 3.0 to 7.4 ps after it (the aperture run's sampling instant), so
  the logic on the model locked the edge samplers' pins on the crossings, and the lane, at
  that code, decided 0.05 to 0.12 UI after its eye centre (CI's lane waveforms of bb03f6e).
  Fix: every decision comes a sampling instant after its pin.
- **Edge clocks from another quadrant.** The slice model clocked E90, D180 and E270 from
  D0's curve 16, 32 and 48 codes on, which carries another quadrant's INL: up to 0.036 UI
  off the lane's D180 pin at ss_hot, and an edge-to-data skew that swept -3.4 to +2.2 ps as
  the code turned, which the loop's wander counted (0.142 UI at ss_hot against 0.112
  without it). The four slices share the code with the bench phases rotated, so each is D0's
  slice at the same code a quarter period on. Fix: every sampler on D0's delay of the same
  code plus whole quarter periods; every lane pin lies within 0.012 UI of it. The INL that
  the earlier entry "Timing margin lost with the real loop" found as the code turns was
  largely this error.
- **Best phase taken as the eye centre.** The best phase of a flat eye top wandered 4.7 ps
  between the model's two runs at tt, and 0.010 UI between one transistor run and both at
  ss_cold. Fix: the eye centre is the midpoint of the opening at zero threshold, which is
  where the bathtub centre of the margin sits.
- **Sampling point printed backwards.** The lane's sampling_offset_ui was the eye centre
  less the D0 pin, so -0.051 UI at ss_hot put the pin after the centre, not before it as its
  label read. Fix: the figure is retired; the new sampling points are positive late.
- **Aperture read through the input route.** The aperture deck drove its steps through the
  buffer's output resistance and the 30 um route, and the pulse at the sampler pins carries
  both already, so the model counted the route twice. With every route doubled at ss_hot
  the window read 26.4 ps and the timing margin 0.121 UI (make wires at df07bdc; design
  review X1). Fix: the steps come from a stiff source at the sampler pins. The same setting
  then read 14.00 ps and 0.1656 UI (model bench at e3e7289).
- **Sampler noise injected ahead of the route.** The S-curve's noise samples entered ahead
  of the 360 ohm and the 30 um route, which low-pass them before the sampler weighs them,
  while they stand for the pair's own noise at its gates. Found by reading the deck, not
  measured apart. Fix: the noise source sits in series at the p pin, and the levels still
  come through the buffer's resistance and the route.
- **Pulse clocked at the bench phases.** The pulse run fired its samplers at the bench
  phases and the lane fires them at the trained code, so the kickback left in the pulse sat
  at other instants than in the lane, and the model's eye for the lane's pattern carried a
  clock difference (13.6% above the transistors' at tt in CI's run of 60b0359, about half of
  it from the clocks by the design review's estimate). Fix: the pulse runs again with the
  bench phases delayed to the lane's pins at the model's lock code, each clock with its
  demux load.
- **Clock nets doubled twice over.** With ``--wire-scale 2 --wire-scale-pi 2
  --wire-scale-clk 2`` at ss_hot, which doubles every route and then the interpolator and
  sampler clock nets again (four times their length), the sampler clock swung only 27 to
  72% of vdd, the aperture read 21.0 ps and every skew run failed its settling check (edges
  still moving 37 to 48 fs against 20 fs), so the bench printed no margin (model bench at
  a317c19). The study doubles one scale at a time, and nothing was changed for this
  setting.

Lane
----

- **Time-step collapse at ff_cold.** With a 3 ps limit on the internal step, the gear
  integrator collapsed to 4e-24 s at the pads 208 ps into the ff_cold run. Fix: a 2 ps
  limit, which costs about the same because the edges already set smaller steps.
- **Operating point at -40 C.** Several block decks found no operating point at ss_cold and
  ff_cold. Fix: rshunt of 1 Gohm in the lane and the sampler decks.
- **Last frame lost in the flush.** The channel is 1.14 ns long, so 32 UI of flush after the
  last frame left it inside the channel and the run compared 260 bits. Fix: the run adds 19
  UI for the channel's flight, so the flush counts from the last frame's arrival at the pads.
- **Eye plot read the flight 20 UI long.** The eye plot took the flight from the flight
  run's record without taking off the 20 UI of idle before its pulse. Fix: the launch time
  is a named constant of the timeline that both use.
- **Flop characterisation with no supply.** signoff's netlist file ends without a newline,
  so the first line of the characterisation deck joined the last .include and the flop ran
  with no supply; the lane stopped in its retiming step at every corner. Fix: the bench
  library ends the header and the netlist with a newline.

Logic
-----

- **Trim counted the other sampler's decisions.** The first rx_offset_cal added the D0 and
  E90 decisions of the word to D180 and E270 and the reverse, so each sampler's search was
  driven by its neighbour while its own trim moved, and the searches ran to the ends and
  failed the convergence check (harness run on four offsets of 0, +5, -12 and +20 mV). Fix:
  the word bits are sorted by the beat bit they came from (odd bits from D0 and E90).
- **CDR lock declared while pulling in.** With lock judged on transitions and the edge
  samples' agreement alone, lock came in the first 64-word window at +-300 ppm while the
  integral path was still acquiring the frequency, and the words after frame lock held 46
  errors at +300 ppm and 21 at -300 ppm on the model. Fix: a good window also needs as many
  up as down decisions within 16, and lock needs two good windows running.
- **Convergence check too close.** With a check distance of 4 codes, 3.6 mV at 0.9 mV a
  step, one of the logic bench's 64 random offsets failed its trim with 1.8 mV rms of noise.
  Fix: the distance defaults to 5 codes (4.5 mV), and all 64 pass.
- **Check distance under 4 mV with the coarse lines.** The smaller fine capacitors that go
  with the coarse lines took the mean step at ff_cold from 0.91 to 0.759 mV (the model
  bench's trim points by hand at b63f143), so the default of 5 codes checked 3.8 mV against
  the plan's 4 mV. Fix: the default is 6 codes (4.6 mV), and the random offsets case runs
  at 0.76 mV a step with that distance. All 64 offsets pass, and the logic bench passes its
  23 cases (logic bench at ab503d6).
- **Timing margin lost with the real loop.** With the RTL's loop on the model in place of the
  behavioural loop, the margin at ss_hot fell from 0.183 to 0.132 UI against 0.15 (model
  bench at ss_hot), with a wander of 0.156 UI. Sorting the errors by code showed that the
  interpolator's INL seen as the code turns at 300 ppm made 0.116 UI of it and the loop's
  own dither 0.058. Integral gains of 2^-5 to 2^-12 were run on the same parameters, some
  also with a proportional gain of 1/32: 2^-11 with 1/16
  gave the least wander (0.141 and 0.144 UI with two seeds) and a margin of 0.163 UI, so it
  is the reset value; larger gains rang and smaller ones could not follow the INL.
  Removing the register stage ahead of the vote count (one word less of latency) changed
  the wander by 0.001 UI and was not kept.

- **Loop gain written during reset.** The first runs at a proportional gain of 1/32 wrote
  loop_gain at word 0, while the word domain leaves reset two clk_word edges after rst_n
  rises, so the write was lost and both gains ran at 1/16; identical lock words and drops at
  both gains gave it away. Fix: the stressed case writes the gain at word 8 and reads it
  back.
- **Hysteresis too close to a healthy link.** The first hysteresis dropped a held lock
  after three windows running that failed the whole acquisition test, balance included. At
  gain 1/32 and +300 ppm the balance failed two windows running 8 times in 106,300 words,
  so three running was within reach. Fix: a held lock is judged on the open-eye tests only,
  which never failed in healthy runs, and drops at once beyond an imbalance of 48.
- **Code step counted across a reset.** Once every case required one wire a word, the
  harness compared the code across a reset (58 before, 0 after in reset_mid_cdr) and would
  have reported a many-code step in a healthy case. Fix: the reset's own record (wires
  moved, checked against the wires the code held) covers that word.
- **Checker kept a wrong seed.** The checker seeded once per frame lock from seven
  received bits. One error among them gave 2011 errors in 3993 bits with running still set,
  and a dropped frame gave 1005 errors in 100 words (design review Z3). Fix: the seed comes
  from a word whose 20 bits obey the recurrence, more than 8 errors in four words make the
  checker seed again, and a locked flag and a sticky lost flag report it. The checker's unit
  tests cover a wrong seed and a dropped frame, and the logic bench's frame_drop case drops
  a frame on the model.
- **Bit counter too short.** The 32-bit bit counter saturated after 0.32 s of payload while
  the error counter went on, and its two halves were read in separate words (design review
  Z4). Fix: the bit counter has 48 bits, the error counter stops when it saturates, and the
  reads return a snapshot that a command takes.
- **Checker, trim and read port missed the word.** At the slow library after the clock
  tree, the checker's counts (-518 ps) and running flag (-41 ps), the trim (-102 ps over
  170 endpoints) and reg_addr to reg_rdata (-10 ps) missed setup against the 1.5 ns word
  (design review Y1, Y2). The checker stepped through 20 bits in series while it seeded and
  added each word's counts in the word itself, and the trim counted a word's ones and
  decided its state in one word. Fix: the checker seeds from whole words and registers each
  word's counts before the adds. The trim registers the ones, the end of a measurement and
  run, and drops a fourth word after each trim change. reg_rdata comes from flops, a word
  after the address. In the synthesis timing read (flow bench, ``--synth-only``, ideal
  clocks) the worst setup slack went from -590 to +527 ps for the checker and from -91 to
  +255 ps for the trim, from commit 66d2284 to 7e76553. The register port has +606 ps from
  reg_addr to the read flops and +909 ps from them to reg_rdata. The positive slacks were
  read from the synthesised netlist with OpenROAD, because the bench prints only failing
  endpoints.
- **Loop too slow for the slow library.** The routed logic missed setup at the slow
  library by up to 848 ps, because one word carried the votes through the counts, the
  filter and the code walk to pi_t, about 2.4 ns against 1.5 ns (design review Y1). Fix:
  the vote counts with the word's decision and proportional term, and the phase from the
  registered frequency, each take a register, and the code walks to the phase register's
  code. A vote moves pi_t four words after the gearbox register holds its word, against
  two. The model bench at ss_hot then gave a wander of 0.126 UI and a margin of 0.271 UI
  (commit 4fc8425), against 0.121 and 0.280 in CI's run of 358aac0.
- **Wander past its budget with the loop's register stages.** With the sample-to-code
  latency at four words, the RTL's loop wandered 0.143 UI at tt and 0.185 UI at ff_cold
  against the budget's 0.14 (CI's run of 60b0359; 0.140 and 0.173 at 358aac0). The loop gain
  study (``benches/loop_gains.py`` at b1f3ec2, on the parameters of that run) wrote the gain
  shifts before the trim ended: proportional 1/16 and integral 2^-11, the reset value, gave
  0.1427 and 0.1848 UI; 1/32 with 2^-12 gave 0.1319 and 0.1641, and with 2^-13 0.1328 and
  0.1641, with margins up by 0.008 to 0.024 UI; 1/32 with 2^-14 and 1/64 with 2^-13 or 2^-14
  slipped cycles at both corners. The phase errors of the tt run at the reset gains, read
  word by word, swing with a period of about 64 words, near the time that 300 ppm takes to
  turn the code through a quadrant (70 words), so the interpolator's INL as the code turns sets most of the wander,
  as it did before the register stages. The reset gains stay at 1/16 and 2^-11, because 1/32
  with 2^-12 lies between two settings that slip; the wander stays on the pending list, and
  the interpolator's INL is the lever.
- **Carry-select flattened by synthesis.** The phase sum written as a carry-save stage and a
  carry-select adder came out of synthesis as one chain, and its slack at the slow library
  moved between +43 and +205 ps with unrelated changes elsewhere in rx_cdr. Fix: the phase
  accumulates in two 11-bit halves with the carry between them registered, which delays
  the code by at most a sixteenth of a code for a word.
- **CDR lock held through cycle slips.** With the far end stepping from -300 to +300 ppm
  2000 words after frame lock, CDR lock stayed set while frame lock fell 30 times at tt and
  17 times at ss_hot, 230 and 126 words with both lock bits set carried errors, and 689 and
  407 bit errors reached the payload (logic bench ppm_step cases at 9c16500). Running
  cleared the link timer, so nothing timed out (design review Z1). Fix: a frame-lock loss
  while running clears the held CDR lock, frame alignment needs CDR lock, and running
  clears the timer only after 512 words of frame lock.
- **Lock regained while still slipping.** With only the relock in place, a stand-in slice
  (a one-UI rectangle pulse, run by hand outside the bench) lost frame lock 14 times after
  the step and never came back within the run. Windows of a loop that slips at 600 ppm
  balance within 16, so the acquisition test passed between slips. With a test on runs of
  one decision added, the register's integral gain moved the frequency term only halfway
  in the 4000 words of the link time-out. Fix: a window with a run of one decision past 32
  words is not good for acquisition, and the integral gain is four times higher until
  lock. After the step the link came back after one loss, in 1727 words at tt and 2230 at
  ss_hot (bench at 76177aa).
- **Payload errors before the slip.** After the fix the ppm_step cases still failed one
  check: 7 words at tt and 3 at ss_hot carried errors more than 4 words before the loss of
  frame lock, because the errors start as the sampling phase reaches the eye edge, 9 to 11
  words before the slip moves the marker. A lock drop on a run of 24 decisions would come
  in time but fell in healthy runs at ss_hot, so it was not kept. Fix: a held CDR lock drops
  on 8 unanimous words running in one direction (6 votes or more, all one way). Healthy lock
  never gave a run longer than one word, in the bring-ups at tt and in 20,000 words at ss_hot
  at each sign of 300 ppm, and after the step the run reached 8 words 18 to 23 words after
  it, against the first payload error at 33 (rx_cdr's counts read from a copy of the
  harness, RTL of f4e561a). With the drop both cases pass, with no errored word under both
  lock bits and the link back 1897 words after the step at tt and 1892 at ss_hot (logic
  bench at 9da5f03).
- **Trim override released mid-trim.** An override written during the trim and released
  left rx_offset_cal's interrupted trial codes on the samplers with the trim-done bit set,
  code 63 on all four for 1762 words in the trim_override_release case (run at 9c16500,
  design review Z2). Fix: the sequencer starts the trim again when an override is released
  before the trim has run to its end.

Layout of the logic
-------------------

- **Fault count with no figure.** In CI's run of 60b0359 the flow bench printed
  ``unconstrained = 16`` under the layout fault and then exited with code 1, and signoff
  took no figure from a run that failed, so the fault was not counted as caught. Fix: the
  bench ends after the count with exit code 0 (commit a7033dc), and the other flow rows fail
  for want of a figure.

- **Port clock stopped the tree builder.** A generated clock on the clk_word output port
  overlapped clk_word (CTS-0114), and created after the tree instead it gave hold misses of
  up to -548 ps on word, status and the register inputs in the two-corner session. Fix: no
  port clock; the port budgets count from the mean arrival of clk_word at the registers.
- **Half adder stopped the hold repair.** The kit's half adder has a timing arc from its
  CON output to its SN output, which the repair took for a load (ODB-1200). Fix: synthesis
  builds adders from simple gates (9,371 to 11,814 cells).
- **No tree on clk_word.** The tree builder skipped the net behind the buffer that the flow
  inserts for the word clock, because insert_buffer marks it a timing buffer (CTS-0105); 683
  sinks had 360 ps of skew and -230 ps hold misses. Fix: the buffer is marked a netlist cell.
- **Setup repair without progress.** After the tree the setup repair ran over 100 iterations
  at -2.6 ns on the loop filter's path without gain. Fix: hold repair alone after the tree;
  the setup miss is left to the RTL.
- **Setup missed at the slow library.** The routed logic missed setup by 0.928 ns at the slow
  corner (flow bench at 19f231c) on single-cycle paths of the word: rx_offset_cal's ones
  count, running sums, products and compares (-910 ps), rx_cdr's votes through the loop
  filter and the code walk to pi_t (-928 ps), rx_prbs_check's bit and error counts (-650 ps)
  and rx_cdr's lock detector (-450 ps), 262 endpoints in all (synthesis and OpenSTA at the
  slow library). Fix so far: rx_offset_cal keeps three running margins a sampler and
  forms its verdicts for every count a word can hold, so the count only selects one (+258 ps
  synthesised alone, the same cycles and codes over 400 words in eight Icarus runs). A
  carry-select PRBS counter did not help, since the checker's seeding and prediction chain
  sets its path, and was dropped. Not fixed: rx_cdr, where candidates for the next word
  formed one word early would fit but would make a loop-gain write take effect a word later,
  rx_cdr's lock detector and rx_prbs_check (on the pending list).
- **Packed table indexed by two loop variables.** Icarus refused the offset trim's verdict
  table indexed by sampler and count, which Verilator and Yosys took. Fix: a vector local to
  the verdict loop.
- **A fault that reran the whole flow.** The first layout fault, clk_beat constrained with
  the word clock's period, was caught by the beat period row, but the fault run repeats the
  whole flow, over 20 minutes. Fix: the bench checks every port's constraints on the
  synthesised netlist before placement, and the layout fault leaves the edges inputs without
  an input delay, which that check stops.
- **Slip into the word load.** slip is launched on clk_word, which reaches the gearbox some
  400 ps after clk_beat, and missed the word load two beats later by 58 ps at the slow
  corner (design review Y2). A one-hot start position taken on the falling edge of clk_beat,
  half a beat ahead of the load, left 250 ps for the select, and synthesis at the slow
  library missed the half-beat paths by 50 to 135 ps. Fix: the gearbox loads its window
  unshifted, and slip selects the word on the way to the clk_word registers, a single-cycle
  path of the word clock (the same word at every clk_word edge as the old gearbox over
  2,000 words of random data and slips in Icarus).
- **Setup repair without end.** With the setup repair after the tree back on and rx_cdr's
  paths 0.9 ns over, the repair made 1,130 moves in ten minutes for 59 ps and had not ended
  (flow bench at baed198, stopped by hand). Fix: the repair stops after 300 moves.
- **Forwarded clock counted as unconstrained.** check_setup lists clk_word, an output port
  that carries the generated clock clk_word_out, among the outputs without a delay and the
  endpoints without a check. Fix: the constraint count takes an output port as constrained
  when a clock of the session has that port as its source.

Wire loads doubled
------------------

- **Sampler clock short of the rails.** See Clock path: rx_clkbuf's output stage went from 16
  to 48 fins.
- **Aperture step too short with doubled wires.** At ss_hot with every route doubled the
  aperture search's last step lasted 7 ps before the next level started and never reached
  its midpoint at the sampler input, so the model bench and the lane stopped. Fix: the next
  level starts 75 ps after the source edge in place of 58 ps; the aperture at scale 1 is
  unchanged (13.26 ps at ss_hot).
- **Relative run folder.** The CDR loop's cocotb harness runs Icarus from a folder of its own
  and could not find its case file under a relative --run-folder. Fix: the benches resolve
  the folder.
- **Printed edge times stopped the margins.** With doubled clock wires the 10-90% and 20-80%
  edge times of the sampler clock could not be read, and the model, pi and retiming benches
  stopped before their margins. Fix: each prints the clock's swing, leaves out an edge time
  that the clock does not reach, and fails at its end with its figures kept.

Benches and their start
-----------------------

- **Sampler read at its first decision.** The sampler bench read E270 and D180 at their
  first decision after the operating point, which never happens in use. At ss_hot their
  thresholds read 1.5 mV off and the step at the trim's sign change read 2.25 mV against
  0.375 mV nominal. Fix: each trim code's bisection runs in one transient, paused after each
  read and resumed with the next levels, so every read follows a decision of the same sampler
  one period earlier. The sign-change step of seed amber at ss_hot is now 0 and 0.75 mV for
  D180 and E270, and the model point at index 31 that stood in for the anomaly is gone.
- **Trim code changed inside a running transient.** Changing a sampler's trim code inside a
  transient, even in precharge, read the all-magnitude end 0.75 to 2.25 mV lower than a run
  that starts at that code (seeds amber and cedar, ss_hot). The trim capacitors' floating
  plates keep the charge that the moment of the change and the switch's charge injection
  leave them, and only the 1 Gohm shunt and junction leakage restore it. Fix in the bench:
  one code a transient, set at its operating point. rx_offset_cal changes codes while the
  samplers run, so the threshold at a code may depend on the path to it until the plates
  settle. No bench measures that yet.
- **Model end points in a narrower window.** Bisecting the seeds' trim ends in 3 mV windows
  would have saved two steps a seed, but one end at tt lay 1.875 mV from its predicted
  centre, too near the window's edge. Fix: the ends keep 6 mV windows in four steps; only
  the residual at the trim temperature, which never lay more than 1.125 mV from its
  prediction, uses the 3 mV window.
- **.ic on a port or with a parameter level.** An .ic on a subcircuit port seen from inside
  (xdiv_half.q, xsampler_d0.q) is dropped with "IC on non-existent node", because a port has
  no name inside its instance, and a level written as {vdd} after such a node stopped the
  lane with ".ic syntax error". Fix: only nodes inside the cells are held, with numeric
  levels from the corner's vdd, and a lane log that warns of a missing node fails.
- **Operating point lost in one divider phase.** With the dividers and SR latches held, the
  retiming deck in divider phase 2 at tt still found no operating point: the first Newton
  solve went to NaN, and gmin and source stepping failed from there. The flops' closed
  slave latches floated at DC. Fix: the slave node of every retiming flop and rx_clkpin is
  held as well, and `.option noopiter` starts at gmin stepping.
- **Runt first edge merges divider phases.** At ss_hot the first E90 pulse from the operating
  point is a runt (0.44 V of 0.665 V), which discharges a high divider node but cannot
  charge a low one, so two of the four held starts landed in the phases of the other two and
  the bench would have judged two capture alignments. Fix: the bench holds the two starts
  that survive and runs each again with the code and data one period later, and it counts
  the capture alignments and fails unless all four are judged.
- **Subcircuit multiplier for clock pins.** `m=10` on one rx_dff did not load the clock as
  ten instances (17.3 ps against 22.4 ps 20-80% rise at tt), because the multiplier does not
  scale the OSDI devices inside the subcircuit as instances do. Fix: ten instances (now
  rx_clkpin).
- **Sampler decide deck on one clock.** rx_sampler_decide.sp hung its four samplers on one
  clock, so the sampler under test saw four clock pins, and its power line used the vdd node
  vector where a number was needed, so it never printed a power. Fix: each sampler on its
  own lane clock net at its own phase, and v(vdd)[0] in the control block.
- **Longer step limit on the interpolator sweep.** A 4 ps step limit cut a six-code part of
  the pi sweep from 24.1 to 15.1 CPU-s but moved the delays by 0.43 to 0.77 ps and the steps
  by up to 0.2 ps, and 6 ps stopped with "Timestep too small". Fix: the limit stays at 2 ps.
- **Clock path read inside each skew seed.** Reading the clock path from each four-slice
  skew seed run cost more than the one-slice path run it replaced (198 against 179 CPU-s at
  tt), because each seed then ran on for the longest path. Fix: the skew keeps its path run.
- **Interpolator curve read before its mix node settled.** Dropping the settling periods
  from the model's code curve (every fourth code) saved a quarter of its time points, but
  each code was then entered from one held two periods, and at ss_hot the mix node had not
  settled: the curve moved by up to 0.04 ps, the RTL loop's wander on the model rose from
  0.141 to 0.148 UI and the timing margin at ss_hot fell from 0.161 to 0.147 UI, under its
  row (CI's run of 249e9b6, and the same loop rerun on those parameters with the settled
  curve). Fix: the code curve keeps the settling periods, and its delays agree with the
  old curve's within 0.004 ps at ss_hot.
- **Sampler figure split by its own log line.** Run with Python's stdout block-buffered, as in
  a pipe with PYTHONUNBUFFERED unset, the sampler bench's 9.5 kB of figures, more than the
  8 kB buffer, were flushed in one write that stopped before the newline that print adds
  after the last figure, offset_residual_mv. The "worst at" line on stderr landed after the
  number, so sign-off read no offset_residual at any corner (a clean clone's .ci/run at
  5372509 with only PATH and the kit's variables set). Fix: the bench flushes stdout before
  it writes that line.
