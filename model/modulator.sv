// Timed real-number model of the drystone-baseband modulator.
// The first integrator is solved exactly between events as a two-state linear system (its summing node and
// OTA1's output, with OTA1 as one pole of gain a0_1 and unity-gain frequency gbw1), so OTA1's finite gain,
// bandwidth and offset and the input and DAC conductances act as in the circuit. The second integrator is
// the switched-capacitor difference equation with OTA2's finite gain and incomplete settling in ph2. The
// quantizer decides at the clock's rising edge, and the DAC and dout follow at the falling edge plus the
// retiming delay. Voltages are differential, in volts.
`timescale 1ns / 1fs

module modulator_model #(
    // first integrator: input conductance per gain code, DAC path, feedback capacitor
    parameter real g_in0 = 1.0 / 240.0e3,
    parameter real g_in1 = 2.0 / 240.0e3,
    parameter real g_in2 = 3.0 / 240.0e3,
    parameter real g_in3 = 4.0 / 240.0e3,
    parameter real g_in4 = 5.0 / 240.0e3,
    parameter real g_in5 = 6.0 / 240.0e3,
    parameter real g_in6 = 7.0 / 240.0e3,
    parameter real g_in7 = 8.0 / 240.0e3,
    parameter real g_dac = 1.0 / 240.0e3,
    parameter real r_drive = 300.0,
    parameter real c1 = 2.60e-12,
    parameter real c_sum = 0.0,

    // OTA1
    parameter real a0_1 = 5000.0,
    parameter real gbw1_hz = 20.0e6,
    parameter real offset1 = 0.0,

    // second integrator and OTA2
    parameter real b = 1.0 / 4.0,
    parameter real c = 1.0 / 7.0,
    parameter real a0_2 = 1000.0,
    parameter real gbw2_hz = 15.0e6,
    parameter real beta2 = 0.67,
    parameter real settle_ns = 75.0,

    // quantizer, references and timing
    parameter real offset_q = 0.0,
    parameter real vref = 0.6,
    parameter real sample_ns = 1.0,
    parameter real dac_ns = 2.0,
    parameter real period_ns = 156.25,

    // input-referred noise, one-sided density at G = 1 and G = 8, and the mid-code shape
    parameter real noise_g1 = 0.0,
    parameter real noise_g8 = 0.0,
    parameter integer seed = 1,

    // inputs shorted: the share of the pin voltage left across the summing resistors
    parameter real short_residual = 0.0
) (
    input  logic       clk,
    input  real        vin,
    input  logic [2:0] gain,
    input  logic       short,
    output logic       dout,
    output real        x1,
    output real        x2
);

    localparam real Pi = 3.14159265358979;

    // state
    real node;       // summing node, differential
    real amp;        // OTA1 output, x1 = -amp
    real dac;        // DAC voltage at the resistors, differential
    real drive;      // input voltage at the resistors, noise included
    real noise;
    real t_last;
    real x1_sampled;
    logic decision;
    integer noise_seed;

    function automatic real conductance(input logic [2:0] code);
        case (code)
            3'd0: conductance = g_in0;
            3'd1: conductance = g_in1;
            3'd2: conductance = g_in2;
            3'd3: conductance = g_in3;
            3'd4: conductance = g_in4;
            3'd5: conductance = g_in5;
            3'd6: conductance = g_in6;
            default: conductance = g_in7;
        endcase
    endfunction

    // Between the two measured codes the density is interpolated on 1 / G. OTA1's share follows 1 + 1 / G
    // exactly, and the resistors' sqrt(G + 1) / G stays within 7% of the line.
    function automatic real noise_density(input logic [2:0] code);
        real inverse;
        inverse = 1.0 / (code + 1.0);
        noise_density = noise_g8 + (noise_g1 - noise_g8) * (inverse - 0.125) / 0.875;
    endfunction

    // Exact step of the first integrator over dt seconds with its inputs held:
    //   (C1 + Cs) node' - C1 amp' = Gin (drive - node) + Gd (dac - node)
    //   amp' = -wu (node + offset1) - wp amp
    task automatic advance;
        real dt, g_input, g_total, wu, wp, m11, m12, m21, m22, f1, f2;
        real det, half_trace, delta, lambda_fast, lambda_slow, e_fast, e_slow;
        real eq_node, eq_amp, d_node, d_amp, p11, p12, p21, p22;
        dt = ($realtime - t_last) * 1.0e-9;
        t_last = $realtime;
        if (dt > 0.0) begin
            g_input = conductance(gain);
            g_total = g_input + 1.0 / (1.0 / g_dac + r_drive);
            wu = 2.0 * Pi * gbw1_hz;
            wp = wu / a0_1;

            m21 = -wu;
            m22 = -wp;
            m11 = (-g_total + c1 * m21) / (c1 + c_sum);
            m12 = c1 * m22 / (c1 + c_sum);
            f2 = -wu * offset1;
            f1 = (g_input * drive + (g_total - g_input) * dac + c1 * f2) / (c1 + c_sum);

            // equilibrium of the held inputs, then the decay towards it
            det = m11 * m22 - m12 * m21;
            eq_node = -(m22 * f1 - m12 * f2) / det;
            eq_amp = -(-m21 * f1 + m11 * f2) / det;

            half_trace = (m11 + m22) / 2.0;
            delta = $sqrt(half_trace * half_trace - det);
            lambda_fast = half_trace - delta;
            lambda_slow = det / lambda_fast;
            e_fast = $exp(lambda_fast * dt);
            e_slow = $exp(lambda_slow * dt);

            p11 = (e_slow * (m11 - lambda_fast) - e_fast * (m11 - lambda_slow)) / (lambda_slow - lambda_fast);
            p12 = (e_slow - e_fast) * m12 / (lambda_slow - lambda_fast);
            p21 = (e_slow - e_fast) * m21 / (lambda_slow - lambda_fast);
            p22 = (e_slow * (m22 - lambda_fast) - e_fast * (m22 - lambda_slow)) / (lambda_slow - lambda_fast);

            d_node = node - eq_node;
            d_amp = amp - eq_amp;
            node = eq_node + p11 * d_node + p12 * d_amp;
            amp = eq_amp + p21 * d_node + p22 * d_amp;
        end
        x1 = -amp;
    endtask

    task automatic take_input;
        drive = (short ? short_residual * vin : vin) + noise;
    endtask

    initial begin
        node = 0.0;
        amp = 0.0;
        x1 = 0.0;
        x2 = 0.0;
        noise = 0.0;
        t_last = 0.0;
        decision = 1'b0;
        dout = 1'b0;
        dac = vref;
        noise_seed = seed;
        take_input();
    end

    always @(vin or short or gain) begin
        advance();
        take_input();
    end

    // Decision at the rising edge, on x2 as ph2 left it; a fresh noise sample is held over each period.
    always @(posedge clk) begin
        advance();
        decision = (x2 + offset_q) > 0.0;
        noise = noise_density(gain) * $sqrt(1.0e9 / (2.0 * period_ns)) * $dist_normal(noise_seed, 0, 1048576) / 1048576.0;
        take_input();
    end

    // ph1 ends: Cs2 holds x1, Cd2 its reference; ph2 then moves the charge with OTA2's gain and settling
    always @(negedge clk) begin
        #(sample_ns) advance();
        x1_sampled = x1;
        x2 = (x2 * (1.0 + 1.0 / a0_2) + (1.0 - $exp(-2.0 * Pi * gbw2_hz * beta2 * settle_ns * 1.0e-9))
              * (b * x1_sampled - c * (decision ? vref : -vref))) / (1.0 + (1.0 + b + c) / a0_2);
    end

    // retimed DAC and output at ph2
    always @(negedge clk) begin
        #(dac_ns) advance();
        dac = decision ? -vref : vref;
        dout = decision;
    end

endmodule
