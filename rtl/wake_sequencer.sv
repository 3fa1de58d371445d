// Wake sequencer

module wake_sequencer (
    input  logic clk_div8,
    input  logic pd,
    output logic ready
);

    logic [1:0] sync;
    logic       released;
    logic [5:0] count;

    // Synchronise the release of PD
    always_ff @(posedge clk_div8 or posedge pd) begin
        if (pd) begin
            sync <= 2'b00;
        end else begin
            sync <= {sync[0], 1'b1};
        end
    end

    assign released = sync[1];

    // Count 32 edges after release, then hold
    always_ff @(posedge clk_div8 or negedge released) begin
        if (!released) begin
            count <= 6'd0;
        end else if (!count[5]) begin
            count <= count + 6'd1;
        end
    end

    // READY is the counter's top bit, so it comes straight from a flop and
    // cannot glitch.
    assign ready = count[5];

endmodule
