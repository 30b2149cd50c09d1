Design review
=============

The plan of WURCH was reviewed before design work started, by reading and hand calculation
with the 5 V device parameters of the PDK and no simulation. Each finding below gives the case
that failed, its severity, the change that was made and the run that now covers it. No limit
of the specification was changed by any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, 3.0 V, -40 C, NMOS followers with their body on avss needed 3.45 V of gate drive to
       reach the top of the inb window, so inb clipped near 1.4 V, the copy gain fell to 0.4 to 0.6
       and feedthrough came to about -55 dB.
     - high
     - Every follower of the copy chain has its body tied to its source, and the inb window was
       derived again from avdd, the load drop and one body-tied Vgs.
     - ``copy_gain_db`` printed by the feedthrough bench at every corner, and ``make headroom``
       (least Vds - Vdsat of every chain device at the eight extremes, recorded in
       ``runs/headroom.txt``).
   * - R2
     - A constant-gm bias made every I x R level move by 2.5 to 1 over the corners, so the
       in-side invert PMOS left saturation at in = 0.5 V, ff, 125 C.
     - high
     - The constant-gm cell was dropped. A constant 10 uA ibias feeds mirror legs, so each
       I x R level moves only with the resistor corner. Stage gains are RL / RS with gm x RS of
       5 or more.
     - ``make headroom`` at the eight extremes, and the sfdr and feedthrough rows at every corner.
   * - R3
     - With the buffer mirrored from the invert tails' bias line, the input reached out at
       about -44 dB in hold while the hold node read -66 dB.
     - high
     - Separate mirror legs, cascoded invert tails, and a buffer leg filtered below 1 MHz.
     - ``feedthrough_out_db`` printed by the feedthrough bench at every corner.
   * - R4
     - Track lag and signal-dependent turn-off move the sampling instant the same way and add
       in amplitude, which put SFDR at ss near 59 dBc.
     - medium
     - One budget of 0.25 ns for the sampling-instant spread at ss, met with a 60/0.5 um NMOS
       and a 0.15 ns phi fall.
     - The sfdr rows, and ``phi_fall_ns`` and ``phi_skew_ps`` printed by the sim bench.
   * - R5
     - A model with Ron(v) alone reads SFDR about 8 dB better than the transistors.
     - medium
     - The model takes the turn-off instant, the pedestal and the buffer transfer as well.
     - Not built yet. The model and its ``sfdr_model_dbc`` figure are listed in
       ``signoff/pending``.
   * - R6
     - A droop window that ends on the next phi rise reads about 1,000 uV/ns, and the
       feedthrough tone sits near the solver's default tolerance.
     - medium
     - The droop bench holds clk low after one edge and fits 5 to 24 ns after it. Each bench
       carries a null case and the tolerances keep it 20 dB below the limit.
     - ``feedthrough_floor_db``, ``droop_null_uv_per_ns`` and ``feedthrough_ac_db`` on every run.
   * - R7
     - The schematic's raw feedthrough is exactly the coupling typed into the wire-load cell.
     - medium
     - The couplings come from the planned finger layout with their source, and schematic
       feedthrough figures are labelled as estimates.
     - ``feedthrough_nocancel_db`` on the extracted core, -51.4 dB at tt against -57.2 dB on the
       schematic's estimate.
   * - R8
     - Followers with their body on avss have a gain of 0.75 to 0.80 that moves 0.3 to 0.6 dB
       with supply and corner, the whole copy-gain budget.
     - medium
     - Body tied to source on every follower.
     - ``copy_gain_db`` printed by the feedthrough bench at every corner.
   * - R9
     - A slow supply ramp measured the ramp rather than the start-up of a self-biased cell.
     - medium
     - The self-biased cell was dropped with R2, and with it the start-up row.
     - Nothing is needed. WURCH has no self-biased block.

Second review
-------------

A second reading of the plan against the specification raised four more cases. Each was
checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - If the drawn core's couplings were deleted from the wire-load cell, the 30 schematic
       mismatch samples would see no coupling onto hold and pass with a dead or mismatched copy.
     - medium
     - The gate couplings in ``wurch_wires`` stay for every run of the schematic core, the
       mismatch samples included, and go only where the extracted core is instantiated. The
       README states which netlist each row uses.
     - ``feedthrough_nocancel_db`` (about -57 dB) beside ``feedthrough_db`` on every
       feedthrough run shows that the coupling is present.
   * - S2
     - At ff, 125 C and 3.0 V the sampling PMOS conducts near in = 1.3 V, and its channel
       charge bends the pedestal. No sign-off corner runs ff at 3.0 V.
     - medium
     - The PMOS of all three gates is 4 um instead of 60 um, and the project adds the row
       ``sfdr_fast_low_supply`` (sim bench at ff, 125 C, 3.0 V, at least 58 dBc).
     - ``sfdr_fast_low_supply`` in ``signoff/wurch.toml``.
   * - S3
     - Droop and model error are signed, so a droop of -20 uV/ns or a model 8 dB below the
       transistors would pass a lone maximum.
     - medium
     - The droop figure is the larger magnitude of the two input levels, and its tests use
       +20 and -20 uV/ns. The model is not built yet; its error figure is to be a magnitude,
       and that rule stands in its ``signoff/pending`` entry.
     - ``tests/test_droop.py``.
   * - S4
     - The copy gain moves by about 3 dB over the corners, so cancellation may be nearer 10 dB
       than the planned 20 dB, and a coupling of 4 fF would then miss -60 dB.
     - medium
     - The copy chain runs at gm x RS of 13 to 16, which holds the gain to +1.1 dB at ss and
       -1.3 dB at ff, or 16 dB of cancellation at worst. The gate couplings are planned at
       1.57 fF a gate with a gate-tied metal1 shield, and the copy gain is printed at every
       corner.
     - ``copy_gain_db`` and ``copy_phase_deg`` printed by the feedthrough bench at every corner.

Review of the drawn core
------------------------

The plan for drawing the core was reviewed against the generator's geometry and Magic's
extraction rules, and the whole circuit as built was reviewed from its netlists, benches and
one clean-clone run. The figures named below are from the sign-off run recorded in the README
unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A cancelling gate fed from inbt cannot fail on the schematic, because the coupling there
       is a capacitor on the net inb and stays when the gate is moved.
     - high
     - The fault swaps inb and inbt on the ``wurch_core`` instance of the top, which the
       extracted core turns into real coupling from the true copy.
     - The ``cancel_from_true_output`` fault of ``signoff/wurch.toml``, caught by the
       feedthrough row at -45.7 to -45.3 dB over the three corners.
   * - D2
     - Magic extracts one device a finger, so the simulated circuit grows about threefold and
       one run of both tones could near the 30-minute limit of a run.
     - high
     - One extracted run of both tones was timed first (18 min at tt with other runs sharing
       the machine). The 9.53125 MHz tone became the bench ``sim_9m5``, and the mid-rail
       sampler and the null case moved to ``feedthrough_reference``.
     - The CPU time of each bench in the README and the wall time of the clean-clone CI run.
   * - D3
     - The generator keeps metal1 on every source and drain strip, about 5.6 fF a gate, which
       would leave the cancelled figure 2 dB inside the limit at ff.
     - medium
     - The gates carry a gate-tied metal1 comb between the strips and strap source and drain
       on metal2. ``wurch_wires`` no longer holds couplings of nets inside the core. Extraction
       gives 3.31 fF from in to hold and 3.27 fF from inb to hold.
     - ``feedthrough_nocancel_db`` at every corner: -51.4, -52.2 and -50.6 dB at tt, ss and ff.
   * - D4
     - A reference sampler or track bench built from separate blocks loses every coupling once
       the core is drawn.
     - medium
     - The mid-rail sampler of ``feedthrough_reference`` and the track bench instantiate
       ``wurch_core``.
     - ``feedthrough_nocancel_db`` of ``feedthrough_reference`` at -51.4 dB at tt, which is the
       3.3 fF coupling against the 1 pF hold capacitor and its wiring.
   * - D5
     - A copy-chain fault moves model and transistors together, so agreement alone cannot show
       that the model moved.
     - medium
     - The rule stands in the fault's entry of ``signoff/pending`` and is built with the model.
     - Not built yet. Listed in ``signoff/pending``.
   * - L1
     - A halved invert load lowers the copy gain by 6 dB and leaves feedthrough near -63 dB,
       a pass.
     - medium
     - The copy-chain fault must move the copy gain by a factor of 2 or more, or flip its sign.
     - Not built yet. Listed in ``signoff/pending``.
   * - L2
     - The largest spur of the typical schematic record was bin 1 (-77.7 dBc), a drift of the
       held samples while the buffer's bias filter settles (about 1.4 us), not a harmonic.
     - low
     - The README says which spur sets each SFDR figure. The settling after power-up and
       after a step is a datasheet figure.
     - The README's results. The datasheet is listed in ``signoff/pending``.
   * - L3
     - The phi fall was tuned to 30 to 45 ps on the schematic, and routing and device
       parasitics slow it once the clock sharpener is drawn.
     - medium
     - After extraction the phi path was resized (xa2p from 60 to 140 um, xa1n from 20 to 30 um,
       xa3p from 30 to 20 um) and xb1n widened from 2.5 to 3.3 um for the skew. The design
       notes give the runs.
     - ``phi_fall_ns`` and ``phi_skew_ps`` printed by the sim bench at every corner
       (falls of 33, 29 and 42 ps and skews of 10, 7 and 17 ps at tt, ss and ff, and 44 ps at ff
       and 3.0 V).

Review of the second-version plan
---------------------------------

The plan for the second version (buffer without memory, power-down, every block drawn and the
four-input multiplexer) was reviewed by reading and hand calculation before the buffer was
changed. The rows below are the findings that the buffer, the run-time work and power-down
answer. The findings on the drawn chain come with that part.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Power-down pulls every mirror gate to its rail, so the buffer's 300 kohm and 1 pF filter
       would start from 0 V and need about eight time constants, 2.4 us at tt, before a held
       sample is good to half an LSB, and the source's own filter would add more.
     - high
     - The filter on the buffer's sinks is gone (it added more kT/C than it removed). The
       source's filter has a switch across its resistor that is closed in power-down and opens
       about 1 us after pd falls, from a timer fed by a copy of the cascode leg's current. The
       design notes give the wake-up budget, the switch's charge injection included.
     - The wakeup row at every corner.
   * - B3
     - At the hold edge at ff the pedestal puts about 20 fC through the cascode's overlap. A
       cascode gate leg of 3 ns moves by about 13 mV, the source device is near triode at the
       top of the range, and about half of the change reaches hold through the follower, so the
       5 to 24 ns droop fit would read -10 to -27 uV/ns against the limit of 10.
     - high
     - The cascode gate comes from a leg of its own that settles in about 1 ns (120 uA into a
       stacked diode pair). Both devices' operating region with in at 1.3 V (ss, 3.0 V, -40 C)
       is stated beside them. The droop bench ran at ff on the schematic before each drawing
       (3.68 uV/ns, and 3.81 uV/ns with the 40 uA leg of the power-down change).
     - The droop row at every corner, 6.45 uV/ns at ff on the extracted core in a single run of
       the droop bench, and the step_error row.
   * - B4
     - The bias diode's gate and drain are the ibias pin. Pulling it to avss sinks the
       reference's 10 uA into avss, a series switch leaves the constant 10 uA to drive the pin
       far above the supply, and an out left high would turn the 320 um follower on.
     - medium
     - The reference diode stays on the pin and keeps its 10 uA, and the mirror line leaves it
       through a switch and is pulled to avss. out is clamped to avss. The powerdown row counts
       avdd alone, with ibias fed from a supply of its own.
     - The powerdown row at every corner, and ``powerdown_ibias_shift_mv`` and
       ``powerdown_out_mv`` beside it.
   * - B5
     - Extracting the chain and adding the multiplexer grows the circuit to about 400 MOS, and
       the present benches scaled to it take about 530 CPU minutes, 66 to 110 minutes of wall
       time on 8 cores. The sim bench at ss already took 21 minutes of one thread.
     - medium
     - The sim benches settle for 20 clocks in place of 100, and the README keeps each bench's
       CPU time. The core's extraction with parallel fingers merged, built by
       ``make layout-extract``, runs a sim bench 2.8 times faster. Judged against the SFDR
       scatter of two solver tolerances, it was adopted for every bench, and the sim benches went
       to reltol 1e-5 (design notes, "Merged extraction and the SFDR scatter").
     - The CPU table and the clean-clone CI time in the README.

Review of the first version as built
------------------------------------

The first version was reviewed from its cells, configurations, pending list, faults, layout,
README, datasheet and design notes, with one clean-clone CI run and runs outside the project on
the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A full-scale step left the next held sample 7.7 mV low at tt and 90 samples passed before
       it came within half an LSB. An input alternating between 0.5 and 1.3 V every clock, run
       outside the project on the extracted core, left every held sample 3.1 to 5.1 mV from a
       circuit held at that level (-43.8 to -46.5 dB of full scale).
     - high
     - The buffer without memory of the design notes, and the project row step_error of 0.2 mV.
     - The step_error row at every corner. The fault ``cascode_on_filter`` puts the cascode gate
       back on the filtered gate and reads 7.62 mV at tt.
   * - M2
     - In a clean-clone CI every sim run took 17 to 21 minutes of one thread (ss the longest),
       against signoff's 30-minute limit for one run, and the model fault's rerun of the model
       bench took 21 minutes with other runs sharing the machine.
     - medium
     - Shorter settling in the sim benches and the CPU time of each bench in the README.
     - The README's CPU table and CI time.
   * - M3
     - There was no power-down. WURCH drew 1.3 mA whenever avdd was up, and held samples took
       10 to 15 us after power-up to come within half an LSB.
     - medium
     - The pd port, with the rows powerdown (1 uA or less) and wakeup (2 us or less).
     - The powerdown and wakeup rows at every corner, and the fault ``leg_on_in_power_down``,
       which leaves the cascode leg on with pd high.
   * - M4
     - 10 mV of supply ripple during hold moved out by 0.28 to 0.34 mV (-29.4 to -31.2 dB), near
       half an LSB, and nothing printed it.
     - medium
     - The supply_rejection bench, its datasheet table and a project stretch row of -40 dB at
       out.
     - ``supply_rejection_out_db`` and ``supply_rejection_hold_db`` at every corner.
   * - M5
     - The feedthrough bench's .ac cross-check in hold ran with the floating hold node where
       leakage puts it, below the input range at ff.
     - low
     - For the .ac only, the hold node is held at its level at the end of the transient.
     - ``feedthrough_ac_db`` and ``feedthrough_ac_hold_v`` at every corner.

Review of the plan for the copy bias, supply rejection and the four-input control
----------------------------------------------------------------------------------

The plan's subsections on a copy gain that tracks the resistors, supply rejection and the
four-input multiplexer were reviewed by one reader who had no part in them, from the
specification, the plan and the cells as built. The multiplexer's timing inside the track, its
break-before-make and its isolation held when worked through. C3 and C5 come with the parts that
they guard.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With every tail from a constant-gm cell, each load's drop goes as (Id / gm) x RL / RB, and
       Id / gm grows by 1.34 to 1.56 times from tt to ff at 125 C. The second stage's pair then
       leaves saturation at ff, 3.0 V, 125 C with in at 0.5 V (+0.54 V of margin as built, -0.16
       to -0.50 V with the cell). A smaller current does not help, because at ss, -40 C the peak
       signal current would then reach 85 % of the tail.
     - high
     - Only the pairs' tails follow the cell (``wurch_gm``). Each load node gets a make-up
       current that returns the load to its ibias current, a fifth of the tail out and the rest
       of the load's current in through a cascode in the PMOS stages, half the tail in through a
       long PMOS and the rest out through a cascode in the NMOS stage (design notes, "Copy gain
       that tracks the resistors").
     - ``runs/headroom.txt`` from ``make headroom`` before any drawing, 0.106 V or more at the
       eight extremes, and the load currents and copy gain of every crossing in
       ``runs/crossings.txt``.
   * - C2
     - The run-time plan took the CI as 25 minutes, while the landing's clean-clone runs took
       61.7 and 83.9 minutes with other work on the machine, one run stopped at signoff's
       30-minute limit for one simulation, and the merged extraction was refused on a bar of
       0.5 dB that lies inside the 0.8 to 1.2 dB by which reltol alone moves SFDR.
     - high
     - The merged extraction was judged against the scatter of two tolerances and adopted for
       every bench, the sim benches run at reltol 1e-5, the model's feedthrough row and its
       fault moved to a short bench of their own, and every fault runs on a bench of 2 minutes
       or less a corner.
     - The README's CPU table and the clean-clone CI time.
   * - C4
     - A cell that stays at zero after pd falls leaves the woken circuit holding with no
       cancellation, which differs from a circuit that never slept by only 0.15 to 0.23 mV at
       1.09375 MHz, inside the wakeup row.
     - medium
     - The wakeup bench fits the woken circuit's copy against the one that never slept, as the
       row wake_copy (-40 dB or less), and the gm_startup bench shows the cell alone starting
       from a supply ramp and from pd falling (row bias_start).
     - The wake_copy and bias_start rows at every corner, and the fault
       ``bias_start_up_removed``, which reads a dead copy at ss and ff and -24.8 dB at tt.

Review of the second version as built
-------------------------------------

The buffer without memory and power-down were reviewed from the cells, the configurations, the
pending list and the README, with a clean-clone CI run and a two-level scan run outside the
project on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The copy's gain moved from +1.14 dB at ss to -1.28 dB at ff, so a full-scale step of in
       during a hold left up to 0.45 mV on that held sample at ff, more than half an LSB.
     - high
     - The copy bias of C1, which tracks the resistors, and the rows cancellation_depth
       (-20 dB or less) and hold_step (0.39 mV or less).
     - The cancellation_depth and hold_step rows at every corner, and the copy gain of every
       crossing in ``runs/crossings.txt``.
   * - N2
     - A clean clone's CI took 35 minutes (143 CPU minutes) on an idle 8-core machine, and 62 and
       84 minutes with other work running. 19 of the 35 minutes went to the faults, most of them
       the model bench rerun at three corners one after another on one thread for
       ``copy_pair_swapped_in_model``.
     - medium
     - The fixes of C2.
     - The README's CPU table and the clean-clone CI time.
   * - N3
     - The droop window named no edge, settling was shown as junction leakage, nothing said when
       out may be read or that the cancellation holds at 10 uA only.
     - medium
     - Words in the datasheet and README.
     - Documents only.
