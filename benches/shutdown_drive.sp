pipadrive shutdown current under drive
* ------------------------------------------------------------------
* shutdown_drive.sp  Supply current and isolation with EN low and RF on
* ------------------------------------------------------------------
.include netlist/pipadrive.spice
.include benches/board.spice

* supplies and bias, EN held low
vsup    vdd     0       {vdd}
vchoke  vddb    0       {vdd}
ven     en      0       0
.param  iref    = 50u
iiref   iref    0       {iref}
riref   iref    0       20meg
ciref   iref    0       1p

* source level
* p_avail is the available power in dBm, so the open-circuit peak behind
* 50 ohm is sqrt(400 ohm x p_avail).
.param  p_avail = 8
vrf     src     0       dc 0 sin(0 {sqrt(0.4 * pow(10, p_avail / 10))} 900meg)
rsrc    src     p1      50
rload   p2      0       50

* amplifier and board
xin     p1      rfin                            board_input
xdut    vdd     0       rfin    drain   iref en pipadrive
xout    vddb    drain   p2                      board_output

.control
save v(src) v(p2) v(xdut.gate) i(vsup) i(vchoke)
tran 25p 200n 0 25p
write shutdown_drive.raw v(src) v(p2) v(xdut.gate) i(vsup) i(vchoke)
.endc
.end
