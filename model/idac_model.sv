// fagsteer_idac real-number model

`timescale 1ns / 1ps

// CLKD_DELAY_NS lies in the 1.0 to 2.5 ns that the clock path allows. The
// step bench puts mid-step 1.86 ns after CLK falls at tt, and the default
// update delay leaves 0.7 settling constants of that to the exponential.
module idac_model #(
    parameter string PARAMETER_FILE = "idac_model.params",
    parameter real CLKD_DELAY_NS = 1.7,
    parameter real UPDATE_DELAY_NS = 1.6,
    parameter real TIME_STEP_NS = 0.02
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [9:0] CODE,
    input  logic       TEST_EN,
    input  logic       TEST_CLK,
    output logic       TEST_BUSY,
    output real        IOUTP,
    output real        IOUTN
);

    localparam int CELLS = 36;

    real cell_current [CELLS];
    real cell_conductance [CELLS];
    real idle_current_p;
    real idle_current_n;
    real load_resistance_p;
    real load_resistance_n;
    real settling_constant_ns;

    logic        clkd = 1'b0;
    logic [35:0] enables;
    logic [35:0] steered = '0;

    real    from_p = 0.0, from_n = 0.0;
    real    target_p = 0.0, target_n = 0.0;
    realtime update_time = 0.0;
    bit     ready = 1'b0;

    // Entries of the parameter file
    string entry_name [$];
    real   entry_value [$];
    bit    entry_used [$];

    function automatic int entry_index(input string name);
        for (int k = 0; k < entry_name.size(); k++)
            if (entry_name[k] == name)
                return k;
        return -1;
    endfunction

    // Take one named value from the file
    function automatic real take(input string path, input string name);
        int index;
        index = entry_index(name);
        if (index < 0)
            $fatal(1, "idac_model: %s: no parameter %s", path, name);
        entry_used[index] = 1'b1;
        return entry_value[index];
    endfunction

    // Read the parameter file
    // A missing, repeated, unknown or non-numeric entry stops the run, because
    // a model that ran on a default would look characterised when it is not.
    task automatic read_parameters(input string path);
        string line, name, text, extra;
        real   value;
        int    handle, count, number;

        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "idac_model: cannot open the parameter file %s", path);
        number = 0;
        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0)
                break;
            number++;
            count = $sscanf(line, "%s %s %s", name, text, extra);
            if (count <= 0 || name.substr(0, 0) == "#")
                continue;
            if (count != 2)
                $fatal(1, "idac_model: %s:%0d: expected a name and one value", path, number);
            if ($sscanf(text, "%f%s", value, extra) != 1 || value != value
                    || value > 1.0e300 || value < -1.0e300)
                $fatal(1, "idac_model: %s:%0d: parameter %s is not a number (%s)", path, number, name, text);
            if (entry_index(name) >= 0)
                $fatal(1, "idac_model: %s:%0d: parameter %s is given twice", path, number, name);
            entry_name.push_back(name);
            entry_value.push_back(value);
            entry_used.push_back(1'b0);
        end
        $fclose(handle);

        // Look up every parameter by name
        for (int k = 0; k < CELLS; k++) begin
            cell_current[k] = take(path, $sformatf("cell_current_%0d", k));
            cell_conductance[k] = take(path, $sformatf("cell_conductance_%0d", k));
        end
        idle_current_p = take(path, "idle_current_p");
        idle_current_n = take(path, "idle_current_n");
        load_resistance_p = take(path, "load_resistance_p");
        load_resistance_n = take(path, "load_resistance_n");
        settling_constant_ns = take(path, "settling_constant_ns");
        for (int k = 0; k < entry_name.size(); k++)
            if (!entry_used[k])
                $fatal(1, "idac_model: %s: unknown parameter %s", path, entry_name[k]);
    endtask

    function automatic real side_voltage(input real current, input real conductance, input real load);
        return current * load / (1.0 + load * conductance);
    endfunction

    // Output of the running update at the present time
    function automatic real approach(input real from, input real target);
        real weight;
        weight = $exp(-($realtime - update_time) / settling_constant_ns);
        return target + (from - target) * weight;
    endfunction

    // Steer the cells and set the new targets
    task automatic update(input logic [35:0] cells);
        real current_p, current_n, conductance_p, conductance_n;
        current_p = idle_current_p;
        current_n = idle_current_n;
        conductance_p = 0.0;
        conductance_n = 0.0;
        for (int k = 0; k < CELLS; k++) begin
            if (cells[k]) begin
                current_p += cell_current[k];
                conductance_p += cell_conductance[k];
            end else begin
                current_n += cell_current[k];
                conductance_n += cell_conductance[k];
            end
        end
        from_p = ready ? approach(from_p, target_p) : side_voltage(current_p, conductance_p, load_resistance_p);
        from_n = ready ? approach(from_n, target_n) : side_voltage(current_n, conductance_n, load_resistance_n);
        target_p = side_voltage(current_p, conductance_p, load_resistance_p);
        target_n = side_voltage(current_n, conductance_n, load_resistance_n);
        update_time = $realtime;
    endtask

    // Load the parameters before time zero
    initial begin
        string path;
        path = PARAMETER_FILE;
        void'($value$plusargs("idac_params=%s", path));
        read_parameters(path);
        if (!(load_resistance_p > 0.0 && load_resistance_n > 0.0))
            $fatal(1, "idac_model: %s: load resistances must be positive", path);
        if (!(settling_constant_ns > 0.0))
            $fatal(1, "idac_model: %s: settling_constant_ns must be positive", path);
        update(steered);
        IOUTP = target_p;
        IOUTN = target_n;
        ready = 1'b1;
    end

    // Delay CLK to CLKD as the clock path does
    always @(CLK) clkd <= #(CLKD_DELAY_NS) CLK;

    idac_digital core (
        .CLKD(clkd),
        .RST_N(RST_N),
        .CODE(CODE),
        .TEST_EN(TEST_EN),
        .TEST_CLK(TEST_CLK),
        .EN(enables),
        .TEST_BUSY(TEST_BUSY)
    );

    // Latch the enables at the falling edge of CLK
    // The latches open on CLKA falling, which trails CLK falling, and the
    // output starts to move UPDATE_DELAY_NS after the CLK edge.
    always @(negedge CLK) steered <= #(UPDATE_DELAY_NS) enables;

    // Reset steers every cell to IOUTN at once
    always @(negedge RST_N) steered <= '0;

    always @(steered) if (ready) update(steered);

    // Step the outputs along their exponential approach
    always #(TIME_STEP_NS) begin
        if (ready) begin
            IOUTP = approach(from_p, target_p);
            IOUTN = approach(from_n, target_n);
        end
    end

endmodule
