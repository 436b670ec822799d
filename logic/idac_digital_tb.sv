// idac_digital self-checking testbench

`timescale 1ns / 1ps

module idac_digital_tb;

    localparam real CLK_PERIOD = 10.0;
    localparam real CLKD_LAG = 1.7;
    localparam real CODE_LAUNCH = 0.6;
    localparam real COMPARE_DELAY = 3.0;
    localparam real TESTER_HIGH = 31.0;
    localparam real TESTER_LOW = 32.0;
    localparam int FULL_STEPS = 37;
    localparam int REPORT_LIMIT = 20;

    localparam int CODE_HOLD = 0;
    localparam int CODE_RAMP_UP = 1;
    localparam int CODE_RAMP_DOWN = 2;
    localparam int CODE_RANDOM = 3;

    logic       CLK = 1'b0;
    logic       CLKD = 1'b0;
    logic       RST_N;
    logic [9:0] CODE = '0;
    logic       TEST_EN = 1'b0;
    logic       TEST_CLK = 1'b0;

    logic [35:0] en_dut, en_model;
    logic        busy_dut, busy_model;

    int errors = 0;
    int checks = 0;
    int sequences = 0;
    int full_sequences = 0;
    int seed = 20240611;
    int code_mode = CODE_HOLD;
    int edges;
    int extra;
    int ramp_code = 0;
    bit checking = 1'b0;

    // Enables seen in the running sequence
    logic [35:0] seen [$];
    bit expect_full = 1'b0;

    idac_digital dut (
        .CLKD(CLKD), .RST_N(RST_N), .CODE(CODE),
        .TEST_EN(TEST_EN), .TEST_CLK(TEST_CLK),
        .EN(en_dut), .TEST_BUSY(busy_dut)
    );

    idac_digital_model model (
        .CLKD(CLKD), .RST_N(RST_N), .CODE(CODE),
        .TEST_EN(TEST_EN), .TEST_CLK(TEST_CLK),
        .EN(en_model), .TEST_BUSY(busy_model)
    );

    // Generate CLK and the lagging CLKD
    always #(CLK_PERIOD / 2) CLK = ~CLK;
    always @(CLK) CLKD <= #(CLKD_LAG) CLK;

    // Launch CODE from the rising edge of CLK
    always @(posedge CLK) begin
        #(CODE_LAUNCH);
        case (code_mode)
            CODE_RAMP_UP: begin
                CODE = 10'(ramp_code);
                ramp_code = (ramp_code + 1) % 1024;
            end
            CODE_RAMP_DOWN: begin
                CODE = 10'(1023 - ramp_code);
                ramp_code = (ramp_code + 1) % 1024;
            end
            CODE_RANDOM:
                CODE = 10'($random(seed));
            default: ;
        endcase
    end

    // Compare with the model once a cycle
    always @(posedge CLKD) begin
        #(COMPARE_DELAY);
        if (checking) begin
            checks++;
            if (en_dut !== en_model || busy_dut !== busy_model) begin
                errors++;
                if (errors <= REPORT_LIMIT)
                    $display("mismatch at %0.2f ns: EN %h TEST_BUSY %b, expected EN %h TEST_BUSY %b",
                             $realtime, en_dut, busy_dut, en_model, busy_model);
            end
            if (busy_dut === 1'b1 && (seen.size() == 0 || seen[$] !== en_dut))
                seen.push_back(en_dut);
        end
    end

    // Check the order of the cells on every falling TEST_BUSY
    // This is the tester's view, kept apart from the model: step 0 and then
    // cells 0 to 35 one at a time, complete unless the sequence was cut.
    always @(negedge busy_dut) begin
        if (checking) begin
            sequences++;
            if (seen.size() == FULL_STEPS)
                full_sequences++;
            if (expect_full && seen.size() != FULL_STEPS) begin
                errors++;
                $display("sequence at %0.2f ns showed %0d of %0d steps", $realtime, seen.size(), FULL_STEPS);
            end
            foreach (seen[index]) begin
                if (seen[index] !== (index == 0 ? 36'd0 : 36'd1 << (index - 1))) begin
                    errors++;
                    $display("sequence at %0.2f ns: step %0d shows EN %h", $realtime, index, seen[index]);
                    break;
                end
            end
        end
        seen.delete();
    end

    task automatic wait_cycles(int count);
        repeat (count) @(posedge CLK);
    endtask

    // Place a tester event a quarter nanosecond after CLK, clear of CLKD
    task automatic tester_slot();
        @(posedge CLK);
        #0.25;
    endtask

    task automatic pulse_reset(real low_time);
        RST_N = 1'b0;
        #(low_time);
        RST_N = 1'b1;
    endtask

    // Run one sequence with the first TEST_CLK edge offset from TEST_EN
    task automatic tester_sequence(real offset, int edges, int hold_cycles);
        tester_slot();
        TEST_EN = 1'b1;
        #(offset);
        repeat (edges) begin
            TEST_CLK = 1'b1;
            #(TESTER_HIGH);
            TEST_CLK = 1'b0;
            #(TESTER_LOW);
        end
        wait_cycles(hold_cycles);
        tester_slot();
        TEST_EN = 1'b0;
        wait_cycles(6);
    endtask

    initial begin
        // Reset from power-up
        RST_N = 1'b0;
        #0.1;
        checking = 1'b1;
        wait_cycles(4);
        tester_slot();
        RST_N = 1'b1;
        wait_cycles(4);

        // Step through every code both ways
        $display("codes: ramp up and down");
        ramp_code = 0;
        code_mode = CODE_RAMP_UP;
        wait_cycles(1024);
        ramp_code = 0;
        code_mode = CODE_RAMP_DOWN;
        wait_cycles(1024);

        // Drive random codes
        $display("codes: random");
        code_mode = CODE_RANDOM;
        wait_cycles(3000);

        // Sweep the TEST_EN to TEST_CLK offset
        // Each run gives one edge more than the sequence needs and then holds
        // TEST_EN high for 100 cycles, in which normal mode must follow CODE.
        $display("test mode: offset sweep 0 to 40 ns");
        for (int offset = 0; offset <= 40; offset++) begin
            expect_full = 1'b1;
            tester_sequence(real'(offset), FULL_STEPS + 1, 100);
            expect_full = 1'b0;
        end

        // Drop TEST_EN in mid-sequence
        $display("test mode: TEST_EN dropped in mid-sequence");
        for (int trial = 0; trial < 20; trial++) begin
            edges = 1 + ($unsigned($random(seed)) % 35);
            extra = $unsigned($random(seed)) % 60;
            tester_slot();
            TEST_EN = 1'b1;
            #(real'(extra));
            repeat (edges) begin
                TEST_CLK = 1'b1;
                #(TESTER_HIGH);
                TEST_CLK = 1'b0;
                #(TESTER_LOW);
            end
            #(real'(extra) + 0.5);
            TEST_EN = 1'b0;
            wait_cycles(8);
        end

        // Glitch TEST_EN low for less than a cycle
        $display("test mode: short TEST_EN glitches");
        for (int trial = 0; trial < 10; trial++) begin
            tester_slot();
            TEST_EN = 1'b1;
            #(20.0 + real'(trial * 7));
            TEST_EN = 1'b0;
            #(2.0 + real'(trial) * 1.5);
            TEST_EN = 1'b1;
            repeat (FULL_STEPS + 1) begin
                TEST_CLK = 1'b1;
                #(TESTER_HIGH);
                TEST_CLK = 1'b0;
                #(TESTER_LOW);
            end
            wait_cycles(20);
            tester_slot();
            TEST_EN = 1'b0;
            wait_cycles(6);
        end

        // Reset in mid-sequence
        // TEST_EN stays high through the reset, which must start nothing.
        $display("test mode: reset in mid-sequence");
        for (int trial = 0; trial < 10; trial++) begin
            edges = 2 + ($unsigned($random(seed)) % 30);
            tester_slot();
            TEST_EN = 1'b1;
            #(5.0);
            repeat (edges) begin
                TEST_CLK = 1'b1;
                #(TESTER_HIGH);
                TEST_CLK = 1'b0;
                #(TESTER_LOW);
            end
            #(real'(trial) * 2.0 + 0.4);
            pulse_reset(13.0 + real'(trial));
            repeat (10) begin
                TEST_CLK = 1'b1;
                #(TESTER_HIGH);
                TEST_CLK = 1'b0;
                #(TESTER_LOW);
            end
            tester_slot();
            TEST_EN = 1'b0;
            wait_cycles(6);
        end

        // Raise TEST_EN while in reset
        $display("test mode: TEST_EN raised during reset");
        tester_slot();
        RST_N = 1'b0;
        wait_cycles(2);
        tester_slot();
        TEST_EN = 1'b1;
        wait_cycles(3);
        tester_slot();
        RST_N = 1'b1;
        wait_cycles(50);
        tester_slot();
        TEST_EN = 1'b0;
        wait_cycles(6);
        expect_full = 1'b1;
        tester_sequence(7.0, FULL_STEPS + 1, 20);
        expect_full = 1'b0;

        // Reset in normal mode
        $display("codes: reset during random codes");
        for (int trial = 0; trial < 10; trial++) begin
            wait_cycles(20 + trial);
            #(1.3 + real'(trial) * 0.9);
            pulse_reset(4.0 + real'(trial) * 3.0);
        end
        wait_cycles(20);

        // Report
        checking = 1'b0;
        $display("sequences seen: %0d, complete: %0d", sequences, full_sequences);
        $display("result: errors %0d checks %0d", errors, checks);
        $finish;
    end

endmodule
