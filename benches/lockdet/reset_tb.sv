// =============================================================================
// reset_tb.sv   Lock detector outputs known after reset
// =============================================================================
`timescale 1ns/1ps

module reset_tb;

    localparam real BENCH_NS = 10.0;

    logic clk      = 1'b0;
    logic running  = 1'b0;
    logic en       = 1'bx;
    logic lock_ind = 1'bx;
    logic ready;

    int unknown = 0;
    int looks   = 0;

    lockdet dut (
        .clk     (clk),
        .en      (en),
        .lock_ind(lock_ind),
        .ready   (ready)
    );

    always begin
        #(BENCH_NS / 2);
        if (running) clk = ~clk;
    end

    // Every look lands mid-way between two bench edges, so that a gate
    // netlist with unit delays has settled.
    task automatic look(input int count, input string phase);
        int found;
        found = 0;
        repeat (count) begin
            #(BENCH_NS);
            looks++;
            if ($isunknown(ready)) found++;
        end
        unknown += found;
        $display("phase %-34s looks %3d  unknown %0d", phase, count, found);
    endtask

    initial begin
        #(2.5);

        // Power-up with the clock held, then en low
        #(20.0);
        en = 1'b0;
        look(10, "en low, clock held from power-up");

        // Clock starts under reset, lock_ind still unknown
        running = 1'b1;
        look(10, "en low, clock running, lock_ind x");

        // Release with lock_ind known, then lock
        lock_ind = 1'b0;
        #(BENCH_NS);
        en = 1'b1;
        look(10, "en high, lock_ind low");
        lock_ind = 1'b1;
        look(10, "en high, lock_ind high");
        if (ready !== 1'b1) $display("note: ready did not rise");

        // Reset again with the clock running
        en = 1'b0;
        look(10, "en low, clock running");
        en = 1'b1;
        look(10, "en high again");

        // Reset with the clock held high, then held low
        running = 1'b0;
        clk = 1'b1;
        en = 1'b0;
        look(10, "en low, clock held high");
        clk = 1'b0;
        look(10, "en low, clock held low");
        en = 1'b1;
        look(10, "en high, clock still held");

        $display("looks = %0d", looks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
