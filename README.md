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
 ibias --> bias mirrors --> invert tails, conditioning stages, buffer (own filtered leg)
```

## Results

Every figure below is from the schematic: transistors of the kit, junction areas on every
device and the estimated wire loads of `cells/wurch_wires.spice`. The core is not drawn yet,
so no figure is from an extracted layout, and the rows that the specification places on the
extracted core are judged on the schematic for now and stay open in `signoff/pending`.
Schematic feedthrough rests on the wire estimate of the gate couplings (1.57 fF a gate), because
the kit's models give an off device almost no drain-source capacitance.

The figures come from one `signoff run signoff/wurch.toml` of the schematic (the run behind
the first landing). Each row names the bench that printed it.

| Figure | Limit | tt_3v3_25 | ss_3v0_m40 | ff_3v6_125 | Bench |
|---|---|---|---|---|---|
| feedthrough at hold, 9.53125 MHz (dB) | -60 or less | -87.4 | -75.2 | -73.2 | feedthrough |
| feedthrough, worst of 30 mismatch samples (dB) | -52 or less | -83.9 | | | feedthrough |
| feedthrough at out (dB) | | -87.2 | -75.3 | -73.6 | feedthrough |
| feedthrough, cancelling input on mid-rail (dB) | | -57.2 | -58.1 | -56.3 | feedthrough |
| feedthrough null case, DC input (dB) | 20 dB below -60 | -112.9 | -120.2 | -105.9 | feedthrough |
| feedthrough, .ac in hold (dB) | | -84.5 | -74.7 | -74.3 | feedthrough |
| copy gain, inb against in (dB) | | +0.15 | +1.13 | -1.28 | feedthrough |
| copy phase error (degrees) | | -1.37 | +0.38 | -3.08 | feedthrough |
| SFDR at 1.09375 MHz (dBc) | 58 or more | 77.7 | 65.2 | 64.5 | sim |
| SFDR at 1.09375 MHz, ff, 125 C, 3.0 V (dBc) | 58 or more | | | 72.0 | sim |
| SFDR at 9.53125 MHz (dBc) | | 67.6 | 60.7 | 65.5 | sim |
| supply current (mA) | 2.5 or less at tt | 1.27 | 1.22 | 1.33 | sim |
| phi fall time at the sampling gate (ns) | | 0.034 | 0.031 | 0.041 | sim |
| phib rise less phi fall (ps) | | 4 | 2 | 11 | sim |
| droop at 125 C, larger of 0.5 V and 1.3 V (uV/ns) | 10 or less | 2.03 | 2.26 | 2.06 | droop |
| droop null case (uV/ns) | 20 dB below 10 | 3e-11 | 3e-11 | 3e-11 | droop |
| track bandwidth, source to out (MHz) | 150 or more | 301 | 305 | 288 | bandwidth |

Droop is judged at 125 C at every corner, so its columns are tt, ss and ff transistors at
125 C. Hold falls at both input levels. The copy chain keeps every device at least 0.13 V
above its Vdsat over the input range at the eight extremes (`runs/headroom.txt`).

## Ports

| Port | Type | Range | Notes |
|---|---|---|---|
| avdd | supply | 3.0 to 3.6 V | every block |
| avss | ground | 0 V | substrate tie |
| in | analog input | 0.5 to 1.3 V | 0.8 Vpp at 0.9 V from a 50 ohm source |
| vcm | analog input | 0.9 V | gate of the invert stage, no DC current |
| ibias | bias input | 10 uA into the pin | constant, from the converter's reference |
| clk | clock | 0 to avdd | 20 MHz, high is track |
| out | analog output | 1.3 to 2.6 V | hold plus one Vsg, drives the DAC (1 pF) |

## Blocks

| Cell | Function |
|---|---|
| `wurch_bias` | NMOS diode on ibias and mirror legs for the invert tails, the conditioning stages and the buffer (filtered) |
| `wurch_invert` | degenerated PMOS pair, in against vcm, cascoded tails, res_high_po loads to avss |
| `wurch_condition_p` | first conditioning stage: PMOS pair, loads to avss, PMOS followers in their own wells |
| `wurch_condition_n` | second conditioning stage: NMOS pair, loads to avdd, NMOS followers in isolated p-wells; drives inb and inbt |
| `wurch_gates` | sampling gate (NMOS 60/0.5, PMOS 4/0.5), equal cancelling and dummy gates, 1 pF hold capacitor |
| `wurch_clock` | inverter chain from clk to phi (four inversions) and phib (three), delay-matched |
| `wurch_buffer` | PMOS follower with its n-well on out, cascoded 0.3 mA source, filtered mirror gate |
| `wurch_wires` | estimated wire loads and gate couplings of the schematic |
| `wurch` | top level |

## Operation

The project needs ngspice 45, the SKY130 PDK (sky130A under `$PDK_ROOT`), Python 3.11 with
NumPy and pytest, and the sign-off tool `signoff`, which judges every figure against the
specification's limits. The last line of `signoff run` is its verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands set up and run everything on a fresh machine:

```
make sim CORNER=tt_3v3_25        # whole circuit, 128 held samples, SFDR at both tones
make test                        # measurement tests, signoff run, and the pending list
```

`.ci/run` installs the Python packages into `build/venv` and calls `make test`. Other targets
are `make feedthrough CORNER=...`, `make droop CORNER=...`, `make bandwidth CORNER=...` and
`make headroom`, which records the least Vds - Vdsat of the copy chain at the eight extremes
of process, supply and temperature in `runs/headroom.txt`. Corners are tt_3v3_25, ss_3v0_m40
(resistors and capacitors high) and ff_3v6_125 (low).

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| `sim` | whole circuit, 100 settling clocks and 128 held samples at 20 MS/s, 1.09375 MHz then 9.53125 MHz at 0.8 Vpp, reltol 1e-4 | `sfdr_dbc`, `sfdr_9m5_dbc`, `idd_ma`, `phi_fall_ns`, `phi_skew_ps` |
| `feedthrough` | clk held low after one track phase, 9.53125 MHz at 0.8 Vpp. A second sampler has its cancelling input on mid-rail, a third circuit takes a DC input as the null case, and an .ac run in hold checks the figure | `feedthrough_db`, `feedthrough_out_db`, `feedthrough_nocancel_db`, `feedthrough_floor_db`, `feedthrough_ac_db`, `copy_gain_db`, `copy_phase_deg` |
| `droop` | in at 0.5 V and 1.3 V, one hold edge, slope of hold 5 to 24 ns after it; a lone 1 pF capacitor is the null case | `droop_uv_per_ns` (larger magnitude), `droop_null_uv_per_ns` |
| `bandwidth` | AC from the source to out, clk held high, in at 0.9 V | `f3db_mhz` |
| `copy` | copy chain alone, 150 fF on inb and inbt | copy gain and phase |
| `track` | clock, gates and buffer alone, with ideal copies on inb and inbt | phi fall, skew, pedestals, bandwidth, droop |

Held samples are read from out 0.5 ns before each rising clock edge. Feedthrough is the ratio
of the tone amplitudes of a least-squares fit of offset, slope and the known tone, so that droop
does not leak into it. Both measurements are in `meas/`, with tests in `tests/`.

Every schematic run keeps the gate couplings of `wurch_wires`, the mismatch samples of the
feedthrough row too. They are removed only where the extracted core is instantiated in their
place.

The CPU time of one run of each bench at one corner, one ngspice thread, is about 8.5 minutes
for sim (two tones of 228 clocks at reltol 1e-4), 50 s for feedthrough, 7 s for droop and 2 s
for bandwidth. A whole `signoff run` takes 12 minutes on 8 cores, most of it in the four sim
runs and the 33 feedthrough runs.

## Documents

- `doc/design_review.rst`: findings of the design review and the runs that cover them.
- `doc/design_notes.rst`: design failures met so far, with cause and fix.
- `signoff/pending`: every row not met, with its best figure, and every part not built yet.
