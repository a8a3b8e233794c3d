// cocgain in the older port style, declared out of header order.
(* blackbox *)
module cocgain (
`ifdef USE_POWER_PINS
    vin, vcm, vout, trim4, trim3, trim2, trim1, trim0, en, vdd, vss
`else
    vin, vcm, vout, trim4, trim3, trim2, trim1, trim0, en
`endif
);
`ifdef USE_POWER_PINS
    inout vss;
    inout vdd;
`endif
    input en;
    input trim0, trim1, trim2, trim3, trim4;
    output vout;
    input vcm;
    input vin;
endmodule
