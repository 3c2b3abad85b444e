// Logic wrapper for ngspice co-simulation

`timescale 1ns / 1ps

module mkp_cosim #(
    parameter int RELOAD_SAMPLES = 96
) (
    input  logic [16:0] in_bits,
    output logic [12:0] out_bits
);

    logic [3:0]        code_p;
    logic [3:0]        code_n;
    logic signed [4:0] code;

    mkp_digital #(.RELOAD_SAMPLES(RELOAD_SAMPLES)) logic_core (
        .clk(in_bits[16]), .rst_n(in_bits[15]), .pd(in_bits[14]),
        .qn(in_bits[13:7]), .qp(in_bits[6:0]),
        .code_p(code_p), .code_n(code_n), .code(code),
        .dout(), .dout_valid()
    );

    assign out_bits = {code, code_n, code_p};

endmodule
