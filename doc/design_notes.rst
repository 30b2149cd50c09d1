Design notes
============

Each entry is a failure met while designing WURCH, with its cause and the change that fixed it.

Deep n-well junction on a signal node
-------------------------------------

The first cut of the second conditioning stage gave about 10 uA of current error at its
followers, 25 mV between inb and inbt, and a transient that stopped on "timestep too small".
The kit's p-well to deep n-well diode, given its area in um2, gets a series conductance near
1e11 S. Entering the junction as an equivalent perimeter with a token area cleared the error,
but a droop bench with two instances of the circuit then took 0.5 ps steps and 24 Newton
iterations a step, and 80 ns of it ran for minutes. A lone diode of this model driven by a sine
needs 5 to 40 iterations a step at any split of area and perimeter. The diodes are therefore
out of the netlist. The junctions of the inb and inbt followers enter ``wurch_wires`` as
estimated loads of 80 fF to avdd, and those of the second-stage pair, whose pole lies above
600 MHz, are left out. The n-well diodes of the PMOS wells, with their anode on avss, solve
normally and stay.

Gate-drain overlap of the wide copy-chain pairs
-----------------------------------------------

ngspice reports about 1 fF of gate-drain capacitance for a wide 5 V pair, but the gate currents
of a transient show about 0.2 fF/um of overlap. With 200 to 300 um pairs this overlap gave 3 ns
of lag, and through a cascode gate line shared by both sides a further 2 to 3 ns on the
reference side. The pairs were narrowed, each side got its own cascode leg, and a MIM
capacitor across the degeneration resistor adds a lead. The lead moves more with the corner
than the lag that it cancels, which leaves about 2 degrees of phase spread.

Headroom of the copy chain when hot
-----------------------------------

At 125 C the in-side invert device fell below 0.1 V of margin with slow or typical transistors
and high resistors, and the second-stage pair did the same at ss, 3.0 V. The invert loads were
set to 8 units with 83 uA tails, both conditioning stages to 95 uA tails, and the cascode drop
to 29.5 kohm.

Slow phi fall bends the pedestal
--------------------------------

The plan asked for a 0.15 ns phi fall. With ideal gate-drive ramps, the pedestal bends more
as the fall slows: at ff, going from 30 to 120 ps raised its curvature from 2.2 to 9.2 mV/V2,
about -55 dBc. ss prefers a slower edge (best near 70 ps) while the inverters are slowest at
ff, so the phi path was sized for 30 to 45 ps at every corner.

Wide sampling PMOS at ff
------------------------

A PMOS as wide as the NMOS sits at threshold near in = 1.3 V at ff and 125 C, and its channel
charge bent the pedestal to about -51 dBc at the hold node. At 20 um out still reached only
-57 dBc. The PMOS of all three gates is now 4 um, which also covers ff at 3.0 V.

Follower curvature at L = 0.5 um
--------------------------------

Channel-length modulation at low out voltages gave the buffer follower 2.4 mV/V2 of curvature
at ff. At L = 1 um (320 um wide) it is under 1 mV/V2.

False droop from a bench that started in hold
---------------------------------------------

The first droop bench started with clk low, and the bias recovering from the first track edge
read +5 uV/ns at ff. The droop bench now starts settled in track and holds once.

Buffer bias kicked through its cascode
--------------------------------------

A 1200 um cascode over a 2 pF filter let each step of out jolt the mirror gate, and droop read
-12 uV/ns at ff. The cascode is 600 um and the filter 8 pF, which gives -2.6 uV/ns. The filter
settles with a time constant of about 1.4 us. With 60 clocks before the record, the held
samples still drifted enough to put a -65 dBc spur in bin 1, so the sim bench now runs 100.

Held-sample SFDR and the solver tolerance
-----------------------------------------

The first whole-circuit run read 45 dBc at typical, all of it second harmonic, while the track
path alone read 72 dBc. The difference was ngspice's default reltol of 1e-3, which leaves a
charge error at each hold edge that follows the signal. At reltol 1e-4 with vntol 1e-7 and
abstol 1e-13 the track path reads the same 72 dBc as at 1e-5, and the sim bench runs there.
