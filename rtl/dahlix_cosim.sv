// ============================================================================
// dahlix_cosim.sv  controller with one input and one output vector
// ============================================================================

// vlnggen orders ports by name, so the controller is seen through two vectors.
// The output is 40 bits wide because vlnggen reads no width from a port of
// 17 to 32 bits.
module dahlix_cosim (
    input  logic [3:0]  inputs,
    output logic [39:0] outputs
);

    logic       track;
    logic [7:0] bits;
    logic       boost;
    logic [7:0] code;
    logic       valid;

    dahlix_ctrl controller (
        .clk   (inputs[0]),
        .rst_n (inputs[1]),
        .pd    (inputs[2]),
        .cmp   (inputs[3]),
        .track (track),
        .bits  (bits),
        .boost (boost),
        .code  (code),
        .valid (valid)
    );

    assign outputs = {21'd0, valid, code, boost, bits, track};

endmodule
