`include "disciplines.vams"
`include "constants.vams"

module ladclk_vco_model(VCTRL, EN, BAND0, BAND1, BAND2, NDIV0, NDIV1, NDIV2, NDIV3, NDIV4, BIAS, PHV, PHFB, CKV, CKFB, VSS);
    inout VCTRL, EN, BAND0, BAND1, BAND2, NDIV0, NDIV1, NDIV2, NDIV3, NDIV4, BIAS, PHV, PHFB, CKV, CKFB, VSS;
    electrical VCTRL, EN, BAND0, BAND1, BAND2, NDIV0, NDIV1, NDIV2, NDIV3, NDIV4, BIAS, PHV, PHFB, CKV, CKFB, VSS;
    electrical FAST, SLOW;

    parameter real vdd = 1.8;
    parameter real settle = 0.5e-6;
    parameter real sharpness = 50;
    parameter real resolution = 1e-12;
    parameter real first = 0;

    // lagging shares of a VCTRL change and their time constants
    parameter real kick_fast = 0;
    parameter real kick_fast_tau = 1e-9;
    parameter real kick_slow = 0;
    parameter real kick_slow_tau = 1e-8;

    // tuning of each band, f = (c0 + c1 v + c2 v^2) (1 + k (v - vlow) (v - vmid) (v - vhigh)) in Hz at CKV,
    // fitted from vlow to vhigh
    parameter real c0_0 = 0;
    parameter real c1_0 = 3.3e8;
    parameter real c2_0 = 0;
    parameter real vlow0 = 0.45;
    parameter real vhigh0 = 1.25;
    parameter real vmid0 = 0.85;
    parameter real k_0 = 0;
    parameter real c0_1 = 0;
    parameter real c1_1 = 3.3e8;
    parameter real c2_1 = 0;
    parameter real vlow1 = 0.45;
    parameter real vhigh1 = 1.25;
    parameter real vmid1 = 0.85;
    parameter real k_1 = 0;
    parameter real c0_2 = 0;
    parameter real c1_2 = 3.3e8;
    parameter real c2_2 = 0;
    parameter real vlow2 = 0.45;
    parameter real vhigh2 = 1.25;
    parameter real vmid2 = 0.85;
    parameter real k_2 = 0;
    parameter real c0_3 = 0;
    parameter real c1_3 = 3.3e8;
    parameter real c2_3 = 0;
    parameter real vlow3 = 0.45;
    parameter real vhigh3 = 1.25;
    parameter real vmid3 = 0.85;
    parameter real k_3 = 0;
    parameter real c0_4 = 0;
    parameter real c1_4 = 3.3e8;
    parameter real c2_4 = 0;
    parameter real vlow4 = 0.45;
    parameter real vhigh4 = 1.25;
    parameter real vmid4 = 0.85;
    parameter real k_4 = 0;
    parameter real c0_5 = 0;
    parameter real c1_5 = 3.3e8;
    parameter real c2_5 = 0;
    parameter real vlow5 = 0.45;
    parameter real vhigh5 = 1.25;
    parameter real vmid5 = 0.85;
    parameter real k_5 = 0;
    parameter real c0_6 = 0;
    parameter real c1_6 = 3.3e8;
    parameter real c2_6 = 0;
    parameter real vlow6 = 0.45;
    parameter real vhigh6 = 1.25;
    parameter real vmid6 = 0.85;
    parameter real k_6 = 0;
    parameter real c0_7 = 0;
    parameter real c1_7 = 3.3e8;
    parameter real c2_7 = 0;
    parameter real vlow7 = 0.45;
    parameter real vhigh7 = 1.25;
    parameter real vmid7 = 0.85;
    parameter real k_7 = 0;

    // tuning of each band at the other end of a temperature ramp, same form
    parameter real hot_c0_0 = 0;
    parameter real hot_c1_0 = 3.3e8;
    parameter real hot_c2_0 = 0;
    parameter real hot_vlow0 = 0.45;
    parameter real hot_vhigh0 = 1.25;
    parameter real hot_vmid0 = 0.85;
    parameter real hot_k_0 = 0;
    parameter real hot_c0_1 = 0;
    parameter real hot_c1_1 = 3.3e8;
    parameter real hot_c2_1 = 0;
    parameter real hot_vlow1 = 0.45;
    parameter real hot_vhigh1 = 1.25;
    parameter real hot_vmid1 = 0.85;
    parameter real hot_k_1 = 0;
    parameter real hot_c0_2 = 0;
    parameter real hot_c1_2 = 3.3e8;
    parameter real hot_c2_2 = 0;
    parameter real hot_vlow2 = 0.45;
    parameter real hot_vhigh2 = 1.25;
    parameter real hot_vmid2 = 0.85;
    parameter real hot_k_2 = 0;
    parameter real hot_c0_3 = 0;
    parameter real hot_c1_3 = 3.3e8;
    parameter real hot_c2_3 = 0;
    parameter real hot_vlow3 = 0.45;
    parameter real hot_vhigh3 = 1.25;
    parameter real hot_vmid3 = 0.85;
    parameter real hot_k_3 = 0;
    parameter real hot_c0_4 = 0;
    parameter real hot_c1_4 = 3.3e8;
    parameter real hot_c2_4 = 0;
    parameter real hot_vlow4 = 0.45;
    parameter real hot_vhigh4 = 1.25;
    parameter real hot_vmid4 = 0.85;
    parameter real hot_k_4 = 0;
    parameter real hot_c0_5 = 0;
    parameter real hot_c1_5 = 3.3e8;
    parameter real hot_c2_5 = 0;
    parameter real hot_vlow5 = 0.45;
    parameter real hot_vhigh5 = 1.25;
    parameter real hot_vmid5 = 0.85;
    parameter real hot_k_5 = 0;
    parameter real hot_c0_6 = 0;
    parameter real hot_c1_6 = 3.3e8;
    parameter real hot_c2_6 = 0;
    parameter real hot_vlow6 = 0.45;
    parameter real hot_vhigh6 = 1.25;
    parameter real hot_vmid6 = 0.85;
    parameter real hot_k_6 = 0;
    parameter real hot_c0_7 = 0;
    parameter real hot_c1_7 = 3.3e8;
    parameter real hot_c2_7 = 0;
    parameter real hot_vlow7 = 0.45;
    parameter real hot_vhigh7 = 1.25;
    parameter real hot_vmid7 = 0.85;
    parameter real hot_k_7 = 0;

    // share of the hot curves, rising from ramp_at over ramp_rise, held for ramp_hold and falling
    // over ramp_fall. A ramp of 0 leaves the first set alone in use.
    parameter real ramp = 0 from [0:1];
    parameter real ramp_at = 0 from [0:inf);
    parameter real ramp_rise = 1e-6 from (0:inf);
    parameter real ramp_hold = 0 from [0:inf);
    parameter real ramp_fall = 1e-6 from (0:inf);

    real threshold, code, ratio, c0, c1, c2, k, vlow, vmid, vhigh, v, frequency, enable, rate, offset, remaining;
    real elapsed, share;

    // fitted curve, straight beyond the fitted range with the slope at its end
    analog function real tuning;
        input x, a0, a1, a2, bend, low, middle, high;
        real x, a0, a1, a2, bend, low, middle, high;
        begin
            if (x > high)
                tuning = (a0 + a1 * high + a2 * high * high)
                       + ((a1 + 2 * a2 * high) + (a0 + a1 * high + a2 * high * high) * bend * (high - low) * (high - middle)) * (x - high);
            else if (x < low)
                tuning = (a0 + a1 * low + a2 * low * low)
                       + ((a1 + 2 * a2 * low) + (a0 + a1 * low + a2 * low * low) * bend * (low - middle) * (low - high)) * (x - low);
            else
                tuning = (a0 + a1 * x + a2 * x * x) * (1 + bend * (x - low) * (x - middle) * (x - high));
        end
    endfunction

    analog begin
        threshold = vdd / 2;

        // band code and ratio from the control bits
        code = (V(BAND0, VSS) > threshold) + 2 * (V(BAND1, VSS) > threshold) + 4 * (V(BAND2, VSS) > threshold);
        ratio = (V(NDIV0, VSS) > threshold) + 2 * (V(NDIV1, VSS) > threshold) + 4 * (V(NDIV2, VSS) > threshold)
              + 8 * (V(NDIV3, VSS) > threshold) + 16 * (V(NDIV4, VSS) > threshold);
        if (ratio < 12)
            ratio = 12;
        if (ratio > 18)
            ratio = 18;

        case (code)
            0: begin c0 = c0_0; c1 = c1_0; c2 = c2_0; vlow = vlow0; vmid = vmid0; vhigh = vhigh0; k = k_0; end
            1: begin c0 = c0_1; c1 = c1_1; c2 = c2_1; vlow = vlow1; vmid = vmid1; vhigh = vhigh1; k = k_1; end
            2: begin c0 = c0_2; c1 = c1_2; c2 = c2_2; vlow = vlow2; vmid = vmid2; vhigh = vhigh2; k = k_2; end
            3: begin c0 = c0_3; c1 = c1_3; c2 = c2_3; vlow = vlow3; vmid = vmid3; vhigh = vhigh3; k = k_3; end
            4: begin c0 = c0_4; c1 = c1_4; c2 = c2_4; vlow = vlow4; vmid = vmid4; vhigh = vhigh4; k = k_4; end
            5: begin c0 = c0_5; c1 = c1_5; c2 = c2_5; vlow = vlow5; vmid = vmid5; vhigh = vhigh5; k = k_5; end
            6: begin c0 = c0_6; c1 = c1_6; c2 = c2_6; vlow = vlow6; vmid = vmid6; vhigh = vhigh6; k = k_6; end
            default: begin c0 = c0_7; c1 = c1_7; c2 = c2_7; vlow = vlow7; vmid = vmid7; vhigh = vhigh7; k = k_7; end
        endcase

        // the ring lags a change of VCTRL, and slows at first while VCTRL rises
        I(FAST) <+ ddt(kick_fast_tau * V(FAST)) - ddt(kick_fast_tau * V(VCTRL, VSS)) + V(FAST);
        I(SLOW) <+ ddt(kick_slow_tau * V(SLOW)) - ddt(kick_slow_tau * V(VCTRL, VSS)) + V(SLOW);
        v = V(VCTRL, VSS) - kick_fast * V(FAST) - kick_slow * V(SLOW);

        frequency = tuning(v, c0, c1, c2, k, vlow, vmid, vhigh);

        // temperature ramp
        if (ramp > 0) begin
            elapsed = $abstime - ramp_at;
            if (elapsed <= 0)
                share = 0;
            else if (elapsed < ramp_rise)
                share = elapsed / ramp_rise;
            else if (elapsed <= ramp_rise + ramp_hold)
                share = 1;
            else if (elapsed < ramp_rise + ramp_hold + ramp_fall)
                share = 1 - (elapsed - ramp_rise - ramp_hold) / ramp_fall;
            else
                share = 0;
            share = ramp * share;
            case (code)
                0: begin c0 = hot_c0_0; c1 = hot_c1_0; c2 = hot_c2_0; vlow = hot_vlow0; vmid = hot_vmid0; vhigh = hot_vhigh0; k = hot_k_0; end
                1: begin c0 = hot_c0_1; c1 = hot_c1_1; c2 = hot_c2_1; vlow = hot_vlow1; vmid = hot_vmid1; vhigh = hot_vhigh1; k = hot_k_1; end
                2: begin c0 = hot_c0_2; c1 = hot_c1_2; c2 = hot_c2_2; vlow = hot_vlow2; vmid = hot_vmid2; vhigh = hot_vhigh2; k = hot_k_2; end
                3: begin c0 = hot_c0_3; c1 = hot_c1_3; c2 = hot_c2_3; vlow = hot_vlow3; vmid = hot_vmid3; vhigh = hot_vhigh3; k = hot_k_3; end
                4: begin c0 = hot_c0_4; c1 = hot_c1_4; c2 = hot_c2_4; vlow = hot_vlow4; vmid = hot_vmid4; vhigh = hot_vhigh4; k = hot_k_4; end
                5: begin c0 = hot_c0_5; c1 = hot_c1_5; c2 = hot_c2_5; vlow = hot_vlow5; vmid = hot_vmid5; vhigh = hot_vhigh5; k = hot_k_5; end
                6: begin c0 = hot_c0_6; c1 = hot_c1_6; c2 = hot_c2_6; vlow = hot_vlow6; vmid = hot_vmid6; vhigh = hot_vhigh6; k = hot_k_6; end
                default: begin c0 = hot_c0_7; c1 = hot_c1_7; c2 = hot_c2_7; vlow = hot_vlow7; vmid = hot_vmid7; vhigh = hot_vhigh7; k = hot_k_7; end
            endcase
            frequency = (1 - share) * frequency + share * tuning(v, c0, c1, c2, k, vlow, vmid, vhigh);
        end
        if (frequency < 0)
            frequency = 0;

        // bias start-up, 1% left after settle
        enable = V(EN, VSS) > threshold;
        I(BIAS, VSS) <+ ddt(settle / ln(100) * V(BIAS, VSS)) + V(BIAS, VSS) - enable;

        // a divider that powers up mid-count can give its first whole cycle another count
        // than NDIV, so a non-zero first sets the count between the first two CKFB edges.
        if (first > 0 && V(PHFB, VSS) > 0 && V(PHFB, VSS) < 1)
            ratio = first;

        // phase of CKV and of CKFB in cycles
        I(PHV, VSS) <+ ddt(V(PHV, VSS)) - frequency * V(BIAS, VSS);
        I(PHFB, VSS) <+ ddt(V(PHFB, VSS)) - frequency * V(BIAS, VSS) / ratio;

        // clocks, rising as the phase passes a whole cycle
        V(CKV, VSS) <+ vdd * (0.5 + 0.5 * tanh(sharpness * sin(`M_TWO_PI * V(PHV, VSS))));
        V(CKFB, VSS) <+ vdd * (0.5 + 0.5 * tanh(sharpness * sin(`M_TWO_PI * V(PHFB, VSS))));

        // halve the step on the way to each CKFB edge, down to resolution, because
        // adc_bridge reports a crossing at the first time point after it.
        rate = frequency * V(BIAS, VSS) / ratio;
        offset = atan2(sin(`M_TWO_PI * V(PHFB, VSS)), cos(`M_TWO_PI * V(PHFB, VSS))) / `M_TWO_PI;
        remaining = offset < 0 ? -offset : 1 - offset;
        if (rate > 0)
            $bound_step(max(resolution, 0.5 * remaining / rate));
    end
endmodule
