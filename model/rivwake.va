// ============================================================================
// rivwake.va  Envelope model of the rivwake harvester macro
// ============================================================================

`include "disciplines.vams"
`include "constants.vams"

module rivwake_env(vstore, vout, pgood, clamping, pd, match0, match1, match2,
                   bleed, vss);
    inout  vstore, vout, vss;
    output pgood, clamping;
    input  pd, match0, match1, match2, bleed;
    electrical vstore, vout, pgood, clamping, pd, match0, match1, match2,
               bleed, vss;
    electrical state, slope;

    // ------------------------------------------------------------------------
    // Operating point
    // ------------------------------------------------------------------------
    parameter real    pin_dbm     = -10;
    parameter real    freq        = 2.45e9    from (0:inf);
    parameter integer trim        = 8         from [0:15];

    // Defaults are the model bench's fit at tt; the bench sets every fitted
    // parameter at its own corner.

    // ------------------------------------------------------------------------
    // L-match and bank
    // ------------------------------------------------------------------------
    parameter real    l_match     = 35.3e-9   from (0:inf);
    parameter real    c_fixed     = 107.3e-15 from (0:inf);
    parameter real    c_unit      = 3.76e-15  from [0:inf);
    parameter real    q_load      = 4.41      from (0:inf);
    parameter real    v_switch    = 0.62;
    parameter real    w_switch    = 0.03      from (0:inf);

    // ------------------------------------------------------------------------
    // Rectifier, a source whose open voltage and resistance follow the power,
    // less the reverse conduction that the RF swing drives through its devices
    // ------------------------------------------------------------------------
    parameter real    g_open      = 285.2     from (0:inf);
    parameter real    v_loss      = 0.176;
    parameter real    r_ref       = 238.5e3   from (0:inf);
    parameter real    p_ref       = 30e-6     from (0:inf);
    parameter real    r_power     = 0.905;
    parameter real    v_knee      = 0.02      from (0:inf);
    parameter real    g_leak      = 2.27e-6   from [0:inf);

    // ------------------------------------------------------------------------
    // Quiescent current, clamp, detector and switch
    // ------------------------------------------------------------------------
    parameter real    g_active    = 84.7e-9   from [0:inf);
    parameter real    i_active    = 103.6e-9  from [0:inf);
    parameter real    g_pd        = 15.0e-9   from [0:inf);
    parameter real    i_pd        = 6.1e-9    from [0:inf);

    parameter real    clamp_ratio = 1.113     from (0:inf);
    parameter real    w_clamp     = 2.68e-3   from (0:inf);
    parameter real    g_clamp     = 11.7e-3   from (0:inf);

    parameter real    v_rise_mid  = 1.099     from (0:inf);
    parameter real    v_step      = 22.5e-3;
    parameter real    fall_ratio  = 0.855     from (0:1);
    parameter real    w_detect    = 1e-3      from (0:inf);
    parameter real    tau_detect  = 1e-6      from (0:inf);

    parameter real    c_core      = 20e-12    from [0:inf);
    parameter real    i_edge      = 146e-6    from [0:inf);
    parameter real    s_edge      = 2.05      from (0:inf);
    parameter real    w_edge      = 0.041     from (0:inf);
    parameter real    tau_edge    = 0.2e-6    from (0:inf);
    parameter real    v_awake     = 0.8;

    parameter real    r_on        = 1.22e3    from (0:inf);
    parameter real    r_off       = 1e12      from (0:inf);
    parameter real    r_bleed     = 60e3      from (0:inf);
    parameter real    dv_flag     = 15e-3     from [0:inf);

    real code, f_res, detune, p_in, v_open, r_out, i_rect;
    real i_quiet, powered_down, v_rise, v_fall, v_clamp, i_clamp;
    real target, selected, closed, bleeding, i_edge_now;

    analog function real over;
        input x, width;
        real  x, width;
        over = 0.5 * (1 + tanh(x / (2 * width)));
    endfunction

    analog begin
        // bank switches close once their gate, a static pin, is above threshold
        code = over(V(match0, vss) - v_switch, w_switch)
             + 2 * over(V(match1, vss) - v_switch, w_switch)
             + 4 * over(V(match2, vss) - v_switch, w_switch);

        // power into the rectifier
        f_res  = 1 / (2 * `M_PI * sqrt(l_match * (c_fixed + code * c_unit)));
        detune = freq / f_res - f_res / freq;
        p_in   = 1e-3 * pow(10, pin_dbm / 10) / (1 + pow(q_load * detune, 2));

        // rectified current into the store
        v_open = g_open * sqrt(p_in) - v_loss;
        r_out  = r_ref * pow(p_ref / p_in, r_power);
        i_rect = v_knee / r_out * ln(1 + exp((v_open - V(vstore, vss)) / v_knee))
               - g_leak * sqrt(p_in / p_ref) * V(vstore, vss);

        // divider, reference, comparator and clamp amplifier
        powered_down = over(V(pd, vss) - 0.5, 0.05);
        i_quiet = ((1 - powered_down) * (g_active * V(vstore, vss) + i_active)
                 + powered_down * (g_pd * V(vstore, vss) + i_pd))
                * tanh(V(vstore, vss) / 0.05);

        // thresholds and clamp level move together with the trim
        v_rise  = v_rise_mid + v_step * (trim - 8);
        v_fall  = fall_ratio * v_rise;
        v_clamp = clamp_ratio * v_rise;
        i_clamp = g_clamp * w_clamp * ln(1 + exp((V(vstore, vss) - v_clamp) / w_clamp));

        // PGOOD: a continuous state that selects its own threshold. The
        // selection switches near half state, so that a small state does not
        // pull the rising threshold down.
        selected = over(V(state, vss) - 0.5, 0.02);
        target = (1 - powered_down)
               * over(V(vstore, vss) - v_rise + selected * (v_rise - v_fall), w_detect);
        I(state, vss) <+ V(state, vss) - target;
        I(state, vss) <+ ddt(tau_detect * V(state, vss));

        // rise rate of the store in mV/us on a node of its own, and the edge
        // booster's sink above bias-good, which holds a fast rise back. The
        // rate is taken through tau_edge, as the booster senses it through a
        // capacitor, which also keeps its steep onset from stalling the solver.
        I(slope, vss) <+ V(slope, vss);
        I(slope, vss) <+ ddt(tau_edge * V(slope, vss));
        I(slope, vss) <+ -ddt(1e-3 * V(vstore, vss));
        i_edge_now = i_edge * over(V(slope, vss) - s_edge, w_edge)
                   * over(V(vstore, vss) - v_awake, 0.02);

        closed   = V(state, vss) * (1 - powered_down);
        bleeding = over(V(bleed, vss) - 0.5, 0.05);

        I(vstore, vss)  <+ i_quiet + i_clamp + i_edge_now - i_rect;
        I(vstore, vss)  <+ ddt(c_core * V(vstore, vss));
        I(vstore, vss)  <+ bleeding * V(vstore, vss) / r_bleed;
        I(vstore, vout) <+ V(vstore, vout) * (closed / r_on + 1 / r_off);
        V(pgood, vss)    <+ V(vstore, vss) * closed;
        V(clamping, vss) <+ V(vstore, vss) * over(V(vstore, vss) - v_clamp + dv_flag, 1e-3);
    end
endmodule
