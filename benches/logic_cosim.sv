// ============================================================================
// logic_cosim.sv  Match-trim search packed for ngspice's d_cosim
// ============================================================================

`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, listed MSB first
module logic_cosim (
    input  logic [7:0] inputs,
    output logic [4:0] outputs
);

    // the bench looks for this line to know that Icarus ran
    initial $display("logic_cosim: match_search running");

    match_search dut (
        .CLK       (inputs[7]),
        .BGOOD     (inputs[6]),
        .AUTO      (inputs[5]),
        .PGOOD     (inputs[4]),
        .CLAMPING  (inputs[3]),
        .MATCH_PIN (inputs[2:0]),
        .MATCH     (outputs[4:2]),
        .BLEED     (outputs[1]),
        .DONE      (outputs[0])
    );

endmodule
