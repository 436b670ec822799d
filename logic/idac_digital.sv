// fagsteer_idac digital core

module idac_digital (
    input  logic        CLKD,
    input  logic        RST_N,
    input  logic [9:0]  CODE,
    input  logic        TEST_EN,
    input  logic        TEST_CLK,
    output logic [35:0] EN,
    output logic        TEST_BUSY
);

    localparam int UNARY = 31;
    localparam int BINARY = 5;
    localparam int CELLS = UNARY + BINARY;

    logic [9:0] code_q;
    logic [CELLS-1:0] decoded;
    logic [CELLS-1:0] enables_next;

    logic [1:0] test_en_sync;
    logic [1:0] test_clk_sync;
    logic       test_en_last;
    logic       test_clk_last;
    logic       test_en_rise;
    logic       test_clk_rise;

    logic       busy;
    logic       busy_next;
    logic [5:0] step;
    logic [5:0] step_next;
    logic [CELLS-1:0] single_cell;

    // Capture CODE on the falling edge of CLKD
    // CLKD lags the user's CLK by 1 to 2 ns, so a rising-edge capture would
    // race the CODE launched from that same CLK edge. Mid-cycle sampling keeps
    // about half a period of margin on both setup and hold.
    always_ff @(negedge CLKD or negedge RST_N) begin
        if (!RST_N)
            code_q <= '0;
        else
            code_q <= CODE;
    end

    // Decode the upper bits to thermometer
    always_comb begin
        for (int k = 0; k < UNARY; k++)
            decoded[k] = (code_q[9:5] > 5'(k));
        decoded[UNARY +: BINARY] = code_q[4:0];
    end

    // Synchronise the tester pins
    // The TEST_EN stages reset high, so a TEST_EN already high when RST_N is
    // released is not taken as a rising edge. The tester must drop it first.
    always_ff @(posedge CLKD or negedge RST_N) begin
        if (!RST_N) begin
            test_en_sync  <= '1;
            test_en_last  <= 1'b1;
            test_clk_sync <= '0;
            test_clk_last <= 1'b0;
        end else begin
            test_en_sync  <= {test_en_sync[0], TEST_EN};
            test_en_last  <= test_en_sync[1];
            test_clk_sync <= {test_clk_sync[0], TEST_CLK};
            test_clk_last <= test_clk_sync[1];
        end
    end

    // Detect rising edges after the synchronisers
    assign test_en_rise  = test_en_sync[1] & ~test_en_last;
    assign test_clk_rise = test_clk_sync[1] & ~test_clk_last;

    // Step the test sequence
    // Only a rising edge of TEST_EN starts a sequence, so a TEST_EN left high
    // after step 36 keeps normal mode. A TEST_CLK edge seen in the start
    // cycle is not counted.
    always_comb begin
        busy_next = busy;
        step_next = step;
        if (!busy) begin
            if (test_en_rise) begin
                busy_next = 1'b1;
                step_next = '0;
            end
        end else if (!test_en_sync[1]) begin
            busy_next = 1'b0;
            step_next = '0;
        end else if (test_clk_rise) begin
            if (step == 6'(CELLS)) begin
                busy_next = 1'b0;
                step_next = '0;
            end else begin
                step_next = step + 6'd1;
            end
        end
    end

    always_ff @(posedge CLKD or negedge RST_N) begin
        if (!RST_N) begin
            busy <= 1'b0;
            step <= '0;
        end else begin
            busy <= busy_next;
            step <= step_next;
        end
    end

    assign TEST_BUSY = busy;

    // Enable one cell alone in each step
    // Step 0 enables no cell; step k enables EN[k-1], the unary cells first
    // and then the binary cells.
    always_comb begin
        for (int k = 0; k < CELLS; k++)
            single_cell[k] = (step_next == 6'(k + 1));
    end

    // Select the next enables
    assign enables_next = busy_next ? single_cell : decoded;

    // Register the enables on the rising edge of CLKD
    always_ff @(posedge CLKD or negedge RST_N) begin
        if (!RST_N)
            EN <= '0;
        else
            EN <= enables_next;
    end

endmodule
