* ------------------------------------------------------------------
* board.spice  Board input match, choke and output match
* ------------------------------------------------------------------
* Off-chip lumped parts, so ideal L and C are used. Each inductor has a
* series R for its Q at 900 MHz (R = 2 pi f L / Q, Q 20 unless the
* instance sets q) and each capacitor a series R for Q 50
* (R = 1 / (2 pi f C 50)). The input shunt L was set once for the best
* S11 at tt with every leaf extracted (sizing/match.py --extracted) and
* is held at every corner. The choke was set for PAE with S21 held. The
* die is stable on its own from 100 MHz up, so neither is set for K.

* ------------------------------------------------------------------
* input match
* ------------------------------------------------------------------
* Shunt L at RFIN. RFIN looks like about 22 ohm in series with -j24 ohm,
* the 6.93 ohm input resistor and Cin in series with the gate bus, which is
* about 50 ohm in parallel with a capacitor, so one shunt inductor tunes it
* out. A low-pass section (shunt C, series L to RFIN) must also transform
* 22 ohm to 50 ohm, and its inductor took 0.8 dB at Q 20 against 0.4 dB.
.subckt board_input P RFIN q=20
.param f_q = 900meg

* DC block, 50 ohm side
cin_series  P     n_cb   470p
rin_series  n_cb  RFIN   0.0075    $ Q 50

* shunt L at RFIN
lin_shunt   RFIN  n_ls   5.0n      $ tunes out the gate bus seen through Cin
rin_shunt   n_ls  0      {6.2832 * f_q * 5.0n / q}

.ends board_input

* ------------------------------------------------------------------
* choke and output match
* ------------------------------------------------------------------
* The choke is the shunt element of the match and also sets the load line.
* The drain carries only about 1.5 pF of its own, so the choke does not
* resonate it at 900 MHz, and its reactive current takes part of the
* cells' swing. From 7 to 10 nH each nH raised PAE at the 1 dB point by
* 2 to 3 points and cost up to 0.05 dB of S21 at the worst corner (Design
* failures, section 43). The series C is only a DC block. The feedback
* holds the drain's own output impedance near 40 ohm, so a step-up (series
* C of 10 to 30 pF) cost S21 at every choke tried.
.subckt board_output VDD DRAIN P q=20
.param f_q = 900meg

* choke, VDD to DRAIN
lchoke      VDD    n_lc   8.00n    $ PAE 26.7% at tt, 111 mV DC drop at 49 mA
rchoke      n_lc   DRAIN  {6.2832 * f_q * 8.00n / q}

* series C to the load
cout_series DRAIN  n_co   470p     $ DC block, 0.4 ohm at 900 MHz
rout_series n_co   P      0.0075   $ Q 50

.ends board_output
