// Eupnea-Watch behavioural model: the analog part of the monitor around the calibration logic
// Continuous in time. Every edge is a tanh or a first-order lag, so the model has no events.

`include "disciplines.vams"

module ew_monitor(VDD, VSS, VREF, RESET_N, POR_N, CMP, D0, D1, D2, D3, D4, CAL, CAL_DONE, WAIT,
                  VPA, PA_EN, SEL0, SEL1, SEL2, SEL3, SEL4, SEL5, SEL6, SEL7, E0, E1, E2, E3, E4,
                  CAL2, CAL2_DONE, CMP2, PA_RESET_N);
    inout VDD, VSS, VPA;
    input VREF, D0, D1, D2, D3, D4, CAL, CAL_DONE, WAIT;
    input PA_EN, SEL0, SEL1, SEL2, SEL3, SEL4, SEL5, SEL6, SEL7, E0, E1, E2, E3, E4, CAL2, CAL2_DONE;
    output RESET_N, POR_N, CMP, CMP2, PA_RESET_N;
    electrical VDD, VSS, VREF, RESET_N, POR_N, CMP, D0, D1, D2, D3, D4, CAL, CAL_DONE, WAIT;
    electrical VPA, PA_EN, SEL0, SEL1, SEL2, SEL3, SEL4, SEL5, SEL6, SEL7, E0, E1, E2, E3, E4;
    electrical CAL2, CAL2_DONE, CMP2, PA_RESET_N;
    electrical x, p, r, q, x2, q2;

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

    // POR_N release delay after the supply passes vpor_rise
    parameter real t_por = 5e-6 from (0:inf);

    // RESET_N: assert time constant and release lag
    parameter real tau_assert = 50e-9 from (0:inf);
    parameter real t_release = 1.5e-6 from (0:inf);

    // supply current, and the supply over which it reaches iq
    parameter real iq = 4.5e-6 from [0:inf);
    parameter real v_iq = 0.4 from (0:inf);

    // power-amplifier string: falling and rising taps for codes 0 to 7 as fractions of VPA, and
    // the string's resistance
    parameter real ratio_fall_pa0 = 344.0 / 432.0 from (0:1);
    parameter real ratio_fall_pa1 = 327.0 / 432.0 from (0:1);
    parameter real ratio_fall_pa2 = 311.0 / 432.0 from (0:1);
    parameter real ratio_fall_pa3 = 297.0 / 432.0 from (0:1);
    parameter real ratio_fall_pa4 = 284.0 / 432.0 from (0:1);
    parameter real ratio_fall_pa5 = 272.0 / 432.0 from (0:1);
    parameter real ratio_fall_pa6 = 261.0 / 432.0 from (0:1);
    parameter real ratio_fall_pa7 = 251.0 / 432.0 from (0:1);
    parameter real ratio_rise_pa0 = 336.0 / 432.0 from (0:1);
    parameter real ratio_rise_pa1 = 320.0 / 432.0 from (0:1);
    parameter real ratio_rise_pa2 = 305.0 / 432.0 from (0:1);
    parameter real ratio_rise_pa3 = 291.0 / 432.0 from (0:1);
    parameter real ratio_rise_pa4 = 279.0 / 432.0 from (0:1);
    parameter real ratio_rise_pa5 = 267.0 / 432.0 from (0:1);
    parameter real ratio_rise_pa6 = 257.0 / 432.0 from (0:1);
    parameter real ratio_rise_pa7 = 247.0 / 432.0 from (0:1);
    parameter real r_string_pa = 3.0e6 from (0:inf);

    // second comparator: offset at zero correction, half a code step and the shift while CAL2 is
    // high, as for the first
    parameter real os2 = 0.0;
    parameter real step2 = 0.21e-3 from (0:inf);
    parameter real os_cal2 = 0.0;

    // second channel's supply current while PA_EN is high
    parameter real iq_pa = 2.5e-6 from [0:inf);

    // PA_EN gates NMOS switches, so it never reads high below their threshold, even with no supply
    parameter real v_gate = 0.4 from (0:inf);

    // width of a logic input's threshold
    parameter real v_logic = 20e-3 from (0:inf);

    real vdd, half, b0, b1, b2, b3, b4, cal, cal_done, waiting, released;
    real code, offset, tap_fall, vtap, vin, overdrive, speed, por, cmp, rising, target, rate;
    real supply_on, pa_en, s0, s1, s2, s3, s4, s5, s6, s7, e0, e1, e2, e3, e4, cal2, cal2_done;
    real pa_released, ratio_fall_pa, ratio_rise_pa, vtap2, code2, offset2, vin2, overdrive2, speed2;
    real cmp2, target2, rising2, rate2;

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

        // POR_N release delay: a lag that follows the trigger, fast down and slow up
        // POR_N switches where the lag crosses one half, t_por after the trigger, so that its edge
        // stays as sharp as the trigger's and the logic sees it at half the supply.
        target = 0.5 * (1.0 + V(p));
        rising = 0.5 * (1.0 + tanh((target - V(r)) / 0.02));
        rate = rising * ln(2.0) / t_por + (1.0 - rising) / tau_por;
        I(r) <+ (V(r) - target) * rate;
        I(r) <+ ddt(V(r));
        por = level(V(r), 0.5, 2e-3);
        V(POR_N, VSS) <+ vdd * por;

        // RESET_N: asserts at once, releases after t_release
        // The lag's rate switches smoothly between the release and assert time constants.
        target = por * cal_done * cmp;
        rising = 0.5 * (1.0 + tanh((target - V(q)) / 0.02));
        rate = rising * ln(2.0) / t_release + (1.0 - rising) / tau_assert;
        I(q) <+ (V(q) - target) * rate;
        I(q) <+ ddt(V(q));
        V(RESET_N, VSS) <+ vdd * V(q);

        // second channel's logic inputs
        pa_en = level(V(PA_EN, VSS), max(half, v_gate), v_logic);
        s0 = level(V(SEL0, VSS), half, v_logic);
        s1 = level(V(SEL1, VSS), half, v_logic);
        s2 = level(V(SEL2, VSS), half, v_logic);
        s3 = level(V(SEL3, VSS), half, v_logic);
        s4 = level(V(SEL4, VSS), half, v_logic);
        s5 = level(V(SEL5, VSS), half, v_logic);
        s6 = level(V(SEL6, VSS), half, v_logic);
        s7 = level(V(SEL7, VSS), half, v_logic);
        e0 = level(V(E0, VSS), half, v_logic);
        e1 = level(V(E1, VSS), half, v_logic);
        e2 = level(V(E2, VSS), half, v_logic);
        e3 = level(V(E3, VSS), half, v_logic);
        e4 = level(V(E4, VSS), half, v_logic);
        cal2 = level(V(CAL2, VSS), half, v_logic);
        cal2_done = level(V(CAL2_DONE, VSS), half, v_logic);
        pa_released = level(V(PA_RESET_N, VSS), half, v_logic);

        // power-amplifier string and tap mux: the selected code's falling tap while PA_RESET_N is
        // high, its rising tap while low, and the string off and the mux output on VSS while PA_EN is low
        ratio_fall_pa = s0 * ratio_fall_pa0 + s1 * ratio_fall_pa1 + s2 * ratio_fall_pa2 + s3 * ratio_fall_pa3
                      + s4 * ratio_fall_pa4 + s5 * ratio_fall_pa5 + s6 * ratio_fall_pa6 + s7 * ratio_fall_pa7;
        ratio_rise_pa = s0 * ratio_rise_pa0 + s1 * ratio_rise_pa1 + s2 * ratio_rise_pa2 + s3 * ratio_rise_pa3
                      + s4 * ratio_rise_pa4 + s5 * ratio_rise_pa5 + s6 * ratio_rise_pa6 + s7 * ratio_rise_pa7;
        vtap2 = pa_en * V(VPA, VSS) * (ratio_rise_pa + pa_released * (ratio_fall_pa - ratio_rise_pa));
        I(VPA, VSS) <+ pa_en * V(VPA, VSS) / r_string_pa;

        // second comparator: its own offset and trim, the first one's dynamics, low while PA_EN is low
        code2 = e0 + 2.0 * e1 + 4.0 * e2 + 8.0 * e3 + 16.0 * e4;
        offset2 = os2 + cal2 * os_cal2 + (2.0 * code2 - 31.0) * step2;
        vin2 = (1.0 - cal2) * (vtap2 - V(VREF, VSS));
        overdrive2 = vin2 - offset2;
        speed2 = 1.0 + sqrt(overdrive2 * overdrive2 + v_lin * v_lin) / v_speed;
        I(x2) <+ (V(x2) - tanh(overdrive2 / v_lin)) * speed2;
        I(x2) <+ ddt(tau * V(x2));
        cmp2 = pa_en * 0.5 * (1.0 + V(x2));
        V(CMP2, VSS) <+ vdd * cmp2;

        // PA_RESET_N: RESET_N and PA_EN and CAL2_DONE and CMP2, asserting at once and releasing
        // after t_release like RESET_N
        target2 = released * pa_en * cal2_done * cmp2;
        rising2 = 0.5 * (1.0 + tanh((target2 - V(q2)) / 0.02));
        rate2 = rising2 * ln(2.0) / t_release + (1.0 - rising2) / tau_assert;
        I(q2) <+ (V(q2) - target2) * rate2;
        I(q2) <+ ddt(V(q2));
        V(PA_RESET_N, VSS) <+ vdd * V(q2);

        // supply current
        // The bias loop and the strings draw nothing at 0 V and their full current once the bias
        // runs. We take tanh(vdd / v_iq), which starts like a resistor and stays within 0.1 % of iq
        // over the operating range, where the blocks' currents were measured.
        supply_on = tanh(vdd / v_iq);
        I(VDD, VSS) <+ supply_on * (iq + pa_en * iq_pa);
    end
endmodule
