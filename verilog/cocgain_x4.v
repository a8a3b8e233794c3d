// Blackbox of the x4 inverting amplifier macro cocgain_x4.
(* blackbox *)
module cocgain_x4 (
    input  wire vin,
    input  wire vcm,    // 0.7 V common-mode reference
    output wire vout,
    input  wire trim4,  // offset trim code, MSB first
    input  wire trim3,
    input  wire trim2,
    input  wire trim1,
    input  wire trim0,
    input  wire en      // active high
`ifdef USE_POWER_PINS
    ,
    inout  wire vdd,
    inout  wire vss
`endif
);
endmodule
