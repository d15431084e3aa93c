# pipadrive

pipadrive is a 900 MHz transmit driver amplifier, hard IP for a sub-GHz ISM
radio SoC on SKY130. Sixteen ballasted nfet_g5v0d10v5 unit cells drive a
lumped choke and output match on the board. Their bias comes from a replica of
the unit cell in a resistor-ratio feedback mirror, so the quiescent current is
set by IREF and a resistor ratio rather than by the threshold voltage. A
drain-gate Rf-Cf pair gives shunt feedback for a low-Q real input, and an
enable block shuts everything off from a 1.8 V logic input.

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

## 4. Results

Every figure below comes from the schematic netlists (kit devices with junction
areas and estimated wire loads, no layout) in one whole `signoff run
signoff/pipadrive.toml` of this revision, over the five corners of the locked
limits and 30 fixed-seed mismatch samples. The link-budget model is not built
yet, so its rows are open.

| Figure                       | Limit           | tt     | Worst  | At              |
|------------------------------|-----------------|--------|--------|-----------------|
| sparam.s21_db                | at least 12 dB  | 13.73  | 12.56  | ff_hot          |
| sparam.s11_worst_db          | at most -10 dB  | -12.68 | -10.62 | ss_hot          |
| sparam.k_min                 | above 1         | 1.079  | 1.034  | ss_cold         |
| sparam.delta_max             | below 1         | 0.935  | 0.939  | ff_cold         |
| loop.pm_deg                  | at least 50 deg | 66.5   | 63.0   | ff_hot          |
| burst.gain_db                | at least 12 dB  | 13.70  | 12.54  | ff_hot          |
| burst.startup_ns             | at most 1000 ns | 94     | 123    | ss_hot          |
| burst.ioff_ua                | at most 10 uA   | 0.005  | 0.29   | ff_hot          |
| step.settle_ns               | at most 50 ns   | 20.8   | 30.1   | ss_cold         |
| drive.pout_dbm               | at least 13 dBm | 14.33  |        | tt only         |
| drive.compression_db         | at most 1 dB    | 0.40   |        | tt only         |
| idle.idd_ma                  | at most 55 mA   | 50.62  |        | tt only         |
| iq_temp.drift_pct            | at most 6 %     | 0.037  |        | tt only         |
| iq_mc.iq_ma, sigma/mean      | at most 0.03    | 0.0114 |        | tt, 30 samples  |
| iq_mc.cell_dev_pct           | at most 10 %    | 1.28   | 1.28   | tt, sample 29   |
| drive.p1db_out_dbm (own row) | at least 13 dBm | 16.61  | 16.04  | ss_hot          |
| drive.pae_pct (stretch)      | at least 25 %   | 22.2   |        | tt only, missed |
| model rows                   |                 |        |        | not built       |

The drive level is 1 dBm available from a 50 ohm source, and the small-signal
level is -20 dBm. The same run printed these figures without a limit at tt:
loop.ugf_mhz 25.9 (17.6 at ss_hot, 39.3 at ff_cold), burst.iref_min_v
-0.011 V, drive.peak_drain_v 6.38 V and idle.ratio_error_pct 2.69%. Runs of
the idle bench at the other four corners (`make idle CORNER=...`) gave
ratio_error_pct from 2.38% (ff_hot) to 3.07% (ss_cold).

## 5. Set-up and use

The project needs ngspice, Magic, netgen, KLayout, Python 3 with pip, and
`signoff`, the sign-off command of this design flow. `signoff` is a required
tool: only a run whose last line is SIGNOFF PASS is signed off. While items
stand in signoff/pending the verdict is SIGNOFF OPEN. The Python packages
(NumPy, pytest and gdstk) are installed from requirements.txt by the make
targets.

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

## 6. Layout of the repository

The folders hold the following.

| Folder     | Contents                                                              |
|------------|-----------------------------------------------------------------------|
| netlist/   | the four leaf blocks and the top level                                |
| layout/    | the gdstk script that draws pa_core and the script of its picture     |
| benches/   | board networks, one ngspice deck per bench, and the crossings script  |
| pipadrive/ | raw-file reader and measurement code, run as each bench's post script |
| sizing/    | gm/ID sweep deck and its script, and the board match script           |
| tests/     | pytest cases with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/   | sign-off configurations, the locked limits and the pending list       |
| doc/       | design review table, design failures, crossing results, layout picture |
