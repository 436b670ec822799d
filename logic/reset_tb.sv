// idac_digital reset test

`timescale 1ns / 1ps

module reset_tb;

    localparam real CLK_PERIOD = 10.0;
    localparam int OUTPUTS = 37;

    logic       CLKD = 1'b0;
    logic       RST_N = 1'b1;
    logic [9:0] CODE = 10'h2a5;
    logic       TEST_EN = 1'b0;
    logic       TEST_CLK = 1'b0;

    logic [35:0] en;
    logic        busy;

    logic [OUTPUTS-1:0] unknown = '0;
    int samples = 0;

    idac_digital dut (
        .CLKD(CLKD), .RST_N(RST_N), .CODE(CODE),
        .TEST_EN(TEST_EN), .TEST_CLK(TEST_CLK),
        .EN(en), .TEST_BUSY(busy)
    );

    always #(CLK_PERIOD / 2) CLKD = ~CLKD;

    // Mark every output bit that is X or Z
    task automatic sample_outputs();
        logic [OUTPUTS-1:0] outputs = {busy, en};
        for (int index = 0; index < OUTPUTS; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                unknown[index] = 1'b1;
        samples++;
    endtask

    initial begin
        // Run from power-up with the registers unknown
        $display("reset: two cycles before reset");
        repeat (2) @(posedge CLKD);
        sample_outputs();
        $display("reset: %0d output bits unknown before reset", $countones(unknown));
        unknown = '0;
        samples = 0;

        // Hold reset for three cycles
        #2.3;
        RST_N = 1'b0;
        $display("reset: RST_N low");
        repeat (3) @(posedge CLKD);

        // Release between edges and sample every half cycle
        #2.3;
        RST_N = 1'b1;
        $display("reset: RST_N released");
        #0.1;
        sample_outputs();
        repeat (16) begin
            #(CLK_PERIOD / 2);
            sample_outputs();
        end

        $display("reset: unknown bits %b", unknown);
        $display("result: unknown %0d samples %0d", $countones(unknown), samples);
        $finish;
    end

endmodule
