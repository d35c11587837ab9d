// =============================================================================
// lockdet_tb.sv   Self-checking bench of the lock detector
// =============================================================================
`timescale 1ns/1ps

module lockdet_tb;

    localparam real BENCH_NS   = 10.0;
    localparam real REF_MHZ    = 1200.0;
    localparam int  HIGH_COUNT = 3;
    localparam real SLACK_NS   = 0.5;
    localparam int  SEED       = 20261222;

    // ==========================================================================
    // Stimulus
    // ==========================================================================
    logic clk_bench  = 1'b0;
    logic clock_held = 1'b0;
    logic en         = 1'b0;
    logic vco_clk    = 1'b0;
    logic vco_on     = 1'b0;
    logic sample     = 1'b1;
    real  step_ns    = 1000.0 / REF_MHZ;
    real  holdoff_ns = 12.0;
    real  phase_error = 0.0;
    real  beat_mhz   = 0.0;
    real  phase_start = 0.0;
    int   slip_edges = 0;
    int   lock_force = 0;       // 0 model, 1 stuck low, 2 stuck high

    logic model_lock_ind;
    logic lock_ind;
    logic ready;

    assign lock_ind = (lock_force == 0) ? model_lock_ind : (lock_force == 2);

    lock_indicator indicator (
        .clk        (vco_clk),
        .en         (en),
        .step_ns    (step_ns),
        .holdoff_ns (holdoff_ns),
        .sample     (sample),
        .phase_error(phase_error),
        .lock_ind   (model_lock_ind)
    );

    lockdet dut (
        .clk     (clk_bench),
        .en      (en),
        .lock_ind(lock_ind),
        .ready   (ready)
    );

    // Bench clock, rising at 3 ns plus whole periods
    initial begin
        #3.0;
        forever begin
            if (!clock_held) clk_bench = ~clk_bench;
            #(BENCH_NS / 2);
        end
    end

    // VCO edges
    // Edge times are taken from the start of the run, so that rounding to
    // the time precision does not pile up into a frequency error. The phase
    // error of each sample is exact, wrapped to [-0.5, 0.5) output periods.
    real vco_start;
    real vco_period;
    int  vco_edge;

    function automatic real wrap(input real cycles);
        real shifted;
        shifted = cycles + 0.5;
        return shifted - $floor(shifted) - 0.5;
    endfunction

    always begin
        wait (vco_on);
        vco_start  = $realtime;
        vco_period = 1000.0 / (REF_MHZ + beat_mhz);
        step_ns    = vco_period;
        vco_edge   = 0;
        while (vco_on) begin
            vco_edge++;
            phase_error = wrap(phase_start + vco_edge * beat_mhz / (REF_MHZ + beat_mhz));
            if (slip_edges > 0) begin
                phase_error = wrap(phase_error + 0.5);
                slip_edges--;
            end
            #(vco_start + (vco_edge - 0.5) * vco_period - $realtime);
            vco_clk = 1'b1;
            #(vco_start + vco_edge * vco_period - $realtime);
            vco_clk = 1'b0;
        end
    end

    // ==========================================================================
    // Monitors
    // ==========================================================================
    int  failures      = 0;
    int  case_failures = 0;
    int  case_checks   = 0;
    int  slips_after_ready = 0;
    int  ready_rises   = 0;
    real last_bad      = -1.0e9;
    real en_rise       = -1.0e9;
    real lock_rise     = -1.0e9;
    real ready_rise    = -1.0e9;
    real ready_fall    = -1.0e9;
    real first_ready   = -1.0;
    real slip_time     = 0.0;
    bit  slip_open     = 1'b0;

    task automatic fail(input string what);
        case_failures++;
        if (case_failures <= 5) $display("  fail at %0.3f ns: %s", $realtime, what);
    endtask

    task automatic check(input bit good, input string what);
        case_checks++;
        if (!good) fail(what);
    endtask

    // Bad samples, and slips while ready is high
    localparam int KEPT = 256;
    real bad_times [KEPT];
    int  bad_count = 0;

    always @(posedge vco_clk) begin
        if (sample && !(phase_error > -0.25 && phase_error < 0.25) && en) begin
            last_bad = $realtime;
            bad_times[bad_count % KEPT] = $realtime;
            bad_count++;
            if (ready && !slip_open) begin
                slips_after_ready++;
                slip_open = 1'b1;
                slip_time = $realtime;
            end
        end
    end

    always @(posedge en) en_rise = $realtime;

    // Model hold-off
    always @(posedge model_lock_ind) begin
        lock_rise = $realtime;
        check($realtime - last_bad >= holdoff_ns && $realtime - en_rise >= holdoff_ns,
              "lock_ind rose before the hold-off ran out");
    end

    // The samples that raise ready are taken HIGH_COUNT + 1 to 2 bench
    // periods before it rises. The first of them must come a whole hold-off
    // after the last bad sample. A bad sample taken after it, while those
    // samples pass the synchroniser, is a slip after ready.
    real first_sample;
    real bad_before;
    real bad_after;

    always @(posedge ready) begin
        ready_rises++;
        ready_rise = $realtime;
        if (first_ready < 0.0) first_ready = $realtime - en_rise;
        if (lock_force == 0) begin
            first_sample = $realtime - (HIGH_COUNT + 1) * BENCH_NS;
            bad_before = -1.0e9;
            bad_after  = 1.0e9;
            for (int i = 0; i < KEPT && i < bad_count; i++) begin
                if (bad_times[i] < first_sample && bad_times[i] > bad_before) bad_before = bad_times[i];
                if (bad_times[i] >= first_sample && bad_times[i] < bad_after) bad_after = bad_times[i];
            end
            check(first_sample - bad_before >= holdoff_ns, "ready rose within a hold-off of a bad sample");
            if (bad_after < $realtime && !slip_open) begin
                slips_after_ready++;
                slip_open = 1'b1;
                slip_time = bad_after;
            end
        end
        check($realtime - en_rise >= (HIGH_COUNT + 3) * BENCH_NS,
              "ready rose too soon after enable");
    end

    always @(negedge ready) begin
        ready_fall = $realtime;
        if (slip_open) begin
            check($realtime - slip_time <= 3 * BENCH_NS + SLACK_NS, "ready fell late after a slip");
            slip_open = 1'b0;
        end
    end

    always @(posedge clk_bench) begin
        if (slip_open && $realtime - slip_time > 3 * BENCH_NS + SLACK_NS) begin
            check(1'b0, "a slip after ready did not clear ready");
            slip_open = 1'b0;
        end
    end

    // Reference of ready
    // A sample of lock_ind counts from the third bench edge after en rises.
    // Ready follows two edges after the third consecutive high sample and
    // falls two edges after a low one.
    int  en_edges = 0;
    bit  history [0:4];
    bit  ready_expected = 1'b0;

    always @(posedge clk_bench or negedge en) begin
        if (!en) begin
            en_edges = 0;
            for (int i = 0; i <= 4; i++) history[i] = 1'b0;
            ready_expected = 1'b0;
        end else begin
            check(ready === ready_expected, "ready differs from its reference");
            for (int i = 4; i > 0; i--) history[i] = history[i-1];
            history[0] = (en_edges >= 2) && (lock_ind === 1'b1);
            en_edges++;
            ready_expected = history[2] && history[3] && history[4];
        end
    end

    always @(negedge en) begin
        #0.01;
        check(ready === 1'b0, "ready stayed high after en fell");
    end

    // ==========================================================================
    // Case control
    // ==========================================================================
    task automatic start_case;
        case_failures     = 0;
        case_checks       = 0;
        slips_after_ready = 0;
        ready_rises       = 0;
        first_ready       = -1.0;
        slip_open         = 1'b0;
        last_bad          = -1.0e9;
        bad_count         = 0;
        lock_rise         = -1.0e9;
    endtask

    task automatic end_case(input string name);
        failures += case_failures;
        $display("case %-28s checks %6d  slips after ready %4d  ready rises %4d  failed %0d",
                 name, case_checks, slips_after_ready, ready_rises, case_failures);
    endtask

    // en changes 4 ns after a bench edge, never on one
    task automatic to_edge_offset(input real offset_ns);
        @(posedge clk_bench);
        #(offset_ns);
    endtask

    task automatic power_down;
        to_edge_offset(4.0);
        en = 1'b0;
        vco_on = 1'b0;
        lock_force = 0;
        slip_edges = 0;
        #(3 * BENCH_NS);
    endtask

    task automatic wake(input real beat, input real phase);
        beat_mhz    = beat;
        phase_start = phase;
        to_edge_offset(4.0);
        vco_on = 1'b1;
        en     = 1'b1;
    endtask

    // ==========================================================================
    // Cases
    // ==========================================================================
    real holdoffs [2] = '{12.0, 20.0};
    real latency_ns;
    real low_ns;
    int  seed_state;
    int  top_beat;
    int  rises_before;
    int  slips_before;
    int  failures_before;
    string name;

    initial begin
        seed_state = SEED;
        #(2 * BENCH_NS);

        foreach (holdoffs[h]) begin
            holdoff_ns = holdoffs[h];

            // Lock from enable
            start_case;
            wake(0.0, 0.0);
            #(400.0);
            check(first_ready > 0.0, "ready never rose");
            latency_ns = ready_rise - lock_rise;
            check(lock_rise - en_rise <= holdoff_ns + 2 * step_ns, "lock_ind rose late");
            check(latency_ns >= (HIGH_COUNT + 1) * BENCH_NS - SLACK_NS,
                  "ready rose fewer than three samples after lock_ind");
            check(first_ready <= ((holdoff_ns > 2 * BENCH_NS) ? holdoff_ns + BENCH_NS : 3 * BENCH_NS)
                                 + (HIGH_COUNT + 1) * BENCH_NS + SLACK_NS,
                  "ready rose late");
            $display("  hold-off %0.1f ns: lock_ind %0.3f ns and ready %0.3f ns after en",
                     holdoff_ns, lock_rise - en_rise, first_ready);
            power_down;
            $sformat(name, "lock holdoff=%0.0f", holdoff_ns);
            end_case(name);

            // One slip after ready, at ten phases of the bench clock
            start_case;
            for (int phase = 0; phase < 10; phase++) begin
                wake(0.0, 0.0);
                #(200.0 + phase * 1.07);
                slip_edges = 1;
                #(200.0);
                check(slips_after_ready == phase + 1, "the slip was not taken while ready was high");
                low_ns = ready_rise - ready_fall;
                check(ready && low_ns >= holdoff_ns + BENCH_NS - SLACK_NS,
                      "ready did not return after the slip, or returned early");
                power_down;
            end
            $sformat(name, "single_slip holdoff=%0.0f", holdoff_ns);
            end_case(name);

            // Beats from 0 to 150 MHz in 1 MHz steps, each from a drawn phase
            start_case;
            top_beat = -1;
            for (int beat = 0; beat <= 150; beat++) begin
                rises_before = ready_rises;
                slips_before = slips_after_ready;
                failures_before = case_failures;
                wake(real'(beat), ($urandom(seed_state) % 1000) / 1000.0 - 0.5);
                seed_state = seed_state + 1;
                #(2000.0);
                if (ready_rises > rises_before) top_beat = beat;
                if (beat == 83 || beat == 96 || beat == 100 || beat == 117)
                    $display("  beat %0d MHz: slips after ready %0d  ready rises %0d  failed %0d",
                             beat, slips_after_ready - slips_before, ready_rises - rises_before,
                             case_failures - failures_before);
                power_down;
            end
            $display("  highest beat with ready: %0d MHz", top_beat);
            $sformat(name, "beats_0_to_150MHz holdoff=%0.0f", holdoff_ns);
            end_case(name);
        end

        holdoff_ns = 12.0;

        // lock_ind stuck low
        start_case;
        wake(0.0, 0.0);
        lock_force = 1;
        #(1000.0);
        check(ready_rises == 0, "ready rose with lock_ind stuck low");
        power_down;
        end_case("stuck_low");

        // Latch never clocked
        start_case;
        to_edge_offset(4.0);
        en = 1'b1;
        #(1000.0);
        check(model_lock_ind === 1'b0, "lock_ind rose with no VCO edge");
        check(ready_rises == 0, "ready rose with no VCO edge");
        power_down;
        end_case("never_clocked");

        // lock_ind stuck high reads as lock
        start_case;
        wake(0.0, 0.0);
        lock_force = 2;
        #(1000.0);
        check(ready_rises == 1, "ready did not rise once with lock_ind stuck high");
        $display("  stuck_high_ready_ns = %0.3f", first_ready);
        power_down;
        end_case("stuck_high");

        // en toggled mid-count, with the model and with lock_ind held high
        for (int forced = 0; forced < 2; forced++) begin
            start_case;
            wake(0.0, 0.0);
            lock_force = forced ? 2 : 0;
            if (forced) begin
                repeat (6) @(posedge clk_bench);
            end else begin
                @(posedge model_lock_ind);
                repeat (3) @(posedge clk_bench);
            end
            #(4.0);
            check(ready_rises == 0, "ready rose before the toggle");
            en = 1'b0;
            #(3.0);
            en = 1'b1;
            #(400.0);
            check(ready_rises == 1, "ready did not rise once after re-enable");
            check(ready_rise - en_rise >= (HIGH_COUNT + 3) * BENCH_NS - SLACK_NS,
                  "the count did not restart at re-enable");
            if (!forced)
                check(ready_rise - en_rise >= holdoff_ns + (HIGH_COUNT + 1) * BENCH_NS,
                      "ready rose within a hold-off of re-enable");
            power_down;
            end_case(forced ? "en_toggle stuck_high" : "en_toggle model");
        end

        // Bench clock held low and held high, then en falls
        for (int level = 0; level < 2; level++) begin
            start_case;
            wake(0.0, 0.0);
            #(300.0);
            check(ready === 1'b1, "ready not high before the clock stopped");
            @(posedge clk_bench);
            #(level ? 2.0 : 7.0);
            clock_held = 1'b1;
            #(20.0);
            en = 1'b0;
            vco_on = 1'b0;
            #(0.1);
            check(ready === 1'b0, "ready stayed high with the clock held");
            #(50.0);
            en = 1'b1;
            vco_on = 1'b1;
            #(200.0);
            check(ready === 1'b0 && ready_rises == 1, "ready rose with the clock held");
            clock_held = 1'b0;
            #(300.0);
            check(ready === 1'b1, "ready did not return with the clock");
            power_down;
            end_case(level ? "clock_held_high" : "clock_held_low");
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
