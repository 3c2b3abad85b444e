// Ring phase decoder and first difference

`timescale 1ns / 1ps

module mkp_phase (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       reload,
    input  logic [6:0] q,
    output logic [3:0] state,
    output logic [3:0] advance
);

    logic [6:0] level;
    logic [6:0] cleaned;
    logic [2:0] ones;
    logic [3:0] previous;
    logic [4:0] difference;

    // Invert odd taps into a circular thermometer code
    assign level = q ^ 7'b0101010;

    // Remove single bubbles; the code wraps with an inversion
    assign cleaned[0] = (~level[6] & level[0]) | (level[0] & level[1]) | (~level[6] & level[1]);
    assign cleaned[1] = (level[0] & level[1]) | (level[1] & level[2]) | (level[0] & level[2]);
    assign cleaned[2] = (level[1] & level[2]) | (level[2] & level[3]) | (level[1] & level[3]);
    assign cleaned[3] = (level[2] & level[3]) | (level[3] & level[4]) | (level[2] & level[4]);
    assign cleaned[4] = (level[3] & level[4]) | (level[4] & level[5]) | (level[3] & level[5]);
    assign cleaned[5] = (level[4] & level[5]) | (level[5] & level[6]) | (level[4] & level[6]);
    assign cleaned[6] = (level[5] & level[6]) | (level[6] & ~level[0]) | (level[5] & ~level[0]);

    // Count ones and decode with the first bit
    assign ones = 3'(cleaned[0]) + 3'(cleaned[1]) + 3'(cleaned[2]) + 3'(cleaned[3])
                + 3'(cleaned[4]) + 3'(cleaned[5]) + 3'(cleaned[6]);
    assign state = !cleaned[0] ? 4'd7 - {1'b0, ones}
                 : (ones == 3'd7) ? 4'd0 : 4'd7 + {1'b0, ones};

    // Take the modulo-14 advance since the last sample
    assign difference = {1'b0, state} - {1'b0, previous};
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous <= '0;
            advance  <= '0;
        end else begin
            previous <= state;
            if (reload)
                advance <= '0;
            else if (difference[4])
                advance <= difference[3:0] + 4'd14;
            else
                advance <= difference[3:0];
        end
    end

endmodule
