// =============================================================================
// model_bench.sv   Wake stimulus and waveforms for the loop model
// =============================================================================
`timescale 1ns/1ps

module model_bench (
    input logic clk
);

    // The fastest pole of the loop is the VCO control pole, 1.3 to 1.4 GHz
    // (120 ps); the model steps 10 ps, a twelfth of it, and stops if a run's
    // parameters put a pole closer.
    localparam real STEP_NS  = 0.01;
    localparam real PI       = 3.14159265358979323846;
    // bench clock of the wake deck, 100 MHz with its rising edge at 3.05 ns
    localparam real BENCH_DELAY_NS  = 3.05;
    localparam real BENCH_PERIOD_NS = 10.0;

    // -------------------------------------------------------------------------
    // Run settings and parameters
    // -------------------------------------------------------------------------
    real input_hz, stop_ns, step_at_ns, step_ps, input_start_ns;
    real centre_offset_hz, ripple_v, ripple_hz, ripple_edge_ns;
    real r1_ohm, r2_ohm, c1_f, amp_gain, amp_pole_hz, amp_limit_v;
    real centre_hz, kvco_hz_per_v, control_pole_hz, xor_delay_ns;
    real bias_start_ns, reference_start_ns, ring_start_ns;
    real holdoff_ns, every_ns, enable_ns;
    integer open_loop_flag;
    string wake_path, vectors_path;
    integer wake_file, vectors_file;

    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "no +%s", name);
        return value;
    endfunction

    function automatic real optional(input string name, input real fallback);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            value = fallback;
        return value;
    endfunction

    initial begin
        input_hz           = required("input_hz");
        stop_ns            = required("stop_ns");
        step_at_ns         = required("step_at_ns");
        input_start_ns     = required("input_start_ns");
        enable_ns          = required("enable_ns");
        r1_ohm             = required("r1_ohm");
        r2_ohm             = required("r2_ohm");
        c1_f               = required("c1_f");
        amp_gain           = required("amp_gain");
        amp_pole_hz        = required("amp_pole_hz");
        amp_limit_v        = required("amp_limit_v");
        centre_hz          = required("centre_hz");
        kvco_hz_per_v      = required("kvco_hz_per_v");
        control_pole_hz    = required("control_pole_hz");
        xor_delay_ns       = required("xor_delay_ns");
        bias_start_ns      = required("bias_start_ns");
        reference_start_ns = required("reference_start_ns");
        ring_start_ns      = required("ring_start_ns");
        holdoff_ns         = required("holdoff_ns");
        step_ps            = optional("step_ps", 50.0);
        centre_offset_hz   = optional("centre_offset_hz", 0.0);
        ripple_v           = optional("ripple_v", 0.0);
        ripple_hz          = optional("ripple_hz", 25e6);
        ripple_edge_ns     = optional("ripple_edge_ns", 1.0);
        every_ns           = optional("every_ns", STEP_NS);
        open_loop_flag     = $rtoi(optional("open_loop", 0.0));

        if (STEP_NS * 1e-9 > 1.0 / (2.0 * PI * control_pole_hz) / 8.0
            || STEP_NS * 1e-9 > 1.0 / (2.0 * PI * amp_pole_hz) / 8.0)
            $fatal(1, "a pole is too fast for the %0.3f ns step", STEP_NS);

        if (!$value$plusargs("wake=%s", wake_path))
            $fatal(1, "no +wake file");
        if (!$value$plusargs("vectors=%s", vectors_path))
            $fatal(1, "no +vectors file");
        wake_file    = $fopen(wake_path, "w");
        vectors_file = $fopen(vectors_path, "w");
        if (wake_file == 0 || vectors_file == 0)
            $fatal(1, "cannot write the waveforms");
        $fwrite(wake_file, "time_ns,control_v,phase_error_ps,lock_ind,ready\n");
        $fwrite(vectors_file, "time src ref_p ref_n vco_p vco_n en ready step_at\n");
    end

    // -------------------------------------------------------------------------
    // Time, enable and bench clock
    // -------------------------------------------------------------------------
    real  now_ns;
    logic en;
    logic clk_bench;
    real  bench_ns;

    initial now_ns = 0.0;

    always_ff @(posedge clk)
        now_ns <= now_ns + STEP_NS;

    assign en        = now_ns >= enable_ns;
    assign bench_ns  = now_ns - BENCH_DELAY_NS;

    always_ff @(posedge clk)
        clk_bench <= bench_ns >= 0.0
                     && bench_ns - BENCH_PERIOD_NS * $floor(bench_ns / BENCH_PERIOD_NS)
                        < BENCH_PERIOD_NS / 2.0;

    // -------------------------------------------------------------------------
    // Input clock with its phase step, and the control disturbance
    // -------------------------------------------------------------------------
    // Phase zero of the input is its rising mid-level crossing. The step
    // delays the input, as in the wake bench.
    real input_phase;
    real ripple_phase;
    real control_offset_v;

    assign input_phase = (now_ns - input_start_ns) * 1e-9 * input_hz
                       - (now_ns >= step_at_ns ? step_ps * 1e-12 * input_hz : 0.0);

    // 25 MHz trapezoid of ripple_v peak-to-peak with ripple_edge_ns edges
    assign ripple_phase = now_ns * 1e-9 * ripple_hz - $floor(now_ns * 1e-9 * ripple_hz);
    always_comb begin
        real edge_share;
        edge_share = ripple_edge_ns * 1e-9 * ripple_hz;
        if (ripple_phase < edge_share)
            control_offset_v = ripple_v * (ripple_phase / edge_share - 0.5);
        else if (ripple_phase < 0.5)
            control_offset_v = ripple_v / 2.0;
        else if (ripple_phase < 0.5 + edge_share)
            control_offset_v = ripple_v * (0.5 - (ripple_phase - 0.5) / edge_share);
        else
            control_offset_v = -ripple_v / 2.0;
    end

    // -------------------------------------------------------------------------
    // Loop
    // -------------------------------------------------------------------------
    real  reference_phase, reference_rise_phase, reference_fall_phase;
    real  vco_phase, filter_v, control_v, phase_error;
    logic reference_on, ring_on, lock_ind, ready;

    fatrill_model u_model (
        .clk                (clk),
        .clk_bench          (clk_bench),
        .en                 (en),
        .step_ns            (STEP_NS),
        .input_phase        (input_phase),
        .input_hz           (input_hz),
        .control_offset_v   (control_offset_v),
        .open_loop          (open_loop_flag != 0),
        .r1_ohm             (r1_ohm),
        .r2_ohm             (r2_ohm),
        .c1_f               (c1_f),
        .amp_gain           (amp_gain),
        .amp_pole_hz        (amp_pole_hz),
        .amp_limit_v        (amp_limit_v),
        .centre_hz          (centre_hz + centre_offset_hz),
        .kvco_hz_per_v      (kvco_hz_per_v),
        .control_pole_hz    (control_pole_hz),
        .xor_delay_ns       (xor_delay_ns),
        .bias_start_ns      (bias_start_ns),
        .reference_start_ns (reference_start_ns),
        .ring_start_ns      (ring_start_ns),
        .holdoff_ns         (holdoff_ns),
        .reference_phase    (reference_phase),
        .reference_rise_phase (reference_rise_phase),
        .reference_fall_phase (reference_fall_phase),
        .vco_phase          (vco_phase),
        .reference_on       (reference_on),
        .ring_on            (ring_on),
        .filter_v           (filter_v),
        .control_v          (control_v),
        .phase_error        (phase_error),
        .lock_ind           (lock_ind),
        .ready              (ready)
    );

    // -------------------------------------------------------------------------
    // Waveforms
    // -------------------------------------------------------------------------
    // The vectors file has the columns of the wake bench's wrdata, so the
    // same edge script reads both. Stopped clocks sit at a negative level.
    real  source_v, ref_v, vco_v, next_write_ns;
    real  rise_share, edge_phase;
    logic write_now;

    // The shaped input's rising crossings follow the rising edge delay and
    // its falling crossings the falling one: the wave's phase blends from
    // one to the other over each half cycle, refined once.
    always_comb begin
        rise_share = 0.5 - 0.5 * $cos(2.0 * PI * reference_rise_phase);
        edge_phase = reference_rise_phase + rise_share * (reference_fall_phase - reference_rise_phase);
        rise_share = 0.5 - 0.5 * $cos(2.0 * PI * edge_phase);
        edge_phase = reference_rise_phase + rise_share * (reference_fall_phase - reference_rise_phase);
    end

    assign source_v  = 0.9 + 0.3 * $sin(2.0 * PI * input_phase);
    assign ref_v     = reference_on ? 0.2 * $sin(2.0 * PI * edge_phase) : -0.2;
    assign vco_v     = ring_on ? 0.2 * $sin(2.0 * PI * vco_phase) : -0.2;
    assign write_now = now_ns >= next_write_ns - STEP_NS / 2.0;

    initial next_write_ns = 0.0;

    always_ff @(posedge clk) begin
        if (write_now) begin
            next_write_ns <= next_write_ns + every_ns;
            $fwrite(vectors_file, "%.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e\n",
                    now_ns * 1e-9, source_v, ref_v / 2.0, -ref_v / 2.0,
                    vco_v / 2.0, -vco_v / 2.0, now_ns >= enable_ns ? 1.8 : 0.0,
                    ready ? 1.8 : 0.0, step_at_ns * 1e-9);
            $fwrite(wake_file, "%.4f,%.6f,%.3f,%0d,%0d\n",
                    now_ns, control_v, phase_error / input_hz * 1e12,
                    lock_ind, ready);
        end
        if (now_ns >= stop_ns) begin
            $fclose(wake_file);
            $fclose(vectors_file);
            $finish;
        end
    end

endmodule
