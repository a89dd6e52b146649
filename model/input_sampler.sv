// ----------------------------------------------------------------------------
// input_sampler.sv : bootstrapped input switches onto the stage-1 plates
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module input_sampler #(
    parameter integer SEED = 11
) (
    input  logic track,
    input  real  vin,
    output real  held
);

    import fretta_model_pkg::*;

    real    offset;
    real    gain;
    real    second;
    real    third;
    real    capacitance;
    real    kelvin;
    real    noise;
    real    scale;
    integer seed = SEED;

    initial begin
        scale       = parameter_value("noise_scale");
        offset      = parameter_value("sampling_offset");
        gain        = parameter_value("sampling_gain");
        second      = parameter_value("switch_k2");
        third       = parameter_value("switch_k3");
        capacitance = parameter_value("stage1_capacitance");
        kelvin      = parameter_value("temperature");
        noise       = scale * $sqrt(2.0 * BOLTZMANN * kelvin / capacitance);
        held        = 0.0;
    end

    // Held plate voltage, referred to the plates after the final DAC update,
    // so that the top-plate junctions' share of the transfer sits in k2 and k3
    function automatic real transfer(input real v);
        return offset + gain * (v + second * v * v + third * v * v * v);
    endfunction

    // Differential kT/C of both plates, drawn once a sample
    always @(negedge track)
        held = transfer(vin) + noise * $dist_normal(seed, 0, 1000000) / 1.0e6;

    always @(posedge track)
        held = transfer(vin);

endmodule
