// ----------------------------------------------------------------------------
// logic_reset_tb.sv  ldo_ctrl from unknown power-up through reset
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// Two controllers start with every input unknown. The first is reset with
// EN and BIAS_OK low, the second with EN tied high and only BIAS_OK low, as
// at power-on. DECISION stays unknown until the latch is first strobed,
// because the latch powers up in either state.
module logic_reset_tb;

    localparam real PERIOD       = 1000.0;
    localparam int  RESET_CYCLES = 10;
    localparam int  MAX_CYCLES   = 400;
    localparam int  DUTS         = 2;

    logic             clk = 1'bx;
    logic [DUTS-1:0]  en = 'x;
    logic [DUTS-1:0]  bias_ok = 'x;
    logic [DUTS-1:0]  decision = 'x;
    logic [5:0]       trim [DUTS];
    logic [DUTS-1:0]  cal, eq, hold, strobe_en, ready;
    logic [5:0]       target [DUTS] = '{6'd37, 6'd26};

    int unknown_outputs       = 0;
    int unknown_after_release = 0;
    int wrong_codes           = 0;
    int missing_ready         = 0;
    bit checking              = 0;
    int cycles                = 0;

    for (genvar i = 0; i < DUTS; i++) begin : dut
        ldo_ctrl controller (
            .clk       (clk),
            .en        (en[i]),
            .bias_ok   (bias_ok[i]),
            .decision  (decision[i]),
            .trim      (trim[i]),
            .cal       (cal[i]),
            .eq        (eq[i]),
            .hold      (hold[i]),
            .strobe_en (strobe_en[i]),
            .ready     (ready[i])
        );

        // Latch model. It fires on the rising edge while STROBE_EN is high
        // and holds its decision until the next strobe. A higher code lowers
        // the offset, so a code above the target reads as 1.
        always @(posedge clk)
            if (strobe_en[i] === 1'b1)
                decision[i] <= #5 (trim[i] > target[i]);
    end

    // ========================================================================
    // Checks
    // ========================================================================

    function automatic int unknown_bits(int i);
        logic [10:0] outputs = {trim[i], cal[i], eq[i], hold[i], strobe_en[i], ready[i]};
        int count = 0;
        for (int bit_index = 0; bit_index < 11; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                count++;
        return count;
    endfunction

    always @(clk) begin
        if (checking)
            for (int i = 0; i < DUTS; i++)
                unknown_after_release += unknown_bits(i);
    end

    task automatic wait_cycles(int count);
        repeat (count) begin
            @(negedge clk);
            cycles++;
        end
    endtask

    task automatic wait_ready(int i);
        while (ready[i] !== 1'b1) begin
            if (cycles >= MAX_CYCLES) begin
                $display("logic_reset: READY of controller %0d not seen within %0d cycles", i, MAX_CYCLES);
                missing_ready++;
                return;
            end
            wait_cycles(1);
        end
        if (trim[i] !== target[i]) begin
            $display("logic_reset: controller %0d found code %0d, expected %0d", i, trim[i], target[i]);
            wrong_codes++;
        end
    endtask

    // ========================================================================
    // Sequence
    // ========================================================================

    initial begin
        // power-up, every input unknown
        #(3.3 * PERIOD);
        clk = 1'b0;
        fork
            forever #(PERIOD / 2) clk = ~clk;
        join_none

        // reset with the clock running
        #(2.2 * PERIOD);
        en      = 2'b10;
        bias_ok = 2'b00;
        wait_cycles(RESET_CYCLES);
        #(PERIOD / 4);
        for (int i = 0; i < DUTS; i++)
            unknown_outputs += unknown_bits(i);
        checking = 1;

        // release: BIAS_OK first, then EN of the first controller
        bias_ok = 2'b11;
        wait_cycles(3);
        #(PERIOD / 4);
        en[0] = 1'b1;
        for (int i = 0; i < DUTS; i++)
            wait_ready(i);
        wait_cycles(5);

        // restart of the first controller by EN alone
        #(PERIOD / 3);
        en[0] = 1'b0;
        wait_cycles(15);
        en[0] = 1'b1;
        wait_ready(0);
        wait_cycles(5);

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("unknown_after_release = %0d", unknown_after_release);
        $display("wrong_codes = %0d", wrong_codes);
        $display("missing_ready = %0d", missing_ready);
        $display("cycles = %0d", cycles);
        $finish;
    end

endmodule
