* ------------------------------------------------------------------
* pipadrive.spice  900 MHz driver amplifier top level
* ------------------------------------------------------------------

.subckt pipadrive VDD VSS RFIN DRAIN IREF EN

* blocks
xcore  DRAIN GATE VBIAS RDRAIN VSS                             pa_core
xfb    DRAIN GATE VSS                                          pa_feedback
xbias  VDD VREF VRD VAMP VFOL IREF RDRAIN A VBIAS GATE VSS     pa_bias
xen    VDD VSS EN IREF A VBIAS VREF VRD VAMP VFOL              pa_enable

* input loss and coupling
* The series resistor is the die's own in-band loss, so that a low-loss
* board cannot make the amplifier oscillate. Its spread follows Rf, so
* it takes more gain where the gain is highest.
xrin   RFIN  rin  sky130_fd_pr__res_generic_po w=30 l=4.83             $ 7.75 ohm, trades S21 against the die's own K
xcin   rin   GATE sky130_fd_pr__cap_mim_m3_1 w=112 l=112                 $ 25 pF, brings RFIN near 50 ohm in parallel form

.ends pipadrive
