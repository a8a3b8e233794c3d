`include "constants.vams"
`include "disciplines.vams"

module cocgain(vin, vcm, vout, trim4, trim3, trim2, trim1, trim0, en, vdd, vss);
    inout vin, vcm, vout, trim4, trim3, trim2, trim1, trim0, en, vdd, vss;
    electrical vin, vcm, vout, trim4, trim3, trim2, trim1, trim0, en, vdd, vss;
    electrical inn, stage, ripple, smooth;

    // NETWORK
    parameter real ra = 5.0e3 from (0:inf);         // vin pin to the op-amp input, wiring included
    parameter real rb = 82.0e3 from (0:inf);        // op-amp output to its input, wiring included

    // OP-AMP
    parameter real a0 = 6.0e3 from (0:inf);         // open-loop gain under the macro's own load
    parameter real fp = 2.0e3 from (0:inf);         // dominant pole
    parameter real rout = 1.0e3 from (0:inf);       // open-loop output resistance above fp

    // OFFSET
    parameter real tnom = 27.0;                     // temperature of the offset fit, C
    parameter real vos0 = 0.0;                      // input offset at code 0
    parameter real tcvos = 0.0;                     // its drift, V/K
    parameter real w0 = 0.0;                        // offset step of each trim bit
    parameter real w1 = 0.0;
    parameter real w2 = 0.0;
    parameter real w3 = 0.0;
    parameter real w4 = 0.0;
    parameter real tcw = 0.0;                       // relative drift of the steps, 1/K
    parameter real vlogic = 0.02 from (0:inf);      // width of the trim pins' threshold

    // SUPPLY
    parameter real vdd0 = 1.8 from (0:inf);         // supply of the fit
    parameter real kin = 0.0;                       // vdd to the op-amp input, referred to the input
    parameter real aps = 0.0;                       // vdd to the op-amp output at low frequency
    parameter real fzps = 1.0e4 from (0:inf);       // zero of that path
    parameter real fps = 1.0e6 from (0:inf);        // its double pole
    parameter real idd = 100.0e-6 from [0:inf);     // quiescent supply current

    real half, on, b0, b1, b2, b3, b4, dt, vos;

    analog begin
        // trim pins, a smooth threshold at half the supply
        half = 0.5 * V(vdd, vss);
        b0 = 0.5 * (1 + tanh((V(trim0, vss) - half) / vlogic));
        b1 = 0.5 * (1 + tanh((V(trim1, vss) - half) / vlogic));
        b2 = 0.5 * (1 + tanh((V(trim2, vss) - half) / vlogic));
        b3 = 0.5 * (1 + tanh((V(trim3, vss) - half) / vlogic));
        b4 = 0.5 * (1 + tanh((V(trim4, vss) - half) / vlogic));
        on = 0.5 * (1 + tanh((V(en, vss) - half) / vlogic));

        // offset against code and temperature
        dt = $temperature - `P_CELSIUS0 - tnom;
        vos = vos0 + tcvos * dt
            + (w0 * b0 + w1 * b1 + w2 * b2 + w3 * b3 + w4 * b4) * (1 + tcw * dt);

        // network
        I(vin, inn) <+ V(vin, inn) / ra;
        I(inn, vout) <+ V(inn, vout) / rb;

        // gain stage, one pole: stage + ddt(stage) / (2 pi fp) = a0 (vcm - inn - vos + kin dvdd)
        I(stage, vss) <+ V(stage, vss) - a0 * (V(vcm, inn) - vos + kin * (V(vdd, vss) - vdd0));
        I(stage, vss) <+ ddt(V(stage, vss)) / (`M_TWO_PI * fp);

        // supply path, aps (1 + s/wz) / (1 + s/wp)^2 on the supply's departure from vdd0
        I(ripple, vss) <+ V(ripple, vss) - (V(vdd, vss) - vdd0);
        I(ripple, vss) <+ ddt(V(ripple, vss)) / (`M_TWO_PI * fps);
        I(smooth, vss) <+ V(smooth, vss) - V(ripple, vss);
        I(smooth, vss) <+ ddt(V(smooth, vss)) / (`M_TWO_PI * fps);

        // output, balanced at vcm, and open with en low, so that vout follows vin through the network
        I(vout, vss) <+ on * (V(vout, vcm) - V(stage, vss)
                              - aps * (V(smooth, vss) + ddt(V(smooth, vss)) / (`M_TWO_PI * fzps))) / rout;

        // supply current, none with en low
        I(vdd, vss) <+ on * idd;
    end
endmodule
