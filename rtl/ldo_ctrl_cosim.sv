// ----------------------------------------------------------------------------
// ldo_ctrl_cosim.sv  d_cosim wrapper for ldo_ctrl
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// The d_cosim node lists map onto these vectors MSB first:
//   inputs  [clk en bias_ok decision]
//   outputs [t5 t4 t3 t2 t1 t0 cal eq hold strobe_en ready]
module ldo_ctrl_cosim (
    input  logic [3:0]  pins_in,
    output logic [10:0] pins_out
);

    logic [3:0] level = '0;
    logic [1:0] power_on;

    // Icarus gives no reset edge for an enable that is already low at time
    // zero, so the outputs would stay X until the first clock. Enable is
    // forced high and then low in the first picoseconds to give a clean edge.
    initial begin
        #0.001 power_on = 2'b01;
        #0.001 power_on = 2'b10;
        #0.001 power_on = 2'b00;
    end

    // An adc_bridge reports X between its thresholds, and 1-X-0 would count
    // as two falling clock edges. Each input therefore keeps its last known
    // level while it is X.
    for (genvar i = 0; i < 4; i++) begin : filter
        always @(pins_in[i])
            if (pins_in[i] === 1'b0 || pins_in[i] === 1'b1)
                level[i] = pins_in[i];
    end

    ldo_ctrl controller (
        .clk       (level[3]),
        .en        ((level[2] | power_on[0]) & ~power_on[1]),
        .bias_ok   (level[1] | power_on[0]),
        .decision  (level[0]),
        .trim      (pins_out[10:5]),
        .cal       (pins_out[4]),
        .eq        (pins_out[3]),
        .hold      (pins_out[2]),
        .strobe_en (pins_out[1]),
        .ready     (pins_out[0])
    );

endmodule
