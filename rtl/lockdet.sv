// =============================================================================
// lockdet.sv   Lock detector on the bench clock
// =============================================================================
`timescale 1ns/1ps

module lockdet #(
    parameter int HIGH_COUNT = 3,
    parameter int LOW_COUNT  = 2
) (
    input  logic clk,
    input  logic en,
    input  logic lock_ind,
    output logic ready
);

    localparam int WIDTH = $clog2((HIGH_COUNT > LOW_COUNT ? HIGH_COUNT : LOW_COUNT) + 1);

    logic             sync_first;
    logic             sync_second;
    logic [WIDTH-1:0] high_run;
    logic [WIDTH-1:0] low_run;

    // Synchroniser
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            sync_first  <= 1'b0;
            sync_second <= 1'b0;
        end else begin
            sync_first  <= lock_ind;
            sync_second <= sync_first;
        end
    end

    // Run counters and ready
    // The reset is asynchronous because clk may be held while the macro
    // is powered down.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            high_run <= '0;
            low_run  <= '0;
            ready    <= 1'b0;
        end else if (sync_second) begin
            low_run <= '0;
            if (high_run < WIDTH'(HIGH_COUNT - 1))
                high_run <= high_run + 1'b1;
            else
                ready <= 1'b1;
        end else begin
            high_run <= '0;
            if (low_run < WIDTH'(LOW_COUNT - 1))
                low_run <= low_run + 1'b1;
            else
                ready <= 1'b0;
        end
    end

endmodule
