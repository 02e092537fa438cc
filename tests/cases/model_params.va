module plant(a);
    parameter real    c_fixed     = 90e-15 from (0:inf);
    parameter real    c_unit      = 8e-15;
    parameter real    q_load      = 6;
    parameter real    g_open      = 120;
    parameter real    v_loss      = 0.3;
    parameter real    r_ref       = 25e3;
    parameter real    r_power     = 0.5;
    parameter real    v_switch    = 0.45;
    parameter real    g_leak      = 0;
    parameter real    g_active    = 12e-9;
    parameter real    i_active    = 200e-9;
    parameter real    clamp_ratio = 1.091;
    parameter real    v_rise_mid  = 1.10;
    parameter real    v_step      = 0.0213;
    parameter integer trim        = 8 from [0:15];
    parameter real    r_on        = 1.2e3;
    parameter real    r_bleed     = 24e3;
endmodule
