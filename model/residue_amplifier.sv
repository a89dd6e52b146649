// ----------------------------------------------------------------------------
// residue_amplifier.sv : charge-transfer residue amplifier
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module residue_amplifier #(
    parameter integer SEED = 31
) (
    input  logic amp,
    input  real  residue,
    output real  out
);

    import fretta_model_pkg::*;

    real    settled_gain;
    real    settle_error;
    real    offset;
    real    noise;
    real    scale;
    integer seed = SEED;

    initial begin
        scale        = parameter_value("noise_scale");
        settled_gain = parameter_value("amp_gain");
        settle_error = parameter_value("amp_settle_error");
        offset       = parameter_value("amp_offset");
        noise        = scale * parameter_value("amp_noise");
        out          = 0.0;
    end

    // amp_gain is C1 over Cf with the finite open-loop gain, as the settled
    // output gives it. The output is set when S1 closes to the value it
    // reaches when S2 opens 1 us later.
    always @(posedge amp)
        out = settled_gain * (1.0 - settle_error) * (residue + offset)
              + noise * $dist_normal(seed, 0, 1000000) / 1.0e6;

endmodule
