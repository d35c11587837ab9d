// =============================================================================
// lockdet.sv   Lock detector on the bench clock
// =============================================================================
`timescale 1ns/1ps

module lockdet #(
    parameter int HIGH_COUNT = 3
) (
    input  logic clk,
    input  logic en,
    input  logic lock_ind,
    output logic ready
);

    localparam int WIDTH = $clog2(HIGH_COUNT + 1);

    logic             en_first;
    logic             run;
    logic             sync_first;
    logic             sync_second;
    logic [WIDTH-1:0] high_run;

    // Enable synchroniser
    // en low clears every register at once, because clk may be held while
    // the macro is powered down. Its release reaches the other registers
    // only through two flip-flops on clk, so it never meets a clock edge.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_first <= 1'b0;
            run      <= 1'b0;
        end else begin
            en_first <= 1'b1;
            run      <= en_first;
        end
    end

    // Lock indicator synchroniser
    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            sync_first  <= 1'b0;
            sync_second <= 1'b0;
        end else begin
            sync_first  <= lock_ind;
            sync_second <= sync_first;
        end
    end

    // Run counter and ready
    // One low sample clears ready, because the hold-off keeps lock_ind low
    // for longer than a bench clock period after a slip.
    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            high_run <= '0;
            ready    <= 1'b0;
        end else if (!sync_second) begin
            high_run <= '0;
            ready    <= 1'b0;
        end else if (high_run < WIDTH'(HIGH_COUNT - 1)) begin
            high_run <= high_run + 1'b1;
        end else begin
            ready <= 1'b1;
        end
    end

endmodule
