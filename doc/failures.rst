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
- **Trim capacitors with no DC path.** An off trim switch left its capacitor plate floating,
  and a MOS varactor with a floating channel gave a singular operating point at ss_cold.
  Fix: each capacitor reaches vss through two series switches (magnitude bit and sign), with
  the local-net capacitance on every plate.
- **Sampler hysteresis.** With the NAND SR latch driven straight from the StrongARM outputs,
  the side that had to flip the latch carried its Miller charge and regenerated slower. The
  sampler then followed its previous decision for inputs of 6 mV at ss_cold
  (benches/blocks/rx_sampler_decide.sp gave 6 wrong decisions of 12). Fix: two small
  inverters on each output ahead of the latch; the same bench gives none.
- **Trim weights not binary.** An off capacitor still reaches vss through its switch's drain
  capacitance and the local net, so small capacitors move the threshold by less than their
  share and large ones compress. Binary capacitors of 0.035 to 0.56 fF gave only 16 mV of
  range. Fix so far: capacitors set from the trim bench (0.2 to 1.45 fF), giving +-36 mV at
  tt (benches/blocks/rx_sampler_trim.sp). The range and the largest step are still short of
  the plan's +-40 mV and 1.5 mV, the range is only 28 mV at ss_cold, and at ss_hot full
  scale (code 63) gives no correction at all. These stand on the pending list.

Clock path
----------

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
- **Flop characterisation with no supply.** signoff's netlist file ends without a newline,
  so the first line of the characterisation deck joined the last .include and the flop ran
  with no supply; the lane stopped in its retiming step at every corner. Fix: the bench
  library ends the header and the netlist with a newline.
