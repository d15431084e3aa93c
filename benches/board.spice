* ------------------------------------------------------------------
* board.spice  Board input match, choke and output match
* ------------------------------------------------------------------
* Off-chip lumped parts, so ideal L and C are used. Each inductor has a
* series R for its Q at 900 MHz (R = 2 pi f L / Q, Q 20 unless the
* instance sets q) and each capacitor a series R for Q 50
* (R = 1 / (2 pi f C 50)). Values were set once on the
* schematic core with Cin of 12.9 pF and are held at every corner. They
* balance S21 at ff_hot, S11 at ss_hot and ff_cold, and K at ss_cold
* rather than matching tt exactly.

* ------------------------------------------------------------------
* input match
* ------------------------------------------------------------------
* Low-pass L section. At 900 MHz RFIN looks like 8 - j33 ohm, that is
* Cin in series with the gate bus (52 ohm in parallel with 7.8 pF).
* The series inductor's loss is part of the stability margin. With a
* lossless inductor K falls to about 0.90 at ss_cold, and a high-pass
* section leaves K near 0.85 around 2 GHz.
.subckt board_input P RFIN q=20
.param f_q = 900meg

* shunt C, 50 ohm side
cin_shunt   P     n_cs   6.10p     $ sets the 50 ohm real part
rin_shunt   n_cs  0      0.580     $ Q 50

* series L to RFIN
lin_series  P     n_ls   9.50n     $ cancels Cin and the gate bus, plus the transform
rin_series  n_ls  RFIN   {6.2832 * f_q * 9.50n / q}

.ends board_input

* ------------------------------------------------------------------
* choke and output match
* ------------------------------------------------------------------
* The choke is the shunt element of the match. It tunes out about 4.5 pF
* at the drain, which then sees 47 ohm, the load line for 48 mA with the
* swing left at 3.0 V. The series C is only a DC block, because smaller
* values gained nothing at ff_hot and raised |delta| at 10 MHz.
.subckt board_output VDD DRAIN P q=20
.param f_q = 900meg

* choke, VDD to DRAIN
lchoke      VDD    n_lc   7.00n    $ resonates the drain node, 97 mV DC drop at 49 mA
rchoke      n_lc   DRAIN  {6.2832 * f_q * 7.00n / q}

* series C to the load
cout_series DRAIN  n_co   470p     $ DC block, 0.4 ohm at 900 MHz
rout_series n_co   P      0.0075   $ Q 50

.ends board_output
