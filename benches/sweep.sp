pipadrive level sweep at 900 MHz
* ------------------------------------------------------------------
* sweep.sp  One drive level a run, for the datasheet curves
* ------------------------------------------------------------------
.include netlist/pipadrive.spice
.include benches/board.spice

* source level
* p_avail is the available power in dBm, and the open-circuit peak behind
* 50 ohm is sqrt(400 ohm x P). The level is set on the source itself, so a
* p_avail that signoff places after the deck still reaches it.
.param p_avail = 1

* supplies and bias
vsup    vdd     0       {vdd}
vchoke  vddb    0       {vdd}
ven     ensrc   0       {vlogic}
ren     ensrc   en      50
.param  iref    = 50u
iiref   iref    0       {iref}
riref   iref    0       20meg
ciref   iref    0       1p

* source behind 50 ohm
vrf     src     0       dc 0 sin(0 {sqrt(0.4 * pwr(10, p_avail / 10))} 900meg)
rsrc    src     p1      50
rload   p2      0       50

* amplifier and board
xin     p1      rfin                            board_input
xdut    vdd     0       rfin    drain   iref en pipadrive
xout    vddb    drain   p2                      board_output

.control
save v(src) v(p1) v(p2) v(drain) v(xdut.gate) i(vsup) i(vchoke)
tran 25p 150n 0 25p
write sweep.raw v(src) v(p1) v(p2) v(drain) v(xdut.gate) i(vsup) i(vchoke)
.endc
.end
