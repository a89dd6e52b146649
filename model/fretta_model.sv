// ----------------------------------------------------------------------------
// fretta_model.sv : real-number model of Fretta around its logic
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// vin is the differential input in volts on a real port, which Icarus 13
// accepts with -g2012. Parameters are read at time 0 from +params=FILE.
// noise_scale multiplies every noise source, and 0 gives the noiseless
// transfer that a transistor-level transient without noise can be held to.
module fretta_model (
    input  logic        clk,
    input  logic        rst_n,
    input  real         vin,
    output logic [11:0] dout,
    output logic        valid,
    output logic        track,
    output logic        amp,
    output logic        rst,
    output logic        sample,
    output logic        clear,
    output logic        cmfb1,
    output logic        cmfb2,
    output logic        clk1,
    output logic        clk2,
    output logic [10:0] ctrl1,
    output logic [6:0]  ctrl2
);

    logic comp1;
    logic comp2;
    real  held1;
    real  top1;
    real  residue;
    real  top2;

    // ------------------------------------------------------------------------
    // Logic
    // ------------------------------------------------------------------------

    fretta_sar logic_core (
        .clk   (clk),
        .rst_n (rst_n),
        .comp1 (comp1),
        .comp2 (comp2),
        .track (track),
        .amp   (amp),
        .rst   (rst),
        .cmfb1 (cmfb1),
        .cmfb2 (cmfb2),
        .sample(sample),
        .clear (clear),
        .clk1  (clk1),
        .clk2  (clk2),
        .ctrl1 (ctrl1),
        .ctrl2 (ctrl2),
        .dout  (dout),
        .valid (valid)
    );

    // ------------------------------------------------------------------------
    // Stage 1
    // ------------------------------------------------------------------------

    input_sampler #(.SEED(11)) sampler (
        .track(track),
        .vin  (vin),
        .held (held1)
    );

    stage1_array array1 (
        .held(held1),
        .ctrl(ctrl1),
        .top (top1)
    );

    comparator_model #(.NAME("comparator1"), .SEED(21)) comparator1 (
        .clk     (clk1),
        .vin     (top1),
        .decision(comp1)
    );

    // ------------------------------------------------------------------------
    // Residue amplifier and stage 2
    // ------------------------------------------------------------------------

    residue_amplifier #(.SEED(31)) amplifier (
        .amp    (amp),
        .residue(top1),
        .out    (residue)
    );

    stage2_array #(.SEED(41)) array2 (
        .sample (sample),
        .clear  (clear),
        .residue(residue),
        .ctrl   (ctrl2),
        .top    (top2)
    );

    comparator_model #(.NAME("comparator2"), .SEED(51)) comparator2 (
        .clk     (clk2),
        .vin     (top2),
        .decision(comp2)
    );

endmodule
