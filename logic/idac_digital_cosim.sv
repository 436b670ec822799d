// idac_digital d_cosim wrapper

`timescale 1ns / 1ps

// Bit ports only
// The Icarus shim packs each port into one 32-bit word and maps vector bits
// MSB first, so EN[35:0] cannot pass as one port. The d_cosim vectors follow
// the order of these ports exactly.
module idac_digital_cosim (
    input  wire CLKD, RST_N, CODE0, CODE1, CODE2, CODE3, CODE4, CODE5,
                CODE6, CODE7, CODE8, CODE9, TEST_EN, TEST_CLK,
    output wire EN0, EN1, EN2, EN3, EN4, EN5, EN6, EN7,
                EN8, EN9, EN10, EN11, EN12, EN13, EN14, EN15,
                EN16, EN17, EN18, EN19, EN20, EN21, EN22, EN23,
                EN24, EN25, EN26, EN27, EN28, EN29, EN30, EN31,
                EN32, EN33, EN34, EN35, TEST_BUSY
);

    wire [9:0]  code = {CODE9, CODE8, CODE7, CODE6, CODE5, CODE4, CODE3, CODE2, CODE1, CODE0};
    wire [35:0] enables;

    idac_digital core (
        .CLKD(CLKD),
        .RST_N(RST_N),
        .CODE(code),
        .TEST_EN(TEST_EN),
        .TEST_CLK(TEST_CLK),
        .EN(enables),
        .TEST_BUSY(TEST_BUSY)
    );

    assign {EN35, EN34, EN33, EN32, EN31, EN30, EN29, EN28,
            EN27, EN26, EN25, EN24, EN23, EN22, EN21, EN20,
            EN19, EN18, EN17, EN16, EN15, EN14, EN13, EN12,
            EN11, EN10, EN9, EN8, EN7, EN6, EN5, EN4,
            EN3, EN2, EN1, EN0} = enables;

    // Dump the pins of every cell for the power estimate
    // OpenSTA takes activities from instance pins and top-level ports only,
    // so the cells' own scopes must be in the record and not just the nets.
    initial begin
        $dumpfile("logic.vcd");
        $dumpvars(2, core);
    end

endmodule
