model bias devices at the idle point
* ------------------------------------------------------------------
* devices.sp  Input pair, load and sink devices at the idle point
* ------------------------------------------------------------------
* The extracted bias block has one device a finger under new names, so
* its transconductances are read from single copies of the schematic's
* devices held at the terminal voltages of the amplifier's idle point.
.include @HEADER@

vsupply  vdd     0       @SUPPLY@
vgin     gin     0       @REF@
vdin     din     0       @MIRROR@
vsin     sin     0       @SRCN@
vload    dload   0       @MIRROR@
vdsink   dsink   0       @COMP@
vgsink   gsink   0       @NBIAS@

@DEVICES@

.control
op
let id_input  = @m.xmin.msky130_fd_pr__nfet_g5v0d10v5[id]
let gm_input  = @m.xmin.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gmb_input = @m.xmin.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
let gm_load   = @m.xmloadm.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gm_sink   = @m.xmcs.msky130_fd_pr__nfet_g5v0d10v5[gm]
write devices.raw id_input gm_input gmb_input gm_load gm_sink
.endc
.end
