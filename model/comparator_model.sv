// ----------------------------------------------------------------------------
// comparator_model.sv : clocked comparator with offset and noise
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module comparator_model #(
    parameter string  NAME = "comparator1",
    parameter integer SEED = 21
) (
    input  logic clk,
    input  real  vin,
    output logic decision
);

    import fretta_model_pkg::*;

    real    offset;
    real    noise;
    real    scale;
    integer seed = SEED;

    initial begin
        scale    = parameter_value("noise_scale");
        offset   = parameter_value({NAME, "_offset"});
        noise    = scale * parameter_value({NAME, "_noise"});
        decision = 1'b0;
    end

    // The offset is the input at which the decision flips, so it is taken
    // off the input
    always @(posedge clk)
        decision <= (vin - offset + noise * $dist_normal(seed, 0, 1000000) / 1.0e6) > 0.0;

endmodule
