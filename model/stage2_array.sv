// ----------------------------------------------------------------------------
// stage2_array.sv : stage-2 attenuation DAC with S2 and clear
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module stage2_array #(
    parameter integer SEED = 41
) (
    input  logic       sample,
    input  logic       clear,
    input  real        residue,
    input  logic [6:0] ctrl,
    output real        top
);

    import fretta_model_pkg::*;

    localparam integer MID = 64;

    real    step;
    real    capacitance;
    real    kelvin;
    real    noise;
    real    held;
    real    scale;
    integer seed = SEED;

    initial begin
        scale       = parameter_value("noise_scale");
        step        = parameter_value("stage2_step");
        capacitance = parameter_value("stage2_capacitance");
        kelvin      = parameter_value("temperature");
        noise       = scale * $sqrt(2.0 * BOLTZMANN * kelvin / capacitance);
        held        = 0.0;
    end

    always @(posedge clear)
        held = 0.0;

    always @(negedge sample)
        held = residue + noise * $dist_normal(seed, 0, 1000000) / 1.0e6;

    // Sub-array steps are taken as ideal fractions of the main ones
    assign top = held - step * (real'(ctrl) - MID);

endmodule
