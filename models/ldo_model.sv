`timescale 1ns/1ps

// Timed real-number model of the Caspike regulator, stepped every 1 ns. The amplifier
// output x is a one-pole amplifier on the error at vout plus a fast path on the slope of
// vout. Cc is a flat gain on that slope that saturates. The detector is a second linear
// share of that slope (kdet, through Cd and Cn), seen through the stage's pole and a lag
// to x, up to a limit on the rate at which it moves x, and only over the swing that its
// output has between the rails. The
// pass gate follows x through the buffer, the pass current is an EKV curve of the gate
// (so its gm follows the load), and what is left over, less the output sink's current
// above its window, charges 1 uF through its ESR and ESL. The defaults are the model
// bench's fit at tt.
module ldo_model #(
    // pass device, EKV fit of the gate to the current
    parameter real is_pass = 0.0003031,  // A
    parameter real vt_pass = 0.5725,     // V
    parameter real slope_pass = 0.07139, // V, 2 n Ut
    parameter real v_buffer = 0.6185,    // V, gate above x
    parameter real x_center = 2.021,     // V, x at zero error
    parameter real tau_buffer = 1e-08,   // s

    // voltage loop, each range at light load (50 uA) and at full load, log-interpolated
    parameter real ax_hi_light = 8172.0,
    parameter real ax_hi_full = 2559.0,
    parameter real fx_hi_light = 26.61,  // Hz
    parameter real fx_hi_full = 1884.0,
    parameter real ax_lo_light = 5915.0,
    parameter real ax_lo_full = 7.216e+05,
    parameter real fx_lo_light = 29.85,
    parameter real fx_lo_full = 1.0,
    parameter real full_hi = 50e-3,      // A
    parameter real full_lo = 5e-3,
    parameter real kcc_hi_light = 0.0,   // V/V, x per vout through Cc
    parameter real kcc_hi_full = 28.94,
    parameter real kcc_lo_light = 0.0,
    parameter real kcc_lo_full = 24.24,
    parameter real slew_cc = 4950.0,     // V/s, most that the Cc path moves x

    // detector path
    parameter real kdet = 39.02,         // V/V, x per vout through Cd and Cn
    parameter real tau_det = 7.525e-08,  // s, the stage's pole
    parameter real tau_pull = 1.3e-07,   // s, from the stage's output to x
    parameter real slew_det = 2.608e+06, // V/s, 1.5 times its fastest on the bench's ramp
    parameter real range_rise = 0.03413, // V at vout, until the stage's output reaches vss
    parameter real range_fall = 0.1598,  // V at vout, until it reaches vdd
    parameter real tau_restore = 0.001,  // s, the pseudo-resistor's return, not fitted
    parameter real x_floor = 0.25,       // V
    parameter real slew_boost = 0.3e6,   // V/s at x beyond 30 mV of error, not fitted

    // range change and quiescent current
    parameter real kick_range = 0.18,    // V at x, set to the range change of 4.3 mV at tt
    parameter real iq_hi = 4.684e-05,    // A
    parameter real iq_lo = 3.463e-05,

    // soft-start, output network
    parameter real ramp_rate = 1.731e4,  // V/s, mean from enable to the detector's release
    parameter real ramp_release = 1.007, // V of ramp where the detector is released
    parameter real c_out = 1e-6,
    parameter real esr = 5e-3,
    parameter real esl = 0.5e-9,
    parameter real r_divider = 600e3,
    parameter real r_pull = 1e3,         // Ohm, pull-down while disabled
    parameter real v_sink = 0.04,        // V above 2 vref at vout where the sink trips
    parameter real span_sink = 0.008,    // V past the trip to its full current
    parameter real i_sink = 2e-3         // A, the sink's full current, not fitted
) (
    input  real        vdd,     // V
    input  real        vref,    // V, 0.6 nominal
    input  real        iload,   // A, drawn from vout
    input  logic       en,
    input  logic [1:0] hi,      // 00 low range, 11 high range
    output real        vout     // V
);

    localparam real dt = 1e-9;
    localparam real two_pi = 6.283185307179586;

    real x = 0.0;
    real gate = 0.0;
    real v_seen = 0.0;
    real v_det = 0.0;
    real det_rate = 0.0;
    real v_cap = 0.0;
    real i_cap = 0.0;
    real i_pass = 0.0;
    real v_ramp = 0.0;
    real iq = 0.0;
    real vs_last = 0.0;
    logic range_high = 1'b1;

    initial vout = 0.0;

    function automatic real tanh(input real value);
        real clipped;
        clipped = value > 20.0 ? 20.0 : (value < -20.0 ? -20.0 : value);
        return 1.0 - 2.0 / ($exp(2.0 * clipped) + 1.0);
    endfunction

    function automatic real ekv(input real vsg);
        real u;
        u = (vsg - vt_pass) / slope_pass;
        if (u > 40.0)
            return is_pass * u * u;
        return is_pass * $ln(1.0 + $exp(u)) ** 2;
    endfunction

    // share of the way from light (50 uA) to full load, in log of the pass current
    function automatic real load_share(input real load, input real full_load);
        real share;
        share = $ln((load > 50e-6 ? load : 50e-6) / 50e-6) / $ln(full_load / 50e-6);
        return share > 1.0 ? 1.0 : share;
    endfunction

    // range report
    always @(hi) begin
        if (hi == 2'b11 || hi == 2'b00) begin
            // the range legs switching kick x, up on the way to the high range
            if ((hi == 2'b11) != range_high && en)
                x = x + (hi == 2'b11 ? kick_range : -kick_range);
            range_high = (hi == 2'b11);
        end
        iq = en ? (range_high ? iq_hi : iq_lo) : 0.0;
        if (range_high)
            $display("%t ldo_model: high range, quiescent current %0.1f uA", $realtime, iq * 1e6);
        else
            $display("%t ldo_model: low range, quiescent current %0.1f uA", $realtime, iq * 1e6);
    end

    always @(en) iq = en ? (range_high ? iq_hi : iq_lo) : 0.0;

    always #1 begin
        real target, error, slope, share, ax, fx, kcc, det_last, det_target, i_prev, vsg, i_drain;

        // soft-start, the loop follows the lower of the ramp and vref
        if (en)
            v_ramp = (v_ramp + ramp_rate * dt < vdd) ? v_ramp + ramp_rate * dt : vdd;
        else
            v_ramp = 0.0;
        target = 2.0 * (v_ramp < vref ? v_ramp : vref);

        error = vout - target;
        slope = (vout - vs_last) / dt;
        vs_last = vout;

        if (range_high) begin
            share = load_share(i_pass, full_hi);
            ax = ax_hi_light * (ax_hi_full / ax_hi_light) ** share;
            fx = fx_hi_light * (fx_hi_full / fx_hi_light) ** share;
            kcc = kcc_hi_light + (kcc_hi_full - kcc_hi_light) * share;
        end else begin
            share = load_share(i_pass, full_lo);
            ax = ax_lo_light * (ax_lo_full / ax_lo_light) ** share;
            fx = fx_lo_light * (fx_lo_full / fx_lo_light) ** share;
            kcc = kcc_lo_light + (kcc_lo_full - kcc_lo_light) * share;
        end

        // detector, held until the ramp reaches ramp_release, as the cell's blanking holds it
        // The stage sees the change of vout, clipped where its output reaches a rail, and
        // the pseudo-resistor returns it to rest far slower than any load edge. The limit
        // on its rate comes from a fall of vout and is used on a rise too.
        if (en && v_ramp >= ramp_release) begin
            v_seen = v_seen + slope * dt - dt / tau_restore * v_seen;
            if (v_seen > range_rise)
                v_seen = range_rise;
            if (v_seen < -range_fall)
                v_seen = -range_fall;
            det_last = v_det;
            v_det = v_det + dt / tau_det * (v_seen - v_det);
            det_target = kdet * (v_det - det_last) / dt;
            det_rate = det_rate + dt / tau_pull * (det_target - det_rate);
            if (det_rate > slew_det)
                det_rate = slew_det;
            if (det_rate < -slew_det)
                det_rate = -slew_det;
        end else begin
            v_seen = 0.0;
            v_det = 0.0;
            det_rate = 0.0;
        end

        // amplifier output
        if (en) begin
            x = x + dt * (two_pi * fx * (ax * error + x_center - x)
                          + slew_cc * tanh(kcc * slope / slew_cc) + det_rate);

            // slew boost, 15 mV at fb, so start-up is not paced by the small tail
            if (error > 0.03)
                x = x + dt * slew_boost;
            else if (error < -0.03)
                x = x - dt * slew_boost;
            if (x > vdd - v_buffer)
                x = vdd - v_buffer;
            if (x < x_floor)
                x = x_floor;
        end else begin
            x = vdd - v_buffer;
        end
        gate = gate + dt / tau_buffer * (x + v_buffer - gate);
        if (!en)
            gate = vdd;

        // pass device and output network
        vsg = vdd - gate;
        i_pass = (en && vsg > 0.0) ? ekv(vsg) : 0.0;
        // output sink, off inside its window, so only the load drains a smaller overshoot
        i_drain = 0.0;
        if (en && vout > 2.0 * vref + v_sink)
            i_drain = vout > 2.0 * vref + v_sink + span_sink ? i_sink
                      : i_sink * (vout - 2.0 * vref - v_sink) / span_sink;

        i_prev = i_cap;
        i_cap = i_pass - iload - v_cap / r_divider - i_drain - (en ? 0.0 : v_cap / r_pull);
        v_cap = v_cap + dt * i_cap / c_out;
        if (v_cap < 0.0)
            v_cap = 0.0;
        vout = v_cap + esr * i_cap + esl * (i_cap - i_prev) / dt;
    end

endmodule
