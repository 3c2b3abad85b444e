// Decoder sweep over every sampled word

`timescale 1ns / 1ps

module tb_phase_decode;

    logic       clk = 0;
    logic       rst_n = 0;
    logic [6:0] q;
    logic [3:0] state;
    logic [3:0] advance;

    mkp_phase dut (.clk(clk), .rst_n(rst_n), .reload(1'b0), .q(q), .state(state), .advance(advance));

    // Print the state of every word
    initial begin
        for (int word = 0; word < 128; word++) begin
            q = 7'(word);
            #1;
            $display("word %0d state %0d", word, state);
        end
        $finish;
    end

endmodule
