// idac_digital reference model

`timescale 1ns / 1ps

module idac_digital_model (
    input  logic        CLKD,
    input  logic        RST_N,
    input  logic [9:0]  CODE,
    input  logic        TEST_EN,
    input  logic        TEST_CLK,
    output logic [35:0] EN,
    output logic        TEST_BUSY
);

    localparam int IDLE = -1;
    localparam int LAST_STEP = 36;

    int code_held;
    int step;

    // Pin samples at the last three rising edges, newest first
    bit test_en_seen [3];
    bit test_clk_seen [3];

    function automatic logic [35:0] normal_enables(int code);
        logic [35:0] enables;
        for (int unary = 0; unary < 31; unary++)
            enables[unary] = (code >= 32 * (unary + 1));
        for (int bit_index = 0; bit_index < 5; bit_index++)
            enables[31 + bit_index] = code[bit_index];
        return enables;
    endfunction

    function automatic logic [35:0] test_enables(int test_step);
        logic [35:0] enables = '0;
        if (test_step > 0)
            enables[test_step - 1] = 1'b1;
        return enables;
    endfunction

    // Sample CODE half a cycle before the enables update
    always @(negedge CLKD or negedge RST_N) begin
        if (!RST_N)
            code_held = 0;
        else
            code_held = CODE;
    end

    // Act on pins sampled two and three edges ago
    // Two synchroniser stages delay every pin by two edges. While RST_N is
    // low, TEST_EN counts as high, so it must fall before a sequence starts.
    always @(posedge CLKD or negedge RST_N) begin
        if (!RST_N) begin
            for (int age = 0; age < 3; age++) begin
                test_en_seen[age] = 1'b1;
                test_clk_seen[age] = 1'b0;
            end
            step = IDLE;
            EN = '0;
            TEST_BUSY = 1'b0;
        end else begin
            if (step == IDLE) begin
                if (test_en_seen[1] && !test_en_seen[2])
                    step = 0;
            end else if (!test_en_seen[1]) begin
                step = IDLE;
            end else if (test_clk_seen[1] && !test_clk_seen[2]) begin
                step = (step == LAST_STEP) ? IDLE : step + 1;
            end

            TEST_BUSY = (step != IDLE);
            EN = TEST_BUSY ? test_enables(step) : normal_enables(code_held);

            for (int age = 2; age > 0; age--) begin
                test_en_seen[age] = test_en_seen[age - 1];
                test_clk_seen[age] = test_clk_seen[age - 1];
            end
            test_en_seen[0] = TEST_EN;
            test_clk_seen[0] = TEST_CLK;
        end
    end

endmodule
