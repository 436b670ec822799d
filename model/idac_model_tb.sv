// idac_model code sweep

`timescale 1ns / 1ps

module idac_model_tb;

    localparam real CLK_PERIOD = 10.0;
    localparam real CODE_LAUNCH = 0.6;
    localparam int RESET_CYCLES = 4;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic [9:0] CODE = '0;
    logic       TEST_EN = 1'b0;
    logic       TEST_CLK = 1'b0;
    logic       TEST_BUSY;
    real        IOUTP, IOUTN;

    int codes [$];
    int launched [$];
    string codes_path, out_path;
    int handle, out, code;
    int written = 0;

    idac_model dut (
        .CLK(CLK), .RST_N(RST_N), .CODE(CODE),
        .TEST_EN(TEST_EN), .TEST_CLK(TEST_CLK), .TEST_BUSY(TEST_BUSY),
        .IOUTP(IOUTP), .IOUTN(IOUTN)
    );

    always #(CLK_PERIOD / 2) CLK = ~CLK;

    // Read the code list
    initial begin
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "idac_model_tb: no +codes=FILE");
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "idac_model_tb: no +out=FILE");
        handle = $fopen(codes_path, "r");
        if (handle == 0)
            $fatal(1, "idac_model_tb: cannot open %s", codes_path);
        while ($fscanf(handle, "%d", code) == 1) begin
            if (code < 0 || code > 1023)
                $fatal(1, "idac_model_tb: code %0d is out of range", code);
            codes.push_back(code);
        end
        if (!$feof(handle))
            $fatal(1, "idac_model_tb: %s holds a line that is not a code", codes_path);
        $fclose(handle);
        if (codes.size() == 0)
            $fatal(1, "idac_model_tb: %s holds no code", codes_path);
        $display("idac_model_tb: %0d codes", codes.size());
        out = $fopen(out_path, "w");
        $fdisplay(out, "code vp vn");
    end

    // Release reset between clock edges
    initial begin
        #(RESET_CYCLES * CLK_PERIOD + 2.0) RST_N = 1'b1;
    end

    // Launch one code after each rising edge
    // An edge with no code left pushes -1, so the queue keeps its timing.
    always @(posedge CLK) begin
        if (RST_N) begin
            if (codes.size() > 0) begin
                code = codes.pop_front();
                CODE <= #(CODE_LAUNCH) 10'(code);
                launched.push_back(code);
            end else begin
                launched.push_back(-1);
            end
        end
    end

    // Read each code just before the next update moves the output
    // The code launched on rising edge n is latched on falling edge n + 1,
    // so falling edge n + 2 is the last instant before the next code moves
    // the output.
    always @(negedge CLK) begin
        if (launched.size() == 3) begin
            code = launched.pop_front();
            if (code >= 0) begin
                $fdisplay(out, "%0d %.12e %.12e", code, IOUTP, IOUTN);
                written++;
            end else begin
                $fclose(out);
                $display("idac_model_tb: wrote %0d codes to %s", written, out_path);
                $finish;
            end
        end
    end

endmodule
