// ------------------------------------------------------------------
// pipadrive.v  Blackbox of the driver amplifier macro
// ------------------------------------------------------------------

(* blackbox *)
module pipadrive (
    inout  VDD,
    inout  VSS,
    inout  RFIN,
    inout  DRAIN,
    input  IREF,
    input  EN
);
endmodule
