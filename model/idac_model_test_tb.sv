// idac_model test-mode readings

`timescale 1ns / 1ps

module idac_model_test_tb;

    localparam real CLK_PERIOD = 10.0;
    localparam real TESTER_PERIOD = 100.0;
    localparam int STEPS = 37;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic [9:0] CODE = 10'd512;
    logic       TEST_EN = 1'b0;
    logic       TEST_CLK = 1'b0;
    logic       TEST_BUSY;
    real        IOUTP, IOUTN;

    string out_path;
    int out;

    idac_model dut (
        .CLK(CLK), .RST_N(RST_N), .CODE(CODE),
        .TEST_EN(TEST_EN), .TEST_CLK(TEST_CLK), .TEST_BUSY(TEST_BUSY),
        .IOUTP(IOUTP), .IOUTN(IOUTN)
    );

    always #(CLK_PERIOD / 2) CLK = ~CLK;

    // Read every step just before the tester's next edge
    // The enables follow a tester edge by 20 to 30 ns, so 90 ns after it the
    // output has settled on that step.
    initial begin
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "idac_model_test_tb: no +out=FILE");
        out = $fopen(out_path, "w");
        $fdisplay(out, "step vp vn busy");
        #(4 * CLK_PERIOD + 2.0) RST_N = 1'b1;
        #(10 * CLK_PERIOD + 3.0) TEST_EN = 1'b1;
        for (int step = 0; step < STEPS; step++) begin
            #(TESTER_PERIOD - 10.0);
            $fdisplay(out, "%0d %.12e %.12e %0d", step, IOUTP, IOUTN, TEST_BUSY);
            #10.0 TEST_CLK = 1'b1;
            TEST_CLK <= #(TESTER_PERIOD / 2) 1'b0;
        end
        #(TESTER_PERIOD - 10.0);
        $fdisplay(out, "%0d %.12e %.12e %0d", STEPS, IOUTP, IOUTN, TEST_BUSY);
        $fclose(out);
        $display("idac_model_test_tb: wrote %0d steps to %s", STEPS + 1, out_path);
        $finish;
    end

endmodule
