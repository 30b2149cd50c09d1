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

Buffer without memory
---------------------

With the cascode on the filtered gate, the first held sample after a full-scale step sat 7.6 mV
low at tt and took about 90 samples to come within half an LSB. A bypass capacitor on the shared
gate does not help, because the kick charges the gate by Q / C and decays in R C, so the area of
the error (Q / g) is the same for any C. A first cut that kept one gate but fed the filter from
the cascode's own diode tripled the memory, since the filter then sat on the kicked node.

The cascode gate (``icascode``) now comes from a leg of its own, 120 uA from twelve copies of
the buffer's bias sink into a stacked diode pair at six times the reference's width, which
settles the gate in about 1 ns. The source device keeps the 150 kohm and 8 pF filter, and
nothing but its own overlap to ``mid`` reaches that node. The filter was kept at its size.
The bias mirrors give 46.4 uV of the 73.8 uV of output noise in hold at tt (noise bench,
``noise_bias_uv``, unchanged by the new leg), so a smaller capacitor would pass more of the
reference leg's noise into a figure that is already near kT/C. A smaller filter was not run. ``icascode`` is a port of ``wurch_core`` and of ``wurch_bias``, joined inside
``wurch``, so the ports of WURCH are unchanged.

At out = 2.56 V (ss, 3.0 V, -40 C, in at 1.3 V) the source device sits at the edge of triode
(vsd 0.20 V against vdsat 0.23 V) and the cascode is saturated (vsd 0.23 V against vdsat
0.09 V), from an operating point of the buffer alone. On the schematic the droop bench at ff
read 3.68 uV/ns against 2.53 before the change, the rise being the cascode gate's recovery from
the pedestal kick inside the droop window. On the extracted core (``signoff sim
signoff/wurch.toml droop --corner ff_3v6_125``) it reads 6.45 uV/ns against the limit of 10.

The step bench on the extracted core (``signoff sim signoff/wurch.toml step``) gives a first
held sample 0.123, 0.120 and 0.139 mV from a circuit held at the final level at tt, ss and ff,
and every sample within half an LSB from the first. The schematic gives 0.044 to 0.051 mV. The
rest decays with the 1.2 us of the source filter, which ``mid`` still kicks through the
source device's overlap, about 4 % a sample.

With the kick gone, the 100 settling clocks of the sim benches were cut to 20. On the record of
a 228-clock sim run at tt on the extracted core, every window of 128 samples from clock 5 to
clock 100 reads SFDR within 0.25 dB of the others (75.13 to 75.35 dBc at 3.3 V, 67.08 to
67.13 dBc at 3.0 V), and the 20-clock window reads 75.217 dBc against 75.215 dBc from clock 100.

Power-down
----------

With pd high every mirror gate sits on its off rail: the mirror line of ``wurch_bias`` leaves the
reference diode through a switch and is pulled to avss, and the PMOS gate lines (the invert
tails and cascodes, the conditioning stages, ``ibuf`` and ``icascode``) are pulled to avdd. The
reference diode keeps the 10 uA of ibias, so the pin stays at its level (the powerdown bench
reads it within 0.02 mV of its level awake). The clock input stage is a NAND with pdb, so phi
stays low whatever clk does, and out is clamped to avss.

The bias first kept the 300 kohm and 1 pF filter on the buffer's sinks. On the schematic at tt
the noise bench gave 46.2 uV of bias noise with it and 40.0 uV without it (``noise_bias_uv``), the
filter's own kT/C being larger than what it removed, so it was taken out, and with it a node that
power-down would have had to restore.

Filter bypass after wake-up
---------------------------

The source device's gate sits behind 150 kohm and 8.6 pF (1.3 us). Starting from avdd it would
need about ten time constants to come within 0.1 mV, so a PMOS switch shorts the resistor in
power-down and for a fixed time after pd falls. Four cuts failed before the present one, each on
the schematic with the internal nodes of the wakeup deck saved:

- The switch with its well on avdd was too weak once the gate neared its level, because of the
  body effect, and the gate was still 22 mV off 0.5 us after pd fell at tt. Its well is now on
  ``ibuf``, its source.
- Lifting the switch gate to avdd after it turned off coupled about 2 V through its overlap onto
  the 8.6 pF, 0.3 to 0.4 mV at the gate. A dummy of three eighths of the switch's width, switched
  the other way once the switch is off, takes back most of it.
- Lifting the switch gate from ``icascode`` kept the swing small but drew the lift current from
  the cascode leg, and at ff the gate kept 0.8 mV of that dip when the switch opened. The lift
  now comes from avdd through a small copy of the cascode leg's current.
- Feeding the filter from ``icascode``, with the 40 uA leg removed, woke in 0.45 us at tt, but the
  cascode's overlap then kicked the filtered node: the step bench read 0.086 to 0.127 mV against
  0.039 to 0.044 mV with a leg of its own. The source's filter keeps its own leg, now 40 uA so
  that it slews 8.6 pF in about 0.3 us.
- With a 0.3 pF timer the switch opened at ss while the gate was still 2 mV off, and the wake-up
  took 2.2 us. The timer capacitor is 0.8 pF, and the switch opens near 1.0 us at every corner.

Wake-up budget
--------------

A held sample is good to half an LSB (0.39 mV) once the buffer's current is right to about
0.3 %, which is about 0.4 mV on the source device's gate. The table gives each node that must
recover after pd falls, on the schematic with the internal nodes of the wakeup deck saved.

.. list-table::
   :header-rows: 1

   * - Node
     - Start
     - Recovery
     - Left at the sample that meets half an LSB
   * - mirror line and the 10 uA sinks
     - avss
     - charged by the pin's 10 uA, within 1 mV by 0.2 us
     - below 0.01 mV
   * - ``icascode`` (120 uA leg, cascode gate)
     - avdd
     - 1 ns once the sink is up, within 0.1 mV by 0.3 us
     - below 0.01 mV
   * - copy chain bias lines (1 pF on 10 uA diodes)
     - their rails
     - slew about 0.1 us, then 15 ns
     - below 0.01 mV at inb
   * - ``ibuf`` and the source's gate, bypass closed
     - avdd
     - slew about 0.3 us at 40 uA, then about 60 ns
     - 0.01 mV at the gate at tt, 0.4 mV at ss, below 0.01 mV at ff, when the bypass opens
   * - source's gate, bypass open
     - the above, plus the bypass's charge injection
     - 1.3 us
     - 0.3 to 0.5 mV at the gate, 0.15 to 0.25 mV at out, decaying

The switch opens when the timer trips, 0.95 to 1.0 us after pd falls. The wake-up time is set by
the recovery of ``ibuf`` with the bypass closed, and the bypass's injection then leaves the
held samples 0.12 to 0.25 mV off, inside the 0.39 mV. On the schematic the wakeup bench read
0.55, 0.70 and 0.50 us at tt, ss and ff, and on the extracted core 0.60, 0.70 and 0.55 us
(``signoff sim signoff/wurch.toml wakeup powerdown``). The margin is thinnest at the bypass's
opening at ff: the model's own wake-up deck, on a DC input of 0.9 V, reads 1.05 us there,
because the opening's step of about 0.35 mV at out crosses the 0.39 mV band at that level.

Held-sample SFDR and the solver tolerance
-----------------------------------------

The first whole-circuit run read 45 dBc at typical, all of it second harmonic, while the track
path alone read 72 dBc. The difference was ngspice's default reltol of 1e-3, which leaves a
charge error at each hold edge that follows the signal. At reltol 1e-4 with vntol 1e-7 and
abstol 1e-13 the track path reads the same 72 dBc as at 1e-5, and the sim bench runs there.

Coupling of the generator's source and drain straps
---------------------------------------------------

The PDK's Magic generator puts metal1 on every source and drain strip of a multi-finger device
by default, and Magic extracts 0.556 fF a finger between the strips of a 6/0.5 um
nfet_g5v0d10v5, 5.6 fF for the ten fingers of a sampling NMOS. That alone would put the raw
feedthrough near -46 dB and the cancelled figure within 2 dB of the limit at ff. The gates are
therefore drawn with a gate-tied metal1 comb, 0.14 um wide, over the middle of every finger
between the strips. The comb joins the two rows of gate contacts, so it also straps the gate.
The source and drain straps cross the fingers on metal2 near opposite ends of the strips.
Extraction of the core (``signoff run signoff/wurch_core.toml``) gives 3.31 fF from in to hold
and 3.27 fF from inb to hold, PMOS included. The local-interconnect strips alone account for
about 2.2 fF of that.

MIM spacing to the hold riser
-----------------------------

The first placement ran the hold riser on metal3 within 0.5 um of the hold capacitor's metal3
bottom plate, which breaks the 1.2 um spacing between a MIM bottom plate and other metal3 and
the 1.34 um spacing from the capacitor layer. The capacitor was moved west and flipped, so
that its bottom-plate contact strip faces away from the riser, and hold reaches the top plate
on metal4 from above.

Filter capacitor larger than the MIM generator
----------------------------------------------

The generator draws cap_mim_m3_1 up to 30 x 30 um, and the buffer's mirror-gate filter was a
single 63 x 63 um capacitor in the schematic. It is now nine 21 x 21 um units in parallel (8.08
pF against 7.99 pF), in the schematic and in the layout.

Mirror ratio and finger width
-----------------------------

The buffer's current source was drawn with 30 um fingers to keep the extracted device count
down, while its reference has 5 um fingers. The two fall in different model bins, and the
copy ratio moved from 15.0 to 15.4 over the corners to 13.8 to 15.3. The buffer current
moves with it by up to 8 % at the worst corner, which the bandwidth and droop rows absorb.
With power-down the reference leg carries 40 uA in 10 um fingers, and the source is 7.5 times
its width.

Run time of the extracted circuit
---------------------------------

Magic extracts one device a finger, so the whole circuit grew from 58 to 183 MOS, and one sim
run of both tones took 18 min at tt with other runs sharing the machine. The 9.53125 MHz tone
is now a bench of its own (sim_9m5), and the mid-rail sampler and the null case moved from the
feedthrough bench to feedthrough_reference, so that each of the 30 mismatch samples simulates
one circuit.

Phi edge after extraction
-------------------------

The drawn clock sharpener slowed the phi fall from 33 to 40 ps on the schematic to 43 ps at tt,
46 ps at tt and 3.0 V and 52 ps at ff in the whole circuit, and 57 ps at ff and 3.0 V. Removing
all of phi's routing would have gained under 1 ps, so the cause is the extracted devices' own
strap and junction capacitance on a2 and phi. The a2 rise limited the fall: xa2p went from 60
to 140 um, xa1n from 20 to 30 um to drive it, and xa3p from 30 to 20 um to unload a2. xb1n
went from 2.5 to 3.3 um, because the drawn b1 net had moved the skew from 4 to 19 ps. The sim
bench now reads a fall of 29 to 44 ps and a skew of 7 to 17 ps at every corner and at ff and
3.0 V.

With the sim bench's reltol of 1e-4, the faster edge moved SFDR at 1.09375 MHz from 75.0 to
68.2 dBc at tt, where the largest spur became the fourth harmonic, and from 72.1 to 68.0 dBc at
ff and 3.0 V. ss went from 63.7 to 62.3 dBc and ff from 62.0 to 63.2 dBc, both set by the
second harmonic. Every SFDR row keeps at least 4 dB of margin.

SFDR tolerance on the extracted core
------------------------------------

The sim bench's reltol of 1e-4 was chosen on the schematic, where it read the same as 1e-5. On
the extracted core it does not settle the figure. Reruns of the sim bench outside CI, with only
reltol changed (``signoff sim`` of a copy of the deck at each corner), read:

============  ========  ========  ========
reltol        tt        ss        ff
============  ========  ========  ========
1e-4          68.2      62.3      63.2
5e-5          76.4      61.2      68.9
2e-5          75.8      61.7      68.5
============  ========  ========  ========

in dBc, with the resized clock. ff at 3.0 V read 77.0 dBc at 2e-5. The spurs read at 1e-4 were
mostly solver error, and in both directions. A run at 2e-5 took 9 to 10 minutes of one thread,
about as long as at 1e-4, so the sim and sim_9m5 benches now run at 2e-5. The real-number
model, fitted at each corner from block runs, gives 73.5, 61.3 and 68.9 dBc on the same record.

Merged extraction and the SFDR scatter
--------------------------------------

``make layout-extract`` extracts the core flat in Magic and merges its parallel fingers into one
instance each with m and mult set to the finger count (``layout/merge_fingers.py``), 190 MOS
fingers into 45 instances. mult enters only the PDK's mismatch terms, so the 30 mismatch samples
keep one draw a finger. Kit resistors stay separate, because ngspice applied m on a
res_high_po_0p35 instance only when another res_high_po instance in the deck carried m. Every
bench of ``signoff/wurch.toml`` simulates the core from this netlist (``extracted`` in the cell's
entry), and signoff matches it against the schematic and against its own extraction's
capacitance before it runs.

On the first version the merged netlist read SFDR 0.86 dB away from signoff's extraction at tt,
above a bar of 0.5 dB, and was set aside. That bar lies inside the scatter that the solver's
tolerance alone gives, so the merge is now judged against that scatter at tt_3v3_25 and
ss_3v0_m40. Both feedthrough benches must agree within 0.1 dB, and SFDR on the merged netlist at
reltol 1e-5 must lie no further from signoff's extraction at 1e-5 than that extraction's figures
at 1e-5 and 2e-5 lie from each other.

The runs below were made one bench and one corner at a time. Runs of ``signoff/wurch.toml``
took it as it was at commit b9c5e7a, before the change, except run t, which took it after.
``own.toml`` and ``merged.toml`` are throw-away configurations that include the limits file and
list the cells of ``signoff/wurch.toml``, ``merged.toml`` with ``extracted`` set. Their sim
benches are copies of the sim decks with only reltol changed: ``sim`` at 1e-5 in both,
``sim_2e5`` at 2e-5 in ``merged.toml``, and ``sim_9m5`` at 1e-5 in ``own.toml`` and at 2e-5 in
``merged.toml``. ``merged.toml`` also lists the two feedthrough decks as committed. Every run took ``--samples 0 -j 1``, and the sim runs took the corner's own
supply (``--at vdd=3.3`` at tt and ``--at vdd=3.0`` at ss). CPU time is the user time of the whole
``signoff sim`` command from ``/usr/bin/time -v``, with ngspice on one thread.

=====  ===============================================  ===========  =======
Run    ``signoff sim`` of                               Corner       CPU (s)
=====  ===============================================  ===========  =======
a      ``signoff/wurch.toml sim``                       tt_3v3_25    447
b      ``signoff/wurch.toml sim``                       ss_3v0_m40   489
c      ``own.toml sim``                                 tt_3v3_25    450
d      ``own.toml sim``                                 ss_3v0_m40   494
e      ``merged.toml sim``                              tt_3v3_25    162
f      ``merged.toml sim``                              ss_3v0_m40   177
g      ``merged.toml sim_2e5``                          tt_3v3_25    160
h      ``merged.toml sim_2e5``                          ss_3v0_m40   174
i      ``signoff/wurch.toml feedthrough``               tt_3v3_25    53
j      ``signoff/wurch.toml feedthrough``               ss_3v0_m40   55
k      ``signoff/wurch.toml feedthrough_reference``     tt_3v3_25    114
l      ``signoff/wurch.toml feedthrough_reference``     ss_3v0_m40   113
m      ``merged.toml feedthrough``                      tt_3v3_25    21
n      ``merged.toml feedthrough``                      ss_3v0_m40   24
o      ``merged.toml feedthrough_reference``            tt_3v3_25    31
p      ``merged.toml feedthrough_reference``            ss_3v0_m40   34
q      ``signoff/wurch.toml sim_9m5``                   ss_3v0_m40   530
r      ``own.toml sim_9m5``                             ss_3v0_m40   460
s      ``merged.toml sim_9m5``                          ss_3v0_m40   151
t      ``signoff/wurch.toml sim_9m5``, after            ss_3v0_m40   160
=====  ===============================================  ===========  =======

======================================  ===========  ===========  ==========  =======
Figure                                  Corner       Signoff's    Merged      Runs
                                                     extraction
======================================  ===========  ===========  ==========  =======
feedthrough_db (dB)                     tt_3v3_25    -81.952      -81.952     i, m
feedthrough_out_db (dB)                 tt_3v3_25    -79.803      -79.803     i, m
feedthrough_ac_db (dB)                  tt_3v3_25    -79.77       -79.77      i, m
copy_gain_db (dB)                       tt_3v3_25    0.154        0.154       i, m
copy_phase_deg (degrees)                tt_3v3_25    -1.418       -1.418      i, m
feedthrough_nocancel_db (dB)            tt_3v3_25    -51.381      -51.381     k, o
feedthrough_floor_db (dB)               tt_3v3_25    -135.48      -135.48     k, o
feedthrough_db (dB)                     ss_3v0_m40   -70.024      -70.024     j, n
feedthrough_out_db (dB)                 ss_3v0_m40   -69.597      -69.597     j, n
feedthrough_ac_db (dB)                  ss_3v0_m40   -68.785      -68.785     j, n
copy_gain_db (dB)                       ss_3v0_m40   1.136        1.136       j, n
copy_phase_deg (degrees)                ss_3v0_m40   0.334        0.334       j, n
feedthrough_nocancel_db (dB)            ss_3v0_m40   -52.202      -52.202     l, p
feedthrough_floor_db (dB)               ss_3v0_m40   -141.24      -141.24     l, p
sim sfdr_dbc at 1e-5 (dBc)              tt_3v3_25    73.748       75.035      c, e
sim sfdr_dbc at 2e-5 (dBc)              tt_3v3_25    76.573       78.294      a, g
sim sfdr_dbc at 1e-5 (dBc)              ss_3v0_m40   60.792       61.131      d, f
sim sfdr_dbc at 2e-5 (dBc)              ss_3v0_m40   62.156       60.865      b, h
sim_9m5 sfdr_dbc at 1e-5 (dBc)          ss_3v0_m40   57.588       57.868      r, t
sim_9m5 sfdr_dbc at 2e-5 (dBc)          ss_3v0_m40   58.056       57.562      q, s
======================================  ===========  ===========  ==========  =======

Every feedthrough figure is equal to the last printed digit at both corners, and at ff too
(-66.771 dB both ways). At reltol 1e-5 the merged SFDR lies 1.29 dB from signoff's extraction
at tt, inside the 2.83 dB between that extraction's two tolerances, and 0.34 dB from it at ss,
inside 1.36 dB. The merged netlist was therefore adopted. It runs the sim bench 2.8 times
faster, and at 1e-5 in the same time as at 2e-5, so both sim decks now run at reltol 1e-5, and
the sim run at ss takes about 3 minutes of one thread.

SFDR at 9.53125 MHz at ss sits on the 58 dBc of its stretch row, and the four runs put it on
either side within 0.5 dB, as the tolerance and the netlist change. With the sim decks at 1e-5 it
reads 57.87 dBc, and the row is listed in ``signoff/pending``.

Second harmonic at ss
---------------------

At ss_3v0_m40 the SFDR at 1.09375 MHz settles near 61.7 dBc, short of the stretch row's
64 dBc, and the spur is the second harmonic. The real-number model fitted at that corner reads
61.3 dBc. With one column of its table replaced by a straight line at a time (``model/what_if.py``
on the model bench's run folder), the figure rises to 75.9 dBc when the pedestal charge is made
linear and to 62.7 dBc when the buffer's transfer is, and no other column moves it by more than
0.1 dB. The pedestal charge falls in slope by about 10 % from 0.5 to 1.3 V. At ff the buffer sets
the second harmonic instead (82.4 dBc with its transfer made linear).

Four changes were tried, each as an edit of the extracted core's netlist refitted and run through
the model by ``model/what_if.py --edit`` at ss and at ff, before any redrawing:

=====================================================  ==========  ==========  ===================
Change                                                 ss (dBc)    ff (dBc)    pedestal at 0.9 V, ss
=====================================================  ==========  ==========  ===================
none, as drawn                                         61.3        68.9        -96.6 mV
half of the phi pull-down fingers, for a slower fall   62.0        66.5        -96.4 mV
sampling PMOS of 8 um in place of 4 um                 61.5        65.2        -94.4 mV
half-size NMOS on phib, source and drain on hold       60.6        74.5        -24.4 mV
hold capacitor 1.5 times (1.99 pF at ss)               61.5        76.0        -68.1 mV
hold capacitor twice (2.55 pF at ss)                   61.8        79.8        -52.5 mV
=====================================================  ==========  ==========  ===================

The compensating NMOS removes three quarters of the pedestal but not its bend at ss, where the
second harmonic gets slightly worse.

The larger hold capacitor was scaled 1.5 and 2 times by ``model/what_if.py --hold-scale``, which
also refits the gate couplings and reruns both track bandwidth decks on the edited core. These
runs used the first-version buffer. The hold node then carries 1.99 and 2.55 pF at ss against
1.43 pF. The pedestal falls nearly as the inverse of the capacitance, but its bend does not. A
larger capacitor takes a larger share of the channel charge, and the curvature of that charge
grows from -5.4 to -7.7 fC/V2 at twice the capacitor, so the pedestal's curvature falls by only
2 dB and SFDR at 1.09375 MHz gains 0.4 dB. The longer track lag costs 3.1 dB at 9.53125 MHz at
ss (55.2 dBc, below the 58 dBc of that row). The track bandwidth stays at 243 MHz or more at ss
and 227 MHz or more at ff, since the buffer and its load set most of it. At ff the bend of the
pedestal opposes the buffer's second harmonic, and SFDR rises to 79.8 dBc. The wiring of a larger
drawn plate is not in the estimate.

None of the four reaches 64 dBc at ss. Two cost SFDR at ff and the larger capacitor costs it at
9.53125 MHz at ss, so the core stays as drawn and the stretch row stays unmet at ss.

Copy that leads at ss
---------------------

The model first took the copy as a pure delay, inb = -g in(t - tau), and refused a negative
tau. Fitted at ss_3v0_m40, the copy leads the input by 0.34 degrees at 9.53125 MHz, so tau is
-92 ps and the table was refused. A negative tau now delays the sampling gate's term by -tau
instead, which keeps the model causal and gives the same residual at the tone. The model's
tests hold a leading and an uninverted copy against the residual formula.

Tolerance of the datasheet's transient benches
----------------------------------------------

At ngspice's default tolerances the held sample of the transfer bench at 0.9 V sat 8 to 15 mV
away from a run with 10 ps steps at reltol 1e-5, and at reltol 1e-4 it still scattered by
0.2 mV from sample to sample. The transfer, step and powerup benches run at reltol 1e-5 with a
0.5 ns step limit, which agrees with the 10 ps run within 0.03 mV.

With the copy bias, the powerup bench at tt and reltol 1e-5 left its settled held samples
scattering by 0.111 mV over the last 40, above the 0.1 mV that its reader takes as settled, so
``make characterise`` printed no settling time there. At reltol 2e-6 (``signoff sim`` of the deck
at tt, 431 s of one thread) the samples settle, and the bench reads 1.65 us, as before the copy
bias. The powerup bench now runs at 2e-6.

Repeated times in wrdata records
--------------------------------

ngspice prints 10 digits in wrdata by default, so two time points 1e-16 s apart near a
breakpoint print as the same time, and the record reader refuses the record. The first power-up
run at ss failed so. The transient decks of the datasheet set ``numdgt=15``.

Crossings
---------

Before the core was drawn, ``make crossings`` on the schematic found every block working at
every crossing. Its only misses were phi falls of 47.6 ps at ss, 3.0 V, 125 C and 45.0 ps at
ff, 3.0 V, 125 C, against the 45 ps that the pedestal curvature allows. The copy gain spanned
-1.43 to +1.35 dB and the phase -3.2 to +0.6 degrees, droop was at most 2.4 uV/ns and bandwidth
at least 226 MHz. With the drawn core and the resized phi path, ``runs/crossings.txt`` holds the
same benches on the extraction. The phi fall is 46.0 ps at ss, 3.0 V, 125 C and at most 44 ps
elsewhere. A sim run at that crossing (``signoff sim signoff/wurch.toml sim --corner ss_3v0_m40
--at vdd=3.0 --at temp=125``) gives 66.98 dBc and a fall of 46.3 ps, so the slower edge costs no
row there and the case is not kept as a row.

Copy gain that tracks the resistors
-----------------------------------

The copy's gain is the product of RL / (RS + 2 / gm) over three stages, and with tails mirrored
from the constant ibias each gm x RS moved by about 25 % each way over the corners, so the copy
gain read +1.14 dB at ss and -1.28 dB at ff. The tails of all three stages now come from a
constant-gm cell (``wurch_gm``), a beta multiplier whose gm is set by eight units of the chain's
own res_high_po resistor. The PMOS pairs run at the current density of the cell's diode, so
their gm x RS is a ratio of device widths and unit counts. The second stage's NMOS pair takes the
same current, so its gm x RS also follows the resistors but moves with the ratio of the two
mobilities.

A constant gm alone moves every load's drop with the cell's current, which spans 0.73 to 1.46
times its tt value over the corners and crossings. Each load node therefore gets a make-up
current that returns the load to its ibias current. In the PMOS stages a fifth of the tail
current is taken back out through an NMOS on the load node, and a cascoded PMOS puts back the
load's ibias current less four fifths of the tail, from a line that subtracts the two in the
bias. In the NMOS stage half of the tail current comes in at the top through a long PMOS, and a
cascoded NMOS takes out the load's ibias current less half the tail. Over the corners and the
crossings the loads carry 76 to 87 uA (invert), 91 to 100 uA (first conditioning stage) and 92 to
101 uA (second), against 83, 95 and 95 uA at tt before (``invert_load_ua``, ``first_load_ua`` and
``second_load_ua`` of the copy bench in ``make crossings``).

The figures of the cuts that were replaced below come from decks on the cell or the chain alone,
run at the corners and crossings while designing, which are not kept in the tree. The first cell
had no cascodes. Its gm x R held within 0.6 % over temperature and process at
3.0 V, but rose 10 % from 3.0 to 3.6 V, because the wide device and the NMOS mirror see the
supply across their drains and the kit's 5 V devices at L = 0.5 um have a strong drain-voltage
dependence. Cascodes on both, with gates from two-diode stacks that run at the cell's own
current, keep each device at the drain voltage of the diode that it matches. The cell's gm x R
of one unit now reads 0.1482 to 0.1537 over the corners and crossings (``gm_cell_gm_r`` of the
gm_startup bench in ``make crossings``).

The first make-up took the whole tail current back out through an NMOS on the PMOS stages'
load nodes, which sit between 0.4 and 1.0 V. The kit's 5 V NMOS has 30 to 150 kohm of drain
resistance there at 100 uA whatever its length, so it would have shunted the 8.3 kohm loads by
5 to 25 %. The NMOS now carries a fifth of the tail, from a second line of the cell at a quarter
of the density (``gm_low``), which also lifted its headroom at ff, 3.0 V, 125 C from 0.055 V to
0.16 V (``runs/headroom.txt``, whose least margin of 0.106 V is now the first conditioning
pair's at ff, 3.6 V, 125 C). In the NMOS stage the make-up source sits 0.3 to 1.2 V below avdd. At L = 1 um it had
54 kohm at ff, which cost 0.5 dB of copy gain there. At L = 4 um it has 430 to 730 kohm, and its
500 um of width adds about 150 fF on each load node. The second stage's lead capacitor grew from
48 to 283 fF to take the phase back to zero at tt, and the invert and first conditioning leads to
135 and 71 fF for the other new devices.

The second stage is an NMOS pair biased from the PMOS cell, so its gm x RS falls by 14 % from
-40 to 125 C as the two mobilities part, and its pair, with little drain voltage to spare, loses
drain resistance when hot. Together they leave the copy gain about 0.3 dB lower at 125 C than at
-40 C at every process corner (``make crossings``), which is the largest part of what is left.

Start-up of the constant-gm cell
--------------------------------

The cell has a stable state at zero current. While its output line sits below an NMOS
threshold, a weak PMOS pulls ``dead`` high, and two small NMOS pull the diode's gate and the
cascode gate down, which starts the loop. Once the line runs, the sense NMOS holds ``dead`` low.
The pull-up is off in power-down. The gm_startup bench shows the cell alone reaching its never-slept
current within 1 % 0.09 to 0.10 us after pd falls, and during a 1 us supply ramp.

With the two pull-down devices removed, the bias alone stays at zero current for the whole 4 us
of the gm_startup bench at every corner, after the ramp and after pd falls. In the whole circuit
the wakeup bench, then 3.6 us long with the copy fitted from 2 us after pd falls, read a dead copy
(``wake_copy_db`` of 0 dB) at ss and ff, but at tt the cell left zero on its own about 2 us after
pd fell, through leakage and the couplings of the running clock, and the copy read -26.4 dB. The
copy is now fitted from 1 us after pd falls and the run ends at 2.6 us, which reads -24.8 dB on
that tt record cut at 2.6 us, and saves a quarter of the bench's time. In the CI run of 1609c5d
the fault ``bias_start_up_removed`` read 0 dB at every corner, and the circuit with its start-up
-76.9, -46.5 and -100.5 dB at tt, ss and ff. At ss, -40 C the woken copy is still 0.04 dB off
1 us after pd falls, which leaves the row 6.5 dB of margin there.
