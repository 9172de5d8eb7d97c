// NERCA channel real-number model

`timescale 1ns / 1ps

module nerca_model (
    input  real        pd,        // photodiode voltage at the follower's gate, V
    input  logic       col_rst, sel, pix_rst, samp_p, samp_n, bot_p, bot_n, cmp_clk,
    input  logic [7:0] dac,
    output logic       cmp_out
);

    localparam int  P = 0;
    localparam int  N = 1;
    localparam int  BITS = 8;
    localparam int  MAX_DEGREE = 6;
    localparam real UNIT = 4.2e-15;

    // Ideal design values
    real vrefp = 0.5;
    real vrefn = 0.0;
    real vcm = 1.45;
    real follower_center = 0.0;
    int  follower_degree = 1;
    real follower_coefficient [0:MAX_DEGREE] = '{0.0, 1.0, 0.0, 0.0, 0.0, 0.0, 0.0};
    real cap_group [P:N][0:BITS-1];
    real cap_dummy [P:N];
    real cap_parasitic [P:N];
    real comparator_offset = 0.0;
    real comparator_center = 1.45;
    real comparator_slope = 0.0;

    // The P array holds its 8-unit group on VREFP for the dark pedestal.
    localparam logic [BITS-1:0] PEDESTAL_GROUP = 8'b0000_1000;

    real  column = 0.0;
    real  sampled [P:N];
    real  topp;
    real  topn;
    event parameters_read;

    // Column voltage at the sampling instant
    function automatic real follower(real gate);
        real voltage = 0.0;
        for (int i = 0; i <= follower_degree; i++)
            voltage += follower_coefficient[i] * (gate - follower_center) ** i;
        return voltage;
    endfunction

    // Top plate by charge conservation
    // Every bottom plate, the dummy's included, moves from the sampled column voltage to its
    // reference, and the charge shares over the array and the top plate's parasitic.
    function automatic real top_plate(int side, logic [BITS-1:0] on_vrefp);
        real charge = cap_dummy[side] * (vrefn - sampled[side]);
        real total = cap_dummy[side];
        for (int k = 0; k < BITS; k++) begin
            charge += cap_group[side][k] * ((on_vrefp[k] ? vrefp : vrefn) - sampled[side]);
            total += cap_group[side][k];
        end
        return vcm + charge / (total + cap_parasitic[side]);
    endfunction

    // Parameter file
    string given [$];

    function automatic void stop(string message);
        $display("model: error: %s", message);
        $fatal(1);
    endfunction

    function automatic bit is_given(string name);
        foreach (given[i])
            if (given[i] == name)
                return 1'b1;
        return 1'b0;
    endfunction

    // Store one value, returning 0 for a name the model does not know
    // The names are compared in an if chain, since Icarus does not match strings in a case.
    function automatic bit store(string name, real value);
        if (name == "vrefp")
            vrefp = value;
        else if (name == "vrefn")
            vrefn = value;
        else if (name == "vcm")
            vcm = value;
        else if (name == "follower_center")
            follower_center = value;
        else if (name == "follower_degree") begin
            if (value != $floor(value) || value < 0 || value > MAX_DEGREE)
                stop($sformatf("follower_degree must be an integer from 0 to %0d, not %g", MAX_DEGREE, value));
            follower_degree = int'(value);
        end
        else if (name == "cap_p_dummy")
            cap_dummy[P] = value;
        else if (name == "cap_n_dummy")
            cap_dummy[N] = value;
        else if (name == "cap_p_parasitic")
            cap_parasitic[P] = value;
        else if (name == "cap_n_parasitic")
            cap_parasitic[N] = value;
        else if (name == "comparator_offset")
            comparator_offset = value;
        else if (name == "comparator_center")
            comparator_center = value;
        else if (name == "comparator_slope")
            comparator_slope = value;
        else begin
            for (int i = 0; i <= MAX_DEGREE; i++)
                if (name == $sformatf("follower_coefficient_%0d", i)) begin
                    follower_coefficient[i] = value;
                    return 1'b1;
                end
            for (int k = 0; k < BITS; k++) begin
                if (name == $sformatf("cap_p_%0d", k)) begin
                    cap_group[P][k] = value;
                    return 1'b1;
                end
                if (name == $sformatf("cap_n_%0d", k)) begin
                    cap_group[N][k] = value;
                    return 1'b1;
                end
            end
            return 1'b0;
        end
        return 1'b1;
    endfunction

    // Check the file as a whole
    function automatic void check_file();
        string required [$];

        // Require every name, the coefficients up to the degree among them
        required = '{"vrefp", "vrefn", "vcm", "follower_center", "follower_degree",
                     "cap_p_dummy", "cap_n_dummy", "cap_p_parasitic", "cap_n_parasitic",
                     "comparator_offset", "comparator_center", "comparator_slope"};
        for (int k = 0; k < BITS; k++) begin
            required.push_back($sformatf("cap_p_%0d", k));
            required.push_back($sformatf("cap_n_%0d", k));
        end
        for (int i = 0; i <= MAX_DEGREE; i++) begin
            if (i <= follower_degree)
                required.push_back($sformatf("follower_coefficient_%0d", i));
            else if (is_given($sformatf("follower_coefficient_%0d", i)))
                stop($sformatf("follower_coefficient_%0d lies above follower_degree %0d", i, follower_degree));
        end

        foreach (required[i])
            if (!is_given(required[i]))
                stop($sformatf("%s is missing", required[i]));

        // Check the capacitances
        for (int side = P; side <= N; side++) begin
            real total = cap_dummy[side] + cap_parasitic[side];
            bit  negative = cap_dummy[side] < 0.0 || cap_parasitic[side] < 0.0;
            for (int k = 0; k < BITS; k++) begin
                total += cap_group[side][k];
                negative |= cap_group[side][k] < 0.0;
            end
            if (negative || total <= 0.0)
                stop($sformatf("the %s array's capacitances must not be negative nor all zero", side == P ? "P" : "N"));
        end
    endfunction

    task automatic read_parameters(string path);
        int    file;
        int    line_number = 0;
        string line;
        string name;
        string text;
        string rest;
        real   value;

        file = $fopen(path, "r");
        if (file == 0)
            stop($sformatf("cannot open %s", path));

        while ($fgets(line, file) > 0) begin
            line_number++;
            if (line.len() > 0 && line[line.len() - 1] == "\n")
                line = line.substr(0, line.len() - 2);

            // Skip blank lines and comments
            if ($sscanf(line, "%s", name) < 1 || name.substr(0, 0) == "#")
                continue;

            // Take a name and one number
            if ($sscanf(line, "%s %s %s", name, text, rest) != 2)
                stop($sformatf("line %0d of %s is garbled: %s", line_number, path, line));
            if ($sscanf(text, "%f%s", value, rest) != 1)
                stop($sformatf("%s on line %0d of %s reads '%s', not a number", name, line_number, path, text));
            if (is_given(name))
                stop($sformatf("%s is given twice in %s", name, path));
            if (!store(name, value))
                stop($sformatf("%s on line %0d of %s is not a model parameter", name, line_number, path));
            given.push_back(name);
        end
        $fclose(file);

        check_file();
    endtask

    // Load the ideal values, then the file if one is named
    initial begin
        string path;

        for (int side = P; side <= N; side++) begin
            for (int k = 0; k < BITS; k++)
                cap_group[side][k] = (2 ** k) * UNIT;
            cap_dummy[side] = UNIT;
            cap_parasitic[side] = 0.0;
        end

        if ($value$plusargs("parameters=%s", path))
            read_parameters(path);

        // Announce the values, since a process may have run on the ideal ones at time 0
        -> parameters_read;
    end

    // Column
    // The column moves only while it is grounded or selected, so the sample taken as sel and
    // samp fall at the same clock edge keeps the follower's value.
    always @(col_rst, sel, pd, parameters_read)
        if (col_rst)
            column = 0.0;
        else if (sel)
            column = follower(pd);

    // Sample the column onto the bottom plates
    always @(negedge samp_p) sampled[P] = column;
    always @(negedge samp_n) sampled[N] = column;

    // Top plates
    // While samp or bot is high the bottom plates still sit at the sample, so the top stays at vcm.
    always @(samp_p, bot_p, sampled[P], parameters_read)
        if (samp_p || bot_p)
            topp = vcm;
        else
            topp = top_plate(P, PEDESTAL_GROUP);

    always @(samp_n, bot_n, dac, sampled[N], parameters_read)
        if (samp_n || bot_n)
            topn = vcm;
        else
            topn = top_plate(N, dac);

    // Comparator threshold, which moves with the inputs' common level
    function automatic real threshold(real common);
        return comparator_offset + comparator_slope * (common - comparator_center);
    endfunction

    // Comparator with its SR latch
    initial cmp_out = 1'b0;

    always @(posedge cmp_clk)
        cmp_out <= topp - topn > threshold(topp);

endmodule
