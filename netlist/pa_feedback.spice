* ------------------------------------------------------------------
* pa_feedback.spice  Drain-to-gate shunt feedback pair
* ------------------------------------------------------------------

.subckt pa_feedback DRAIN GATE VSS

* Rf, two 1.1 kohm stripes in parallel
* Rf sets the gain (about Rf / 50 - 1), and the input resistor in
* pipadrive.spice sets K. At equal K with Q-100 board parts, 550 ohm gives
* about 1 dB more S21 at ff_hot than 297 ohm. Above 700 ohm the return
* levels off and the least K moves below 700 MHz.
xrf1   DRAIN  mid  VSS  sky130_fd_pr__res_high_po  w=5.73 l=18.15   $ Rf 550 ohm, carries up to 6 mA peak
xrf2   DRAIN  mid  VSS  sky130_fd_pr__res_high_po  w=5.73 l=18.15

* Cf, DC block
* Cf keeps the pair resistive near 1 GHz (22 ohm against Rf) and is scaled
* with 1/Rf, so the drive-step recovery through Cf and Rf stays near 4 ns.
xcf1   mid    GATE      sky130_fd_pr__cap_mim_m3_1  w=44.6 l=44.6   $ Cf 8 pF
xcf2   mid    GATE      sky130_fd_pr__cap_mim_m3_1  w=44.6 l=44.6

* estimated wire loads
cwmid  mid    VSS  30f

.ends pa_feedback
