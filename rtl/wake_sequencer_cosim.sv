// Wake sequencer co-simulation wrapper

`timescale 1ns / 1ps

// The ngspice Verilator shim maps the first element of the d_cosim input
// vector to the MSB, so the instance line lists [clk_div8 pd] in that order.
module wake_sequencer_cosim (
    input  logic [1:0] in,
    output logic [0:0] out
);

    wake_sequencer sequencer (
        .clk_div8(in[1]),
        .pd      (in[0]),
        .ready   (out[0])
    );

endmodule
