pipadrive enable burst with -10 dBm available
* ------------------------------------------------------------------
* burst.sp  Shutdown current, enable start-up and gain
* ------------------------------------------------------------------
.include netlist/pipadrive.spice
.include benches/board.spice

* EN low for 200 ns, then a 0.5 ns edge
.param t_enable = 200n

* supplies and bias
vsup    vdd     0       {vdd}
vchoke  vddb    0       {vdd}
ven     ensrc   0       pwl(0 0 {t_enable} 0 {t_enable + 0.5n} {vlogic})
ren     ensrc   en      50
.param  iref    = 50u
iiref   iref    0       {iref}
riref   iref    0       20meg
ciref   iref    0       1p

* source: -10 dBm available is 0.2 V peak open circuit
vrf     src     0       dc 0 sin(0 0.2 900meg)
rsrc    src     p1      50
rload   p2      0       50

* amplifier and board
xin     p1      rfin                            board_input
xdut    vdd     0       rfin    drain   iref en pipadrive
xout    vddb    drain   p2                      board_output

.control
save v(src) v(p2) v(en) v(iref) i(vsup) i(vchoke)
tran 25p 1400n 0 25p
write burst.raw v(src) v(p2) v(en) v(iref) i(vsup) i(vchoke)
.endc
.end
