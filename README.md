# pipadrive

pipadrive is a 900 MHz transmit driver amplifier, hard IP for a sub-GHz ISM
radio SoC on SKY130. Sixteen ballasted nfet_g5v0d10v5 unit cells drive a
lumped choke and output match on the board. Their bias comes from a replica of
the unit cell in a resistor-ratio feedback mirror, so the quiescent current is
set by IREF and a resistor ratio rather than by the threshold voltage. A
drain-gate Rf-Cf pair gives shunt feedback that sets the gain and a real
input, a small series resistor at RFIN keeps the die stable without help
from board loss, and an enable block shuts everything off from a 1.8 V logic
input.

The architecture is a CMOS port of the active-biased HBT driver in "Highly
Linear 1 W Power Amplifier MMIC for the 900 MHz Band Using InGaP/GaAs HBT"
(Section II), with the voltage-shunt feedback of "The Design of a 50 MHz to
3 GHz Wide-band Amplifier IC Using SiGe HBT" (Section II).

## 1. Block diagram

```
 VDD ──┬────────────┬──────────────────────── choke (board, Q 20) ──┬── output match ── 50 ohm
       │ Rref 12 u  │ RD 1 u                                        │ DRAIN
       │  REF       ├── RDRAIN ── replica (5 fingers, 1/80)         │
 IREF ─┤ native common gate under REF                               │
       │  error amplifier (two stages, cascode compensation)        │
       │  A ── native follower ── VBIAS (Cdec) ── Rfeed ──┐         │
 EN ───┤  pa_enable: level shifter, clamps, switches      ▼         │
       │                                     GATE ── pa_core: 16 x [Rg ── M ── Rs]
 RFIN ─┴── input match (board) ── Rin ── Cin ──┘  ▲                 │
                                   pa_feedback: Rf ── Cf ───────────┘
```

## 2. Ports

The top cell is `pipadrive` in netlist/pipadrive.spice.

| Port  | Type      | Description                                                                                   |
|-------|-----------|-----------------------------------------------------------------------------------------------|
| VDD   | supply    | 3.0 to 3.6 V, bias and enable blocks; the array is fed through the board choke                |
| VSS   | ground    | substrate and source returns                                                                  |
| RFIN  | RF input  | through Rin and Cin to the gate bus, DC-free                                                  |
| DRAIN | RF output | open drain of the array                                                                       |
| IREF  | analog in | 50 uA temperature-flat sink from the SoC; the pin sits at 0.70 to 0.80 V while enabled, at VSS while disabled |
| EN    | logic in  | high enables, 1.8 V logic (VIH 1.2 V) up to VDD                                               |

Note that the IREF pin no longer sits 0.3 V below VDD. It hangs from a native
common-gate device under the reference string, so the SoC's sink must work
down to 0.70 V, and the pin's capacitance no longer lags the reference on a
supply edge.

## 3. Blocks

Each leaf block is one hand-written SPICE subcircuit in netlist/, with the
reason for each size beside the device.

| Cell        | Contents                                                                                                                                                                                                  |
|-------------|-----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| pa_core     | 16 unit cells of 25 fingers (5 um, L 0.5 um) with 50 ohm res_high_po gate ballast and 8 ohm res_generic_po degeneration, the replica (5 fingers, ballast and degeneration 5 times a cell's), edge dummies |
| pa_bias     | res_high_po ratio string (Rref 12 units, RD 1 unit) with a native common-gate device between the string and the IREF pin, two-stage error amplifier with cascode (indirect) Miller compensation, native source follower with a 0.5 mA sink, Cdec, Rfeed |
| pa_feedback | Rf 550 ohm (res_high_po) in series with Cf 8 pF (cap_mim_m3_1), DRAIN to GATE                                                                                                                            |
| pa_enable   | EN level shifter, 3.3 V inverters, clamps of A, VBIAS and IREF to VSS, supply switches                                                                                                                    |

The top level adds Rin (7.75 ohm, res_generic_po) and Cin (12.9 pF,
cap_mim_m3_1) in series between RFIN and the gate bus. Rin is the die's own
in-band loss, so that the amplifier stays stable with low-loss board
inductors. The board networks (input match, choke and output match, Q 20
inductors and Q 50 capacitors) are in benches/board.spice, with the inductor
Q as a parameter. The board values were set once on the extracted core with
sizing/match.py, which embeds the die's two-port at each corner in the board,
and are held at every corner. The gm/ID tables behind the sizes are printed by
`make sizing`.

pa_core is drawn by layout/pa_core.py (gdstk) and built into
build/gds/pa_core.gds by `make layout`. The sixteen cells sit in one row of
two mirrored halves, with the replica at the centroid and a two-finger dummy
at each end. Each cell has its five Rg stripes above it and its five Rs
stripes below it, and gate fingers are contacted at both ends. The sources
return through Rs onto a 30 um VSS strap of met3, met4 and met5 (103 mohm a
half), which leaves the end cell 1.32 mV above the centre by the script's own
calculation. Each cell's source node carries a label with its schematic name,
so benches can probe it on the extracted core. The core measures 531 by
72.4 um. doc/pa_core_layout.png is written by `make picture`.

![pa_core layout](doc/pa_core_layout.png)

The link-budget model in model/ is the `model` bench, a command that
simulates its own runs at each corner through the same extracted core. It
splits the small-signal S21 into the input mismatch, the input network's
loss, the die's power gain and the output network's loss, and fits a
complex polynomial core (AM-AM and AM-PM) to single-level transients at 3,
5 and 7 dBm available. From the core it predicts the output P1dB, OIP3 with
two tones 1 MHz apart and the gain at the 1 dBm drive level, and a
transistor run at that level, which the fit never used, gives the gain
error. DC sweeps of pa_core alone give the array's gm/ID and knee, an .op of
the amplifier gives the bias loop's device gm, and with the kit's mismatch
coefficients they sum to an Iq error term. Output noise and the noise figure
come from .noise, beside a check that the poly resistors make their thermal
noise. doc/datasheet.rst holds the figures.

## 4. Results

Every figure in this table comes from the whole sign-off (`signoff run` of
both configurations) on a clean clone of revision ab9c105, over the five
corners of the locked limits and 30 fixed-seed mismatch samples. pa_core is
simulated from its C-only extraction (Magic), and pa_bias, pa_feedback and
pa_enable from their schematics, which is why signoff words each status as
"met on the schematic". Every row is met, and the PAE stretch row is
missed. doc/datasheet.rst gives the figures in full, with the model's link
budget and the plots.

| Figure                                   | Limit           | tt     | Worst  | At                  |
|------------------------------------------|-----------------|--------|--------|---------------------|
| sparam.s21_db                            | at least 12 dB  | 13.10  | 12.25  | ss_hot              |
| sparam.s11_worst_db                      | at most -10 dB  | -13.43 | -11.32 | ss_cold             |
| sparam.k_min                             | above 1         | 1.197  | 1.167  | ss_cold             |
| sparam.delta_max                         | below 1         | 0.936  | 0.941  | ff_cold             |
| loop.pm_deg                              | at least 50 deg | 67.0   | 63.0   | ff_cold             |
| burst.gain_db                            | at least 12 dB  | 13.07  | 12.23  | ss_hot              |
| burst.startup_ns                         | at most 1000 ns | 181    | 216    | ss_hot              |
| burst.ioff_ua                            | at most 10 uA   | 0.006  | 0.32   | ff_hot              |
| step.settle_ns                           | at most 50 ns   | 11.5   | 16.4   | ss_cold             |
| drive.pout_dbm                           | at least 13 dBm | 13.78  |        | tt only             |
| drive.compression_db                     | at most 1 dB    | 0.31   |        | tt only             |
| idle.idd_ma                              | at most 55 mA   | 50.90  |        | tt only             |
| iq_temp.drift_pct                        | at most 6 %     | 0.20   |        | tt only             |
| iq_mc.iq_ma, sigma/mean                  | at most 0.03    | 0.0278 |        | tt, 30 samples      |
| iq_mc.cell_dev_pct                       | at most 10 %    |        | 3.81   | tt, sample 19       |
| drive.p1db_out_dbm (own row)             | at least 13 dBm | 16.75  | 16.18  | ss_hot              |
| sparam_q100.k_min (own row)              | above 1         | 1.053  | 1.031  | ss_cold             |
| sparam_q100.delta_max (own row)          | below 1         | 0.973  | 0.978  | ff_cold             |
| sparam.s21_db at 3.0 V (own row)         | at least 12 dB  |        | 12.25  | ff_hot at 3.0 V     |
| loop.pm_deg at 3.0 V (own row)           | at least 50 deg |        | 61.1   | ff_hot at 3.0 V     |
| model.p1db_dbm                           | at least 13 dBm | 16.86  | 16.27  | ss_hot              |
| model.gain_error_db                      | at most 0.5 dB  | 0.08   |        | tt only             |
| model.oip3_dbm (stretch)                 | at least 24 dBm | 27.2   | 27.0   | ss_cold             |
| drive.pae_pct (stretch)                  | at least 25 %   | 22.4   |        | tt only, missed     |

The drive level is 1 dBm available from a 50 ohm source, and the small-signal
level is -20 dBm. The Q-100 rows hold K and |delta| with the board's
inductors at Q 100, so that the die does not rely on board loss for its
stability. The same run printed these figures without a limit at tt:
loop.ugf_mhz 27.2 (18.4 at ss_hot, 41.3 at ff_cold), burst.iref_min_v
-0.011 V, drive.peak_drain_v 6.36 V (6.97 V at ff_cold),
drive.rated_drive_dbm 7.33 (5.54 at ff_cold, where the cells' gate-drain
voltage reaches 5.5 V), model.noise_figure_db 4.62 and
idle.ratio_error_pct 3.08%. The planted fault of the reference string with
3 units in place of 12 drops the model's P1dB to 10.5 to 11.5 dBm, and the
faults check catches it through model_p1db.

The core's own configuration (signoff/pipadrive_core.toml) ended in SIGNOFF
PASS in the same sign-off: zero DRC errors in Magic and KLayout, an LVS match
in netgen, core_s21 met at every corner (worst 12.25 dB at ss_hot), the
layout fault caught, and an area of 38470 um2. The whole-amplifier
configuration also ended in SIGNOFF PASS, since the missed PAE row is a
stretch row. The mismatch row holds at tt as the specification asks; at
ff_cold, 30 samples put Iq sigma over mean at 0.034 (`signoff sim` of
iq_mc on a copy of revision 26c2014, whose circuits are these).

The mismatch bench reads each cell's current as the drop across its own
degeneration, because the extracted core renumbers its devices. That
reading carries the degeneration's own mismatch, so it reads high. On the
schematic with the first bias loop, the devices' own currents gave a worst
cell of 1.28% over 30 samples (revision 9db1c51), and the source drops gave
3.67% (revision f524ddf). `make iq_mc_100` at revision 529cf8a (extracted core, 100
samples) gave Iq sigma/mean of 0.0244 and a worst cell of 4.16%. CI keeps
30 samples. The change to the bias loop's compensation raised Iq sigma/mean
on the schematic from 0.0114 to 0.0168 (30 samples), because the error
amplifier's loads now also carry the compensation branch.

`make crossings` at revision 2e35f23 ran the shortest benches at six
crossings of the specification's ranges on the extracted core, and every row
that they print was met (doc/crossings.md). The thinnest are S11 of
-10.3 dB with fast transistors, high passives, 3.6 V and -40 C, and K with
Q-100 inductors of 1.022 there.

The extracted core leaves out the gate fingers' own poly resistance (about
1.6 ohm a cell), which C-only extraction cannot see. On the schematic at tt
the same resistance moved S21 by 0.02 dB and K by 0.002. One RC extraction
of pa_core outside CI put the end cells' source returns 1.245 mV above the
centre cells' and the sixteen cell currents within 0.56% of each other at tt.

No row names supply rejection, and signoff runs a bench only for a row, so
CI does not run the supply bench. Its figures below come from `signoff sim
signoff/pipadrive.toml supply --corner ...` on the extracted core, at
revision 1c832c0 for tt and 529cf8a for the other corners (their netlists
differ only in comments), set beside the first bias loop on the schematic
(revision c68fd26).
Both supplies cross 3.0 to 3.6 V and come back, with 5 ns or 100 ns edges,
at 1 dBm available drive. The excursion is the largest departure of VBIAS
beyond its settled values, and the dip is the largest fall of the output
amplitude.

| Corner  | Bias loop | VDD to VBIAS, worst | VBIAS, 5 ns | Dip, 5 ns | VBIAS, 100 ns | Dip, 100 ns |
|---------|-----------|---------------------|-------------|-----------|---------------|-------------|
| tt      | first     | +1.15 dB            | +487 mV     | 10.75 dB  | -58.8 mV      | 1.06 dB     |
| tt      | now       | -12.41 dB           | -90.8 mV    | 1.67 dB   | +6.8 mV       | 0.15 dB     |
| ss_hot  | now       | -13.21 dB           | -87.3 mV    | 1.24 dB   | +8.2 mV       | 0.16 dB     |
| ss_cold | first     | +0.35 dB            | +450 mV     | 10.18 dB  | -53.5 mV      | 1.23 dB     |
| ss_cold | now       | -11.89 dB           | -81.6 mV    | 1.76 dB   | +6.0 mV       | 0.17 dB     |
| ff_cold | now       | -11.01 dB           | -94.7 mV    | 2.20 dB   | +5.6 mV       | 0.14 dB     |
| ff_hot  | first     | +2.09 dB            | +512 mV     | 11.63 dB  | -63.5 mV      | 0.88 dB     |
| ff_hot  | now       | -11.83 dB           | -99.6 mV    | 1.55 dB   | +7.4 mV       | 0.12 dB     |

In the sign-off of revision ab9c105 the core's configuration took 36 s on
6 cores and the whole amplifier's 23 min 48 s on 5 cores (1037 s of
benches and 390 s of fault runs). A model run takes about 3 minutes at tt
on the extracted core, against about 6 minutes for the drive bench.

## 5. Set-up and use

The project needs ngspice, Magic, netgen, KLayout, Python 3 with pip, and
`signoff`, the sign-off command of this design flow. `signoff` is a required
tool: only a run whose last line is SIGNOFF PASS is signed off. While items
stand in signoff/pending the verdict is SIGNOFF OPEN. The Python packages
(NumPy, pytest, gdstk and matplotlib) are installed from requirements.txt by
the make targets.

On a fresh machine these two commands do all of the set-up and run the work.
The first builds the layout and runs every bench at the typical corner, and
the second runs the measurement tests.

```
make benches
make test
```

`make signoff` builds the layout and runs the whole sign-off: first
signoff/pipadrive_core.toml (DRC, LVS and extraction of pa_core, the locked
core_s21 row and the layout fault), then signoff/pipadrive.toml (every bench
at every corner on the extracted core, the mismatch samples and the circuit
fault). `make pending` prints what is still open, and `make BENCH
CORNER=ss_hot` runs one bench at one corner. CI runs `.ci/run`, which calls
`make test`, then `make signoff`, then prints signoff/pending.

These targets run outside CI, and their results are recorded:

| Target       | What it runs                                                                   |
|--------------|--------------------------------------------------------------------------------|
| `crossings`  | sparam, sparam_q100, loop, step and idle at six crossings of the ranges, into doc/crossings.md |
| `iq_mc_100`  | the mismatch bench with 100 fixed seeds at tt                                  |
| `sizing`     | the gm/ID tables at tt                                                         |
| `picture`    | doc/pa_core_layout.png from the built GDS                                      |
| `plots`      | the datasheet's plots from a whole sign-off run, `make plots RUN=build/signoff/pipadrive LABEL="..."` |
| `shutdown_drive` | supply current and isolation with EN low and 8 dBm available, one corner (`CORNER=`) |
| `supply`     | VDD-to-VBIAS gain and the 5 ns and 100 ns supply steps, one corner            |

## 6. Layout of the repository

The folders hold the following.

| Folder     | Contents                                                              |
|------------|-----------------------------------------------------------------------|
| netlist/   | the four leaf blocks and the top level                                |
| layout/    | the gdstk script that draws pa_core and the script of its picture     |
| benches/   | board networks, one ngspice deck per bench, and the crossings script  |
| pipadrive/ | raw-file reader and measurement code, run as each bench's post script |
| model/     | the link-budget model, its command bench and its decks                |
| sizing/    | gm/ID sweep deck and its script, and the board match script           |
| tests/     | pytest cases with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/   | sign-off configurations, the locked limits and the pending list       |
| doc/       | datasheet and its plots script, design review table, design failures, crossing results, layout picture |
