// meerkat-phase logic

`timescale 1ns / 1ps

module mkp_digital #(
    parameter int RELOAD_SAMPLES = 96
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               pd,
    input  logic [6:0]         qp,
    input  logic [6:0]         qn,
    output logic [3:0]         code_p,
    output logic [3:0]         code_n,
    output logic signed [4:0]  code,
    output logic signed [18:0] dout,
    output logic               dout_valid
);

    logic [1:0] reset_sync;
    logic [1:0] pd_sync;
    logic [6:0] qp_sample;
    logic [6:0] qn_sample;
    logic [6:0] reload_count;
    logic       reload;
    logic       local_rst_n;
    logic [3:0] state_p;
    logic [3:0] state_n;

    // Release reset on the capture edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end
    assign local_rst_n = reset_sync[1];

    // Synchronise power-down
    always_ff @(negedge clk or negedge local_rst_n) begin
        if (!local_rst_n)
            pd_sync <= 2'b11;
        else
            pd_sync <= {pd_sync[0], pd};
    end

    // Capture the sampler half a period after it resolves
    always_ff @(negedge clk or negedge local_rst_n) begin
        if (!local_rst_n) begin
            qp_sample <= '0;
            qn_sample <= '0;
        end else begin
            qp_sample <= qp;
            qn_sample <= qn;
        end
    end

    // Reload the phase memory after power-down and reset
    always_ff @(negedge clk or negedge local_rst_n) begin
        if (!local_rst_n)
            reload_count <= 7'(RELOAD_SAMPLES);
        else if (pd_sync[1])
            reload_count <= 7'(RELOAD_SAMPLES);
        else if (reload_count != 0)
            reload_count <= reload_count - 7'd1;
    end
    assign reload = reload_count != 0;

    mkp_phase ring_p (
        .clk(clk), .rst_n(local_rst_n), .reload(reload),
        .q(qp_sample), .state(state_p), .advance(code_p)
    );

    mkp_phase ring_n (
        .clk(clk), .rst_n(local_rst_n), .reload(reload),
        .q(qn_sample), .state(state_n), .advance(code_n)
    );

    assign code = $signed({1'b0, code_p}) - $signed({1'b0, code_n});

    // Decimate, restarting with the phase memory
    mkp_sinc2 decimator (
        .clk(clk), .rst_n(local_rst_n), .clear(reload),
        .code(code), .dout(dout), .dout_valid(dout_valid)
    );

endmodule
