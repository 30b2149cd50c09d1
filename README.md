# WURCH

WURCH is the input track-and-hold of a 10-bit SAR ADC in a 3.3 V analog domain on SKY130. It
samples a single-ended input at 20 MS/s onto a 1 pF MIM capacitor through a CMOS transmission
gate and drives the converter's DAC through a PMOS source follower. In hold, the input couples
onto the hold node through the off sampling gate. An always-off cancelling gate of the same
size couples an inverted copy of the input onto the same node, so the two charges cancel. The
copy is made by a degenerated PMOS pair and two conditioning stages whose gains are set by
resistor ratios. The technique follows the active cancellation of Aggrawal and Babakhani, "An
Active Cancellation Architecture for High-speed Track-and-Hold Amplifiers in 45nm CMOS SOI",
Section II.B, adapted to bulk CMOS with 5 V devices.

```
 in (50 ohm) --+---------------------------> sampling gate ---+-- hold --> buffer --> out
               |                               ^ phi ^ phib    |           (PMOS SF)   (1 pF DAC)
               |                           clock sharpener     |
               v                               ^ clk           = Ch 1 pF
 vcm ----> invert ==> condition 1 ==> condition 2 ---inb---> cancelling gate (always off) --+
           (PMOS)     (PMOS, PMOS SF)  (NMOS, NMOS SF) --inbt--> dummy gate (always off)
 ibias --> bias mirrors --> invert tails, conditioning stages, buffer (filtered source leg, cascode leg)
```

## Results

The figures below come from `signoff run signoff/wurch.toml` and `signoff run
signoff/wurch_core.toml` in the clean-clone CI runs of 9572dcd and 4fcf64f, which printed the same figures (section
"Continuous integration"). In every bench the core (gates, clock sharpener, hold capacitor and buffer) is
Magic's extraction of the drawn layout, with capacitance only and parallel fingers merged, and
the copy chain, its bias and the wire estimates of `cells/wurch_wires.spice` outside the core are
the schematic. signoff's own table calls such a row "met on the schematic", because part of its
netlist is schematic. The column "before" repeats the figure of the power-down landing, whose
copy chain ran from the constant ibias, on signoff's own extraction of the core and at reltol
2e-5 in the sim benches.

| Figure | Limit | tt_3v3_25 | ss_3v0_m40 | ff_3v6_125 | Bench | Before (tt/ss/ff) |
|---|---|---|---|---|---|---|
| feedthrough at hold, 9.53125 MHz (dB) | -60 or less | -86.8 | -79.4 | -73.0 | feedthrough | -82.0 / -70.0 / -66.8 |
| feedthrough, worst of 30 mismatch samples (dB) | -52 or less | -71.9 | | | feedthrough | -78.0 |
| feedthrough at out (dB) | | -87.4 | -81.1 | -73.0 | feedthrough | -79.8 / -69.6 / -67.0 |
| feedthrough, .ac in hold, hold node at its transient level (dB) | | -98.2 | -76.8 | -75.3 | feedthrough | -79.8 / -68.8 / -67.8 |
| copy gain, inb against in (dB) | | -0.05 | +0.08 | -0.48 | feedthrough | +0.15 / +1.14 / -1.28 |
| copy phase error (degrees) | | -0.01 | +2.69 | -2.30 | feedthrough | -1.42 / +0.33 / -3.15 |
| depth of cancellation, 20 log10 abs(1 - g exp(-j phi)) (dB) | -20 or less (project) | -44.6 | -26.4 | -23.6 | feedthrough | -30.3 / -17.8 / -16.3 |
| feedthrough, cancelling input on mid-rail (dB) | | -51.4 | -52.2 | -50.5 | feedthrough_reference | -51.4 / -52.2 / -50.5 |
| feedthrough null case, DC input (dB) | -80 or less | -135.9 | -141.0 | -130.4 | feedthrough_reference | -135.5 / -141.2 / -129.6 |
| held sample after a full-scale step of in in the middle of its hold, either way (mV) | 0.39 or less (project) | 0.096 | 0.090 | 0.180 | hold_step | |
| the same, step up and step down (mV) | | +0.094, -0.096 | +0.056, -0.090 | +0.081, -0.180 | hold_step | |
| SFDR at 1.09375 MHz (dBc) | 58 or more | 74.4 | 61.1 | 68.6 | sim | 76.6 / 62.2 / 68.8 |
| SFDR at 1.09375 MHz, ff, 125 C, 3.0 V (dBc) | 58 or more | | | 78.4 | sim | 76.2 |
| SFDR at 9.53125 MHz (dBc) | 58 or more, stretch (project) | 64.7 | 57.9 | 67.9 | sim_9m5 | 65.0 / 58.1 / 68.3 |
| supply current (mA) | 2.5 or less at tt | 1.79 | 1.68 | 1.98 | sim | 1.43 / 1.39 / 1.49 |
| phi fall time at the sampling gate (ns) | | 0.033 | 0.029 | 0.041 | sim | 0.033 / 0.029 / 0.041 |
| phib rise less phi fall (ps) | | 10 | 8 | 17 | sim | 10 / 8 / 17 |
| model feedthrough, 9.53125 MHz (dB) | -60 or less (project) | -86.7 | -79.4 | -73.0 | model_feedthrough | -82.0 / -70.0 / -66.8 |
| model feedthrough against the transistors (dB) | 3 or less | 0.13 | 0.02 | 0.02 | model | 0.05 / 0.02 / 0.01 |
| model SFDR at 1.09375 MHz (dBc) | | 74.9 | 61.3 | 68.3 | model | 74.0 / 60.9 / 69.1 |
| droop at 125 C, larger of 0.5 V and 1.3 V (uV/ns) | 10 or less | 7.02 | 7.52 | 6.51 | droop | 7.05 / 7.56 / 6.53 |
| droop null case (uV/ns) | 20 dB below 10 | 3e-11 | 3e-11 | 3e-11 | droop | 3e-11 |
| track bandwidth, source to out (MHz) | 150 or more | 259 | 267 | 241 | bandwidth | 258 / 267 / 241 |
| track bandwidth of the core alone (MHz) | 150 or more | 255 | 263 | 238 | bandwidth of wurch_core | 255 / 263 / 238 |
| first held sample after a full-scale step, either way (mV) | 0.2 or less (project) | 0.113 | 0.110 | 0.135 | step | 0.116 / 0.114 / 0.130 |
| held samples until within half an LSB after the step | | 1 | 1 | 1 | step | 1 / 1 / 1 |
| supply ripple at out in hold, 10 mV at 9.53125 MHz (dB) | -40 or less, stretch (project) | -32.4 | -32.9 | -31.3 | supply_rejection | -32.5 / -33.1 / -31.3 |
| supply ripple on the hold node in hold (dB) | | -37.4 | -38.3 | -36.2 | supply_rejection | -37.3 / -38.2 / -36.1 |
| supply ripple at out in track (dB) | | -37.7 | -37.9 | -36.9 | supply_rejection | -38.0 / -38.3 / -37.1 |
| avdd current with pd high, clk running (uA) | 1 or less (project) | 0.036 | 0.027 | 0.107 | powerdown | 0.031 / 0.024 / 0.096 |
| ibias level in power-down against awake (mV) | | +0.011 | +0.002 | +0.023 | powerdown | +0.012 / +0.003 / +0.022 |
| wake-up, pd falling to held samples within half an LSB (us) | 2 or less (project) | 0.60 | 0.75 | 0.55 | wakeup | 0.60 / 0.70 / 0.55 |
| woken copy against one that never slept, from 1 us after pd falls (dB) | -40 or less (project) | -76.9 | -46.5 | -100.5 | wakeup | |
| constant-gm cell's start, the later of a supply ramp and pd falling (us) | 2 or less (project) | 0.65 | 0.90 | 0.75 | gm_startup | |
| the same, pd falling alone (us) | | 0.091 | 0.099 | 0.101 | gm_startup | |
| constant-gm cell's current (uA) and gm x R of one unit | | 10.0, 0.151 | 7.4, 0.153 | 14.4, 0.149 | gm_startup | |
| model wake-up time, DC input (us) | | 0.60 | 0.75 | 1.05 | model | 0.60 / 0.70 / 1.05 |

Every locked row and every project row is met at every corner. The stretch rows of the
specification are feedthrough of -66 dB, met at every corner, and SFDR of 64 dBc, missed at ss
(61.1 dBc) after four recorded attempts (design notes, "Second harmonic at ss", and
`signoff/pending`). Of the project's stretch rows, SFDR at 9.53125 MHz is met at tt and ff and
missed at ss by 0.11 dB, inside the 1.4 dB by which SFDR moves between reltol 1e-5 and 2e-5 at
ss (design notes, "Merged extraction and the SFDR scatter"), and supply ripple at out is missed
at every corner. Both are listed in `signoff/pending`.

The copy chain's tails come from the constant-gm cell `wurch_gm`, so each stage's gm x RS
follows the resistors, and make-up currents keep each load at its ibias current (design notes,
"Copy gain that tracks the resistors"). The copy gain now spans -0.48 to +0.08 dB over the
corners in place of -1.28 to +1.14 dB, the depth of cancellation is 23.6 dB or more, feedthrough
gained 4.8 to 9.4 dB, and a full-scale step of in during a hold leaves 0.18 mV or less on that
sample. The make-up currents, the second stage's larger tails and the cell add 0.36 mA at tt.
The worst mismatch sample of the feedthrough row moved from -78.0 to -71.9 dB, and the samples
were not examined further. At the crossings that the corners leave out (`make crossings`,
`runs/crossings.txt`), the copy gain stays within 0.3 dB of its tt value at ten of the fourteen
points and reads -0.59 to +0.29 dB, and the depth of cancellation is -22.2 dB or less at every
point. The four points that miss the 0.3 dB aim are listed in `signoff/pending`.

Droop is judged at 125 C at every corner, so its columns are tt, ss and ff transistors at 125 C.
Hold falls at both input levels. The copy chain and its bias keep every biased device at least
0.106 V above its Vdsat over the input range at the eight extremes (`runs/headroom.txt`, from
`make headroom` on this tree). The model rows come from the model bench, which fits the
real-number model at each corner from its own block runs on the extracted core and runs the
feedthrough deck on the transistors beside it.

## Layout

![wurch_core layout](doc/wurch_core.png)

The core is drawn by `layout/wurch_core.tcl` in Magic from the PDK's device generators, and
`layout/picture.py` draws `doc/wurch_core.png` from its GDS with KLayout. It covers 15,043 um2
and extracts to 1,609 fF of wiring capacitance (`wurch_core.area_um2` and
`wurch_core.wiring_fF` of `signoff run signoff/wurch_core.toml`), and to 190 MOS, one a finger.

| Pair | How it is drawn |
|---|---|
| sampling and cancelling gates | mirror images about the hold axis, equal fingers, straps and gate-tied metal1 comb; in enters on the west edge and inb on the east edge at one height, and neither runs beside hold. Extraction gives 3.31 fF from in to hold and 3.27 fF from inb to hold |
| cancelling and dummy gates | the dummy is a copy of the cancelling gate, placed above it |
| hold capacitor | below the sampling gate, top plate on hold, bottom plate on avss, no route over it |
| phi and phib | side by side on metal3 from the clock sharpener to the sampling gate, about 20 and 18 um long |
| buffer mirror | reference devices in a column beside the source device, fingers in the same orientation, wells on avdd |
| cascode gate leg | its diode and reference stacked in a column of their own at the east edge, outside the filter capacitor, joined to the cascode's gate over the bias column on metal2 |
| power-down | the clock's pdb inverter and NAND device in a column west of its input stage; the buffer's wake timer, filter bypass and dummy on the filter capacitor's top edge, the bypass and dummy in an n-well of their own on ibuf, about 17 um from the hold riser; pd on metal3 from the top of the west edge |

## Ports

| Port | Type | Range | Notes |
|---|---|---|---|
| avdd | supply | 3.0 to 3.6 V | every block |
| avss | ground | 0 V | substrate tie |
| in | analog input | 0.5 to 1.3 V | 0.8 Vpp at 0.9 V from a 50 ohm source |
| vcm | analog input | 0.9 V | gate of the invert stage, no DC current |
| ibias | bias input | 10 uA into the pin | constant, from the converter's reference |
| clk | clock | 0 to avdd | 20 MHz, high is track |
| pd | logic input | 0 to avdd | power-down, high is down |
| out | analog output | 1.3 to 2.6 V | hold plus one Vsg, drives the DAC (1 pF) |

With pd high every bias leg is off and avdd draws the powerdown row's current. ibias still takes
its 10 uA into the reference diode, at its normal level, so the converter's reference stays in
regulation. out is clamped to avss, and clk is ignored, so no sample is taken. After pd falls,
held samples are within half an LSB of a circuit that never slept after the wakeup row's time,
and the converter must wait that long before it trusts a sample.

Inside `wurch`, `wurch_bias` feeds `wurch_core` on two nets: `ibuf` (40 uA into the filtered source leg of
the buffer) and `icascode` (120 uA into the buffer's cascode gate leg). Both are ports of `wurch_core` and
of `wurch_bias` only, as is pd's path into the core.

## Blocks

| Cell | Function |
|---|---|
| `wurch_gm` | constant-gm cell: a beta multiplier whose diode's gm is set by eight units of the chain's res_high_po, cascoded so that it holds over supply, with a start-up and a second output line at a quarter of the density; off in power-down |
| `wurch_bias` | NMOS diode on ibias and mirror legs for the follower sources and sinks, the invert cascodes, the loads' make-up lines and the buffer's two legs; tail lines of the three stages from the constant-gm cell; in power-down the mirror line leaves the diode and every gate line goes to its off rail |
| `wurch_invert` | degenerated PMOS pair, in against vcm, cascoded tails from the constant-gm cell, res_high_po loads to avss, each load node's make-up current back to its ibias level |
| `wurch_condition_p` | first conditioning stage: PMOS pair with tails from the constant-gm cell, loads to avss with make-up currents, PMOS followers in their own wells |
| `wurch_condition_n` | second conditioning stage: NMOS pair with tails from the constant-gm cell, loads to avdd with make-up currents, NMOS followers in isolated p-wells; drives inb and inbt |
| `wurch_chain` | the copy chain with its bias: `wurch_gm`, `wurch_bias`, `wurch_invert`, `wurch_condition_p` and `wurch_condition_n` |
| `wurch_gates` | sampling gate (NMOS 60/0.5, PMOS 4/0.5), equal cancelling and dummy gates, 1 pF hold capacitor |
| `wurch_clock` | NAND of clk and pdb, then inverter chains to phi (four inversions in all) and phib (three), delay-matched |
| `wurch_buffer` | PMOS follower with its n-well on out, cascoded 0.3 mA source with a filtered source gate and a cascode gate from its own 120 uA leg; in power-down out is clamped to avss, and after wake-up a timed switch shorts the source's filter for about 1 us |
| `wurch_core` | the drawn core: `wurch_gates`, `wurch_clock` and `wurch_buffer`, with hold, phi and phib as inner nets |
| `wurch_wires` | estimated wire loads of the routes outside the core |
| `wurch` | top level: `wurch_chain`, `wurch_core` and `wurch_wires` |

`cells/wurch_core.spice` instantiates the three block files, and both configurations list
them as cells without a layout of their own so that signoff resolves the core's schematic for
LVS. Their layout is drawn only as part of `wurch_core`, which signoff's notes call "not laid
out, so not checked" for the three blocks alone.

## Operation

The project needs ngspice 45, Magic, Icarus Verilog 13, the SKY130 PDK (sky130A under
`$PDK_ROOT`), Python 3.11 with NumPy, pytest and Matplotlib, and the sign-off tool `signoff`, which judges every figure against the
specification's limits. The last line of `signoff run` is its verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands set up and run everything on a fresh machine:

```
make sim CORNER=tt_3v3_25        # draws the core, then the whole circuit, 128 held samples at each tone
make test                        # measurement tests, the core's drawing and extraction, signoff run, and the pending list
```

`.ci/run` installs Icarus Verilog if it is missing and the Python packages into `build/venv`,
and calls `make test`, which runs the model's testbench and draws and extracts the core from its
scripts before `signoff run` of `signoff/wurch_core.toml` and `signoff/wurch.toml`.
Other targets:

| Target | What it does |
|---|---|
| `make layout-gds` | draws the core into `build/layout/wurch_core.gds` |
| `make layout-extract` | draws the core, then its flat Magic extraction with parallel fingers merged (m and mult) into `build/layout/wurch_core_merged.spice`, which every bench of `signoff/wurch.toml` simulates (`extracted` in its cell entry). Every target that runs a bench on the core, `make test` and the fault cascode_on_filter build it first (design notes, "Merged extraction and the SFDR scatter") |
| `make layout` | draws the core and its picture, runs `signoff run signoff/wurch_core.toml` (DRC in KLayout and Magic, LVS, extraction, the core's bandwidth row), then the sim and feedthrough benches on the extraction at `CORNER` |
| `make feedthrough`, `make droop`, `make bandwidth` | one bench at `CORNER` |
| `make headroom` | least Vds - Vdsat of every biased device of the copy chain and its bias at the eight extremes of process, supply and temperature, schematic, into `runs/headroom.txt` |
| `make model` | the model bench at the three corners (`build/model/signoff`), then SFDR of the fitted model over amplitude (0 to -40 dBFS) and frequency (up to 9.98 MHz) on 1,024 coherent samples into `runs/model_sweep.csv`, failed points too |
| `make model-test` | the model's self-checking testbench `model/tb_wurch.sv` in Icarus |
| `make characterise` | the datasheet's benches (transfer, powerup, noise, droop against temperature, ron_devices, ibias, feedthrough_sweep, and the copy against temperature at each corner's process, supply and passives) at the corners, into `runs/characterise.txt`, failures too |
| `make datasheet` | `doc/datasheet.rst` and its curves, from the runs that exist |
| `make crossings` | the copy bench at the three corners, then the copy, gm_startup, track, droop and bandwidth benches once at the crossings that the corners leave out (ff and ss at 3.0 V and 3.6 V with -40 C and 125 C, and tt transistors with resistors and capacitors both low or both high at -40, 25 and 125 C), into `runs/crossings.txt`, failures too |

Corners are tt_3v3_25, ss_3v0_m40 (resistors and capacitors high) and ff_3v6_125 (low).

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| `sim` | whole circuit, 20 settling clocks and 128 held samples at 20 MS/s, 1.09375 MHz at 0.8 Vpp, reltol 1e-5 | `sfdr_dbc`, `idd_ma`, `phi_fall_ns`, `phi_skew_ps` |
| `sim_9m5` | the same at 9.53125 MHz | `sfdr_dbc` |
| `feedthrough` | whole circuit, clk held low after one track phase, 9.53125 MHz at 0.8 Vpp, and an .ac run in hold as a cross-check with the hold node held at its level at the end of the transient | `feedthrough_db`, `feedthrough_out_db`, `feedthrough_ac_db`, `feedthrough_ac_hold_v`, `copy_gain_db`, `copy_phase_deg`, `cancellation_depth_db` (20 log10 abs(1 - g exp(-j phi)) from the copy's gain and phase) |
| `feedthrough_reference` | the same stimulus on a core whose cancelling input sits on mid-rail, and a whole circuit on a DC input as the null case | `feedthrough_nocancel_db`, `feedthrough_floor_db` |
| `droop` | in at 0.5 V and 1.3 V, one hold edge, slope of hold 5 to 24 ns after the end of clk's fall at its source; a lone 1 pF capacitor is the null case | `droop_uv_per_ns` (larger magnitude), `droop_null_uv_per_ns` |
| `bandwidth` | AC from the source to out, clk held high, in at 0.9 V | `f3db_mhz` |
| `bandwidth` of `signoff/wurch_core.toml` | the core alone from a 50 ohm source, clk high through 200 ohm, 20 uA from ibuf and 120 uA from icascode, inb and inbt at half the supply through 300 ohm, 1 pF on out | `f3db_mhz` |
| `model` | command `model/agreement.py`: block runs on the extracted core (couplings of the off gates and the copy at 9.53125 MHz, tracking and hold capacitance, turn-off instant, pedestal, leakage and buffer over 0.3 to 1.5 V, and a wake-up on a DC input), the fitted table, the model on the feedthrough stimulus and the 1.09375 MHz record, and the feedthrough deck on transistors | `feedthrough_model_db`, `feedthrough_transistor_db`, `feedthrough_error_db`, `sfdr_model_dbc`, and the main parameters |
| `model_feedthrough` | command `model/feedthrough.py`: the model bench's couplings, tracking and hold-edge runs, a table without a wake-up time, and the model on the feedthrough stimulus | `feedthrough_model_db`, and the couplings, copy gain and delay, and hold capacitance |
| `step` | three whole circuits: in steps from 0.5 to 1.3 V in the middle of a hold and back 20 clocks later, beside circuits held at 1.3 V and at 0.5 V; 20 held samples each way | `step_error_up_mv`, `step_error_down_mv`, `step_error_mv` (larger magnitude), `step_settled` (0 when the error is still above half an LSB within the last 5 of the 20 samples), `step_samples_to_half_lsb` (when settled) |
| `powerdown` | whole circuit awake for 4 clocks, then pd high with clk running and the 1.09375 MHz input on, ibias fed from a supply of its own; avdd current averaged over the whole clocks from 0.5 us after pd rises | `powerdown_ua`, `powerdown_out_mv`, `powerdown_phi_v`, `powerdown_ibias_shift_mv` |
| `wakeup` | two whole circuits on one 1.09375 MHz source, one starting from its operating point in power-down with pd falling at 100.5 ns, one that never slept; held samples to 2.6 us | `wakeup_us` (pd falling to the first held sample from which every later one is within half an LSB of the other circuit), `wakeup_samples`, `wakeup_settled` (0, and no `wakeup_us`, when the samples never settle inside the record), `wakeup_last_error_mv`, `wake_copy_db` (the woken circuit's inb less the other's, tone fitted from 1 us after pd falls, in dB of the latter), `wake_copy_gain_db` |
| `gm_startup` | the constant-gm cell and the bias alone, three times: from a 1 us ramp of avdd and the reference, from pd falling after an operating point in power-down, and never asleep | `gm_start_us` (the later of the two starts, each the cell's last exit from 1 % of the cell that never slept, the ramp timed from its start and pd from its fall), `gm_cell_ua`, `gm_cell_gm_r` (the diode's gm times one unit resistor), `gm_pd_high_na` |
| `hold_step` | four whole circuits: in steps from 0.5 to 1.3 V, and in another from 1.3 to 0.5 V, in the middle of the second hold, beside circuits left at the level before the step | `hold_step_up_mv`, `hold_step_down_mv`, `hold_step_mv` (larger magnitude) |
| `supply_rejection` | whole circuit with 10 mV of 9.53125 MHz ripple on avdd, in at 0.9 V, clk held low after 450 ns of track, beside a circuit on a quiet supply whose traces are subtracted | `supply_rejection_out_db`, `supply_rejection_hold_db`, `supply_rejection_track_db`, `supply_rejection_null_db` |
| `copy` | copy chain alone, 150 fF on inb and inbt | copy gain and phase (small signal and full scale), `copy_depth_db`, each stage's load current, chain current |
| `track` | the core with ideal copies on inb and inbt | phi fall, skew, pedestals, bandwidth, droop |

Held samples are read from out 0.5 ns before each rising clock edge. Feedthrough is the ratio
of the tone amplitudes of a least-squares fit of offset, slope and the known tone, so that droop
does not leak into it. Both measurements are in `meas/`, with tests in `tests/`.

Every bench of `signoff/wurch.toml` simulates the core from its merged extraction, the 30 mismatch
samples of the feedthrough row included, so the couplings across the off gates are those of
the drawn layout. `wurch_wires` holds estimates only for the routes outside the core. A run
with `--schematic` has no coupling onto hold at all and says nothing about feedthrough. The
`copy` and `track` benches have no row, so `signoff run` leaves them out, and `make crossings`
runs them.

The CPU time of each bench at tt_3v3_25 on the merged extraction is the user time of
`/usr/bin/time -v signoff sim signoff/wurch.toml BENCH --corner tt_3v3_25 --samples 0 -j 1`,
which holds ngspice on one thread, Icarus for the model benches, and a few seconds of signoff
itself. The benches marked (copy bias) were timed on this tree one at a time while `make
characterise` ran three simulations beside them. The others were timed before the copy bias,
whose chain has 84 MOS in place of 35, with up to four runs at a time on 8 cores that other work
shared, and the feedthrough bench took 23 s then against 38 s now. The sim bench ran with
`--at vdd=3.3`, the one point that `signoff run` simulates at tt:

| Bench | CPU time at tt | Runs in one `signoff run` |
|---|---|---|
| sim | 161 s | 4 (3.0 V at ff too) |
| sim_9m5 | 161 s | 3 |
| model | 142 s | 3 |
| model_feedthrough | 109 s | 3, and 3 more for the fault copy_pair_swapped_in_model |
| wakeup (copy bias, 2.6 us) | 70 s | 3, and 3 more for the fault bias_start_up_removed |
| step (copy bias) | 136 s | 3, and 3 more for the fault cascode_on_filter |
| feedthrough (copy bias) | 38 s | 33 (30 mismatch samples), and 6 more for two faults |
| feedthrough_reference | 32 s | 3 |
| hold_step (copy bias) | 12 s | 3 |
| supply_rejection | 11 s | 3 |
| droop | 10 s (at 125 C) | 3 |
| track | 10 s | none (`make crossings`) |
| powerdown | 6 s | 3, and 3 more for the fault leg_on_in_power_down |
| gm_startup (copy bias) | 6 s | 3 |
| bandwidth | 3 s | 3, and 3 for the core |
| copy (copy bias) | 3 s | none (`make crossings` and `make characterise`) |

The step bench, which catches the fault cascode_on_filter, took 54 s before the copy bias and
136 s now, over the aim of 2 minutes a corner for a fault's bench. A lead-in of 2 clocks in place
of 10 saved only 8 s and moved the held errors by up to 0.5 uV, so the deck was left as it is. The
fault's three corners run beside the longer model fault and do not set the CI time.

ss is the slowest corner. On signoff's own extraction of the same core, one finger a device, sim
took 447 s at tt and 489 s at ss, feedthrough 53 s and feedthrough_reference 114 s (design notes,
"Merged extraction and the SFDR scatter").

signoff reruns a fault's row at each corner one after another on one thread, and runs the faults
side by side. In the CI run of 9572dcd each planted fault was caught at every corner:

| Fault | Caught by (tt / ss / ff) | Wall time for its three corners |
|---|---|---|
| cancel_from_true_output | feedthrough row (-46.2 to -44.8 dB) | 137 s |
| copy_pair_swapped | feedthrough row (-46.2 to -44.8 dB) | 133 s |
| copy_pair_swapped_in_model | model_feedthrough row (-46.2 to -44.8 dB) | 656 s |
| model_cancel_sign | `make model-test` | once |
| cascode_on_filter | step_error row (6.8 to 8.6 mV) | 380 s, after `make layout-extract` |
| leg_on_in_power_down | powerdown row (124.1 to 124.9 uA) | 28 s |
| bias_start_up_removed | wake_copy row (0 dB at every corner) | 227 s |
| missing_via (`signoff/wurch_core.toml`) | lvs | 6 s |

## Continuous integration

`.ci/run` was run on a clean clone with an empty HOME on 8 cores, with no other simulation on the
machine for the last six runs.

| Commit | Wall time | CPU time | Result |
|---|---|---|---|
| 44695ed (buffer without memory) | 61.7 min | 266 min | exit 0, SIGNOFF PASS on both configurations, 6 of 6 planted faults caught |
| e7a6624 (power-down) | 83.9 min | 374 min | exit 0, SIGNOFF PASS on both configurations, 7 of 7 planted faults caught |
| 1609c5d (copy bias, merged extraction) | 27.9 min | 145 min | exit 0, SIGNOFF PASS on both configurations, 8 of 8 planted faults caught |
| 9572dcd (the same with the resized pairs' n-well junctions) | 24.0 min | 117 min | exit 0, SIGNOFF PASS on both configurations, 8 of 8 planted faults caught |
| 4fcf64f (the same circuit, with the datasheet and documents of this landing) | 30.1 min | 149 min | exit 0, SIGNOFF PASS on both configurations, 8 of 8 planted faults caught |
| 2bc78ae (the same circuit, hold_step without its figure from before the step) | 29.1 min | 148 min | exit 0, SIGNOFF PASS on both configurations, 8 of 8 planted faults caught; clone beside the project, `CI=true`, HOME as set |
| 30eaaa7 (the same circuit, with the datasheet's words on the droop window, reading out and ibias) | 23.1 min | 116 min | exit 0, SIGNOFF PASS on both configurations, 8 of 8 planted faults caught; clone beside the project, `CI=true`, empty HOME |
| a4da14b (the same, with the droop curve's caption shortened) | 20.8 min | 102 min | exit 0, SIGNOFF PASS on both configurations, 8 of 8 planted faults caught; clone beside the project, `CI=true`, HOME as set |

In the run of 9572dcd `signoff run signoff/wurch.toml` took 12.2 minutes for its rows and 11.0 for
its faults, and in the run of 4fcf64f 15.7 and 13.6, whose longest path was again
copy_pair_swapped_in_model rerunning the model_feedthrough bench at the three corners. The two
runs simulated the same circuit and printed the same figures, and the same work took about a
quarter more CPU and wall time in the later run, for a cause that was not looked into. The aim of 30
minutes is met in the one and missed by 0.1 minutes in the other, and the runs of 2bc78ae,
30eaaa7 and a4da14b took 29.1, 23.1 and 20.8 minutes. The first two runs had other work on the
machine, signoff's own extraction of the core and the model fault on the whole model bench.

## Model

`model/wurch.sv` is a real-number SystemVerilog model of the whole track-and-hold for chip
simulations, with the ports of `wurch` (avdd, avss, in, vcm, ibias and out real, pd and clk
logic). It steps at 20 ps. In track, hold follows in through (50 ohm + Ron(v)) x Ch. The gate
turns off at the fitted instant after the falling clk edge and adds the pedestal q(v) / Ch. In
hold, v = v_held + k_s (in - in_held) + k_c (inb - inb_held) - I_leak t / Ch, where inb is the
copy -g in(t - tau) about its own level, and out is the buffer's transfer of v. Every parameter
is read at time 0 from a table that `model/fit.py` writes at one corner (`parameters.txt` in the
model bench's run folder), from block runs; nothing is typed in. The wake-up time t_wake comes
from `model/wake.sp`, one whole circuit waking on a DC input of 0.9 V, against the mean of its
own last 10 held samples, which costs less than half of the wakeup bench. It can read longer
than the wakeup row (1.05 against 0.55 us at ff on the extracted core), never shorter in the
runs so far. The model bench prints it as `model_t_wake_us`. The `model_feedthrough` bench fits the table without the wake-up deck
and writes t_wake as 0 with a comment saying so, because its run holds pd low from time 0 and never
reads it.

pd is read once a step. While it is high the gate is off whatever clk does, the held value is
lost and out is clamped to avss. An unknown or undriven pd (x or z) is taken as power-down. After
pd falls the model tracks and holds at once, as if it had never slept, but the transistors'
first held samples are off by volts while the bias comes back, and agree within half an LSB
only after t_wake. The model does not reproduce that error. It flags the window instead with
its internal bit `ready`, which a testbench reads hierarchically (`dut.ready`) at each sample:

| pd | Gate | out | ready |
|---|---|---|---|
| 1, x or z | off | avss | 0 |
| 0 for less than t_wake | follows clk | as in normal operation, not to be trusted | 0 |
| 0 for t_wake or longer, or since time 0 | follows clk | as in normal operation | 1 |

`ready` rises at the first step at least t_wake after the step that saw pd fall, never
earlier. It covers pd only. Below 2.7 V on avdd out is 0 V whatever pd does, and the model does
not time the power-up of avdd.

The testbench `model/tb_wurch.sv` checks a held step, the held sine's feedthrough against the
table, a power-up with clk unknown, and power-down. In the last, a converter that waits t_wake
after pd falls takes only trusted samples, each within half an LSB of a model that never slept,
a converter that samples from the first clk edge after the fall must be caught on every sample
before t_wake, and pd toggled through 0, 1, x and z with clk running must leave out finite,
at avss while pd is not 0, and `ready` neither early nor late.

The model and its testbench run in Icarus Verilog 13 (`iverilog -g2012`), which the project
uses. They also run in Verilator 5 (`verilator --binary --timing -Wno-fatal`, because its lint
warnings on the model are otherwise fatal). Verilator has two states, so there an x or z on pd
reads as 0, and the testbench's x and z steps test power-down in Icarus only. The record driver
`model/drive_wurch.sv`, which ties pd low, does not run in Verilator, and `model/simulate.py`
runs it in Icarus.

Records too long for transistors come from the model: `make model` writes SFDR over amplitude
and frequency on 1,024 samples into `runs/model_sweep.csv`, which says so in its header. The
file in this tree was made on the model fitted to the first-version buffer, and was not made
again after the buffer without memory and power-down. A rerun on this landing's tables was
stopped because each point took 37 to 41 s of Icarus with the CI sharing the machine, against
about 10 s before pd was added to the model, which has not been looked into yet.
The model is the project's only SystemVerilog and is not synthesised; WURCH has no digital
logic of its own, so no OpenROAD flow runs. `model/what_if.py` shows which column of a fitted table sets the harmonics, and refits the
model on an edit of the extracted core before any redrawing.

## Documents

- `doc/datasheet.rst`: the datasheet, written by `make datasheet` from the runs, with its curves.
- `doc/design_review.rst`: findings of the design reviews and the runs that cover them.
- `doc/wurch_core.png`: the drawn core, made by `layout/picture.py`.
- `doc/design_notes.rst`: design failures met so far, with cause and fix.
- `signoff/pending`: every row not met, with its best figure, and every part not built yet.
