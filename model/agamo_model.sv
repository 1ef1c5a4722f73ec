`timescale 1ns / 1fs

// The input is piecewise linear: vin and vin_slope (V/ns) hold from the time of their last change,
// so a bench gives a step with a zero slope and a sine as short chords. vin is the source's open
// voltage, which reaches the comparators through INPUT_OHM into the array's input capacitance.
module agamo_model #(
    parameter PARAMETERS = "model_parameters.txt",
    parameter TAPS = "model_taps.txt",
    parameter real INPUT_OHM = 50.0
) (
    input  logic       clk,
    input  logic       pd,
    input  real        vin,
    input  real        vin_slope,
    output logic [5:0] code
);

    localparam int SLICES = 63;
    localparam int UNITS = 64;
    localparam real REFP = 1.3;
    localparam real REFN = 0.8;
    localparam real SOURCE_OHM = 50.0;
    localparam real UNIT_OHM = 31.3;
    localparam int HISTORY = 64;
    localparam int MODES = 6;
    localparam real PI = 3.14159265358979323846;
    // tap shares tabulated over the input range, 1 mV apart
    localparam real TABLE_LOW = 0.6;
    localparam int TABLE_POINTS = 901;

    real scale;
    real switch_ohm;
    real switch_n_ohm;
    real current;
    real tap [1:SLICES];
    real offset [1:SLICES];
    real hysteresis [1:SLICES];
    real delay [1:SLICES];
    logic [SLICES:1] decision;

    real drag_above;
    real drag_below;
    real tap_farad;
    real share_width;
    real input_farad;
    real input_tau;
    real noise_v;
    integer noise_state;
    real slope_fast;
    real slope_slow;
    real delay_slow;
    real tau [MODES];
    real shape [1:SLICES][MODES];
    real pull [TABLE_POINTS][MODES];

    real breakpoint_time [HISTORY];
    real breakpoint_level [HISTORY];
    real breakpoint_slope [HISTORY];
    real breakpoint_mode [HISTORY][MODES];
    real breakpoint_lag [HISTORY];
    real last_step;
    real step_decay [MODES];
    real step_gain [MODES];
    real cached_moment;
    real cached_level;
    real cached_node;
    real cached_slope;
    real cached_reach;
    real cached_mode [MODES];
    int head;
    int stored;

    // parameters of the corner and sample
    initial begin
        int file, slice, count;
        string word;
        real offset_value, hysteresis_value, delay_value;

        file = $fopen(PARAMETERS, "r");
        if (file == 0)
            $fatal(1, "model: cannot read %0s", PARAMETERS);
        if ($fscanf(file, "%s %f", word, scale) != 2 || word != "scale" || !(scale > 0.5 && scale < 2.0))
            $fatal(1, "model: %0s: no resistance scale on line 1", PARAMETERS);
        if ($fscanf(file, "%s %f", word, switch_ohm) != 2 || word != "switch_ohm" || !(switch_ohm >= 0.0 && switch_ohm < 1000.0))
            $fatal(1, "model: %0s: no switch resistance on line 2", PARAMETERS);
        if ($fscanf(file, "%s %f", word, switch_n_ohm) != 2 || word != "switch_n_ohm" || !(switch_n_ohm >= 0.0 && switch_n_ohm < 1000.0))
            $fatal(1, "model: %0s: no refn switch resistance on line 3", PARAMETERS);
        if ($fscanf(file, "%s %f", word, drag_above) != 2 || word != "drag_above" || !(drag_above >= 0.0 && drag_above < 0.5))
            $fatal(1, "model: %0s: no drag above the tap on line 4", PARAMETERS);
        if ($fscanf(file, "%s %f", word, drag_below) != 2 || word != "drag_below" || !(drag_below >= 0.0 && drag_below < 0.5))
            $fatal(1, "model: %0s: no drag below the tap on line 5", PARAMETERS);
        if ($fscanf(file, "%s %f", word, tap_farad) != 2 || word != "tap_farad" || !(tap_farad > 1e-13 && tap_farad < 1e-10))
            $fatal(1, "model: %0s: no tap capacitance on line 6", PARAMETERS);
        if ($fscanf(file, "%s %f", word, share_width) != 2 || word != "share_width" || !(share_width > 1e-4 && share_width < 0.5))
            $fatal(1, "model: %0s: no share width on line 7", PARAMETERS);
        if ($fscanf(file, "%s %f", word, input_farad) != 2 || word != "input_farad" || !(input_farad >= 0.0 && input_farad < 1e-10))
            $fatal(1, "model: %0s: no input capacitance on line 8", PARAMETERS);
        if ($fscanf(file, "%s %f", word, noise_v) != 2 || word != "noise_v" || !(noise_v >= 0.0 && noise_v < 0.01))
            $fatal(1, "model: %0s: no comparator noise on line 9", PARAMETERS);
        if ($fscanf(file, "%s %d", word, noise_state) != 2 || word != "noise_seed")
            $fatal(1, "model: %0s: no noise seed on line 10", PARAMETERS);
        if ($fscanf(file, "%s %f", word, slope_fast) != 2 || word != "slope_fast" || !(slope_fast > 0.0 && slope_fast < 1.0))
            $fatal(1, "model: %0s: no fast slope on line 11", PARAMETERS);
        if ($fscanf(file, "%s %f", word, slope_slow) != 2 || word != "slope_slow" || !(slope_slow > 0.0 && slope_slow < slope_fast))
            $fatal(1, "model: %0s: no slow slope on line 12", PARAMETERS);
        if ($fscanf(file, "%s %f", word, delay_slow) != 2 || word != "delay_slow_ns" || !(delay_slow > -2.0 && delay_slow < 2.0))
            $fatal(1, "model: %0s: no delay at the slow slope on line 13", PARAMETERS);
        for (int k = 1; k <= SLICES; k++) begin
            count = $fscanf(file, "%d %f %f %f", slice, offset_value, hysteresis_value, delay_value);
            if (count != 4 || slice != k)
                $fatal(1, "model: %0s: slice %0d unreadable", PARAMETERS, k);
            if (!(offset_value > -0.05 && offset_value < 0.05) || !(hysteresis_value > -0.05 && hysteresis_value < 0.05)
                    || !(delay_value > 0.0 && delay_value < 10.0))
                $fatal(1, "model: %0s: slice %0d out of range", PARAMETERS, k);
            offset[k] = offset_value;
            hysteresis[k] = hysteresis_value;
            delay[k] = delay_value;
        end
        if ($fscanf(file, "%s", word) != 1 || word != "end")
            $fatal(1, "model: %0s: no closing line after %0d slices", PARAMETERS, SLICES);
        $fclose(file);

        input_tau = INPUT_OHM * input_farad * 1e9;

        // ladder between the two 50 ohm sources, a switch at each end
        current = (REFP - REFN) / (UNITS * scale * UNIT_OHM + 2 * SOURCE_OHM + switch_ohm + switch_n_ohm);
        for (int k = 1; k <= SLICES; k++)
            tap[k] = REFN + current * (SOURCE_OHM + switch_n_ohm + k * scale * UNIT_OHM);

        // the ladder's modes as a line between the references, time constants in ns
        begin
            real unit, bottom, length, norm, share, value;
            real projection [1:SLICES][MODES];
            unit = scale * UNIT_OHM;
            bottom = (SOURCE_OHM + switch_n_ohm) / unit;
            length = UNITS + bottom + (SOURCE_OHM + switch_ohm) / unit;
            for (int m = 0; m < MODES; m++) begin
                norm = 0.0;
                for (int k = 1; k <= SLICES; k++) begin
                    shape[k][m] = $sin(PI * (m + 1) * (bottom + k) / length);
                    norm += shape[k][m] * shape[k][m];
                end
                for (int k = 1; k <= SLICES; k++)
                    projection[k][m] = shape[k][m] / norm;
                tau[m] = tap_farad * unit / (2.0 * (1.0 - $cos(PI * (m + 1) / length))) * 1e9;
            end

            // each mode's pull per volt of input motion, over the input range
            for (int point = 0; point < TABLE_POINTS; point++) begin
                value = TABLE_LOW + point * 1e-3;
                for (int m = 0; m < MODES; m++)
                    pull[point][m] = 0.0;
                for (int k = 1; k <= SLICES; k++) begin
                    share = drag_below + drag_above / (1.0 + $exp(-(value - tap[k]) / share_width));
                    for (int m = 0; m < MODES; m++)
                        pull[point][m] += share * projection[k][m];
                end
            end
        end

        file = $fopen(TAPS, "w");
        for (int k = 1; k <= SLICES; k++)
            $fdisplay(file, "%0d %0.9f", k, tap[k]);
        $fclose(file);
    end

    // input history, from the level at time zero, with the ladder's mode amplitudes at each breakpoint
    initial begin
        head = 0;
        stored = 1;
        breakpoint_time[0] = 0.0;
        breakpoint_level[0] = vin;
        breakpoint_slope[0] = vin_slope;
        for (int m = 0; m < MODES; m++)
            breakpoint_mode[0][m] = 0.0;
        breakpoint_lag[0] = 0.0;
        last_step = -1.0;
        cached_moment = -1.0;
    end

    // table place of an input value: row and share of the next row
    function automatic int table_row(real value);
        real place;
        place = (value - TABLE_LOW) / 1e-3;
        if (place <= 0.0)
            return 0;
        if (place >= TABLE_POINTS - 1)
            return TABLE_POINTS - 2;
        return $rtoi(place);
    endfunction

    function automatic real table_share(real value, int row);
        real share;
        share = (value - TABLE_LOW) / 1e-3 - row;
        return share < 0.0 ? 0.0 : (share > 1.0 ? 1.0 : share);
    endfunction

    always @(vin or vin_slope) begin
        int previous, row, jump_row;
        real step, reached, middle, share, jump, jump_share, rate;
        previous = head;
        step = $realtime - breakpoint_time[previous];
        reached = breakpoint_level[previous] + breakpoint_slope[previous] * step;
        if (step != last_step) begin
            for (int m = 0; m < MODES; m++) begin
                step_decay[m] = $exp(-step / tau[m]);
                step_gain[m] = tau[m] * (1.0 - step_decay[m]);
            end
            last_step = step;
        end
        head = (head + 1) % HISTORY;

        // the last piece at its own rate, then any step to the new level at once
        middle = (breakpoint_level[previous] + reached) / 2;
        row = table_row(middle);
        share = table_share(middle, row);
        for (int m = 0; m < MODES; m++) begin
            rate = (pull[row][m] + share * (pull[row + 1][m] - pull[row][m])) * breakpoint_slope[previous];
            breakpoint_mode[head][m] = breakpoint_mode[previous][m] * step_decay[m] + rate * step_gain[m];
        end
        jump = vin - reached;
        if (jump != 0.0) begin
            jump_row = table_row((reached + vin) / 2);
            jump_share = table_share((reached + vin) / 2, jump_row);
            for (int m = 0; m < MODES; m++)
                breakpoint_mode[head][m] += (pull[jump_row][m] + jump_share * (pull[jump_row + 1][m] - pull[jump_row][m])) * jump;
        end
        breakpoint_lag[head] = node_lag(breakpoint_lag[previous], breakpoint_slope[previous], step) - jump;
        breakpoint_time[head] = $realtime;
        breakpoint_level[head] = vin;
        breakpoint_slope[head] = vin_slope;
        if (stored < HISTORY)
            stored++;
    end

    // the input node less the source along one piece: it starts at lag and relaxes with input_tau
    // towards -slope * input_tau
    function automatic real node_lag(real lag, real slope, real since);
        if (input_tau <= 0.0)
            return 0.0;
        return -slope * input_tau + (lag + slope * input_tau) * $exp(-since / input_tau);
    endfunction

    // input and mode amplitudes at a moment since the oldest breakpoint kept
    function automatic int breakpoint_before(real moment);
        int index;
        for (int back = 0; back < stored; back++) begin
            index = (head - back + HISTORY) % HISTORY;
            if (breakpoint_time[index] <= moment)
                return index;
        end
        $fatal(1, "model: input at %0.3f ns is older than the %0d breakpoints kept", moment, HISTORY);
        return head;
    endfunction

    // input and mode amplitudes at one moment, kept for the comparators that share it
    task automatic settle(real moment);
        int index, row;
        real since, decay, rate, share;
        if (moment != cached_moment) begin
            index = breakpoint_before(moment);
            since = moment - breakpoint_time[index];
            cached_level = breakpoint_level[index] + breakpoint_slope[index] * since;
            cached_node = cached_level + node_lag(breakpoint_lag[index], breakpoint_slope[index], since);
            cached_slope = breakpoint_slope[index];
            row = table_row((breakpoint_level[index] + cached_level) / 2);
            share = table_share((breakpoint_level[index] + cached_level) / 2, row);
            for (int m = 0; m < MODES; m++) begin
                decay = $exp(-since / tau[m]);
                rate = (pull[row][m] + share * (pull[row + 1][m] - pull[row][m])) * breakpoint_slope[index];
                cached_mode[m] = breakpoint_mode[index][m] * decay + rate * tau[m] * (1.0 - decay);
            end
            cached_reach = 0.0;
            for (int m = 0; m < MODES; m++)
                cached_reach += cached_mode[m] < 0.0 ? -cached_mode[m] : cached_mode[m];
            cached_moment = moment;
        end
    endtask

    // share of the slow slope's extra delay at an input slope: none at the fast slope and above,
    // all of it at the slow slope, and on along the same line to a still input
    function automatic real slow_share(real slope);
        real magnitude;
        magnitude = slope < 0.0 ? -slope : slope;
        if (magnitude >= slope_fast)
            return 0.0;
        return (slope_fast - magnitude) / (slope_fast - slope_slow);
    endfunction

    // comparators at the rising edge, all 63 decisions given to the encoder at once. No tap moves
    // by more than the sum of the mode amplitudes, because every mode shape lies within +-1, so the
    // drag is summed only for comparators whose input is closer to their threshold than that.
    always @(posedge clk or posedge pd) begin
        logic [SLICES:1] next;
        real margin, reach, pulled, moment;
        if (pd)
            decision <= '0;
        else begin
            for (int k = 1; k <= SLICES; k++) begin
                moment = $realtime - delay[k];
                if (delay_slow != 0.0) begin
                    settle(moment);
                    moment -= delay_slow * slow_share(cached_slope);
                end
                settle(moment);
                margin = cached_node - tap[k] - offset[k] + hysteresis[k] * (decision[k] - 0.5);

                // a comparator further from its threshold than the drag's reach and ten sigma of
                // noise decides alike with any draw, so it takes none
                if (noise_v > 0.0 && (margin < 0.0 ? -margin : margin) < cached_reach + 10.0 * noise_v)
                    margin += noise_v * $dist_normal(noise_state, 0, 1000000) / 1.0e6;
                if (margin > cached_reach)
                    next[k] = 1'b1;
                else if (margin < -cached_reach)
                    next[k] = 1'b0;
                else begin
                    pulled = 0.0;
                    for (int m = 0; m < MODES; m++)
                        pulled += shape[k][m] * cached_mode[m];
                    next[k] = margin - pulled > 0.0;
                end
            end
            decision <= next;
        end
    end

    agamo_encoder encoder (
        .clk(clk),
        .pd(pd),
        .therm(decision),
        .code(code)
    );

endmodule
