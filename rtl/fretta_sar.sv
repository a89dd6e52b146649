// ----------------------------------------------------------------------------
// fretta_sar.sv : Fretta conversion sequencer and SAR registers
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module fretta_sar (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        comp1,
    input  logic        comp2,
    output logic        track,
    output logic        amp,
    output logic        rst,
    output logic        cmfb1,
    output logic        cmfb2,
    output logic        sample,
    output logic        clear,
    output logic        clk1,
    output logic        clk2,
    output logic [10:0] ctrl1,
    output logic [6:0]  ctrl2,
    output logic [11:0] dout,
    output logic        valid
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam logic [4:0]  LAST_CYCLE  = 5'd19;
    localparam logic [4:0]  RESET_CYCLE = 5'd9;
    localparam logic [5:0]  MID1        = 6'b100000;
    localparam logic [6:0]  MID2        = 7'b1000000;
    localparam logic [10:0] RESET1      = 11'b10000001111;

    // Thermometer from D1[5:3], binary D1[2:0], half unit on top
    function automatic logic [10:0] dac1_controls(input logic [5:0] code, input logic half);
        logic [6:0] unary;
        for (int i = 0; i < 7; i++)
            unary[i] = (i < code[5:3]);
        return {half, code[2], code[1], code[0], unary};
    endfunction

    // ------------------------------------------------------------------------
    // Cycle counter, rising edge
    // ------------------------------------------------------------------------

    logic [4:0] cycle;
    logic [4:0] cycle_next;

    assign cycle_next = (cycle == LAST_CYCLE) ? 5'd0 : cycle + 5'd1;

    // The reset state is the middle of cycle 9, so the first rising edge
    // after the release starts cycle 10 and no conversion is half done.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            cycle <= RESET_CYCLE;
        else
            cycle <= cycle_next;

    // ------------------------------------------------------------------------
    // Phases switched on the rising edge
    // ------------------------------------------------------------------------

    logic sample_reg;
    logic clear_rise;
    logic hold2;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sample_reg <= 1'b0;
            clear_rise <= 1'b1;
            hold2      <= 1'b1;
        end else begin
            sample_reg <= (cycle_next == LAST_CYCLE);
            clear_rise <= (cycle_next >= 5'd9) && (cycle_next <= 5'd18);
            hold2      <= !((cycle_next >= 5'd1) && (cycle_next <= 5'd8));
        end

    // ------------------------------------------------------------------------
    // Phases and clock enables switched on the falling edge
    // ------------------------------------------------------------------------

    logic track_reg;
    logic rst_reg;
    logic amp_fall;
    logic clear_end;
    logic enable1;
    logic enable2;
    logic enable_cmfb;
    logic started;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            track_reg   <= 1'b0;
            rst_reg     <= 1'b1;
            amp_fall    <= 1'b0;
            clear_end   <= 1'b0;
            enable1     <= 1'b0;
            enable2     <= 1'b0;
            enable_cmfb <= 1'b0;
            started     <= 1'b0;
        end else begin
            track_reg   <= (cycle <= 5'd11);
            rst_reg     <= (cycle <= 5'd17);
            amp_fall    <= (cycle == LAST_CYCLE);
            clear_end   <= (cycle == 5'd18);
            enable1     <= (cycle >= 5'd12) && (cycle <= 5'd17);
            enable2     <= (cycle <= 5'd6);
            enable_cmfb <= started ? (cycle >= 5'd13) && (cycle <= 5'd17)
                                   : (cycle != 5'd18);
            started     <= started | (cycle == LAST_CYCLE);
        end


    // ------------------------------------------------------------------------
    // Stage-1 SAR, decisions in cycles 13 to 18
    // ------------------------------------------------------------------------

    logic [5:0] code1;
    logic [5:0] code1_next;
    logic       half1;
    logic       half1_next;
    logic [10:0] ctrl1_reg;
    logic [5:0] d1;
    logic [2:0] bit1;

    always_comb begin
        code1_next = code1;
        half1_next = half1;
        bit1       = 3'(5'd18 - cycle);
        if (cycle == 5'd0) begin
            code1_next = MID1;
            half1_next = 1'b1;
        end else if ((cycle >= 5'd13) && (cycle <= 5'd18)) begin
            code1_next[bit1] = comp1;
            if (bit1 != 3'd0)
                code1_next[bit1 - 3'd1] = 1'b1;
            else
                half1_next = 1'b0;
        end
    end

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            code1 <= MID1;
            half1 <= 1'b1;
            ctrl1_reg <= RESET1;
            d1    <= MID1;
        end else begin
            code1 <= code1_next;
            half1 <= half1_next;
            ctrl1_reg <= dac1_controls(code1_next, half1_next);
            if (cycle == 5'd18)
                d1 <= code1_next;
        end

    // ------------------------------------------------------------------------
    // Stage-2 SAR, decisions in cycles 1 to 7
    // ------------------------------------------------------------------------

    logic [6:0] code2;
    logic [6:0] code2_next;
    logic [2:0] bit2;

    always_comb begin
        code2_next = code2;
        bit2       = 3'(5'd7 - cycle);
        if (cycle == 5'd9) begin
            code2_next = MID2;
        end else if ((cycle >= 5'd1) && (cycle <= 5'd7)) begin
            code2_next[bit2] = comp2;
            if (bit2 != 3'd0)
                code2_next[bit2 - 3'd1] = 1'b1;
        end
    end

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            code2 <= MID2;
        else
            code2 <= code2_next;

    // ------------------------------------------------------------------------
    // Output code, formed on rise 8
    // ------------------------------------------------------------------------

    logic [12:0] sum;
    logic [11:0] code;
    logic [11:0] dout_reg;
    logic        valid_reg;

    assign sum  = {1'b0, d1, 6'b0} + {6'b0, code2};
    assign code = (sum < 13'd32)   ? 12'd0    :
                  (sum > 13'd4127) ? 12'd4095 : 12'(sum - 13'd32);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            dout_reg  <= 12'd0;
            valid_reg <= 1'b0;
        end else begin
            valid_reg <= (cycle_next == 5'd8);
            if (cycle_next == 5'd8)
                dout_reg <= code;
        end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    // Every output is also forced to its reset state while rst_n is low. The
    // flip-flops take their reset only on an edge of rst_n or clk, and under
    // co-simulation rst_n can start low with no edge at all.
    // The input switches stay open in reset so that their boost capacitors
    // charge. The first track phase after the release runs from fall 10.
    assign track  = track_reg & rst_n;
    assign rst    = rst_reg | ~rst_n;
    assign sample = sample_reg & rst_n;

    // Rising with sample at rise 19, falling at fall 0
    assign amp    = (sample_reg | amp_fall) & rst_n;

    // Rising at rise 9, falling at fall 18
    assign clear  = (clear_rise & ~clear_end) | ~rst_n;

    // Each enable changes only while clk is low, so the gated clocks are clean.
    // After the first amplification the CMFB is clocked only in the five
    // cycles before each amplification, which clear 87 % of a common-mode
    // error. No refresh edge then falls on rise 0, where S2 opens, and its
    // drivers idle for 15 cycles. Until then it runs in every cycle but 19,
    // so that the outputs reach vcm from the precharge in time for the
    // first conversion.
    assign clk1   = clk & enable1 & rst_n;
    assign clk2   = clk & enable2 & rst_n;
    assign cmfb1  = clk & enable_cmfb & rst_n;
    assign cmfb2  = ~cmfb1;

    assign ctrl1  = rst_n ? ctrl1_reg : RESET1;

    // The register returns to mid code on fall 9, half a cycle after hold2
    // has forced the outputs there, so each output bit changes only once.
    assign ctrl2  = rst_n ? {code2[6] | hold2, code2[5:0] & ~{6{hold2}}} : MID2;

    assign dout   = dout_reg & {12{rst_n}};
    assign valid  = valid_reg & rst_n;

endmodule
