model array sweeps
* ------------------------------------------------------------------
* array.sp  DC sweeps of pa_core alone
* ------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@

* The gate bus is driven directly and both drains sit at the supply, so
* the drain current is the sixteen cells' and the replica's goes to vrep.
vgate   gate    0       @GATE@
vdrain  drain   0       {vdd}
vrep    rep     0       {vdd}
xarray  drain   gate    gate    rep     0       pa_core

.control
dc vgate 0.6 2.6 0.01
write transfer.raw v(gate) i(vdrain)

* output curves from the idle gate voltage upwards, for the knee
foreach offset 0 0.1 0.2 0.3 0.4 0.5 0.6
  let v_gate = @GATE@ + $offset
  alter vgate dc = $&v_gate
  dc vdrain 0 @SUPPLY@ 0.02
  write output_{$offset}.raw v(drain) i(vdrain)
end
.endc
.end
