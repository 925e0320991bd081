// MARXO sustaining amplifier: T1, its tail, its gate bias and the power-down, between XG, XS and the supplies
`include "constants.vams"
`include "disciplines.vams"

module marxo_amp(xg, xs, en, vdd, vss);
    inout xg, xs, en, vdd, vss;
    electrical xg, xs, en, vdd, vss;
    electrical tail_on, bias_on, clamp_off; // enable states, 0 to 1, held as voltages
    electrical window;                      // re-enable pump's window, 0 to 1 after EN rises
    electrical xgc;                         // inner end of C_gd

    // T1, EKV referred to the bulk (VSS)
    parameter real ispec = 1e-3 from (0:inf);       // specific current 2 n beta U_T^2
    parameter real v0 = 0.4;                        // threshold voltage
    parameter real n = 1.3 from [1:3];              // slope factor, g_mb = (n - 1) g_m
    parameter real lambda = 0.0 from [0:inf);       // output conductance, 1/V
    parameter real cgs = 0.0 from [0:inf);          // XG to XS
    parameter real cgd = 0.0 from [0:inf);          // XG to VDD, with the rest of XG to AC ground
    parameter real rgd = 1e-3 from (0:inf);         // loss in series with C_gd, the buffer's input
    parameter real csb = 0.0 from [0:inf);          // XS to VSS

    // TAIL
    parameter real itail = 100e-6 from (0:inf);     // at vs0
    parameter real gtail = 0.0 from [0:inf);        // output conductance at vs0
    parameter real vs0 = 0.3 from (0:inf);
    parameter real vsat = 0.05 from (0:inf);        // headroom: the current falls as tanh(v_xs |v_xs| / vsat^2)

    // GATE BIAS
    parameter real kdiv = 0.6 from (0:1);           // divider voltage V_G = kdiv VDD
    parameter real rg = 370e3 from (0:inf);         // grid resistor with the divider's own resistance

    // POWER-DOWN
    parameter real ven = 0.6;                       // enable threshold
    parameter real venwidth = 0.02 from (0:inf);    // enable's input width
    parameter real tautail = 50e-9 from (0:inf);    // mirror gate's time constant
    parameter real taubias = 1e-6 from (0:inf);     // divider's time constant
    parameter real tauclamp = 0.2e-6 from (0:inf);  // fall of the clamp's gate after EN rises
    parameter real iclamp = 1e-3 from (0:inf);      // clamp's specific current; an NMOS from XG to VSS, T1's n
    parameter real vtclamp = 0.4 from (0:inf);      // clamp's threshold
    parameter real ipump = 0.0 from [0:inf);        // re-enable pump's current into XG at VSS
    parameter real vppump = 0.15;                   // pinch-off of the pump, an NMOS follower with XG its source
    parameter real tpump = 1e-6 from (0:inf);       // pump's time on after EN rises
    parameter real roff = 1e9 from (0:inf);         // leak of the clamp and the tail when off

    real ut, vp, xf, xr, forward, reverse, ids, headroom, itailv, enable, pump, clamp, xc, follower;

    // softplus ln(1 + exp(u)), without overflow
    analog function real softplus;
        input u;
        real u;
        begin
            if (u > 0)
                softplus = u + ln(1 + exp(-u));
            else
                softplus = ln(1 + exp(u));
        end
    endfunction

    analog begin
        ut = $vt;

        // ENABLE STATES
        // First-order lags of the enable input, continuous in time, so no event is needed. Each rises with
        // its own time constant; in power-down the switches act as fast as the mirror gate falls. The time
        // constant sits in the conductance, so that each state keeps a fixed capacitance.
        enable = 0.5 * (1 + tanh((V(en, vss) - ven) / venwidth));
        I(tail_on) <+ V(tail_on) - enable;
        I(tail_on) <+ ddt(tautail * V(tail_on));
        I(bias_on) <+ (V(bias_on) - enable) * tautail / (enable * taubias + (1 - enable) * tautail);
        I(bias_on) <+ ddt(tautail * V(bias_on));
        I(clamp_off) <+ (V(clamp_off) - enable) * tautail / (enable * tauclamp + (1 - enable) * tautail);
        I(clamp_off) <+ ddt(tautail * V(clamp_off));
        // the window closes as its state passes one half, tpump after EN rises
        I(window) <+ (V(window) - enable) * tautail / (enable * tpump / ln(2) + (1 - enable) * tautail);
        I(window) <+ ddt(tautail * V(window));

        // T1
        // i = I_S (F(x_f) - F(x_r)), x = (v_g - V_0 - n v)/(n U_T), F = ln^2(1 + exp(x/2))
        vp = (V(xg, vss) - v0) / n;
        xf = (vp - V(xs, vss)) / ut;
        xr = (vp - V(vdd, vss)) / ut;
        forward = pow(softplus(xf / 2), 2);
        reverse = pow(softplus(xr / 2), 2);
        ids = ispec * (forward - reverse) * (1 + lambda * V(vdd, xs));
        I(vdd, xs) <+ ids;
        I(xg, xs) <+ ddt(cgs * V(xg, xs));
        I(xg, xgc) <+ V(xg, xgc) / rgd;
        I(xgc, vdd) <+ ddt(cgd * V(xgc, vdd));
        I(xs, vss) <+ ddt(csb * V(xs, vss));

        // TAIL
        headroom = tanh(V(xs, vss) * abs(V(xs, vss)) / (vsat * vsat));
        itailv = (itail + gtail * (V(xs, vss) - vs0)) * headroom;
        I(xs, vss) <+ V(tail_on) * itailv + V(xs, vss) / roff;

        // GATE BIAS AND CLAMP
        I(xg, vss) <+ (V(xg, vss) - V(bias_on) * kdiv * V(vdd, vss)) / rg;
        // The clamp, an NMOS from XG to VSS with its gate at 1 - clamp_off of VDD: a resistor at full gate,
        // saturating as the gate nears threshold and fading exponentially below it, less its leak with the gate
        // at VSS, which kdiv and rg already hold (as clamp_current in model/fit.py)
        xc = ((1 - V(clamp_off)) * V(vdd, vss) - vtclamp) / (n * ut);
        clamp = pow(softplus(xc / 2), 2) - pow(softplus((xc - V(xg, vss) / ut) / 2), 2);
        xc = -vtclamp / (n * ut);
        clamp = iclamp * (clamp - pow(softplus(xc / 2), 2) + pow(softplus((xc - V(xg, vss) / ut) / 2), 2));
        I(xg, vss) <+ clamp + V(xg, vss) / roff;

        // RE-ENABLE PUMP
        // ipump at XG = VSS, falling as XG rises as an NMOS's current falls with its source: as the square of
        // V_P - v in strong inversion and by e for each U_T in weak (as pump_share in model/fit.py)
        pump = enable * 0.5 * (1 - tanh((V(window) - 0.5) / 0.05));
        follower = pow(softplus((vppump - V(xg, vss)) / ut / 2), 2) / pow(softplus(vppump / ut / 2), 2);
        I(vdd, xg) <+ ipump * pump * follower;
    end
endmodule
