// ----------------------------------------------------------------------------
// model_error_tb.sv  model output error over load after start-up
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// +vin=V            input, held from time zero
// +untrimmed        loop released at code 100000, no calibration
// +offset=V         amplifier offset written before EN
// +heavy            adds a 20 mA level
// +only=K           reads load level K alone
// +plateau_us=N     time at each load, in place of the table below
module model_error_tb;

    parameter real STEP_NS = 1.0;

    localparam int LEVELS = 6;

    logic       clk = 1'b0;
    logic       en  = 1'b0;
    real        vin, vref, iload, vout;
    logic       ready;
    logic [5:0] trim;

    real    loads [LEVELS] = '{50e-6, 200e-6, 1e-3, 5e-3, 10e-3, 20e-3};

    // Time at each load in us. Every segment is open from about 1 mA, and
    // the 5 to 20 mA levels settle with Rz Cs within 40 us. At 1 mA the last
    // segment can stay closed near its opening point, and that level waits
    // for Rz (Cs + C3). Below 0.25 mA every segment is on the plate, so the
    // light levels wait as long as before.
    real    plateaus [LEVELS] = '{300.0, 300.0, 150.0, 60.0, 60.0, 60.0};

    real    offset, plateau, early, late, level, worst, drift;
    integer levels, first;

    ldo_model #(.PARAMS("model.params"), .STEP_NS(STEP_NS)) dut (
        .clk(clk), .en(en), .vin(vin), .vref(vref), .iload(iload),
        .vout(vout), .ready(ready), .trim(trim)
    );

    always #500 clk = ~clk;

    // mean of VOUT over a window, sampled every 10 ns
    task automatic average(input real window_ns, output real mean);
        real sum;
        integer n;
        sum = 0.0;
        n = 0;
        repeat (int'(window_ns / 10.0)) begin
            #10;
            sum += vout;
            n++;
        end
        mean = sum / n;
    endtask

    initial begin
        if (!$value$plusargs("vin=%f", vin)) begin
            $display("model_error_tb: +vin= is missing");
            $finish(1);
        end
        if ($value$plusargs("plateau_us=%f", plateau))
            foreach (plateaus[k])
                plateaus[k] = plateau;
        levels = $test$plusargs("heavy") ? LEVELS : LEVELS - 1;
        first  = 0;
        if ($value$plusargs("only=%d", first))
            levels = first + 1;
        vref  = 0.6;
        iload = loads[first];

        if ($test$plusargs("untrimmed")) begin
            force dut.cal       = 1'b0;
            force dut.eq        = 1'b0;
            force dut.hold      = 1'b0;
            force dut.strobe_en = 1'b0;
            force dut.ready     = 1'b1;
            force dut.trim      = 6'b100000;
            #0.5;
            dut.start_settled(iload);
        end else begin
            #0.5;
            if ($value$plusargs("offset=%f", offset))
                dut.offset_v = offset;
            #10e3;
            en = 1'b1;
            wait (ready);
        end

        worst = 0.0;
        drift = 0.0;
        for (int k = first; k < levels; k++) begin
            iload = loads[k];
            #((plateaus[k] - 15.0) * 1e3);
            average(5e3, early);
            average(5e3, level);
            average(5e3, late);
            level = (early + level + late) / 3.0;
            $display("load_ua = %.1f vout_v = %.6f drift_mv_per_10us = %.6f", loads[k] * 1e6, level,
                     $abs(late - early) * 1e3);
            if ($abs(level - 1.2) > worst)
                worst = $abs(level - 1.2);
            if ($abs(late - early) > drift)
                drift = $abs(late - early);
        end
        $display("trim_code = %0d", trim);
        $display("residual_offset_mv = %.6f", dut.residual_offset() * 1e3);
        $display("error_mv = %.6f", worst * 1e3);
        $display("drift_mv_per_10us = %.6f", drift * 1e3);
        $finish;
    end

endmodule
