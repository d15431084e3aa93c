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
let ref_v        = v(xdut.xbias.ref)
let mirror_v     = v(xdut.xbias.mirror)
let srcn_v       = v(xdut.xbias.srcn)
let comp_v       = v(xdut.xbias.comp)
let nbias_v      = v(xdut.xbias.nbias)
let supply_v     = v(vdd)
write operating.raw iq_ma gate_v vrd_v source_v tail_v ref_v mirror_v srcn_v comp_v nbias_v supply_v
.endc
.end
