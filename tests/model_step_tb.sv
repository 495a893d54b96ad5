// ----------------------------------------------------------------------------
// model_step_tb.sv  model under the 0.1 to 20 mA load step
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// The loop starts released at its DC point with code 100000, as the
// transistor bench does from its operating point, so no calibration runs.
module model_step_tb;

    parameter real STEP_NS = 1.0;

    logic       clk = 1'b0;
    logic       en  = 1'b0;
    real        vin, vref, iload, vout;
    logic       ready;
    logic [5:0] trim;
    string      params, waveform;
    integer     file;

    ldo_model #(.PARAMS("model.params"), .STEP_NS(STEP_NS)) dut (
        .clk(clk), .en(en), .vin(vin), .vref(vref), .iload(iload),
        .vout(vout), .ready(ready), .trim(trim)
    );

    // load, 100 ns edges
    function automatic real load_at(input real t_ns);
        if (t_ns < 10e3)
            return 0.1e-3;
        if (t_ns < 10.1e3)
            return 0.1e-3 + (t_ns - 10e3) / 100.0 * 19.9e-3;
        if (t_ns < 100e3)
            return 20e-3;
        if (t_ns < 100.1e3)
            return 20e-3 - (t_ns - 100e3) / 100.0 * 19.9e-3;
        return 0.1e-3;
    endfunction

    always #500 clk = ~clk;

    initial begin
        if (!$value$plusargs("vin=%f", vin)) begin
            $display("model_step_tb: +vin= is missing");
            $finish(1);
        end
        if (!$value$plusargs("waveform=%s", waveform))
            waveform = "model_step.txt";
        vref  = 0.6;
        iload = load_at(0.0);

        // released controls, code 100000
        force dut.cal       = 1'b0;
        force dut.eq        = 1'b0;
        force dut.hold      = 1'b0;
        force dut.strobe_en = 1'b0;
        force dut.ready     = 1'b1;
        force dut.trim      = 6'b100000;

        #0.5;
        dut.start_settled(iload);
        file = $fopen(waveform, "w");
        while ($realtime < 310e3) begin
            #10;
            iload = load_at($realtime);
            $fdisplay(file, "%.6e %.9f", $realtime * 1e-9, vout);
        end
        $fclose(file);
        $finish;
    end

endmodule
