// Sinc2 decimator by 128

`timescale 1ns / 1ps

module mkp_sinc2 (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               clear,
    input  logic signed [4:0]  code,
    output logic signed [18:0] dout,
    output logic               dout_valid
);

    logic [18:0] integral1;
    logic [18:0] integral2;
    logic [18:0] integral2_last;
    logic [18:0] difference1;
    logic [18:0] difference1_last;
    logic [18:0] difference2;
    logic [6:0]  phase;
    logic [1:0]  words;
    logic        fire;

    // Comb both stages in the decimation cycle
    assign fire        = phase == 7'd127;
    assign difference1 = integral2 - integral2_last;
    assign difference2 = difference1 - difference1_last;

    // Integrate at fs and decimate, restarting from zero after each clear
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral1        <= '0;
            integral2        <= '0;
            integral2_last   <= '0;
            difference1_last <= '0;
            phase            <= '0;
            words            <= '0;
            dout             <= '0;
            dout_valid       <= 1'b0;
        end else if (clear) begin
            integral1        <= '0;
            integral2        <= '0;
            integral2_last   <= '0;
            difference1_last <= '0;
            phase            <= '0;
            words            <= '0;
            dout             <= '0;
            dout_valid       <= 1'b0;
        end else begin
            integral1  <= integral1 + {{14{code[4]}}, code};
            integral2  <= integral2 + integral1;
            phase      <= phase + 7'd1;
            dout_valid <= fire && words == 2'd2;
            if (fire) begin
                integral2_last   <= integral2;
                difference1_last <= difference1;
                dout             <= difference2;
                if (words != 2'd2)
                    words <= words + 2'd1;
            end
        end
    end

endmodule
