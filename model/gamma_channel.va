// olive-gamma channel model

`include "constants.vams"
`include "disciplines.vams"

module gamma_channel(vdd, gnd, iin, iout, ibp, iref);
    inout vdd, gnd, iin, iout, ibp, iref;
    electrical vdd, gnd, iin, iout, ibp, iref;
    electrical state1, state2, state1_lp, state2_lp;

    // band-pass
    parameter real i0 = 283e-12 from (0:inf);
    parameter real n = 1.25 from [1:3];
    parameter real vin = 0.348 from (0:1);            // quiescent input voltage
    parameter real vdc = 0.35 from (0:1);             // log-domain reference of both biquads
    parameter real c1 = 56e-12 from (0:inf);
    parameter real c2 = 14e-12 from (0:inf);
    parameter real gain_bp = 1.0 from (0:inf);
    parameter real damping = 1.0 from (0:inf);        // scales the I0 source of the first integrator

    // squarer and pedestal
    parameter real i_sq = 303e-12 from (0:inf);
    parameter real offset_x = 0 from [-1e-9:1e-9];    // added to the band-pass current before squaring
    parameter real offset_sq = 0 from [-1e-9:1e-9];
    parameter real i_ped = 111e-12 from [0:inf);

    // low-pass
    parameter real i0_lp = 28e-12 from (0:inf);
    parameter real n_lp = 1.25 from [1:3];
    parameter real c1_lp = 20e-12 from (0:inf);
    parameter real c2_lp = 40e-12 from (0:inf);

    // outputs and supply
    parameter real gain_out = 1.0 from (0:inf);
    parameter real offset_out = 0 from [-1e-9:1e-9];
    parameter real i_ref = 139e-12 from [0:inf);
    parameter real i_supply = 26e-9 from [0:inf);

    // input-referred noise
    parameter real noise_white = 0 from [0:inf);      // A^2/Hz
    parameter real noise_flicker = 0 from [0:inf);    // A^2/Hz at 1 Hz

    (* desc = "band-pass centre frequency", units = "Hz" *) real f0;
    (* desc = "band-pass quality factor" *) real q;
    (* desc = "band-pass peak gain" *) real peak_gain;
    (* desc = "low-pass corner frequency", units = "Hz" *) real fc_lp;
    (* desc = "first band-pass state", units = "V" *) real v1;
    (* desc = "second band-pass state", units = "V" *) real v2;
    (* desc = "first low-pass state", units = "V" *) real v1_lp;
    (* desc = "second low-pass state", units = "V" *) real v2_lp;

    real nut, nut_lp;
    real id, vlog, ix, x, i_sq_out;
    real id_lp, vlog_lp, i2_lp;

    analog begin
        nut = n * $vt;
        nut_lp = n_lp * $vt;

        // Read each state node as the offset of its log-domain voltage from vdc.
        // Newton then starts every state at rest, whereas from 0 V it often diverges.
        v1 = vdc + V(state1, gnd);
        v2 = vdc + V(state2, gnd);
        v1_lp = vdc + V(state1_lp, gnd);
        v2_lp = vdc + V(state2_lp, gnd);

        // LOG compressor
        id = i0 * exp((vin - V(iin, gnd)) / nut);
        vlog = vdc - vin + V(iin, gnd);                           // vdc - n UT ln(id / i0)
        I(gnd, iin) <+ id - i0;
        I(gnd, iin) <+ white_noise(noise_white, "white") + flicker_noise(noise_flicker, 1, "flicker");

        // band-pass, first integrator
        f0 = i0 / (2 * `M_PI * nut * sqrt(c1 * c2));
        q = sqrt(c1 / c2) / damping;
        peak_gain = gain_bp / damping;
        I(state1, gnd) <+ ddt(c1 * V(state1, gnd));
        I(state1, gnd) <+ -damping * i0;                          // I0 source
        I(state1, gnd) <+ -i0 * exp((v1 - v2) / nut);             // E+ feedback
        I(state1, gnd) <+ gain_bp * i0 * exp((v1 - vlog) / nut);  // E- input
        I(state1, gnd) <+ i0 * exp((v1 - vdc) / nut);             // E- damping

        // band-pass, second integrator
        I(state2, gnd) <+ ddt(c2 * V(state2, gnd));
        I(state2, gnd) <+ -i0 * exp((v2 - vdc) / nut);            // E+ reference
        I(state2, gnd) <+ i0 * exp((v2 - v1) / nut);              // E- forward

        // EXP expanders
        ix = i0 * exp((vdc - v1) / nut);
        I(gnd, ibp) <+ ix;

        // squarer and pedestal
        // The LOG_lp diode current never falls below i0_lp + i_ped + offset_sq, which must be positive.
        x = ix - i0 + offset_x;
        i_sq_out = x * x / i_sq + offset_sq;
        id_lp = i0_lp + i_ped + i_sq_out;

        // LOG_lp compressor
        vlog_lp = vdc - nut_lp * ln(id_lp / i0_lp);

        // low-pass, first integrator
        // Unity DC gain and Q = sqrt(c1_lp / c2_lp).
        fc_lp = i0_lp / (2 * `M_PI * nut_lp * sqrt(c1_lp * c2_lp));
        I(state1_lp, gnd) <+ ddt(c1_lp * V(state1_lp, gnd));
        I(state1_lp, gnd) <+ -i0_lp;
        I(state1_lp, gnd) <+ -i0_lp * exp((v1_lp - v2_lp) / nut_lp);
        I(state1_lp, gnd) <+ i0_lp * exp((v1_lp - vlog_lp) / nut_lp);
        I(state1_lp, gnd) <+ i0_lp * exp((v1_lp - vdc) / nut_lp);

        // low-pass, second integrator
        I(state2_lp, gnd) <+ ddt(c2_lp * V(state2_lp, gnd));
        I(state2_lp, gnd) <+ -i0_lp * exp((v2_lp - vdc) / nut_lp);
        I(state2_lp, gnd) <+ i0_lp * exp((v2_lp - v1_lp) / nut_lp);

        // EXP_out expander
        i2_lp = i0_lp * exp((vdc - v2_lp) / nut_lp);
        I(gnd, iout) <+ gain_out * i2_lp + offset_out;

        // reference output and supply
        I(gnd, iref) <+ i_ref;
        I(vdd, gnd) <+ i_supply;
    end
endmodule
