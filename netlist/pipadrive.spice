* ------------------------------------------------------------------
* pipadrive.spice  900 MHz driver amplifier top level
* ------------------------------------------------------------------

.subckt pipadrive VDD VSS RFIN DRAIN IREF EN

* blocks
xcore  DRAIN GATE VBIAS RDRAIN VSS                             pa_core
xfb    DRAIN GATE VSS                                          pa_feedback
xbias  VDD VREF VRD VAMP VFOL IREF RDRAIN A VBIAS GATE VSS     pa_bias
xen    VDD VSS EN IREF A VBIAS VREF VRD VAMP VFOL              pa_enable
xin    RFIN GATE VSS                                           pa_input

.ends pipadrive
