Channel model
=============

The channel is our own coupled RLGC model of the lane from the bench driver to the receive
pins: a package substrate route followed by a short board trace, both edge-coupled
striplines of 100 ohm differential impedance. It is the subcircuit rx_channel in
benches/parts/channel_rlgc.sp, with ground at node 0.

::

   .subckt rx_channel in_p in_n out_p out_n

The pads, ESD and termination are not part of it, because rx_term models them at the pins.
The model is board and package, so its resistors and capacitors carry no res_spread or
cap_spread and the die corners leave it unchanged. No compliance with any standard channel
is claimed.

Geometry
--------

.. list-table::
   :header-rows: 1

   * - Segment
     - Length
     - Trace
     - Dielectric constant
     - Loss tangent
   * - Package substrate route, build-up dielectric
     - 23 mm
     - 20 um wide, 15 um copper
     - 3.4
     - 0.006
   * - Board trace, FR-4 class laminate
     - 150 mm
     - 100 um wide, 17.5 um copper (half ounce)
     - 4.0
     - 0.020

Both segments have 50 ohm odd-mode and 60 ohm even-mode impedance, so the coupling is
loose. The conductor resistance at 8 GHz is estimated from the surface resistance of copper
(23 mohm per square) over the strip's perimeter, times 1.5 for current crowding and the
return planes, and on the board times 1.3 more for foil roughness. The board length was set
so that the continuous line loses 8.0 dB at 8 GHz.

RLGC per unit length
--------------------

Values are per conductor. L and C are the coupled matrices (self and mutual) at 8 GHz.
The odd mode sees Ls - Lm and Cg + 2 Cm.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Package route
     - Board trace
   * - Ls, Lm
     - 338.3, 30.8 nH/m
     - 366.9, 33.4 nH/m
   * - Cg, Cm
     - 102.5, 10.3 pF/m
     - 111.2, 11.1 pF/m
   * - R at DC
     - 57.3 ohm/m
     - 9.83 ohm/m
   * - R at 8 GHz
     - 500 ohm/m
     - 190 ohm/m
   * - G at 8 GHz (odd mode)
     - 0.037 S/m
     - 0.134 S/m
   * - Delay
     - 6.15 ps/mm
     - 6.67 ps/mm

The series internal impedance is Rdc sqrt(1 + j f/fd), which is causal, rises as the root
of frequency above fd (53 MHz on the package, 10.7 MHz on the board) and carries the
internal inductance with it. The dielectric follows a wideband Debye law with a constant
loss tangent from 1 kHz to 1 THz, so G rises with frequency and the capacitance falls
slightly.

At 8 GHz the conductors account for 3.5 dB (1.0 dB on the package, 2.5 dB on the board)
and the dielectric for 4.6 dB (0.2 dB and 4.4 dB), which is 43% skin loss and 57%
dielectric loss.

Ladder and delay line
---------------------

We take the flight delay out of the line, fit a short ladder to the loss that remains, and
put the delay back as lossless T lines behind the ladder. The ladder is four sections in T
form (a half series branch at each end, three full series branches and four shunt nodes),
with the values for the whole 173 mm shared out by section.

Each series branch of each conductor is an inductor (mutually coupled to its twin with
k = 0.0909), the DC resistance and four parallel R-L pairs in series. Each shunt node has a
capacitor to ground, four series R-C branches to ground, and a coupling capacitor to the
other conductor. The whole-line values are these.

.. list-table::
   :header-rows: 1

   * - Branch
     - Values for the whole line, per conductor
   * - Ladder inductance and capacitance (odd mode)
     - 0.4955 nH and 0.2302 pF, so the ladder holds about 30 ps of the delay
   * - DC resistance
     - 2.792 ohm
   * - Skin R-L pairs (pole)
     - 2.233 ohm, 7.107 nH (50 MHz); 15.26 ohm, 3.368 nH (0.72 GHz);
       44.37 ohm, 0.679 nH (10.4 GHz); 371.4 ohm, 0.394 nH (150 GHz)
   * - Dielectric R-C branches (pole)
     - 957.3 ohm, 0.554 pF (0.3 GHz); 203.1 ohm, 0.440 pF (1.78 GHz);
       36.39 ohm, 0.415 pF (10.5 GHz); 4.615 ohm, 0.551 pF (62.6 GHz)
   * - T lines
     - 1.112 ns, two to ground at 60 ohm and one between the conductors at 600 ohm

The branch values were first fitted by non-negative least squares to the continuous line's
resistance and conductance from 50 MHz to 40 GHz, with the poles fixed. The ladder's
inductance and capacitance, one scale on the skin branches and one on the dielectric
branches and the top dielectric pole were then tuned together so that the ladder and T
lines follow the continuous line. The tuning lowered the skin branches by 4% and the
dielectric branches by 8%, which makes up for the lumping. The result stays within 0.12 dB
of the continuous line from 50 MHz to 20 GHz, and within 0.02 rad in phase once the
delay is aligned.

The dielectric branches carry the odd-mode admittance and go to ground only, so the even
mode sees about 20% more dielectric loss than the line would. The lane drives the channel
differentially and the termination's centre tap is decoupled, so we accept this.

The three T lines make a coupled lossless pair: even mode sees the 60 ohm lines alone and
odd mode sees 60 ohm in parallel with half of 600 ohm, which is 50 ohm. They use rel=10.
LTRA stalls in transient, and TXL and CPL give no valid .ac in ngspice, so none is used.

The ladder adds about 150 linear unknowns (nodes and inductor currents) to a deck. A 25 ns
transient of the channel alone with a 1 ps step takes about 1.2 s.

Results
-------

The channel bench (benches/channel.sp) drives the channel from 50 ohm per side and loads it
with 50 ohm per side, runs .ac at 8 GHz and prints the magnitude of Sdd21 in dB as loss_db. It includes
the model as ``$ROOT/benches/parts/channel_rlgc.sp``. signoff expands $ROOT and puts the
file into the deck it runs, and ngspice expands it from the environment when the project's
runner runs the deck with ROOT set.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Differential insertion loss at 8 GHz, pads excluded
     - 8.006 dB
     - signoff sim signoff/rx.toml channel --corner tt
   * - Differential loss at DC
     - 0.24 dB (2.792 ohm per conductor)
     - .ac sweep of the pulse check below
   * - Group delay at 1 GHz, 8 GHz, 16 GHz
     - 1158, 1140, 1134 ps
     - same sweep
   * - Pulse response peak after the launched pulse's centre
     - 1155 ps
     - same sweep, inverse FFT
   * - Main cursor
     - 141.6 mV
     - transient and inverse FFT
   * - Pre-cursor, first to third post-cursor
     - 3.8 mV; 32.0, 11.6, 6.8 mV
     - transient and inverse FFT

The cursors are for a one-UI pulse (62.5 ps between 50% points, 15 ps edges) launched at
225 mV, half of the driver's 0.45 Vppd, into 100 ohm with no pad capacitance. They are the
cursors of the bipolar signal, so the worst-case eye is twice the main cursor less twice
the sum of the others.

Pulse response check
--------------------

benches/lib/channel_response.py reads the .ac result written by ngspice's wrdata and
forms the pulse response by inverse FFT of Sdd21 times the spectrum of the trapezoid pulse.
The sweep runs from 50 MHz to 100 GHz in 50 MHz steps, the DC bin is extrapolated from the
first two points and the spectrum is zero-padded to a 0.25 ps step. tests/test_channel.py
runs the channel in ngspice with that sweep and with a transient of the same pulse (0.5 ps
step), and requires the two to agree within 0.5% of the main cursor on the main cursor,
the pre-cursor and the first post-cursor, and within 1 ps on the peak time. They agree
within 0.005% and on the same 0.25 ps sample. The module's own tests use an ideal RC
low-pass (20 ps) whose pulse response is known in closed form, unequal peaks in both
orders, and missing, garbled, short and non-linear sweep files, which must raise.

doc/plots/channel_loss.png shows the loss to 20 GHz against the continuous line and the
pulse response from both methods. scripts/plot_channel.py makes it.
