// ----------------------------------------------------------------------------
// stage1_array.sv : stage-1 segmented DAC seen at the top plates
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module stage1_array (
    input  real         held,
    input  logic [10:0] ctrl,
    output real         top
);

    import fretta_model_pkg::*;

    // ctrl = {half, b2, b1, b0, seven thermometer segments of 8 units}. The
    // half unit is wired the other way round, so a 1 raises the P plate.
    localparam logic [10:0] SAMPLED = 11'b10000001111;

    real step;
    real half;

    initial begin
        step = parameter_value("stage1_step");
        half = parameter_value("half_unit");
    end

    function automatic real units(input logic [10:0] code);
        real sum;
        sum = 4.0 * code[9] + 2.0 * code[8] + 1.0 * code[7] - half * code[10];
        for (int segment = 0; segment < 7; segment++)
            sum += 8.0 * code[segment];
        return sum;
    endfunction

    // The plates were sampled at mid code with the half unit in
    assign top = held - step * (units(ctrl) - units(SAMPLED));

endmodule
