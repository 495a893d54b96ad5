// ----------------------------------------------------------------------------
// ldo_ctrl.sv  start-up offset calibration controller
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// Every flop runs on the falling edge of clk. The latch is clocked by the
// CLK-high phase, so it fires in the middle of the strobe cycle, half a cycle
// after EQ is released, and its decision is sampled at the cycle's end.
module ldo_ctrl #(
    parameter int WAIT_CYCLES  = 12,
    parameter int READY_CYCLES = 32
) (
    input  logic       clk,
    input  logic       en,
    input  logic       bias_ok,
    input  logic       decision,
    output logic [5:0] trim,
    output logic       cal,
    output logic       eq,
    output logic       hold,
    output logic       strobe_en,
    output logic       ready
);

    typedef enum logic [1:0] {
        WAIT   = 2'd0,
        SEARCH = 2'd1,
        SETTLE = 2'd2,
        DONE   = 2'd3
    } phase_t;

    localparam logic [5:0] MID_SCALE = 6'b100000;

    logic       enable_n;
    logic [1:0] sync;
    logic       active;
    phase_t     phase;
    logic [5:0] count;
    logic [2:0] index;
    logic       strobe_cycle;

    // reset synchroniser
    assign enable_n = ~(en & bias_ok);

    always_ff @(negedge clk or posedge enable_n) begin
        if (enable_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};
    end

    assign active = sync[1];

    // sequencer
    always_ff @(negedge clk or negedge active) begin
        if (!active) begin
            phase        <= WAIT;
            count        <= '0;
            index        <= 3'd5;
            strobe_cycle <= 1'b0;
            trim         <= MID_SCALE;
            cal          <= 1'b1;
            eq           <= 1'b1;
            hold         <= 1'b1;
            strobe_en    <= 1'b0;
            ready        <= 1'b0;
        end else begin
            case (phase)
                // The MSB trial code equals the reset code, so the wait also
                // serves as the first EQ cycle of the MSB.
                WAIT: begin
                    if (count == 6'(WAIT_CYCLES - 1)) begin
                        phase <= SEARCH;
                        count <= '0;
                    end else begin
                        count <= count + 6'd1;
                    end
                end

                SEARCH: begin
                    if (!strobe_cycle) begin
                        eq           <= 1'b0;
                        strobe_en    <= 1'b1;
                        strobe_cycle <= 1'b1;
                    end else begin
                        trim[index]  <= ~decision;
                        strobe_en    <= 1'b0;
                        strobe_cycle <= 1'b0;
                        if (index == 3'd0) begin
                            phase <= SETTLE;
                            cal   <= 1'b0;
                            hold  <= 1'b0;
                        end else begin
                            index            <= index - 3'd1;
                            trim[index - 1]  <= 1'b1;
                            eq               <= 1'b1;
                        end
                    end
                end

                // fixed wait for the output to rise
                SETTLE: begin
                    if (count == 6'(READY_CYCLES - 1)) begin
                        phase <= DONE;
                        ready <= 1'b1;
                    end else begin
                        count <= count + 6'd1;
                    end
                end

                DONE: ;
            endcase
        end
    end

endmodule
