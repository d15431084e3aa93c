pipadrive replica bias loop gain, injection at VBIAS
* ------------------------------------------------------------------
* loop.sp  Bias loop gain and phase margin at VBIAS
* ------------------------------------------------------------------
.include netlist/pa_core.spice
.include netlist/pa_feedback.spice
.include netlist/pa_bias.spice
.include netlist/pa_enable.spice
.include netlist/pa_input.spice
.include benches/board.spice

* ------------------------------------------------------------ supplies and bias
vsup    vdd     0       {vdd}
vchoke  vddb    0       {vdd}
ven     ensrc   0       {vlogic}
ren     ensrc   en      50
.param  iref    = 50u
iiref   iref    0       {iref}
riref   iref    0       20meg
ciref   iref    0       1p

* ------------------------------------------------------------ ports
rsrc    p1      0       50
rload   p2      0       50

* ------------------------------------------------------------ amplifier
* The leaves are joined as in pipadrive.spice, except that VBIAS is split into vbias (follower side, with
* the enable clamp) and vbias_core (replica gate) for the probe.
xcore   drain   gate    vbias_core  rdrain  0                                 pa_core
xfb     drain   gate    0                                                     pa_feedback
xbias   vdd     vref    vrd     vamp    vfol    iref    rdrain  a   vbias   gate    0   pa_bias
xen     vdd     0       en      iref    a       vbias   vref    vrd     vamp    vfol  pa_enable
xinput  rfin    gate    0                                                     pa_input

* ------------------------------------------------------------ board
xin     p1      rfin                    board_input
xout    vddb    drain   p2              board_output

* ------------------------------------------------------------ loop probe
* Voltage and current injection at the same cut (Middlebrook's general
* method). Each source is switched on in its own AC run.
vinj    vbias_core  vbias   dc 0  ac 1
iinj    0           vbias_core  dc 0  ac 0

.control
save vbias vbias_core vinj#branch
op

* voltage injection
ac dec 50 100k 3g

* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 100k 3g

* combined loop gain
let tv    = -ac1.v(vbias) / ac1.v(vbias_core)
let ti    = ac2.i(vinj) / (1 - ac2.i(vinj))
let loopt = (tv*ti - 1) / (tv + ti + 2)
let tdb   = db(loopt)
let tph   = 180/pi * cph(loopt)

* crossover
* A failed meas keeps the vector's old value, so each starts from a
* sentinel and is tested before anything is printed.
let ugf = -1
meas ac ugf when tdb=0 fall=1
if ugf <= 0
  echo "error: no crossover"
  quit 1
end
let phase = 1e9
meas ac phase find tph at=ugf
if phase > 1e8
  echo "error: no phase at crossover"
  quit 1
end
let pm = 180 + phase

* a later crossover, if the gain rises through 0 dB again
let above = (real(frequency) gt ugf) * (tdb gt 0)
if vecmax(above) > 0
  let ugf_last = -1
  meas ac ugf_last when tdb=0 fall=last
  if ugf_last <= ugf
    echo "error: gain ends above 0 dB"
    quit 1
  end
  let phase_last = 1e9
  meas ac phase_last find tph at=ugf_last
  if phase_last > 1e8
    echo "error: no phase at last crossover"
    quit 1
  end
  if 180 + phase_last < pm
    let pm = 180 + phase_last
  end
end

* A margin beyond 180 degrees means the phase rose through the band, which
* right-half-plane poles of the loop gain give, and the margin is void.
if pm > 180 or pm < -180
  echo "error: phase margin outside -180 to 180 degrees"
  quit 1
end

let pm_deg  = pm
let ugf_mhz = ugf / 1e6
print pm_deg
print ugf_mhz
.endc
.end
