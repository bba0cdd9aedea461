// Behavioural model of the lumen-front receiver, from RF at 82 GHz to the differential IF.

`include "constants.vams"
`include "disciplines.vams"

module lumen_rx(rfin, loin, ifp, ifn, gnd);
    inout rfin, loin, ifp, ifn, gnd;
    electrical rfin, loin, ifp, ifn, gnd;
    electrical sense, thevenin, source, mixin, mixbase, mix;

    branch (rfin, gnd) input_coil;
    branch (source, mixin) output_reactance;
    branch (mixbase, gnd) mixer_reactance;

    // INPUT ADMITTANCE
    parameter real g_in = 20e-3 from (0:inf);        // S
    parameter real c_in = 100e-15 from (0:inf);      // F
    parameter real l_in = 40e-12 from (0:inf);       // H

    // LNA
    parameter real lna_gain = 10 from (0:inf);       // Thevenin voltage over V(rfin), small signal
    parameter real lna_limit = 1 from (0:inf);       // V, Thevenin amplitude at full compression
    parameter real lna_knee = 1 from [1:inf);        // 1 for the plain tanh
    parameter real lna_vn = 0 from [0:inf);          // V/sqrt(Hz), input noise at rfin
    parameter real lna_rout = 50 from (0:inf);       // ohm
    parameter real lna_lout = 0 from [0:inf);        // H, in series when the output is inductive
    parameter real lna_cout = 0 from [0:inf);        // F, in series when the output is capacitive

    // MIXER
    parameter real mix_rin = 50 from (0:inf);        // ohm
    parameter real mix_lin = 0 from [0:inf);         // H, in series when the input is inductive
    parameter real mix_cin = 0 from [0:inf);         // F, in series when the input is capacitive
    parameter real lo_rin = 50 from (0:inf);         // ohm
    parameter real lo_limit = 0.1 from (0:inf);      // V at loin
    parameter real mix_gain = 1 from (0:inf);        // product over V(mixin) times the limited LO

    // IF STAGE
    parameter real if_pole = 10e9 from (0:inf);      // Hz
    parameter real if_limit = 1 from (0:inf);        // V differential, at full compression
    parameter real if_knee = 1 from [1:inf);         // 1 for the plain tanh
    parameter real if_rout = 5 from (0:inf);         // ohm on each output
    parameter real if_in = 0 from [0:inf);           // A/sqrt(Hz) into the pole node

    localparam real r_unit = 1;                      // ohm, the pole node's resistor

    real product, vif;

    // Limiter of the LNA and IF stages: limit * tanh(u^knee)^(1/knee) with u = |value| / limit, odd in
    // value. A knee of 1 is the plain tanh, and a larger knee holds the gain longer and bends harder.
    analog function real limiter;
        input value, limit, knee;
        real value, limit, knee, ratio;
        begin
            ratio = abs(value) / limit;
            if (ratio < 1e-6)
                limiter = value;
            else
                limiter = (value < 0 ? -limit : limit) * pow(tanh(pow(ratio, knee)), 1 / knee);
        end
    endfunction

    analog begin
        // INPUT
        // g_in is noiseless, so lna_vn carries the whole input noise.
        I(rfin, gnd) <+ g_in * V(rfin, gnd) + c_in * ddt(V(rfin, gnd));
        V(input_coil) <+ l_in * ddt(I(input_coil));

        // LNA
        V(sense, gnd) <+ V(rfin, gnd);
        V(sense, gnd) <+ white_noise(lna_vn * lna_vn, "lna");
        V(thevenin, gnd) <+ limiter(lna_gain * V(sense, gnd), lna_limit, lna_knee);

        // LNA OUTPUT IMPEDANCE
        I(thevenin, source) <+ V(thevenin, source) / lna_rout;
        if (lna_cout > 0)
            I(output_reactance) <+ lna_cout * ddt(V(output_reactance));
        else
            V(output_reactance) <+ lna_lout * ddt(I(output_reactance));

        // MIXER INPUT IMPEDANCE
        I(mixin, mixbase) <+ V(mixin, mixbase) / mix_rin;
        if (mix_cin > 0)
            I(mixer_reactance) <+ mix_cin * ddt(V(mixer_reactance));
        else
            V(mixer_reactance) <+ mix_lin * ddt(I(mixer_reactance));

        // MIXER
        I(loin, gnd) <+ V(loin, gnd) / lo_rin;
        product = mix_gain * V(mixin, gnd) * tanh(V(loin, gnd) / lo_limit);

        // IF POLE
        I(mix, gnd) <+ (V(mix, gnd) - product) / r_unit;
        I(mix, gnd) <+ ddt(V(mix, gnd)) / (`M_TWO_PI * if_pole * r_unit);
        I(mix, gnd) <+ white_noise(if_in * if_in, "if");

        // IF STAGE
        vif = limiter(V(mix, gnd), if_limit, if_knee);
        I(ifp, gnd) <+ (V(ifp, gnd) - 0.5 * vif) / if_rout;
        I(ifn, gnd) <+ (V(ifn, gnd) + 0.5 * vif) / if_rout;
    end
endmodule
