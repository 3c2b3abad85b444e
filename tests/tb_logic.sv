// Logic against the model's vectors

`timescale 1ns / 1ps

module tb_logic;

    localparam real HALF_PERIOD = 12.5;
    localparam real SETTLE = 6.0;

    logic               clk;
    logic               rst_n;
    logic               pd;
    logic [6:0]         qp;
    logic [6:0]         qn;
    logic [3:0]         code_p;
    logic [3:0]         code_n;
    logic signed [4:0]  code;
    logic signed [18:0] dout;
    logic               dout_valid;

    mkp_digital dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .qp(qp), .qn(qn),
        .code_p(code_p), .code_n(code_n), .code(code),
        .dout(dout), .dout_valid(dout_valid)
    );

    string  stimulus_path;
    string  expected_path;
    integer stimulus_file;
    integer expected_file;
    integer cycles;
    integer compared = 0;
    integer mismatches = 0;
    integer unknown_outputs = 0;
    bit     reset_seen = 0;

    logic [6:0]  next_qp;
    logic [6:0]  next_qn;
    logic        next_pd;
    logic        next_rst_n;
    logic [3:0]  expected_code_p;
    logic [3:0]  expected_code_n;
    logic [4:0]  expected_code;
    logic [18:0] expected_dout;
    logic        expected_valid;

    // Count outputs that are X or Z once reset has been asserted
    task automatic check_known(input string moment);
        int unknown;
        if (!reset_seen)
            return;
        unknown = int'($isunknown(code_p)) + int'($isunknown(code_n)) + int'($isunknown(code))
                + int'($isunknown(dout)) + int'($isunknown(dout_valid));
        if (unknown != 0 && unknown_outputs < 10)
            $display("unknown output at %0t ns (%s): code_p %b code_n %b code %b dout %b dout_valid %b",
                     $realtime, moment, code_p, code_n, code, dout, dout_valid);
        unknown_outputs += unknown;
    endtask

    always @(rst_n)
        if (rst_n === 1'b0)
            reset_seen = 1;

    always @(posedge clk)
        check_known("rising edge");

    always @(negedge clk)
        check_known("falling edge");

    // Open the vector files
    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("expected=%s", expected_path))
            $fatal(1, "give +stimulus=FILE and +expected=FILE");
        stimulus_file = $fopen(stimulus_path, "r");
        expected_file = $fopen(expected_path, "r");
        if (stimulus_file == 0 || expected_file == 0)
            $fatal(1, "cannot open the vector files");
        if ($fscanf(stimulus_file, "cycles %d\n", cycles) != 1 || cycles <= 0)
            $fatal(1, "stimulus file has no cycle count");
        begin
            integer expected_cycles;
            if ($fscanf(expected_file, "cycles %d\n", expected_cycles) != 1 || expected_cycles != cycles)
                $fatal(1, "expected file does not hold %0d cycles", cycles);
        end

        // Drive each cycle's inputs on the rising edge, compare after the falling edge
        clk = 1'b0;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            if ($fscanf(stimulus_file, "%h %h %h %h\n", next_qp, next_qn, next_pd, next_rst_n) != 4)
                $fatal(1, "stimulus line %0d is garbled", cycle + 2);
            if ($fscanf(expected_file, "%h %h %h %h %h\n", expected_code_p, expected_code_n, expected_code,
                        expected_dout, expected_valid) != 5)
                $fatal(1, "expected line %0d is garbled", cycle + 2);
            if ((^{next_qp, next_qn, next_pd, next_rst_n}) === 1'bx
                    || (^{expected_code_p, expected_code_n, expected_code, expected_dout, expected_valid}) === 1'bx)
                $fatal(1, "line %0d of the vectors holds an X or Z digit", cycle + 2);

            clk = 1'b1;
            qp = next_qp;
            qn = next_qn;
            pd = next_pd;
            rst_n = next_rst_n;
            #(HALF_PERIOD);
            clk = 1'b0;
            #(SETTLE);

            compared++;
            check_known("after the falling edge");
            if (code_p !== expected_code_p || code_n !== expected_code_n || code !== expected_code
                    || dout !== expected_dout || dout_valid !== expected_valid) begin
                if (mismatches < 10)
                    $display("mismatch in cycle %0d: code_p %0d/%0d code_n %0d/%0d code %0d/%0d dout %0d/%0d dout_valid %b/%b",
                             cycle, code_p, expected_code_p, code_n, expected_code_n, code, $signed(expected_code),
                             dout, $signed(expected_dout), dout_valid, expected_valid);
                mismatches++;
            end
            #(HALF_PERIOD - SETTLE);
        end

        $display("compared = %0d", compared);
        $display("mismatches = %0d", mismatches);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
