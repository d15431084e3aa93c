pipadrive drive step settling
* ------------------------------------------------------------------
* step.sp  Gate bus and bias settling after drive steps
* ------------------------------------------------------------------
.include netlist/pipadrive.spice
.include benches/board.spice

* drive envelope
* On at 100 ns and off at 400 ns, 5 ns edges, so each state is held 295 ns.
.param v_drive = 1.0
.param t_on    = 100n
.param t_off   = 400n

* supplies and bias
vsup    vdd     0       {vdd}
vchoke  vddb    0       {vdd}
ven     ensrc   0       {vlogic}
ren     ensrc   en      50
.param  iref    = 50u
iiref   iref    0       {iref}
riref   iref    0       20meg
ciref   iref    0       1p

* enveloped source behind 50 ohm
venv    env     0       pwl(0 0 {t_on} 0 {t_on + 5n} 1 {t_off} 1 {t_off + 5n} 0)
brf     src     0       v = {v_drive} * v(env) * sin(2 * pi * 900meg * time)
rsrc    src     p1      50
rload   p2      0       50

* amplifier and board
xin     p1      rfin                            board_input
xdut    vdd     0       rfin    drain   iref en pipadrive
xout    vddb    drain   p2                      board_output

.control
save v(p2) v(xdut.gate) v(xdut.vbias)
tran 25p 700n 0 25p
write step.raw v(p2) v(xdut.gate) v(xdut.vbias)
.endc
.end
