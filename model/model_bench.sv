// ----------------------------------------------------------------------------
// model_bench.sv : drives the model from an input file, writes codes
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// +input=FILE holds one differential input in volts a line, one a
// conversion. +codes=FILE receives one output code a line, in order.
module model_bench;

    localparam real PERIOD = 1000.0;
    localparam integer FRAME = 20;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    real         vin = 0.0;
    logic [11:0] dout;
    logic        valid;
    logic        track, amp, rst, sample, clear, clk1, clk2;
    logic [10:0] ctrl1;
    logic [6:0]  ctrl2;

    string  input_path;
    string  codes_path;
    integer input_file;
    integer codes_file;
    integer count;
    integer read;
    real    level;
    real    levels [$];

    fretta_model dut (
        .clk(clk), .rst_n(rst_n), .vin(vin), .dout(dout), .valid(valid),
        .track(track), .amp(amp), .rst(rst), .sample(sample), .clear(clear),
        .clk1(clk1), .clk2(clk2), .ctrl1(ctrl1), .ctrl2(ctrl2)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Inputs
    // ------------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("input=%s", input_path))
            $fatal(1, "model_bench: no input file, give +input=FILE");
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "model_bench: no codes file, give +codes=FILE");
        input_file = $fopen(input_path, "r");
        if (input_file == 0)
            $fatal(1, "model_bench: cannot open %s", input_path);
        while (!$feof(input_file)) begin
            read = $fscanf(input_file, "%f\n", level);
            if (read == 1)
                levels.push_back(level);
            else if (!$feof(input_file))
                $fatal(1, "model_bench: unparsed input in %s", input_path);
        end
        $fclose(input_file);
        if (levels.size() == 0)
            $fatal(1, "model_bench: %s holds no input", input_path);
        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0)
            $fatal(1, "model_bench: cannot write %s", codes_path);
    end

    // ------------------------------------------------------------------------
    // Reset, then one input a conversion
    // ------------------------------------------------------------------------

    // Each input is applied at the rising edge that starts cycle 0, so it
    // is on the plates through the whole track phase. The reset leaves the
    // logic in cycle 9, so the first full track phase follows the release.
    initial begin
        #(2.25 * PERIOD) rst_n = 1'b1;
        @(posedge track);
        vin = levels[0];
        for (int index = 1; index < levels.size(); index++) begin
            @(negedge track);
            @(posedge track);
            vin = levels[index];
        end
    end

    // The result of sample k is valid at rising edge 8, 15.5 cycles on
    initial begin
        count = 0;
        @(posedge rst_n);
        while (count < levels.size()) begin
            @(posedge valid);
            $fdisplay(codes_file, "%0d", dout);
            count++;
        end
        $fclose(codes_file);
        $finish;
    end

endmodule
