// ---------------------------------------------------------------------------
// spantick_va.va  period model of the spantick timer macro
// ---------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

// smooth step from 0 to 1 around zero
`define step(x, width) (0.5 * (1.0 + tanh((x) / (width))))

// latched trim bit: follows its pin under load, takes its default under por,
// which wins
`define latch(bit, pin, default) \
    I(bit) <+ ddt(tau_latch * V(bit)) \
            - load_on * (1.0 - por_on) * (`step(V(pin, vss) - half, w_logic) - V(bit)) \
            - por_on * ((default) - V(bit)) \
            - g_keep * ((default) - V(bit));

// stage: trip, delayed trip, token, steering, hold and cap
`define stage(q, trip, late, token, received, passed, first) \
    trip = `step(V(q, vss) - v_trip, w_trip); \
    I(late) <+ ddt(tau_late * V(late)) - (trip - V(late)); \
    I(token) <+ ddt(tau_token * V(token)) - (received - passed) \
              - k_keep * V(token) * (0.5 - V(token)) * (V(token) - 1.0) \
              - reset * ((first) - V(token)); \
    I(cn, q) <+ `step(V(token) - 0.5, w_state) * (1.0 - trip) * V(cn, q) / r_steer; \
    I(q, vss) <+ c_l * ddt(V(q, vss)) \
               + max(`step(0.5 - V(token), w_state), reset) * V(q, vss) / r_hold;

// Share of the token that a stage passes on, over tau_token. Once the next
// stage holds part of the token the transfer goes on by itself, as the set
// of the next stage latch does.
`define pass(token, late, next) (V(token) * `step(V(late) + V(next) - 0.5, w_state))

module spantick_va(vdd, vss, ptat0, ptat1, ptat2, ptat3, ptat4, ptat5, ptat6, ptat7,
                   ctat0, ctat1, ctat2, ctat3, ctat4, ctat5, ctat6, ctat7, load, por_b, tick);

    inout electrical vdd, vss, tick;
    input electrical ptat0, ptat1, ptat2, ptat3, ptat4, ptat5, ptat6, ptat7;
    input electrical ctat0, ctat1, ctat2, ctat3, ctat4, ctat5, ctat6, ctat7;
    input electrical load, por_b;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    // The defaults are the model bench's figures at tt, 9.79 ms at 128/128.
    parameter real i_ptat_unit = 3.10e-12 from (0:inf); // PTAT unit current (A)
    parameter real i_ctat_unit = 4.56e-12 from [0:inf); // CTAT unit current (A)
    parameter real i_leak      = 0.33e-12;              // current into cn beside the arrays' (A)
    parameter real c_l         = 3.32e-12 from (0:inf); // stage capacitance at Q (F)
    parameter real c_cn        = 0.94e-12 from (0:inf); // charging node capacitance (F)
    parameter real v_trip      = 0.321   from (0:inf);  // effective trip point of Q (V)
    parameter real t_hand      = 5e-9    from (0:inf);  // trip to next stage charging (s)
    parameter real w_trip      = 1e-3    from (0:inf);  // width of the trip threshold (V)
    parameter real v_headroom  = 0.1     from [0:inf);  // array headroom below vdd (V)
    parameter real r_steer     = 1e6     from (0:inf);  // steering switch on resistance (Ohm)
    parameter real r_hold      = 1e6     from (0:inf);  // hold switch on resistance (Ohm)
    parameter real r_out       = 1e4     from (0:inf);  // tick output resistance (Ohm)
    parameter real tau_latch   = 2e-9    from (0:inf);  // trim latch time constant (s)
    parameter real tau_token   = 10e-9   from (0:inf);  // token transfer time constant (s)
    parameter real w_logic     = 0.02    from (0:inf);  // width of the logic thresholds (V)

    // ------------------------------------------------------------------------
    // Internal states
    // ------------------------------------------------------------------------

    electrical cn;
    electrical q1, q2, q3, q4, q5, q6, q7, q8, q9;
    electrical late1, late2, late3, late4, late5, late6, late7, late8, late9;
    electrical token1, token2, token3, token4, token5, token6, token7, token8, token9;
    electrical bp0, bp1, bp2, bp3, bp4, bp5, bp6, bp7;
    electrical bc0, bc1, bc2, bc3, bc4, bc5, bc6, bc7;

    real half, load_on, por_on, reset, ptat_code, ctat_code, i_ch, tokens;
    real tau_late, w_state, k_keep, g_keep;
    real trip1, trip2, trip3, trip4, trip5, trip6, trip7, trip8, trip9;
    real pass0, pass1, pass2, pass3, pass4, pass5, pass6, pass7, pass8, pass9;

    analog begin

        // --------------------------------------------------------------------
        // Controls
        // --------------------------------------------------------------------

        half    = V(vdd, vss) / 2.0;
        load_on = `step(V(load, vss) - half, w_logic);
        por_on  = `step(half - V(por_b, vss), w_logic);

        // The ring starts from its power-on state at the operating point,
        // because an oscillator has no steady state to solve for.
        reset = ($abstime <= 0.0) ? 1.0 : por_on;

        // The delayed trip crosses its half point t_HAND after the trip.
        tau_late = t_hand / ln(2.0);
        w_state  = 0.02;

        // The token states are stiff against the steps of the ramps, and
        // trapezoidal integration rings on them, so runs use method=gear.

        // The keepers hold a settled state against rounding, about a
        // thousand times slower than the transitions, and give a solution
        // at the operating point where nothing else drives a state.
        k_keep = 1e-3;
        g_keep = 1e-12;

        // --------------------------------------------------------------------
        // Trim latches and charging current
        // --------------------------------------------------------------------

        `latch(bp0, ptat0, 0.0)
        `latch(bp1, ptat1, 0.0)
        `latch(bp2, ptat2, 0.0)
        `latch(bp3, ptat3, 0.0)
        `latch(bp4, ptat4, 0.0)
        `latch(bp5, ptat5, 0.0)
        `latch(bp6, ptat6, 0.0)
        `latch(bp7, ptat7, 1.0)
        `latch(bc0, ctat0, 0.0)
        `latch(bc1, ctat1, 0.0)
        `latch(bc2, ctat2, 0.0)
        `latch(bc3, ctat3, 0.0)
        `latch(bc4, ctat4, 0.0)
        `latch(bc5, ctat5, 0.0)
        `latch(bc6, ctat6, 0.0)
        `latch(bc7, ctat7, 1.0)

        ptat_code = V(bp0) + 2 * V(bp1) + 4 * V(bp2) + 8 * V(bp3)
                  + 16 * V(bp4) + 32 * V(bp5) + 64 * V(bp6) + 128 * V(bp7);
        ctat_code = V(bc0) + 2 * V(bc1) + 4 * V(bc2) + 8 * V(bc3)
                  + 16 * V(bc4) + 32 * V(bc5) + 64 * V(bc6) + 128 * V(bc7);
        i_ch = ptat_code * i_ptat_unit + ctat_code * i_ctat_unit + i_leak;

        // The arrays lose their current as cn reaches their headroom.
        I(vdd, cn) <+ i_ch * `step(V(vdd, cn) - v_headroom, w_logic);
        I(cn, vss) <+ c_cn * ddt(V(cn, vss)) + reset * V(cn, vss) / r_hold;

        // --------------------------------------------------------------------
        // Ring
        // --------------------------------------------------------------------

        pass1 = `pass(token1, late1, token2);
        pass2 = `pass(token2, late2, token3);
        pass3 = `pass(token3, late3, token4);
        pass4 = `pass(token4, late4, token5);
        pass5 = `pass(token5, late5, token6);
        pass6 = `pass(token6, late6, token7);
        pass7 = `pass(token7, late7, token8);
        pass8 = `pass(token8, late8, token9);
        pass9 = `pass(token9, late9, token1);

        // Stage 1 takes the token from stage 9, or from no stage when the
        // ring has lost it, as the no-token detector does.
        tokens = V(token1) + V(token2) + V(token3) + V(token4) + V(token5)
               + V(token6) + V(token7) + V(token8) + V(token9);
        pass0 = pass9 + `step(0.5 - tokens, w_state) * (1.0 - V(token1));

        `stage(q1, trip1, late1, token1, pass0, pass1, 1.0)
        `stage(q2, trip2, late2, token2, pass1, pass2, 0.0)
        `stage(q3, trip3, late3, token3, pass2, pass3, 0.0)
        `stage(q4, trip4, late4, token4, pass3, pass4, 0.0)
        `stage(q5, trip5, late5, token5, pass4, pass5, 0.0)
        `stage(q6, trip6, late6, token6, pass5, pass6, 0.0)
        `stage(q7, trip7, late7, token7, pass6, pass7, 0.0)
        `stage(q8, trip8, late8, token8, pass7, pass8, 0.0)
        `stage(q9, trip9, late9, token9, pass8, pass9, 0.0)

        // --------------------------------------------------------------------
        // Output
        // --------------------------------------------------------------------

        I(tick, vss) <+ (V(tick, vss) - V(vdd, vss) * `step(V(token1) - 0.5, w_state)) / r_out;

    end

endmodule
