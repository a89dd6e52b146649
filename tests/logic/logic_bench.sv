// ----------------------------------------------------------------------------
// logic_bench.sv : self-checking bench of the logic around the model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The expected codes are those of an ideal 2 Vpp converter, so the model
// must run with ideal parameters (+params=FILE). +stride=N converts every
// Nth code of the ramp.
module logic_bench;

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam real PERIOD     = 1000.0;
    localparam real FULL_SCALE = 2.0;
    localparam real LSB        = FULL_SCALE / 4096.0;
    localparam int  CODES      = 4096;
    localparam int  TOLERANCE  = 0;
    localparam int  SHOWN      = 1000;

    localparam logic [10:0] DAC1_MID = 11'b10000001111;
    localparam logic [6:0]  DAC2_MID = 7'b1000000;

    // Over-range inputs beyond each end of full scale, in LSB, going out.
    // A table is not used because Icarus has no unpacked real parameters.
    localparam int OVER_STEPS = 10;

    function automatic real over_lsb(input int step);
        case (step)
            0:       return 0.5;
            1:       return 1.5;
            2:       return 4.0;
            3:       return 16.0;
            4:       return 31.5;
            5:       return 64.0;
            6:       return 200.0;
            7:       return 1024.0;
            8:       return 2048.0;
            default: return 4096.0;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Model
    // ------------------------------------------------------------------------

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    real         vin   = 0.0;
    logic [11:0] dout;
    logic        valid, track, amp, rst, sample, clear, cmfb1, cmfb2, clk1, clk2;
    logic [10:0] ctrl1;
    logic [6:0]  ctrl2;

    fretta_model dut (
        .clk(clk), .rst_n(rst_n), .vin(vin), .dout(dout), .valid(valid),
        .track(track), .amp(amp), .rst(rst), .sample(sample), .clear(clear),
        .cmfb1(cmfb1), .cmfb2(cmfb2), .clk1(clk1), .clk2(clk2), .ctrl1(ctrl1), .ctrl2(ctrl2)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Reference frame
    // ------------------------------------------------------------------------

    // A release leaves the frame in the middle of cycle 9, so the first
    // rising edge after it starts cycle 10. The phase checks start on the
    // falling edge of that cycle, where the first track phase begins.
    int cycle = 9;
    bit armed = 0;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            cycle <= 9;
        else
            cycle <= (cycle == 19) ? 0 : cycle + 1;

    always @(negedge clk or negedge rst_n)
        if (!rst_n)
            armed <= 0;
        else if (cycle == 10)
            armed <= 1;

    // The CMFB clock runs in every cycle but 19 until the falling edge of
    // cycle 0 after the first amplification, then in cycles 14 to 18 only
    bit amplified = 0;
    bit cmfb_gated = 0;

    always @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            amplified  <= 0;
            cmfb_gated <= 0;
        end else begin
            if (cycle == 19)
                amplified <= 1;
            if (amplified)
                cmfb_gated <= 1;
        end

    // ------------------------------------------------------------------------
    // Failure log
    // ------------------------------------------------------------------------

    int failures = 0;
    int codes_checked = 0;
    int phase_samples = 0;

    function automatic string where();
        return $sformatf("%0.1f ns, cycle %0d %s", $realtime, cycle, clk ? "high" : "low");
    endfunction

    task automatic fail(input string text);
        failures++;
        if (failures <= SHOWN)
            $display("logic_bench: FAIL at %s: %s", where(), text);
        else if (failures == SHOWN + 1)
            $display("logic_bench: further failures are counted, not listed");
    endtask

    // ------------------------------------------------------------------------
    // Ideal codes
    // ------------------------------------------------------------------------

    function automatic int ideal_code(input real volts);
        real position;
        position = $floor(volts / LSB + CODES / 2);
        if (position < 0.0)
            return 0;
        if (position > CODES - 1)
            return CODES - 1;
        return int'(position);
    endfunction

    function automatic real code_centre(input int code);
        return (code - CODES / 2 + 0.5) * LSB;
    endfunction

    // The sample is taken on the falling edge of cycle 12 and its code is
    // valid from the rising edge of cycle 8 of the next frame. Inputs change
    // only a quarter period after that edge.
    int expected [$];

    always @(negedge clk or negedge rst_n)
        if (!rst_n)
            expected.delete();
        else if (cycle == 12)
            expected.push_back(ideal_code(vin));

    task automatic check_code();
        int want;
        int slack;
        if (expected.size() == 0) begin
            fail($sformatf("valid with code %0d, but no sample was taken since the release", dout));
            return;
        end
        want = expected.pop_front();
        codes_checked++;

        // Over-range inputs must give the end codes exactly
        slack = (want == 0 || want == CODES - 1) ? 0 : TOLERANCE;
        if ((dout > want + slack) || (dout + slack < want))
            fail($sformatf("dout %0d, expected %0d", dout, want));
    endtask

    // ------------------------------------------------------------------------
    // Phase table
    // ------------------------------------------------------------------------

    // Half cycles are numbered 2 * cycle for the high half and 2 * cycle + 1
    // for the low half, so half h follows the edge that starts it.
    function bit between(input int half, input int first, input int last);
        return (half >= first) && (half <= last);
    endfunction

    localparam int PHASES = 10;

    function automatic string phase_name(input int index);
        case (index)
            9:       return "cmfb1";
            8:       return "cmfb2";
            7:       return "sample";
            6:       return "amp";
            5:       return "rst";
            4:       return "track";
            3:       return "clear";
            2:       return "clk1";
            1:       return "clk2";
            default: return "valid";
        endcase
    endfunction

    logic [10:0] low_ctrl1;
    logic [6:0]  low_ctrl2;

    task check_phases();
        int half;
        bit high;
        bit cmfb;
        logic [PHASES-1:0] phases;
        logic [PHASES-1:0] wanted;
        high = (clk === 1'b1);
        half = 2 * cycle + (high ? 0 : 1);
        phase_samples++;

        // S2 closes with S1 on rise 19 and opens alone on rise 0. The Cf
        // reset, the DAC return and tracking follow on fall 0. Comparator
        // clocks run in cycles 1 to 7 (stage 2) and 13 to 18 (stage 1).
        cmfb = high && (cmfb_gated ? between(cycle, 14, 18) : cycle != 19);
        phases = {cmfb1, cmfb2, sample, amp, rst, track, clear, clk1, clk2, valid};
        wanted = {cmfb,
                  !cmfb,
                  between(half, 38, 39),
                  between(half, 38, 39) || half == 0,
                  between(half, 1, 36),
                  between(half, 1, 24),
                  between(half, 18, 36),
                  high && between(cycle, 13, 18),
                  high && between(cycle, 1, 7),
                  cycle == 8};
        if (phases !== wanted)
            for (int index = PHASES - 1; index >= 0; index--)
                if (phases[index] !== wanted[index])
                    fail($sformatf("%s is %b, expected %b", phase_name(index),
                                   phases[index], wanted[index]));

        // Stage-1 DAC at mid code with the half unit in from fall 0 until
        // its first decision, half unit out from fall 18
        if (between(half, 1, 26) && ctrl1 !== DAC1_MID)
            fail($sformatf("ctrl1 is %b, expected mid code %b", ctrl1, DAC1_MID));
        if (ctrl1[10] !== between(half, 1, 36))
            fail($sformatf("ctrl1[10] (half unit) is %b, expected %b", ctrl1[10], between(half, 1, 36)));
        if (((ctrl1[6:0] + 7'd1) & ctrl1[6:0]) !== 7'd0)
            fail($sformatf("ctrl1[6:0] is %b, not a thermometer code", ctrl1[6:0]));

        // Stage-2 DAC at mid code through its reset and the sampling edge
        if ((between(half, 18, 39) || between(half, 0, 2)) && ctrl2 !== DAC2_MID)
            fail($sformatf("ctrl2 is %b, expected mid code %b", ctrl2, DAC2_MID));

        // Both DACs move on falling edges, except the stage-2 return to mid
        // code with clear on rise 9
        if (high && ctrl1 !== low_ctrl1)
            fail($sformatf("ctrl1 moved to %b on a rising edge, expected %b", ctrl1, low_ctrl1));
        if (high && cycle != 9 && ctrl2 !== low_ctrl2)
            fail($sformatf("ctrl2 moved to %b on a rising edge, expected %b", ctrl2, low_ctrl2));
        if (!high) begin
            low_ctrl1 = ctrl1;
            low_ctrl2 = ctrl2;
        end

        if (half == 16)
            check_code();
    endtask

    // ------------------------------------------------------------------------
    // Checks in the middle of each half cycle
    // ------------------------------------------------------------------------

    task check_known();
        if ((^{dout, valid, track, amp, rst, sample, clear, clk1, clk2, cmfb1, cmfb2, ctrl1, ctrl2}) === 1'bx)
            fail($sformatf("unknown output: dout %b valid %b track %b amp %b rst %b sample %b clear %b clk1 %b clk2 %b cmfb1 %b cmfb2 %b ctrl1 %b ctrl2 %b",
                           dout, valid, track, amp, rst, sample, clear, clk1, clk2, cmfb1, cmfb2, ctrl1, ctrl2));
    endtask

    always @(clk) begin
        #(PERIOD / 4);
        check_known();
        if (rst_n && armed)
            check_phases();
        else if (valid !== 1'b0)
            fail("valid asserted in reset or before the first sample after the release");
    end

    // Every output moves on a clock edge, or when rst_n moves
    real reset_moved = -1.0;

    always @(dout, valid, track, amp, rst, sample, clear, clk1, clk2, cmfb1, cmfb2, ctrl1, ctrl2)
        if ($realtime > 0.0 && rst_n && $realtime != reset_moved
            && $realtime - PERIOD / 2 * $floor($realtime / (PERIOD / 2)) != 0.0)
            fail("an output moved between clock edges");

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // Apply an input and return just after the sample that takes it
    task automatic convert(input real volts);
        vin = volts;
        do
            @(negedge clk);
        while (!(rst_n && cycle == 12));
        #(PERIOD / 4);
    endtask

    // The reference cycle moves on the rising edge, so it is read 1 ns on
    task automatic wait_cycle(input int at_cycle);
        do begin
            @(posedge clk);
            #1;
        end while (cycle != at_cycle);
    endtask

    task automatic set_reset(input logic level);
        reset_moved = $realtime;
        rst_n = level;
    endtask

    // Wait for the code of the last sample
    task automatic drain();
        wait_cycle(9);
        if (expected.size() != 0)
            fail($sformatf("%0d samples gave no code", expected.size()));
    endtask

    // Assert rst_n at a point inside a cycle, hold it, and release it
    task automatic reset_at(input int at_cycle, input real delay, input real hold);
        wait_cycle(at_cycle);
        #(delay - 1.0) set_reset(1'b0);
        #(hold)        set_reset(1'b1);
    endtask

    string params;
    int    stride;

    initial begin
        if (!$value$plusargs("params=%s", params))
            $fatal(1, "logic_bench: no parameter file, give +params=FILE");
        if (!$value$plusargs("stride=%d", stride))
            stride = 1;
        if (stride < 1)
            $fatal(1, "logic_bench: stride %0d", stride);

        #(2.25 * PERIOD) set_reset(1'b1);

        // Ramp at code centres
        for (int code = 0; code < CODES; code += stride)
            convert(code_centre(code));
        convert(code_centre(CODES - 1));

        // Over-range, going out from each end
        for (int step = 0; step < OVER_STEPS; step++)
            convert(FULL_SCALE / 2 + over_lsb(step) * LSB);
        for (int step = 0; step < OVER_STEPS; step++)
            convert(-FULL_SCALE / 2 - over_lsb(step) * LSB);
        drain();

        // Reset during the stage-1 decisions, released in a low half
        convert(code_centre(1000));
        reset_at(15, 0.4 * PERIOD, 1.5 * PERIOD);
        convert(code_centre(3071));
        convert(code_centre(64));
        convert(code_centre(2047));
        drain();

        // Reset while the code is valid, released in a high half
        convert(code_centre(2048));
        reset_at(8, 0.85 * PERIOD, 2.5 * PERIOD);
        convert(code_centre(4031));
        convert(code_centre(95));
        convert(code_centre(2111));
        drain();

        $display("logic_bench: %0d codes and %0d phase samples checked with %s",
                 codes_checked, phase_samples, params);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
