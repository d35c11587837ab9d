// =============================================================================
// lock_indicator.sv   Lock latch and hold-off, real-number model
// =============================================================================
`timescale 1ns/1ps

module lock_indicator (
    input  logic clk,
    input  logic en,
    input  real  step_ns,
    input  real  holdoff_ns,
    input  logic sample,
    input  real  phase_error,
    output logic lock_ind
);

    // A sample is taken on each VCO edge that falls in a model step, with the
    // phase error in output periods from quadrature, wrapped to [-0.5, 0.5).
    // The latch reads the shaped input correctly while the error stays inside
    // a quarter period.
    logic good;
    logic bad;
    logic running;
    real  refill_ns;

    assign good = sample && phase_error > -0.25 && phase_error < 0.25;
    assign bad  = sample && !good;

    // Hold-off
    // It is timed from the first good sample, so a latch that is never
    // clocked never raises lock_ind, and lock_ind rises on the first step
    // that ends a whole hold-off after that sample.
    always @(posedge clk or negedge en) begin
        if (!en) begin
            running   <= 1'b0;
            refill_ns <= 0.0;
            lock_ind  <= 1'b0;
        end else if (bad) begin
            running   <= 1'b0;
            refill_ns <= 0.0;
            lock_ind  <= 1'b0;
        end else if (running) begin
            refill_ns <= refill_ns + step_ns;
            lock_ind  <= refill_ns + step_ns >= holdoff_ns;
        end else if (good) begin
            running   <= 1'b1;
            refill_ns <= 0.0;
        end
    end

endmodule
