model operating point
* ------------------------------------------------------------------
* operating.sp  Idle point of the amplifier
* ------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/pipadrive.spice
.include @ROOT@/benches/board.spice

* ---------------------------------------------------------------- amplifier at idle
vsup    vdd     0       {vdd}
vchoke  vddb    0       {vdd}
ven     ensrc   0       {vlogic}
ren     ensrc   en      50
.param  iref    = @IREF@
iiref   iref    0       {iref}
riref   iref    0       20meg
ciref   iref    0       1p
rsrc    0       p1      50
rload   p2      0       50
xin     p1      rfin                            board_input
xdut    vdd     0       rfin    drain   iref en pipadrive
xout    vddb    drain   p2                      board_output

.control
op
let iq_ma        = -1000 * (i(vsup) + i(vchoke))
let gate_v       = v(xdut.gate)
let vrd_v        = v(xdut.vrd) - v(xdut.rdrain)
let source_v     = v(xdut.xcore.xcell1_s)
let tail_v       = v(xdut.xbias.srcn) - v(xdut.xbias.tail)
let id_input     = @m.xdut.xbias.xmin.msky130_fd_pr__nfet_g5v0d10v5[id]
let gm_input     = @m.xdut.xbias.xmin.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gmb_input    = @m.xdut.xbias.xmin.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
let gm_load      = @m.xdut.xbias.xmloadm.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gm_sink      = @m.xdut.xbias.xmcs.msky130_fd_pr__nfet_g5v0d10v5[gm]
let supply_v     = v(vdd)
write operating.raw iq_ma gate_v vrd_v source_v tail_v id_input gm_input gmb_input gm_load gm_sink supply_v
.endc
.end
