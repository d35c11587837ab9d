// =============================================================================
// fatrill_model.sv   Real-number model of the Fatrill loop
// =============================================================================
`timescale 1ns/1ps

module fatrill_model #(
    parameter int CURVE_POINTS   = 128,
    parameter int PROFILE_POINTS = 1024,
    parameter int DELAY_STEPS    = 64
) (
    input  logic clk,
    input  logic clk_bench,
    input  logic en,
    input  real  step_ns,

    // input clock at the shaper, in cycles, and a disturbance at the control
    input  real  input_phase,
    input  real  input_hz,
    input  real  control_offset_v,
    input  logic open_loop,

    // extracted parameters
    input  real  r1_ohm,
    input  real  r2_ohm,
    input  real  c1_f,
    input  real  amp_gain,
    input  real  amp_pole_hz,
    input  real  amp_limit_v,
    input  real  centre_hz,
    input  real  kvco_hz_per_v,
    input  real  control_pole_hz,
    input  real  xor_delay_ns,
    input  real  bias_start_ns,
    input  real  reference_start_ns,
    input  real  ring_start_ns,
    input  real  holdoff_ns,

    output real  reference_phase,
    output real  reference_rise_phase,
    output real  reference_fall_phase,
    output real  vco_phase,
    output logic reference_on,
    output logic ring_on,
    output real  filter_v,
    output real  control_v,
    output real  phase_error,
    output logic lock_ind,
    output logic ready
);

    localparam real PI = 3.14159265358979323846;

    // -------------------------------------------------------------------------
    // Detector curve
    // -------------------------------------------------------------------------
    // The table is the transistor detector's output against the VCO's lag
    // in degrees, sorted, read once from the file named by +pd_curve.
    real    curve_phase  [CURVE_POINTS];
    real    curve_output [CURVE_POINTS];
    integer curve_count;

    initial begin
        string  path;
        integer file;
        integer fields;
        real    phase;
        real    output_v;
        string  header;

        curve_count = 0;
        if (!$value$plusargs("pd_curve=%s", path))
            $fatal(1, "no +pd_curve file");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        fields = $fgets(header, file);
        while (!$feof(file) && curve_count < CURVE_POINTS) begin
            fields = $fscanf(file, "%f,%f\n", phase, output_v);
            if (fields == 2) begin
                if (curve_count > 0 && phase <= curve_phase[curve_count-1])
                    $fatal(1, "%s: phases do not increase", path);
                curve_phase[curve_count]  = phase;
                curve_output[curve_count] = output_v;
                curve_count = curve_count + 1;
            end else if (fields != -1) begin
                $fatal(1, "%s: unreadable row %0d", path, curve_count + 2);
            end
        end
        if (!$feof(file))
            $fatal(1, "%s: more than %0d points", path, CURVE_POINTS);
        $fclose(file);
        if (curve_count < 8)
            $fatal(1, "%s: only %0d points", path, curve_count);
    end

    // periodic linear interpolation in degrees
    function automatic real detector_output(input real lag_deg);
        real    lag;
        real    left_phase;
        real    right_phase;
        integer index;
        integer right;
        lag   = lag_deg - 360.0 * $floor(lag_deg / 360.0);
        index = curve_count - 1;
        for (int k = 0; k < CURVE_POINTS; k++)
            if (k < curve_count && curve_phase[k] <= lag)
                index = k;
        right       = (index + 1) % curve_count;
        left_phase  = curve_phase[index];
        right_phase = curve_phase[right];
        if (lag < left_phase)
            lag = lag + 360.0;
        if (right_phase <= left_phase)
            right_phase = right_phase + 360.0;
        return curve_output[index] + (curve_output[right] - curve_output[index])
               * (lag - left_phase) / (right_phase - left_phase);
    endfunction

    // -------------------------------------------------------------------------
    // Start profile
    // -------------------------------------------------------------------------
    // The shaper's rising and falling edge delays and the VCO's departure
    // from its final centre frequency, on a uniform grid of time after
    // enable, read once from the file named by +start_profile. They carry
    // the bias, duty loop and ring settling of a transistor start.
    real    profile_time_ns [PROFILE_POINTS];
    real    profile_rise_ns [PROFILE_POINTS];
    real    profile_fall_ns [PROFILE_POINTS];
    real    profile_vco_hz  [PROFILE_POINTS];
    integer profile_count;
    real    profile_spacing_ns;

    initial begin
        string  path;
        string  header;
        integer file;
        integer fields;
        real    time_ns;
        real    rise_ps;
        real    fall_ps;
        real    offset_hz;

        profile_count = 0;
        if (!$value$plusargs("start_profile=%s", path))
            $fatal(1, "no +start_profile file");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        fields = $fgets(header, file);
        while (!$feof(file) && profile_count < PROFILE_POINTS) begin
            fields = $fscanf(file, "%f,%f,%f,%f\n", time_ns, rise_ps, fall_ps, offset_hz);
            if (fields == 4) begin
                profile_time_ns[profile_count] = time_ns;
                profile_rise_ns[profile_count] = rise_ps * 1e-3;
                profile_fall_ns[profile_count] = fall_ps * 1e-3;
                profile_vco_hz[profile_count]  = offset_hz;
                profile_count = profile_count + 1;
            end else if (fields != -1) begin
                $fatal(1, "%s: unreadable row %0d", path, profile_count + 2);
            end
        end
        if (!$feof(file))
            $fatal(1, "%s: more than %0d points", path, PROFILE_POINTS);
        $fclose(file);
        if (profile_count < 4)
            $fatal(1, "%s: only %0d points", path, profile_count);
        profile_spacing_ns = (profile_time_ns[profile_count-1] - profile_time_ns[0])
                           / (profile_count - 1);
        for (int k = 1; k < PROFILE_POINTS; k++)
            if (k < profile_count
                && (profile_time_ns[k] - profile_time_ns[k-1] > 1.001 * profile_spacing_ns
                    || profile_time_ns[k] - profile_time_ns[k-1] < 0.999 * profile_spacing_ns))
                $fatal(1, "%s: times are not evenly spaced", path);
    end

    // -------------------------------------------------------------------------
    // Time from enable and block starts
    // -------------------------------------------------------------------------
    real  awake_ns;
    logic bias_on;

    always_ff @(posedge clk or negedge en) begin
        if (!en) awake_ns <= 0.0;
        else     awake_ns <= awake_ns + step_ns;
    end

    assign bias_on      = en && awake_ns >= bias_start_ns;
    assign reference_on = en && awake_ns >= reference_start_ns;
    assign ring_on      = en && awake_ns >= ring_start_ns;

    real    profile_position;
    integer profile_index;
    real    profile_share;
    real    shaper_rise_ns;
    real    shaper_fall_ns;
    real    vco_offset_hz;

    always_comb begin
        profile_position = (awake_ns - profile_time_ns[0]) / profile_spacing_ns;
        if (profile_position < 0.0)
            profile_position = 0.0;
        if (profile_position > profile_count - 1)
            profile_position = profile_count - 1;
        profile_index = $rtoi(profile_position);
        if (profile_index > profile_count - 2)
            profile_index = profile_count - 2;
        profile_share  = profile_position - profile_index;
        shaper_rise_ns = profile_rise_ns[profile_index]
                       + profile_share * (profile_rise_ns[profile_index+1] - profile_rise_ns[profile_index]);
        shaper_fall_ns = profile_fall_ns[profile_index]
                       + profile_share * (profile_fall_ns[profile_index+1] - profile_fall_ns[profile_index]);
        vco_offset_hz  = profile_vco_hz[profile_index]
                       + profile_share * (profile_vco_hz[profile_index+1] - profile_vco_hz[profile_index]);
    end

    // -------------------------------------------------------------------------
    // Detector with the XOR's averaging delay
    // -------------------------------------------------------------------------
    // An XOR with one clock stopped sits at its quadrature mean, so the
    // detector adds nothing until both clocks run.
    real    lag_cycles;
    real    detector_now;
    real    delay_line [DELAY_STEPS];
    integer delay_taps;
    real    detector_v;

    // The XOR answers both edges, so it sees their mean delay.
    assign reference_rise_phase = input_phase - shaper_rise_ns * 1e-9 * input_hz;
    assign reference_fall_phase = input_phase - shaper_fall_ns * 1e-9 * input_hz;
    assign reference_phase      = (reference_rise_phase + reference_fall_phase) / 2.0;
    assign lag_cycles      = reference_phase - vco_phase;
    assign detector_now    = (reference_on && ring_on) ? detector_output(360.0 * lag_cycles) : 0.0;
    assign delay_taps      = $rtoi(xor_delay_ns / step_ns + 0.5);
    assign detector_v      = delay_taps < 1 ? detector_now : delay_line[delay_taps - 1];

    always_ff @(posedge clk) begin
        delay_line[0] <= detector_now;
        for (int k = 1; k < DELAY_STEPS; k++)
            delay_line[k] <= delay_line[k-1];
    end

    // -------------------------------------------------------------------------
    // Lead-lag filter
    // -------------------------------------------------------------------------
    // C1 floats between the two sides, so it sees 2 (R1 + R2) and the zero
    // is set by 2 R2 C1. The detector's curve is its output across R1.
    real cap_v;
    real filter_alpha;

    assign filter_alpha = 1.0 - $exp(-step_ns * 1e-9 / (2.0 * (r1_ohm + r2_ohm) * c1_f));
    assign filter_v     = (r2_ohm * detector_v + r1_ohm * cap_v) / (r1_ohm + r2_ohm);

    always_ff @(posedge clk or negedge en) begin
        if (!en) cap_v <= 0.0;
        else     cap_v <= cap_v + (detector_v - cap_v) * filter_alpha;
    end

    // -------------------------------------------------------------------------
    // Amplifier and VCO control path
    // -------------------------------------------------------------------------
    real amp_v;
    real amp_target;
    real amp_alpha;
    real control_alpha;

    assign amp_target    = open_loop ? 0.0
                         : amp_limit_v * $tanh(amp_gain * filter_v / amp_limit_v);
    assign amp_alpha     = 1.0 - $exp(-2.0 * PI * amp_pole_hz * step_ns * 1e-9);
    assign control_alpha = 1.0 - $exp(-2.0 * PI * control_pole_hz * step_ns * 1e-9);

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            amp_v     <= 0.0;
            control_v <= 0.0;
        end else if (bias_on) begin
            amp_v     <= amp_v + (amp_target - amp_v) * amp_alpha;
            control_v <= control_v + (amp_v + control_offset_v - control_v) * control_alpha;
        end
    end

    // -------------------------------------------------------------------------
    // VCO
    // -------------------------------------------------------------------------
    // The ring's first full-size rising edge is phase zero.
    real vco_hz;
    real next_phase;
    logic sample;

    assign vco_hz     = centre_hz + vco_offset_hz + kvco_hz_per_v * control_v;
    assign next_phase = vco_phase + vco_hz * step_ns * 1e-9;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            vco_phase <= 0.0;
            sample    <= 1'b0;
        end else if (ring_on) begin
            vco_phase <= next_phase;
            sample    <= $floor(2.0 * next_phase) != $floor(2.0 * vco_phase);
        end else begin
            vco_phase <= (awake_ns + step_ns - ring_start_ns) * 1e-9 * centre_hz;
            sample    <= 1'b0;
        end
    end

    // -------------------------------------------------------------------------
    // Lock indicator and lock detector
    // -------------------------------------------------------------------------
    // Phase error in output periods from quadrature, wrapped to [-0.5, 0.5).
    // Without the shaped input every sample is bad.
    real error_cycles;

    assign error_cycles = lag_cycles - 0.25;
    assign phase_error  = reference_on
                        ? error_cycles - $floor(error_cycles + 0.5)
                        : -0.5;

    lock_indicator u_indicator (
        .clk         (clk),
        .en          (en),
        .step_ns     (step_ns),
        .holdoff_ns  (holdoff_ns),
        .sample      (sample),
        .phase_error (phase_error),
        .lock_ind    (lock_ind)
    );

    lockdet u_lockdet (
        .clk      (clk_bench),
        .en       (en),
        .lock_ind (lock_ind),
        .ready    (ready)
    );

endmodule
