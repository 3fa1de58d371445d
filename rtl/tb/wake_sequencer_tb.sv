// Wake sequencer testbench

`timescale 1ns / 1fs

module wake_sequencer_tb;

    localparam int WAKE_EDGES = 34;
    localparam int SHOWN_FAILURES = 30;
    localparam realtime STEP = 0.001;
    localparam realtime SETTLE = 0.0001;
    localparam realtime TIME_LIMIT = 2.0e6;

    logic clk_div8;
    logic pd;
    logic ready;

    wake_sequencer dut (
        .clk_div8(clk_div8),
        .pd      (pd),
        .ready   (ready)
    );

    int failures = 0;

    // Generate clk_div8, with optional jitter
    // Every stimulus edge is kept on the 1 ps grid. The checks run SETTLE
    // (0.1 ps) after an event, so they never share a time step with the next one.
    realtime period = 8.0;
    realtime next_rise = -1.0;
    bit running = 0;
    bit jitter = 0;

    function automatic realtime half_period();
        if (jitter) begin
            return real'($urandom_range(25000, 1500)) * STEP;
        end
        return period / 2.0;
    endfunction

    initial clk_div8 = 1'b0;

    always begin
        realtime half;

        wait (running);
        half = half_period();
        next_rise = $realtime + half;
        #(half) clk_div8 = 1'b1;
        wait (running);
        #(half_period()) clk_div8 = 1'b0;
    end

    // Count edges since release in the reference model
    int edges = 0;
    int releases = 0;
    int expected_rises = 0;

    always @(pd) begin
        edges = 0;
        if (pd === 1'b0) begin
            releases++;
        end
    end

    always @(posedge clk_div8) begin
        if (pd === 1'b0) begin
            edges++;
            if (edges == WAKE_EDGES) begin
                expected_rises++;
            end
        end
    end

    function automatic logic expected_ready();
        return pd === 1'b0 && edges >= WAKE_EDGES;
    endfunction

    // Count failures and compare READY with the model
    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN_FAILURES) begin
            $display("FAIL at %t: %s", $realtime, message);
        end
    endtask

    task automatic compare(input string where);
        if (ready !== expected_ready()) begin
            fail($sformatf("%s: READY %b, expected %b (PD %b, %0d edges since release)",
                           where, ready, expected_ready(), pd, edges));
        end
    endtask

    always @(posedge clk_div8 or pd) fork
        begin
            #(SETTLE);
            compare("after an event");
        end
    join_none

    // Check the cause of every change of READY
    int rises = 0;

    always @(ready) begin
        if (ready === 1'b1) begin
            rises++;
            if (pd !== 1'b0) begin
                fail("READY rose with PD high");
            end else if (edges != WAKE_EDGES) begin
                fail($sformatf("READY rose on clk_div8 edge %0d after release, expected %0d",
                               edges, WAKE_EDGES));
            end
        end else if (ready === 1'b0) begin
            if (pd !== 1'b1) begin
                fail("READY fell with PD low");
            end
        end else if ($realtime > 0) begin
            fail($sformatf("READY is %b", ready));
        end
    end

    // Stop a run that hangs
    initial begin
        #(TIME_LIMIT);
        $fatal(1, "bench did not finish within %0.0f ns", TIME_LIMIT);
    end

    // Track each scenario
    string scenario;
    int first_failures;
    int first_releases;
    int first_rises;
    int first_expected;

    task automatic begin_scenario(input string name);
        scenario = name;
        first_failures = failures;
        first_releases = releases;
        first_rises = rises;
        first_expected = expected_rises;
    endtask

    task automatic end_scenario();
        if (rises - first_rises != expected_rises - first_expected) begin
            fail($sformatf("%s: READY rose %0d times, expected %0d", scenario,
                           rises - first_rises, expected_rises - first_expected));
        end
        $display("%s: %0d releases, READY rose %0d times, %0d failures", scenario,
                 releases - first_releases, rises - first_rises, failures - first_failures);
    endtask

    // Drive the stimulus
    task automatic set_period(input realtime value);
        period = value;
    endtask

    task automatic drive_pd(input logic value);
        // Move PD off a rising clock edge by one step, because zero-delay RTL
        // resolves a tie between the two by event order alone.
        while ($realtime > next_rise - STEP / 2 && $realtime < next_rise + STEP / 2) begin
            #(STEP);
            $display("%s: PD moved to %t, off a clock edge", scenario, $realtime);
        end
        pd = value;
    endtask

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk_div8);
    endtask

    task automatic hold(input realtime duration);
        realtime stop_time;

        stop_time = $realtime + duration;
        while ($realtime + 10.0 < stop_time) begin
            #10.0;
            compare("while waiting");
        end
        #(stop_time - $realtime);
        compare("while waiting");
    endtask

    task automatic stop_clock(input logic level);
        // Clear running in the middle of the phase before the edge that leaves the clock at level
        if (clk_div8 !== level) begin
            @(clk_div8);
        end
        @(clk_div8);
        #(period / 4.0);
        running = 0;
        @(clk_div8);
    endtask

    task automatic start_clock();
        running = 1;
    endtask

    task automatic release_at(input realtime offset);
        @(posedge clk_div8);
        #(offset);
        drive_pd(1'b0);
    endtask

    task automatic park_at(input realtime offset);
        @(posedge clk_div8);
        #(offset);
        drive_pd(1'b1);
    endtask

    task automatic full_wake();
        wait_edges(WAKE_EDGES + 4);
        if (ready !== 1'b1) begin
            fail("READY low after a full wake");
        end
    endtask

    task automatic pulse(input realtime width);
        drive_pd(1'b1);
        #(width);
        drive_pd(1'b0);
    endtask

    // Place a PD pulse so that it ends at offset after a rising edge
    task automatic pulse_ending(input realtime width, input realtime offset);
        realtime start;

        start = offset - width;
        while (start < 0.0) begin
            start += period;
        end
        @(posedge clk_div8);
        #(start);
        pulse(width);
    endtask

    // Place a PD pulse so that it starts at offset after a rising edge
    task automatic pulse_starting(input realtime width, input realtime offset);
        @(posedge clk_div8);
        #(offset);
        pulse(width);
    endtask

    // Run the scenarios
    realtime periods[] = '{8.0, 5.9, 10.0, 13.3, 16.0, 50.0};
    realtime widths[];
    realtime offsets[];
    int counts[] = '{0, 1, 2, 3, 5, 20, 32, 33};

    initial begin
        $timeformat(-9, 3, " ns", 0);

        begin_scenario("power-up");
        pd = 1'b1;
        #20.0;
        compare("after power-up");
        if (dut.sync !== 2'b00 || dut.count !== 6'd0) begin
            fail($sformatf("state after power-up with the clock stopped: sync %b, count %b",
                           dut.sync, dut.count));
        end
        start_clock();
        wait_edges(10);
        if (dut.sync !== 2'b00 || dut.count !== 6'd0) begin
            fail($sformatf("state with PD high and the clock running: sync %b, count %b",
                           dut.sync, dut.count));
        end
        end_scenario();

        begin_scenario("clock periods");
        foreach (periods[i]) begin
            set_period(periods[i]);
            wait_edges(2);
            release_at(period / 4.0);
            full_wake();
            park_at(period / 4.0);
            wait_edges(3);
        end
        set_period(8.0);
        end_scenario();

        begin_scenario("release near edges");
        offsets = '{STEP, period - STEP, period / 2.0 - STEP, period / 2.0 + STEP, 2.0 * STEP};
        foreach (offsets[i]) begin
            release_at(offsets[i]);
            full_wake();
            park_at(period / 4.0);
            wait_edges(2);
        end
        release_at(period / 4.0);
        full_wake();
        end_scenario();

        begin_scenario("short pulses");
        widths = '{STEP, 0.1, period / 2.0, period - 3.0 * STEP, period - STEP, period,
                   period + STEP, 2.5 * period};
        offsets = '{2.0 * STEP, period - 2.0 * STEP, period / 4.0};
        foreach (widths[i]) begin
            foreach (offsets[j]) begin
                pulse_ending(widths[i], offsets[j]);
                full_wake();
                pulse_starting(widths[i], offsets[j]);
                full_wake();
            end
        end
        end_scenario();

        begin_scenario("pd during count");
        foreach (counts[i]) begin
            park_at(period / 4.0);
            release_at(period / 4.0);
            wait_edges(counts[i]);
            #(period / 4.0);
            pulse(0.1);
            full_wake();
            park_at(period / 4.0);
            release_at(period / 4.0);
            wait_edges(counts[i]);
            #(period / 4.0);
            pulse(3.0 * period);
            full_wake();
        end
        park_at(period / 4.0);
        release_at(period / 2.0);
        wait_edges(WAKE_EDGES - 1);
        #(period - STEP);
        pulse(2.0 * STEP);
        full_wake();
        end_scenario();

        begin_scenario("stopped clock");
        foreach (counts[i]) begin
            park_at(period / 4.0);
            release_at(period / 4.0);
            wait_edges(counts[i]);
            stop_clock(i % 2 ? 1'b1 : 1'b0);
            hold(200.0);
            start_clock();
            full_wake();
        end
        park_at(period / 4.0);
        stop_clock(1'b0);
        hold(30.0);
        drive_pd(1'b0);
        hold(300.0);
        start_clock();
        full_wake();
        stop_clock(1'b1);
        hold(50.0);
        drive_pd(1'b1);
        hold(50.0);
        drive_pd(1'b0);
        hold(300.0);
        set_period(13.3);
        start_clock();
        full_wake();
        stop_clock(1'b0);
        hold(500.0);
        start_clock();
        set_period(8.0);
        wait_edges(4);
        end_scenario();

        begin_scenario("jittery clock");
        jitter = 1;
        repeat (12) begin
            park_at(real'($urandom_range(1000, 1)) * STEP);
            #(real'($urandom_range(30000, 1)) * STEP);
            drive_pd(1'b0);
            wait_edges($urandom_range(WAKE_EDGES + 4, WAKE_EDGES - 3));
        end
        jitter = 0;
        full_wake();
        end_scenario();

        begin_scenario("random pd");
        repeat (400) begin
            if ($urandom_range(3, 0) == 0) begin
                #(real'($urandom_range(400000, 1)) * STEP);
            end else begin
                #(real'($urandom_range(20000, 1)) * STEP);
            end
            drive_pd(~pd);
        end
        drive_pd(1'b0);
        full_wake();
        end_scenario();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
