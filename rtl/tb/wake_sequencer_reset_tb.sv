// Wake sequencer reset test

`timescale 1ns / 1ps

module wake_sequencer_reset_tb;

    localparam int CASES = 3;
    localparam realtime PERIOD = 8.0;
    localparam realtime RESET_TIME = 1.0;

    // Build one instance for each case of the clock
    // Case 0 has the clock stopped low, case 1 stopped high and case 2 running.
    logic [CASES-1:0] clk_div8;
    logic [CASES-1:0] pd;
    wire  [CASES-1:0] ready;
    bit   [CASES-1:0] running;

    string names[CASES] = '{"clock stopped low", "clock stopped high", "clock running"};

    for (genvar i = 0; i < CASES; i++) begin : cases
        wake_sequencer dut (
            .clk_div8(clk_div8[i]),
            .pd      (pd[i]),
            .ready   (ready[i])
        );

        always begin
            wait (running[i]);
            #(PERIOD / 2.0) clk_div8[i] = ~clk_div8[i];
        end
    end

    // Drive every input from time 0
    // PD must change in the first time step, because the RTL clears its state
    // on PD's rising edge. Declared with PD already high, it would stay unknown
    // until the first clock edge.
    initial begin
        pd = '1;
        clk_div8 = 3'b010;
        running = 3'b100;
    end

    // Count unknown output samples after reset
    int unknown_outputs = 0;
    bit sampling = 0;

    task automatic sample();
        for (int i = 0; i < CASES; i++) begin
            if ($isunknown(ready[i])) begin
                unknown_outputs++;
            end
        end
    endtask

    always @(ready) begin
        if (sampling) begin
            sample();
        end
    end

    initial begin
        #(RESET_TIME);
        sampling = 1;
        forever begin
            sample();
            #0.5;
        end
    end

    task automatic report(input string step);
        $display("%s: READY %b %b %b (%s, %s, %s), %0d unknown samples so far", step,
                 ready[0], ready[1], ready[2], names[0], names[1], names[2], unknown_outputs);
    endtask

    task automatic report_state();
        $display("%s: sync %b, count %b", names[0], cases[0].dut.sync, cases[0].dut.count);
        $display("%s: sync %b, count %b", names[1], cases[1].dut.sync, cases[1].dut.count);
        $display("%s: sync %b, count %b", names[2], cases[2].dut.sync, cases[2].dut.count);
    endtask

    // Reset, release and wake every case
    initial begin
        #(RESET_TIME);
        report("reset");
        report_state();
        #100.0;
        report("reset held");
        pd = '0;
        #20.0;
        report("released");
        running = '1;
        #(40.0 * PERIOD);
        report("after 40 clock periods");
        pd = '1;
        #(3.0 * PERIOD);
        report("reset again");
        pd = '0;
        #(40.0 * PERIOD);
        report("after a second wake");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
