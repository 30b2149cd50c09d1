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
     - ``feedthrough_nocancel_db`` on the schematic now; on the extracted core once it is drawn
       (listed in ``signoff/pending``).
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
