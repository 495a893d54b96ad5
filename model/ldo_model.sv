// ----------------------------------------------------------------------------
// ldo_model.sv  real-number model of the Donbia regulator
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// controller instance: ctrl
// latch decision: decision
// power-on detector: bias_ok
// amplifier input offset (V): offset_v
module ldo_model #(
    parameter string PARAMS  = "model.params",
    parameter real   STEP_NS = 1.0
) (
    input  logic       clk,
    input  logic       en,
    input  real        vin,     // V
    input  real        vref,    // V
    input  real        iload,   // A, drawn from VOUT
    output real        vout,    // V
    output logic       ready,
    output logic [5:0] trim
);

    // ========================================================================
    // Parameters from the block benches
    // ========================================================================

    localparam int TABLES         = 14;
    localparam int TABLE_SIZE     = 128;
    localparam int TRIM_SHIFT     = 0;
    localparam int RESIDUE        = 1;
    localparam int SOURCE         = 2;
    localparam int SINK           = 3;
    localparam int GATE           = 4;
    localparam int PULL_DOWN      = 5;
    localparam int GATE_CAP       = 6;
    localparam int CAP_LEVEL      = 7;
    localparam int DRIVE_OFFSET   = 8;
    localparam int SEGMENT_CAP    = 9;
    localparam int SEGMENT_OPEN   = 10;
    localparam int SEGMENT_CLOSE  = 11;
    localparam int SEGMENT_CHARGE = 12;
    localparam int SEGMENT_TRIP   = 13;
    localparam int SEGMENTS       = 3;

    real    table_value [TABLES][TABLE_SIZE];
    real    table_start [TABLES];
    real    table_step  [TABLES];
    int     table_points[TABLES];

    real offset_v;
    real thermal_voltage;
    real threshold_drop;
    real fit_input;

    localparam int SCALARS = 35;
    int scalars_read = 0;
    real transconductance;
    real ea_capacitance;
    real fb_capacitance;
    real zero_resistance;
    real plate_capacitance;
    real drive_transconductance;
    real drive_source_limit;
    real drive_sink_limit;
    real plate_hold_resistance;
    real plate_hold_drop;
    real eq_conductance;
    real pass_scale;
    real pass_threshold;
    real pass_slope;
    real pass_modulation;
    real pass_mobility;
    real pass_dibl;
    real pass_saturation;
    real pull_up_fixed;
    real pull_up_ratio;
    real hold_conductance;
    real follower_slope;
    real divider_ratio;
    real divider_upper;
    real divider_lower;
    real feedforward_capacitance;
    real bias_ok_rising;
    real bias_ok_falling;
    real latch_offset;
    real output_capacitance;
    real output_esr;

    function automatic int table_index(input string key);
        if (key == "trim_shift")          return TRIM_SHIFT;
        if (key == "residue")             return RESIDUE;
        if (key == "source")              return SOURCE;
        if (key == "sink")                return SINK;
        if (key == "gate")                return GATE;
        if (key == "pull_down")           return PULL_DOWN;
        if (key == "gate_cap")            return GATE_CAP;
        if (key == "cap_level")           return CAP_LEVEL;
        if (key == "drive_offset")        return DRIVE_OFFSET;
        if (key == "segment_capacitance") return SEGMENT_CAP;
        if (key == "segment_open")        return SEGMENT_OPEN;
        if (key == "segment_close")       return SEGMENT_CLOSE;
        if (key == "segment_charge")      return SEGMENT_CHARGE;
        if (key == "segment_trip")        return SEGMENT_TRIP;
        return -1;
    endfunction

    function automatic bit is_number(input string text);
        if (text.len() == 0)
            return 0;
        for (int k = 0; k < text.len(); k++)
            if (text[k] < "0" || text[k] > "9")
                return 0;
        return 1;
    endfunction

    task automatic set_scalar(input string name, input real value);
        scalars_read++;
        if      (name == "offset")                  offset_v = value;
        else if (name == "thermal_voltage")         thermal_voltage = value;
        else if (name == "threshold_drop")          threshold_drop = value;
        else if (name == "fit_input")               fit_input = value;
        else if (name == "transconductance")        transconductance = value;
        else if (name == "ea_capacitance")          ea_capacitance = value;
        else if (name == "fb_capacitance")          fb_capacitance = value;
        else if (name == "zero_resistance")         zero_resistance = value;
        else if (name == "plate_capacitance")       plate_capacitance = value;
        else if (name == "drive_transconductance")  drive_transconductance = value;
        else if (name == "drive_source_limit")      drive_source_limit = value;
        else if (name == "drive_sink_limit")        drive_sink_limit = value;
        else if (name == "plate_hold_resistance")   plate_hold_resistance = value;
        else if (name == "plate_hold_drop")         plate_hold_drop = value;
        else if (name == "eq_conductance")          eq_conductance = value;
        else if (name == "pass_scale")              pass_scale = value;
        else if (name == "pass_threshold")          pass_threshold = value;
        else if (name == "pass_slope")              pass_slope = value;
        else if (name == "pass_modulation")         pass_modulation = value;
        else if (name == "pass_mobility")           pass_mobility = value;
        else if (name == "pass_dibl")               pass_dibl = value;
        else if (name == "pass_saturation")         pass_saturation = value;
        else if (name == "pull_up_fixed")           pull_up_fixed = value;
        else if (name == "pull_up_ratio")           pull_up_ratio = value;
        else if (name == "hold_conductance")        hold_conductance = value;
        else if (name == "follower_slope")          follower_slope = value;
        else if (name == "divider_ratio")           divider_ratio = value;
        else if (name == "divider_upper")           divider_upper = value;
        else if (name == "divider_lower")           divider_lower = value;
        else if (name == "feedforward_capacitance") feedforward_capacitance = value;
        else if (name == "bias_ok_rising")          bias_ok_rising = value;
        else if (name == "bias_ok_falling")         bias_ok_falling = value;
        else if (name == "latch_offset")            latch_offset = value;
        else if (name == "output_capacitance")      output_capacitance = value;
        else if (name == "output_esr")              output_esr = value;
        else                                        scalars_read--;
    endtask

    // A table is written as KEY_start, KEY_step, KEY_points and KEY_N.
    task automatic read_params();
        integer file, count, cut, slot;
        string  name, key, field;
        real    value;

        file = $fopen(PARAMS, "r");
        if (file == 0) begin
            $display("ldo_model: cannot open %s", PARAMS);
            $finish(1);
        end
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count == 2) begin
                cut = -1;
                for (int k = name.len() - 1; k > 0 && cut < 0; k--)
                    if (name[k] == "_")
                        cut = k;
                slot = -1;
                if (cut > 0) begin
                    key   = name.substr(0, cut - 1);
                    field = name.substr(cut + 1, name.len() - 1);
                    slot = table_index(key);
                end
                if (slot >= 0 && field == "start")
                    table_start[slot] = value;
                else if (slot >= 0 && field == "step")
                    table_step[slot] = value;
                else if (slot >= 0 && field == "points")
                    table_points[slot] = int'(value);
                else if (slot >= 0 && is_number(field) && field.atoi() < TABLE_SIZE)
                    table_value[slot][field.atoi()] = value;
                else
                    set_scalar(name, value);
            end
        end
        $fclose(file);

        // a parameter missing from the file would leave its value at zero
        if (scalars_read != SCALARS) begin
            $display("ldo_model: %0d of %0d parameters in %s", scalars_read, SCALARS, PARAMS);
            $finish(1);
        end
        for (int slot = 0; slot < TABLES; slot++)
            if (table_points[slot] < 1) begin
                $display("ldo_model: a table is missing from %s", PARAMS);
                $finish(1);
            end
        for (int slot = SEGMENT_CAP; slot <= SEGMENT_TRIP; slot++)
            if (table_points[slot] != SEGMENTS) begin
                $display("ldo_model: %s must give %0d segments", PARAMS, SEGMENTS);
                $finish(1);
            end
    endtask

    // ========================================================================
    // Helpers
    // ========================================================================

    // linear on a uniform grid, held at both ends
    function real lookup(input int slot, input real x);
        real    position, fraction;
        integer index;
        position = (x - table_start[slot]) / table_step[slot];
        if (position <= 0.0)
            return table_value[slot][0];
        if (position >= table_points[slot] - 1)
            return table_value[slot][table_points[slot] - 1];
        index    = int'($floor(position));
        fraction = position - index;
        return table_value[slot][index] + fraction * (table_value[slot][index + 1] - table_value[slot][index]);
    endfunction

    // gate capacitance on its few load points, GATE falling with load
    function real gate_capacitance(input real level);
        integer last;
        real    fraction;
        last = table_points[GATE_CAP] - 1;
        if (level >= table_value[CAP_LEVEL][0])
            return table_value[GATE_CAP][0];
        for (int k = 0; k < last; k++)
            if (level >= table_value[CAP_LEVEL][k + 1]) begin
                fraction = (table_value[CAP_LEVEL][k] - level) / (table_value[CAP_LEVEL][k] - table_value[CAP_LEVEL][k + 1]);
                return table_value[GATE_CAP][k] + fraction * (table_value[GATE_CAP][k + 1] - table_value[GATE_CAP][k]);
            end
        return table_value[GATE_CAP][last];
    endfunction

    function real softplus(input real x);
        if (x > 40.0)
            return x;
        if (x < -40.0)
            return $exp(x);
        return $ln(1.0 + $exp(x));
    endfunction

    function real tanh(input real x);
        real e;
        if (x > 20.0)
            return 1.0;
        if (x < -20.0)
            return -1.0;
        e = $exp(2.0 * x);
        return (e - 1.0) / (e + 1.0);
    endfunction

    // pass device, forward minus reverse inversion charge
    function real pass_current(input real source_gate, input real source_drain);
        real forward_arg, reverse_arg, forward, reverse, overdrive;
        forward_arg = (source_gate - pass_threshold + pass_dibl * source_drain) / (pass_slope * thermal_voltage);
        reverse_arg = forward_arg - source_drain / (pass_saturation * thermal_voltage);
        forward     = softplus(forward_arg / 2.0);
        reverse     = softplus(reverse_arg / 2.0);
        overdrive   = 2.0 * pass_slope * thermal_voltage * forward;
        return pass_scale * (forward * forward - reverse * reverse) * (1.0 + pass_modulation * source_drain)
               / (1.0 + pass_mobility * overdrive);
    endfunction

    // ========================================================================
    // Controller and latch
    // ========================================================================

    logic bias_ok;
    logic latch_state;
    wire  decision = latch_state;
    logic cal, eq, hold, strobe_en;

    ldo_ctrl ctrl (
        .clk       (clk),
        .en        (en),
        .bias_ok   (bias_ok),
        .decision  (decision),
        .trim      (trim),
        .cal       (cal),
        .eq        (eq),
        .hold      (hold),
        .strobe_en (strobe_en),
        .ready     (ready)
    );

    // ========================================================================
    // State
    // ========================================================================

    real  ea;                     // EA_OUT
    real  plate;                  // Cz plate, Cs and the closed segments
    real  drive;                  // follower of the plate, the open segments
    logic segment_open[SEGMENTS]; // segment off the plate, on drive
    real  comparator[SEGMENTS];   // comparator node, 0 closed to 1 open
    real  gate;                   // GATE
    real  fb;                     // FB
    real  cap_voltage;            // output capacitor, behind its ESR

    real threshold, hold_level, pass_now, cap_current, step_s;

    always @(posedge clk)
        if (strobe_en)
            latch_state <= (ea - threshold - latch_offset) > 0.0;

    // The residue table is taken at the fitting input. It follows THRESHOLD,
    // which sits a fixed drop below VIN, so it is read at the same distance
    // from THRESHOLD at any other input.
    function automatic real residue(input real level);
        return lookup(RESIDUE, level + fit_input - vin);
    endfunction

    // input offset that the held code leaves, V
    function automatic real residual_offset();
        return offset_v - table_value[TRIM_SHIFT][trim];
    endfunction

    // ========================================================================
    // Compensation
    // ========================================================================
    // Cz is Cs plus three segments. Each segment opens above its own pass
    // current and closes again below a lower one. The plate holds Cs and the
    // closed segments on Rz out of CAL and on the copy until READY,
    //   C_closed dVp/dt = (V_EA - Vp) / Rz + (V_hold - Vp) / R_hold,
    // and an open segment sits on drive, the follower of the plate, whose
    // input takes no current,
    //   C_open dVd/dt = I_lim tanh(gm (Vp + V_os(Vp) - Vd) / I_lim).
    // A segment shares its charge with the node that it joins at each
    // switching.
    //
    // Each comparator node integrates the replica current less its sink,
    // dx/dt = (I_pass - I_sw) / Q between its rails, and switches where x
    // crosses its trip point. I_sw is the opening point while the segment
    // is closed and the closing point while it is open.

    function automatic real closed_capacitance();
        real total;
        total = plate_capacitance;
        for (int k = 0; k < SEGMENTS; k++)
            if (!segment_open[k])
                total += table_value[SEGMENT_CAP][k];
        return total;
    endfunction

    function automatic real open_capacitance();
        real total;
        total = 0.0;
        for (int k = 0; k < SEGMENTS; k++)
            if (segment_open[k])
                total += table_value[SEGMENT_CAP][k];
        return total;
    endfunction

    // level that the follower settles to at this plate
    function automatic real drive_target();
        return plate + lookup(DRIVE_OFFSET, plate);
    endfunction

    // follower current I_lim tanh(gm x / I_lim) and its slope at error x
    task automatic drive_follower(input real error, output real current, output real conductance);
        real limit, share;
        limit       = error >= 0.0 ? drive_source_limit : drive_sink_limit;
        share       = tanh(drive_transconductance * error / limit);
        current     = limit * share;
        conductance = drive_transconductance * (1.0 - share * share);
    endtask

    // open or close each segment on the pass current of the last step
    task automatic switch_segments();
        logic opens;
        real  switch_point, part, held;
        for (int k = 0; k < SEGMENTS; k++) begin
            switch_point  = table_value[segment_open[k] ? SEGMENT_CLOSE : SEGMENT_OPEN][k];
            comparator[k] += step_s * (pass_now - switch_point) / table_value[SEGMENT_CHARGE][k];
            if (comparator[k] < 0.0)
                comparator[k] = 0.0;
            if (comparator[k] > 1.0)
                comparator[k] = 1.0;
            opens = comparator[k] > table_value[SEGMENT_TRIP][k];
            if (opens != segment_open[k]) begin
                part = table_value[SEGMENT_CAP][k];
                if (opens) begin
                    held  = open_capacitance();
                    drive = (held * drive + part * plate) / (held + part);
                end else begin
                    held  = closed_capacitance();
                    plate = (held * plate + part * drive) / (held + part);
                end
                segment_open[k] = opens;
            end
        end
    endtask

    // DC point at a load with the controls released and the code held. The
    // testbench calls it where the transistor bench starts from its operating
    // point.
    task automatic start_settled(input real load);
        real low, high, middle, net_offset;
        net_offset = offset_v - table_value[TRIM_SHIFT][trim];
        vout = vref / divider_ratio;
        for (int pass_round = 0; pass_round < 20; pass_round++) begin
            low = 0.0;
            high = vin;
            for (int k = 0; k < 60; k++) begin
                middle = (low + high) / 2.0;
                if (pass_current(vin - middle, vin - vout) > load + vout / (divider_upper + divider_lower))
                    low = middle;
                else
                    high = middle;
            end
            gate = (low + high) / 2.0;
            low = 0.0;
            high = vin;
            for (int k = 0; k < 60; k++) begin
                middle = (low + high) / 2.0;
                if (lookup(GATE, middle) < gate)
                    low = middle;
                else
                    high = middle;
            end
            ea   = (low + high) / 2.0;
            fb   = vref + net_offset + residue(ea);
            vout = fb / divider_ratio;
        end
        // Open segments rest at the follower's level. The load has risen to
        // its level, so each segment is open above its opening point.
        pass_now = pass_current(vin - gate, vin - vout);
        for (int k = 0; k < SEGMENTS; k++) begin
            segment_open[k] = pass_now > table_value[SEGMENT_OPEN][k];
            comparator[k]   = segment_open[k] ? 1.0 : 0.0;
        end
        plate       = ea;
        drive       = drive_target();
        cap_voltage = vout;
        threshold   = vin - threshold_drop;
    endtask

    // ========================================================================
    // Integration
    // ========================================================================
    // Each node takes one semi-implicit Euler step: its own conductance is
    // taken at the new voltage, so the step stays stable wherever it is short
    // against the node's time constant.

    initial begin
        bias_ok     = 1'b0;
        latch_state = 1'b0;
        read_params();
        step_s      = STEP_NS * 1e-9;
        ea          = 0.0;
        plate       = 0.0;
        drive       = 0.0;
        pass_now    = 0.0;
        foreach (segment_open[k]) begin
            segment_open[k] = 1'b0;
            comparator[k]   = 0.0;
        end
        gate        = 0.0;
        fb          = 0.0;
        cap_voltage = 0.0;
        vout        = 0.0;
        threshold   = 0.0;
        forever begin
            #(STEP_NS);
            integrate();
        end
    end

    task integrate();
        real net_offset, input_diff, amp_drive, source_limit, sink_limit, amp_current;
        real network_g, equalizer_g, hold_g, capacitance, node_charge;
        real follower_current, follower_g;
        real gate_target, pull_up, follower, buffer_current, buffer_g, sink_max;
        real vout_old, upper_g, lower_g;

        // power-on detector
        if (!bias_ok && vin > bias_ok_rising)
            bias_ok = 1'b1;
        else if (bias_ok && vin < bias_ok_falling)
            bias_ok = 1'b0;

        threshold  = vin - threshold_drop;
        hold_level = vin - plate_hold_drop;

        // error amplifier
        net_offset   = offset_v - table_value[TRIM_SHIFT][trim];
        input_diff   = (cal ? 0.0 : fb - vref) - net_offset;
        amp_drive    = transconductance * (input_diff - residue(ea));
        source_limit = lookup(SOURCE, ea);
        sink_limit   = lookup(SINK, ea);
        if (amp_drive >= 0.0)
            amp_current = source_limit > 1e-12 ? source_limit * tanh(amp_drive / source_limit) : 0.0;
        else
            amp_current = sink_limit > 1e-12 ? sink_limit * tanh(amp_drive / sink_limit) : 0.0;

        network_g   = cal ? 0.0 : 1.0 / zero_resistance;
        equalizer_g = eq ? eq_conductance : 0.0;
        hold_g      = ready ? 0.0 : 1.0 / plate_hold_resistance;

        // EA_OUT
        node_charge = ea_capacitance * ea + step_s * (amp_current + network_g * plate + equalizer_g * threshold);
        ea          = node_charge / (ea_capacitance + step_s * (network_g + equalizer_g));
        if (ea < 0.0)
            ea = 0.0;
        if (ea > vin)
            ea = vin;

        // segments
        switch_segments();

        // plate on Rz, and on the copy until READY
        capacitance = closed_capacitance();
        node_charge = capacitance * plate + step_s * (network_g * ea + hold_g * hold_level);
        plate       = node_charge / (capacitance + step_s * (network_g + hold_g));

        // open segments on the follower
        capacitance = open_capacitance();
        if (capacitance > 0.0) begin
            drive_follower(drive_target() - drive, follower_current, follower_g);
            drive = drive + step_s * follower_current / (capacitance + step_s * follower_g);
        end else begin
            drive = drive_target();
        end

        // buffer
        pass_now    = pass_current(vin - gate, vin - vout);
        pull_up     = pull_up_fixed + pass_now / pull_up_ratio;
        gate_target = lookup(GATE, ea);
        capacitance = gate_capacitance(gate);
        if (hold) begin
            buffer_current = pull_up + hold_conductance * (vin - gate);
            buffer_g       = hold_conductance;
        end else begin
            follower       = $exp((gate - gate_target) / follower_slope);
            buffer_current = pull_up * (1.0 - follower);
            buffer_g       = pull_up * follower / follower_slope;
            sink_max       = lookup(PULL_DOWN, gate);
            if (buffer_current < -sink_max) begin
                buffer_current = -sink_max;
                buffer_g       = 0.0;
            end
        end
        gate = gate + step_s * buffer_current / (capacitance + step_s * buffer_g);
        if (gate < 0.0)
            gate = 0.0;
        if (gate > vin)
            gate = vin;

        // pass device, output capacitor and ESR
        vout_old    = vout;
        pass_now    = pass_current(vin - gate, vin - vout);
        cap_current = pass_now - iload - (vout - fb) / divider_upper;
        cap_voltage = cap_voltage + step_s * cap_current / output_capacitance;
        vout        = cap_voltage + output_esr * cap_current;

        // divider with its feedforward capacitor
        upper_g     = 1.0 / divider_upper;
        lower_g     = 1.0 / divider_lower;
        node_charge = (feedforward_capacitance + fb_capacitance) * fb
                      + feedforward_capacitance * (vout - vout_old) + step_s * upper_g * vout;
        fb          = node_charge / (feedforward_capacitance + fb_capacitance + step_s * (upper_g + lower_g));
    endtask

endmodule
