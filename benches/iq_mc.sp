pipadrive quiescent current under mismatch
* ------------------------------------------------------------------
* iq_mc.sp  Array and unit-cell currents, one mismatch sample
* ------------------------------------------------------------------
.include netlist/pipadrive.spice
.include benches/board.spice

* supplies and bias
vsup    vdd     0       {vdd}
vchoke  vddb    0       {vdd}
ven     ensrc   0       {vlogic}
ren     ensrc   en      50
.param  iref    = 50u
iiref   iref    0       {iref}
riref   iref    0       20meg
ciref   iref    0       1p

* undriven input and loaded output
rsrc    p1      0       50
rload   p2      0       50

* amplifier and board
xin     p1      rfin                            board_input
xdut    vdd     0       rfin    drain   iref en pipadrive
xout    vddb    drain   p2                      board_output

.control
* unit-cell source nodes
* Devices are renumbered in the extracted core, so each cell's current is
* read as the drop across its own degeneration. The extracted core names
* a source node xcell1_s, the schematic xcell1.s, so both are saved.
save i(vchoke)
save v(xdut.xcore.xcell1_s) v(xdut.xcore.xcell1.s)
save v(xdut.xcore.xcell2_s) v(xdut.xcore.xcell2.s)
save v(xdut.xcore.xcell3_s) v(xdut.xcore.xcell3.s)
save v(xdut.xcore.xcell4_s) v(xdut.xcore.xcell4.s)
save v(xdut.xcore.xcell5_s) v(xdut.xcore.xcell5.s)
save v(xdut.xcore.xcell6_s) v(xdut.xcore.xcell6.s)
save v(xdut.xcore.xcell7_s) v(xdut.xcore.xcell7.s)
save v(xdut.xcore.xcell8_s) v(xdut.xcore.xcell8.s)
save v(xdut.xcore.xcell9_s) v(xdut.xcore.xcell9.s)
save v(xdut.xcore.xcell10_s) v(xdut.xcore.xcell10.s)
save v(xdut.xcore.xcell11_s) v(xdut.xcore.xcell11.s)
save v(xdut.xcore.xcell12_s) v(xdut.xcore.xcell12.s)
save v(xdut.xcore.xcell13_s) v(xdut.xcore.xcell13.s)
save v(xdut.xcore.xcell14_s) v(xdut.xcore.xcell14.s)
save v(xdut.xcore.xcell15_s) v(xdut.xcore.xcell15.s)
save v(xdut.xcore.xcell16_s) v(xdut.xcore.xcell16.s)
tran 1n 600n
write iq_mc.raw all
.endc
.end
