// kumra behavioural model: static output currents of the macro

`include "constants.vams"
`include "disciplines.vams"

module kumra(vdd, vss, trim0, trim1, trim2, trim3, trim4, out0, out1, out2, out3);
    inout vdd, vss, trim0, trim1, trim2, trim3, trim4, out0, out1, out2, out3;
    electrical vdd, vss, trim0, trim1, trim2, trim3, trim4, out0, out1, out2, out3;

    // output at code 16, 27 C, 1.8 V, split into the core's two parts
    parameter real iptat = 40e-9 from (0:inf);
    parameter real ictat = 60e-9 from (0:inf);

    // PTAT voltage across R1 and VBE of Q1, relative slopes per kelvin
    parameter real kptat = 3.33e-3;
    parameter real kvbe = 2.9e-3;

    // resistor temperature coefficients, the core's and leakage's residue included
    parameter real tcr1 = 5.1e-4;
    parameter real tcr2 = 0.0;

    // trim bank: the output scales as (base + code) units, each switched unit
    // carrying (1 + ksw dt) of a base unit
    parameter real base = 38.0 from (-16:inf);
    parameter real ksw = 0.0;

    // junction leakage from code 16, per switched unit and per off switch, at tleak
    parameter real leak_on = 0.0;
    parameter real leak_off = 0.0;
    parameter real tleak = 125.0;
    parameter real gap = 1.12 from (0:inf);

    // relative change per volt of supply and of output voltage
    parameter real ksup = 0.0;
    parameter real kout = 0.0;
    parameter real vout_ref = 1.2;

    // each output's gain against the mean
    parameter real gain0 = 1.0;
    parameter real gain1 = 1.0;
    parameter real gain2 = 1.0;
    parameter real gain3 = 1.0;

    // smoothing of the trim inputs' threshold at half the supply
    parameter real vlogic = 0.02 from (0:inf);

    parameter real tnom = 27.0;
    parameter real vnom = 1.8;

    real dt, rho, ptat, ctat, core, vsupply, supply;
    real bit0, bit1, bit2, bit3, bit4, code, off, switched, scale;
    real tk, tref, leak;

    analog begin
        vsupply = V(vdd, vss);
        dt = $temperature - (tnom + `P_CELSIUS0);

        rho = 1.0 + tcr1 * dt + tcr2 * dt * dt;
        ptat = iptat * (1.0 + kptat * dt) / rho;
        ctat = ictat * (1.0 - kvbe * dt) / rho;

        bit0 = 0.5 * (1.0 + tanh((V(trim0, vss) - 0.5 * vsupply) / vlogic));
        bit1 = 0.5 * (1.0 + tanh((V(trim1, vss) - 0.5 * vsupply) / vlogic));
        bit2 = 0.5 * (1.0 + tanh((V(trim2, vss) - 0.5 * vsupply) / vlogic));
        bit3 = 0.5 * (1.0 + tanh((V(trim3, vss) - 0.5 * vsupply) / vlogic));
        bit4 = 0.5 * (1.0 + tanh((V(trim4, vss) - 0.5 * vsupply) / vlogic));
        code = bit0 + 2.0 * bit1 + 4.0 * bit2 + 8.0 * bit3 + 16.0 * bit4;
        off = 5.0 - (bit0 + bit1 + bit2 + bit3 + bit4);
        switched = 1.0 + ksw * dt;
        scale = (base + code * switched) / (base + 16.0 * switched);

        // saturation current of a junction: T^3 and the band gap's activation
        tk = $temperature;
        tref = tleak + `P_CELSIUS0;
        leak = pow(tk / tref, 3.0) * exp(gap / (`P_K / `P_Q) * (1.0 / tref - 1.0 / tk))
            * (leak_on * (code - 16.0) + leak_off * (off - 4.0));

        supply = 1.0 + ksup * (vsupply - vnom);
        core = ((ptat + ctat) * scale + leak) * supply;

        I(out0, vss) <+ gain0 * core * (1.0 + kout * (V(out0, vss) - vout_ref));
        I(out1, vss) <+ gain1 * core * (1.0 + kout * (V(out1, vss) - vout_ref));
        I(out2, vss) <+ gain2 * core * (1.0 + kout * (V(out2, vss) - vout_ref));
        I(out3, vss) <+ gain3 * core * (1.0 + kout * (V(out3, vss) - vout_ref));
    end
endmodule
