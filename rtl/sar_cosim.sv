// Controller co-simulation wrapper
`timescale 1ns / 1ps

// The ivlng bridge takes the instance's nodes from the most significant bit down, so both
// vectors are declared ascending and bit k is the k-th node of the instance.
module sar_cosim (
    input  logic [0:5]  in,
    output logic [0:12] out
);

    logic [4:0] code;
    logic [4:0] dac;
    logic       done;
    logic       rng;
    logic       strobe_en;

    sar_controller controller (
        .clk        (in[0]),
        .rst_n      (in[1]),
        .en         (in[2]),
        .range      (in[3]),
        .trim_start (in[4]),
        .cmp        (in[5]),
        .code       (code),
        .done       (done),
        .dac        (dac),
        .rng        (rng),
        .strobe_en  (strobe_en)
    );

    // Order the outputs as the instance lists them
    assign out = {code[0], code[1], code[2], code[3], code[4], done,
                  dac[0], dac[1], dac[2], dac[3], dac[4], rng, strobe_en};

endmodule
