model single-level drive
* ------------------------------------------------------------------
* level.sp  One 900 MHz drive level per run, as the drive bench drives it
* ------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/pipadrive.spice
.include @ROOT@/benches/board.spice

* v_source is the open-circuit peak behind 50 ohm
.param v_source = 0.01

vsup    vdd     0       {vdd}
vchoke  vddb    0       {vdd}
ven     ensrc   0       {vlogic}
ren     ensrc   en      50
.param  iref    = @IREF@
iiref   iref    0       {iref}
riref   iref    0       20meg
ciref   iref    0       1p
vrf     src     0       dc 0 sin(0 {v_source} 900meg)
rsrc    src     p1      50
rload   p2      0       50
xin     p1      rfin                            board_input
xdut    vdd     0       rfin    drain   iref en pipadrive
xout    vddb    drain   p2                      board_output

.control
save v(src) v(p1) v(p2) i(vsup) i(vchoke)
foreach p_avail @LEVELS@
  let v_peak = sqrt(8 * 50 * 1e-3 * 10 ^ ($p_avail / 10))
  alterparam v_source = $&v_peak
  reset
  tran 25p 150n 0 25p
  write level_{$p_avail}.raw v(src) v(p1) v(p2) i(vsup) i(vchoke)
end
.endc
.end
