// Eupnea-Watch behavioural model: the analog part of the monitor around the calibration logic
// Continuous in time. Every edge is a tanh or a first-order lag, so the model has no events.

`include "disciplines.vams"

module ew_monitor(VDD, VSS, VREF, RESET_N, POR_N, CMP, D0, D1, D2, D3, D4, CAL, CAL_DONE, WAIT);
    inout VDD, VSS;
    input VREF, D0, D1, D2, D3, D4, CAL, CAL_DONE, WAIT;
    output RESET_N, POR_N, CMP;
    electrical VDD, VSS, VREF, RESET_N, POR_N, CMP, D0, D1, D2, D3, D4, CAL, CAL_DONE, WAIT;
    electrical x, p, q;

    // divider taps, as fractions of the supply
    parameter real ratio_fall = 54.0 / 93.0 from (0:1);
    parameter real ratio_rise = 53.0 / 93.0 from (0:1);

    // input offset at zero correction and half a code step, both at the input (V)
    parameter real os0 = 0.0;
    parameter real step = 0.21e-3 from (0:inf);

    // offset shift while CAL is high, where the trim DAC's one and a half offset units sit on FTAP (V)
    parameter real os_cal = 0.0;

    // comparator: linear input range, time constant at zero overdrive, and the overdrive that
    // halves the time constant
    parameter real v_lin = 5e-6 from (0:inf);
    parameter real tau = 2e-6 from (0:inf);
    parameter real v_speed = 1e-3 from (0:inf];

    // POR_N thresholds on the supply, and the width of its edge
    parameter real vpor_fall = 1.36 from (0:inf);
    parameter real vpor_rise = 1.38 from (0:inf);
    parameter real v_por_lin = 1e-3 from (0:inf);
    parameter real tau_por = 50e-9 from (0:inf);

    // RESET_N: assert time constant and release lag
    parameter real tau_assert = 50e-9 from (0:inf);
    parameter real t_release = 1.5e-6 from (0:inf);

    // supply current
    parameter real iq = 4.5e-6 from [0:inf);

    // width of a logic input's threshold
    parameter real v_logic = 20e-3 from (0:inf);

    real vdd, half, b0, b1, b2, b3, b4, cal, cal_done, waiting, released;
    real code, offset, tap_fall, vtap, vin, overdrive, speed, por, cmp, rising, target, rate;

    analog function real level;
        input v, half, width;
        real v, half, width;
        begin
            level = 0.5 * (1.0 + tanh((v - half) / width));
        end
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        half = 0.5 * vdd;

        // logic inputs
        b0 = level(V(D0, VSS), half, v_logic);
        b1 = level(V(D1, VSS), half, v_logic);
        b2 = level(V(D2, VSS), half, v_logic);
        b3 = level(V(D3, VSS), half, v_logic);
        b4 = level(V(D4, VSS), half, v_logic);
        cal = level(V(CAL, VSS), half, v_logic);
        cal_done = level(V(CAL_DONE, VSS), half, v_logic);
        waiting = level(V(WAIT, VSS), half, v_logic);
        released = level(V(RESET_N, VSS), half, v_logic);

        // trim: a rising code raises the offset, so it drives CMP low
        code = b0 + 2.0 * b1 + 4.0 * b2 + 8.0 * b3 + 16.0 * b4;
        offset = os0 + cal * os_cal + (2.0 * code - 31.0) * step;

        // divider and input mux
        tap_fall = released + waiting - released * waiting;
        vtap = vdd * (ratio_rise + tap_fall * (ratio_fall - ratio_rise));
        vin = (1.0 - cal) * (vtap - V(VREF, VSS));

        // comparator: tau / (1 + |overdrive| / v_speed) dx/dt + x = tanh(overdrive / v_lin)
        // The preamp slews harder with a larger overdrive, so the time constant falls with it.
        overdrive = vin - offset;
        speed = 1.0 + sqrt(overdrive * overdrive + v_lin * v_lin) / v_speed;
        I(x) <+ (V(x) - tanh(overdrive / v_lin)) * speed;
        I(x) <+ ddt(tau * V(x));
        cmp = 0.5 * (1.0 + V(x));
        V(CMP, VSS) <+ vdd * cmp;

        // POR_N: Schmitt trigger on the supply, centred between its thresholds
        I(p) <+ V(p) - tanh((vdd - 0.5 * (vpor_rise + vpor_fall) + 0.5 * (vpor_rise - vpor_fall) * V(p)) / v_por_lin);
        I(p) <+ ddt(tau_por * V(p));
        por = 0.5 * (1.0 + V(p));
        V(POR_N, VSS) <+ vdd * por;

        // RESET_N: asserts at once, releases after t_release
        // The lag's rate switches smoothly between the release and assert time constants.
        target = por * cal_done * cmp;
        rising = 0.5 * (1.0 + tanh((target - V(q)) / 0.02));
        rate = rising * ln(2.0) / t_release + (1.0 - rising) / tau_assert;
        I(q) <+ (V(q) - target) * rate;
        I(q) <+ ddt(V(q));
        V(RESET_N, VSS) <+ vdd * V(q);

        I(VDD, VSS) <+ iq;
    end
endmodule
