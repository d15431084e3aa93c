// ------------------------------------------------------------------
// pipadrive.v  Blackbox of the driver amplifier macro
// ------------------------------------------------------------------

(* blackbox *)
module pipadrive (
    inout  VDD,
    inout  VSS,
    input  RFIN,
    output DRAIN,
    input  IREF,
    input  EN
);
endmodule
