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
iiref   iref    0       50u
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
* unit-cell drain currents, probed by device name on the schematic
save i(vchoke)
save @m.xdut.xcore.xcell1.xm.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xcore.xcell2.xm.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xcore.xcell3.xm.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xcore.xcell4.xm.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xcore.xcell5.xm.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xcore.xcell6.xm.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xcore.xcell7.xm.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xcore.xcell8.xm.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xcore.xcell9.xm.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xcore.xcell10.xm.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xcore.xcell11.xm.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xcore.xcell12.xm.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xcore.xcell13.xm.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xcore.xcell14.xm.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xcore.xcell15.xm.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xcore.xcell16.xm.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 1n 600n
write iq_mc.raw all
.endc
.end
