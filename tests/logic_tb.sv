// ----------------------------------------------------------------------------
// logic_tb.sv  self-checking controller testbench around the model
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// Icarus cannot pass a string parameter down to the model, so the parameter
// file is named by a macro (iverilog -DMODEL_PARAMS=...).
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model.params"
`endif

module logic_tb;

    localparam real   PERIOD_NS     = 1000.0;
    localparam real   VOUT_TARGET   = 1.2;
    localparam real   VOUT_LIMIT    = 0.015;
    localparam int    EQ_EDGE       = 15;
    localparam int    RELEASE_EDGE  = 26;
    localparam int    READY_EDGE    = 58;
    localparam int    LAST_EDGE     = 70;

    logic       clk = 1'b0;
    logic       en  = 1'b0;
    real        vin   = 0.0;
    real        vref  = 0.6;
    real        iload = 1.0e-3;
    real        vout;
    logic       ready;
    logic [5:0] trim;

    ldo_model #(`MODEL_PARAMS) dut (
        .clk   (clk),
        .en    (en),
        .vin   (vin),
        .vref  (vref),
        .iload (iload),
        .vout  (vout),
        .ready (ready),
        .trim  (trim)
    );

    // ========================================================================
    // Case
    // ========================================================================

    string name;
    string action;
    int    code;
    real   fraction;
    real   vin_level;
    int    expected_code;
    int    failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("case %s: FAIL %s at %0.3f us", name, what, $realtime/1000.0);
    endtask

    task automatic read_case(input string file, input string wanted);
        int    fd;
        int    count;
        string line;
        string field_name, field_action;
        int    field_code, field_expect;
        real   field_fraction, field_vin;
        bit    found = 0;

        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "cannot open %s", file);
        while (!$feof(fd) && !found) begin
            void'($fgets(line, fd));
            count = $sscanf(line, "%s %s %d %f %f %d", field_name, field_action,
                            field_code, field_fraction, field_vin, field_expect);
            if (count == 6 && field_name == wanted) begin
                name      = field_name;
                action    = field_action;
                code      = field_code;
                fraction  = field_fraction;
                vin_level = field_vin;
                expected_code = field_expect;
                found     = 1;
            end
        end
        $fclose(fd);
        if (!found) $fatal(1, "no case %s in %s", wanted, file);
    endtask

    // offset a fraction of its own step above the cancelling point of a code
    function automatic real placed_offset(input int at_code, input real share);
        int  lower;
        real step;

        lower = (at_code < 63) ? at_code : 62;
        step  = dut.table_value[dut.TRIM_SHIFT][lower + 1] - dut.table_value[dut.TRIM_SHIFT][lower];
        return dut.table_value[dut.TRIM_SHIFT][at_code] + share * step;
    endfunction

    // ========================================================================
    // Clock, 1 MHz, rising at 0.5 us
    // ========================================================================

    initial begin
        #(PERIOD_NS/2);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS/2);
            clk = 1'b0;
            #(PERIOD_NS/2);
        end
    end

    // ========================================================================
    // Sequence monitor
    // ========================================================================
    // Falling edges are counted from the rise of EN and BIAS_OK together. The
    // search must follow the reference timing of the controller, keep each bit
    // as the inverse of its decision and try the next bit at 1.

    logic       enabled;
    int         edge_count   = 0;
    int         searches     = 0;
    int         resets       = 0;
    int         bit_under_test;
    logic [5:0] trial;
    logic [5:0] kept;
    logic       sampled;

    assign enabled = en & dut.bias_ok;

    always @(posedge enabled) begin
        edge_count     = 0;
        bit_under_test = 5;
        kept           = 6'b000000;
        searches++;
    end

    // reset state within 10 ns of losing EN or BIAS_OK
    always @(negedge enabled) begin
        if (searches > 0) begin
            resets++;
            #10;
            if (trim !== 6'd32) fail($sformatf("trim %0d after reset", trim));
            if (dut.ctrl.cal !== 1'b1 || dut.ctrl.eq !== 1'b1 || dut.ctrl.hold !== 1'b1)
                fail("CAL, EQ and HOLD not all high after reset");
            if (ready !== 1'b0 || dut.ctrl.strobe_en !== 1'b0)
                fail("READY or STROBE_EN high after reset");
        end
    end

    // trial code at the latch clock
    always @(posedge clk) begin
        if (enabled && dut.ctrl.strobe_en === 1'b1) begin
            trial = kept | (6'b1 << bit_under_test);
            if (trim !== trial)
                fail($sformatf("trial code %0d for bit %0d, expected %0d", trim, bit_under_test, trial));
        end
    end

    always @(negedge clk) begin
        if (enabled) begin
            sampled = dut.decision;
            #1;
            edge_count++;

            // EQ is released in the second cycle of each bit
            if (edge_count >= EQ_EDGE && edge_count < RELEASE_EDGE) begin
                if (dut.ctrl.eq !== ((edge_count - EQ_EDGE) % 2 == 1))
                    fail($sformatf("EQ %b at edge %0d", dut.ctrl.eq, edge_count));
                if (dut.ctrl.strobe_en !== ((edge_count - EQ_EDGE) % 2 == 0))
                    fail($sformatf("STROBE_EN %b at edge %0d", dut.ctrl.strobe_en, edge_count));
            end else begin
                if (dut.ctrl.strobe_en !== 1'b0)
                    fail($sformatf("STROBE_EN high at edge %0d", edge_count));
                if (dut.ctrl.eq !== (edge_count < EQ_EDGE))
                    fail($sformatf("EQ %b at edge %0d", dut.ctrl.eq, edge_count));
            end

            // bit stored at the end of its strobe cycle
            if (edge_count > EQ_EDGE && edge_count <= RELEASE_EDGE && (edge_count - EQ_EDGE) % 2 == 1) begin
                if (trim[bit_under_test] !== ~sampled)
                    fail($sformatf("bit %0d is %b after decision %b", bit_under_test, trim[bit_under_test], sampled));
                kept[bit_under_test] = ~sampled;
                bit_under_test--;
            end

            if ((dut.ctrl.cal !== (edge_count < RELEASE_EDGE)) || (dut.ctrl.hold !== (edge_count < RELEASE_EDGE)))
                fail($sformatf("CAL %b HOLD %b at edge %0d", dut.ctrl.cal, dut.ctrl.hold, edge_count));
            if (ready !== (edge_count >= READY_EDGE))
                fail($sformatf("READY %b at edge %0d", ready, edge_count));
            if (edge_count < EQ_EDGE && trim !== 6'd32)
                fail($sformatf("trim %0d during the wait", trim));
        end
    end

    // ========================================================================
    // Stimulus
    // ========================================================================

    task automatic ramp(input real from, input real to, input real time_us);
        int steps;

        steps = int'(time_us * 10.0);
        for (int i = 1; i <= steps; i++) begin
            #100;
            vin = from + (to - from) * i / steps;
        end
    endtask

    task automatic wait_edges(input int count);
        repeat (count) @(negedge clk);
        #2;
    endtask

    task automatic wait_ready_and_settle;
        wait (edge_count >= LAST_EDGE);
        #20000;
    endtask

    task automatic check_code;
        if (trim !== 6'(expected_code))
            fail($sformatf("code %0d, expected %0d", trim, expected_code));
    endtask

    task automatic check_output;
        if (code > 0 && code < 63 && (vout > VOUT_TARGET + VOUT_LIMIT || vout < VOUT_TARGET - VOUT_LIMIT))
            fail($sformatf("VOUT %0.4f V after READY", vout));
    endtask

    task automatic power_up;
        ramp(0.0, vin_level, 10.0);
        en = 1'b1;
    endtask

    // returns once the new search has begun counting
    task automatic restart_at(input int at_edge);
        int searches_at_restart;

        wait (edge_count >= at_edge);
        #100;
        en = 1'b0;
        #15000;
        searches_at_restart = searches;
        en = 1'b1;
        wait (searches > searches_at_restart);
    endtask

    string cases;
    string wanted;
    int    searches_before;
    int    resets_before;

    initial begin
        if (!$value$plusargs("cases=%s", cases)) $fatal(1, "no +cases= file");
        if (!$value$plusargs("case=%s", wanted)) $fatal(1, "no +case= name");
        read_case(cases, wanted);

        // the model reads its parameters at time zero
        #1;
        dut.offset_v = placed_offset(code, fraction);
        if (action == "stuck_low")  force dut.decision = 1'b0;
        if (action == "stuck_high") force dut.decision = 1'b1;

        // Icarus cannot switch on a string, hence the chain of compares
        if (action == "calibrate" || action == "stuck_low" || action == "stuck_high") begin
            power_up;
            wait_ready_and_settle;
        end else if (action == "restart_wait" || action == "restart_search") begin
            power_up;
            restart_at(action == "restart_wait" ? 8 : 20);
            wait (edge_count >= 1);
            wait_ready_and_settle;
            if (searches != 2) fail($sformatf("%0d searches, expected 2", searches));
        end else if (action == "restart_ready") begin
            power_up;
            wait_ready_and_settle;
            restart_at(edge_count);
            wait (edge_count >= 1);
            wait_ready_and_settle;
            if (searches != 2) fail($sformatf("%0d searches, expected 2", searches));
        end else if (action == "droop_shallow" || action == "droop_deep") begin
            power_up;
            wait_ready_and_settle;
            searches_before = searches;
            resets_before   = resets;
            ramp(vin_level, action == "droop_shallow" ? 1.25 : 0.5, 10.0);
            #20000;
            ramp(vin, vin_level, 10.0);
            if (action == "droop_shallow") begin
                #100000;
                if (resets != resets_before) fail("reset by a droop to 1.25 V");
            end else begin
                if (resets == resets_before) fail("no reset by a droop to 0.5 V");
                wait (searches > searches_before);
                wait (edge_count >= 1);
                wait_ready_and_settle;
            end
        end else if (action == "en_tied") begin
            en = 1'b1;
            ramp(0.0, vin_level, 100.0);
            wait (searches == 1);
            wait (edge_count >= 1);
            wait_ready_and_settle;
        end else begin
            $fatal(1, "unknown action %s", action);
        end

        if (searches == 0) fail("no search ran");
        check_code;
        if (action == "calibrate" || action.substr(0, 6) == "restart" || action.substr(0, 4) == "droop")
            check_output;

        $display("case %s: %s, code %0d, VOUT %0.4f V, %0d failures",
                 name, failures == 0 ? "pass" : "FAIL", trim, vout, failures);
        $finish;
    end

    // a case that never ends fails
    initial begin
        #2000000;
        fail("time-out at 2 ms");
        $display("case %s: FAIL, %0d failures", name, failures);
        $finish;
    end

endmodule
