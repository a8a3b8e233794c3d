// cocgain with trim2 left out.
(* blackbox *)
module cocgain (
    input  wire vin,
    input  wire vcm,
    output wire vout,
    input  wire trim4,
    input  wire trim3,
    input  wire trim1,
    input  wire trim0,
    input  wire en
`ifdef USE_POWER_PINS
    ,
    inout  wire vdd,
    inout  wire vss
`endif
);
endmodule
