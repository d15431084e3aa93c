model small signal and noise
* ------------------------------------------------------------------
* small_signal.sp  Port waves at 900 MHz, output noise, poly resistor noise
* ------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/pipadrive.spice
.include @ROOT@/benches/board.spice

* ---------------------------------------------------------------- amplifier
* Zero-volt sources split the power at the die's two RF pins.
vsup    vdd     0       {vdd}
vchoke  vddb    0       {vdd}
ven     ensrc   0       {vlogic}
ren     ensrc   en      50
.param  iref    = @IREF@
iiref   iref    0       {iref}
riref   iref    0       20meg
ciref   iref    0       1p
vrf     src     0       dc 0 ac 1
rsrc    src     p1      50
xin     p1      rfin_b                          board_input
vin     rfin_b  rfin    0
xdut    vdd     0       rfin    drain   iref en pipadrive
vout    drain   drain_b 0
xout    vddb    drain_b p2                      board_output
rload   p2      0       50

* ---------------------------------------------------------------- poly resistors alone
* One 500 ohm ratio-string unit and one 40 ohm degeneration stripe, each
* filtered by 1 pF so that at 1 kHz its node carries its own thermal noise.
* The current sources measure each value at the operating point.
vpoly   poly_in 0       dc 0 ac 1
xrhigh  poly_in high    0  sky130_fd_pr__res_high_po     w=5.73  l=7.5
chigh   high    0       1p
xrgen   poly_in gen        sky130_fd_pr__res_generic_po  w=4     l=3.3
cgen    gen     0       1p
ihigh   0       high_dc 1m
xrhigh2 high_dc 0       0  sky130_fd_pr__res_high_po     w=5.73  l=7.5
igen    0       gen_dc  1m
xrgen2  gen_dc  0          sky130_fd_pr__res_generic_po  w=4     l=3.3

.control
op
let r_high = v(high_dc) / 1m
let r_generic = v(gen_dc) / 1m
ac lin 1 900meg 900meg
write waves.raw v(src) v(p1) v(rfin) v(drain) v(p2) i(vin) i(vout)
noise v(p2) vrf lin 1 900meg 900meg
write amplifier_noise.raw onoise_spectrum inoise_spectrum
noise v(high) vpoly lin 1 1k 1k
let r_high = op1.r_high
write high_noise.raw onoise_spectrum r_high
noise v(gen) vpoly lin 1 1k 1k
let r_generic = op1.r_generic
write generic_noise.raw onoise_spectrum r_generic
.endc
.end
