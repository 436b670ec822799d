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

    logic [9:0] code_q;
    logic [UNARY+BINARY-1:0] decoded;
    logic [UNARY+BINARY-1:0] enables_next;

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

    // Select the next enables
    // The test-mode sequencer goes here and overrides decoded while it runs.
    assign enables_next = decoded;
    assign TEST_BUSY = 1'b0;

    // Register the enables on the rising edge of CLKD
    always_ff @(posedge CLKD or negedge RST_N) begin
        if (!RST_N)
            EN <= '0;
        else
            EN <= enables_next;
    end

endmodule
