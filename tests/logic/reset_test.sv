// ----------------------------------------------------------------------------
// reset_test.sv : no unknown output of fretta_sar from reset on
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_test;

    localparam real   HALF_PERIOD  = 500.0;
    localparam real   RELEASE_TIME = 3250.0;
    localparam int    CONVERSIONS  = 5;
    localparam int    CYCLES       = 20 * CONVERSIONS;
    localparam real   STEP         = 10.0;
    localparam int    SEED         = 20;
    localparam int    SHOWN        = 20;

    // rst_n starts low with no edge, as under co-simulation
    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic comp1 = 1'bx;
    logic comp2 = 1'bx;

    logic        track, amp, rst, cmfb1, cmfb2, sample, clear, clk1, clk2, valid;
    logic [10:0] ctrl1;
    logic [6:0]  ctrl2;
    logic [11:0] dout;

    fretta_sar dut (.*);

    always #(HALF_PERIOD) clk = ~clk;

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // The comparators are unclocked in reset, so their outputs are unknown
    // there. After the release each decision is drawn at random in the
    // middle of the high phase and is taken on the falling edge.
    int seed = SEED;

    initial begin
        #(RELEASE_TIME) rst_n = 1'b1;
    end

    always @(posedge clk) begin
        #(HALF_PERIOD / 2);
        if (rst_n) begin
            comp1 = $random(seed);
            comp2 = $random(seed);
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int samples  = 0;
    int failures = 0;

    task automatic check(input string name, input logic [11:0] value, input int width);
        logic [11:0] mask;
        mask = (12'd1 << width) - 12'd1;
        if ((^(value & mask)) === 1'bx) begin
            failures++;
            if (failures <= SHOWN)
                $display("reset_test: %s unknown at %0.1f ns", name, $realtime);
        end
    endtask

    task automatic check_all();
        samples++;
        check("track",  12'(track),  1);
        check("amp",    12'(amp),    1);
        check("rst",    12'(rst),    1);
        check("cmfb1",  12'(cmfb1),  1);
        check("cmfb2",  12'(cmfb2),  1);
        check("sample", 12'(sample), 1);
        check("clear",  12'(clear),  1);
        check("clk1",   12'(clk1),   1);
        check("clk2",   12'(clk2),   1);
        check("ctrl1",  12'(ctrl1),  11);
        check("ctrl2",  12'(ctrl2),  7);
        check("dout",   dout,        12);
        check("valid",  12'(valid),  1);
    endtask

    initial begin
        #(STEP / 10);
        repeat (int'((RELEASE_TIME + CYCLES * 2 * HALF_PERIOD) / STEP)) begin
            check_all();
            #(STEP);
        end
        $display("reset_test: %0d samples over %0d conversions after the release", samples, CONVERSIONS);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
