// cocgain with its supply pins outside the USE_POWER_PINS guard.
(* blackbox *)
module cocgain (
    input  wire vin,
    input  wire vcm,
    output wire vout,
    input  wire trim4,
    input  wire trim3,
    input  wire trim2,
    input  wire trim1,
    input  wire trim0,
    input  wire en,
    inout  wire vdd,
    inout  wire vss
);
endmodule
