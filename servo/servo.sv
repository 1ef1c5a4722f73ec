`timescale 1ns / 1ps

module servo #(
  parameter int BITS = 6,
  parameter int DACBITS = 20,
  parameter real VLOW = 0.78,
  parameter real VHIGH = 1.32,
  parameter real VZERO = 0.812,
  parameter real VLSB = 0.0074375,
  parameter real EPSILON = 0.6,
  parameter int UPDATES = 10,
  parameter int PHASES = 1,
  parameter int HOLD = 8,
  parameter int LATENCY_LIMIT = 8,
  parameter TARGETS = "servo_targets.txt",
  parameter RESULTS = "servo_codes.txt",
  parameter START = ""
) (
  input  logic               clk,
  input  logic [BITS-1:0]    code,
  output logic [DACBITS-1:0] dac,
  output logic               done
);

  localparam int CODES = 2 ** BITS;
  localparam real FULL = 2.0 ** DACBITS;
  localparam real COUNTS_PER_VOLT = FULL / (VHIGH - VLOW);

  typedef enum logic [1:0] {LOW, STEP, SEARCH, STOP} state_t;

  state_t state;
  int results;
  int target [CODES];
  int targets;
  int current;
  int rises;
  int periods;
  int latency;
  int unknown;
  logic [BITS-1:0] bottom;
  logic started;
  real start_volts;
  real start_step;

  // one integrator per phase
  real level [PHASES];
  real step [PHASES];
  int issued [PHASES];
  int updated [PHASES];
  logic seen [PHASES];

  // tags of the two samples in flight
  logic valid_new, valid_old;
  int index_new, index_old;

  function automatic logic [DACBITS-1:0] to_word(real counts);
    if (counts <= 0.0)
      return '0;
    if (counts >= FULL - 1.0)
      return '1;
    return DACBITS'($rtoi(counts + 0.5));
  endfunction

  function automatic real to_volts(real counts);
    return VLOW + counts / COUNTS_PER_VOLT;
  endfunction

  task automatic start_search();
    // a bench that changes its conditions between searches reads this line: the first search
    // applies its first level one falling edge later, every other search at this edge
    $display("servo: search %0d of code %0d from %0.3f ns", current, target[current], $realtime);
    for (int p = 0; p < PHASES; p++) begin
      level[p] = ((started ? start_volts : VZERO + target[current] * VLSB) - VLOW) * COUNTS_PER_VOLT;
      step[p] = (started ? start_step : 1.0) * VLSB * COUNTS_PER_VOLT;
      issued[p] = 0;
      updated[p] = 0;
      seen[p] = 1'b0;
    end
  endtask

  task automatic finish(string reason);
    if (reason == "")
      $fdisplay(results, "end");
    else begin
      $fdisplay(results, "failed %0s", reason);
      $display("servo: run failed, %0s", reason);
    end
    $fclose(results);
    state = STOP;
    done <= 1'b1;
  endtask

  // targets and results file
  initial begin
    int file, value, count;
    dac = '0;
    done = 1'b0;
    state = LOW;
    rises = 0;
    periods = 0;
    unknown = 0;
    valid_new = 1'b0;
    valid_old = 1'b0;
    index_new = 0;
    index_old = 0;
    targets = 0;
    started = 1'b0;

    results = $fopen(RESULTS, "w");
    if (results == 0) begin
      $display("servo: cannot write %0s", RESULTS);
      state = STOP;
      done = 1'b1;
    end else begin
      file = $fopen(TARGETS, "r");
      if (file == 0)
        finish($sformatf("cannot read targets from %0s", TARGETS));
      else begin
        count = $fscanf(file, "%d", value);
        while (count == 1 && state != STOP) begin
          if ($isunknown(value) || value < 1 || value >= CODES)
            finish($sformatf("target %0d out of range in %0s", value, TARGETS));
          // a code is searched once, unless a start file makes every search begin at one level
          for (int t = 0; t < targets; t++)
            if (START == "" && target[t] == value && state != STOP)
              finish($sformatf("target %0d repeated in %0s", value, TARGETS));
          if (state != STOP && targets == CODES)
            finish($sformatf("more than %0d targets in %0s", CODES, TARGETS));
          if (state != STOP) begin
            target[targets] = value;
            targets++;
            count = $fscanf(file, "%d", value);
          end
        end
        if (state != STOP && !$feof(file))
          finish($sformatf("unreadable entry after %0d targets in %0s", targets, TARGETS));
        if (state != STOP && targets == 0)
          finish($sformatf("no targets in %0s", TARGETS));
        $fclose(file);
      end
    end

    // A start file gives the first level in volts and the first step in LSB, for a
    // search that begins at a level already located without disturbance.
    if (state != STOP && START != "") begin
      int file;
      file = $fopen(START, "r");
      if (file == 0)
        finish($sformatf("cannot read start from %0s", START));
      else begin
        // $isunknown is not defined for reals, and a failed conversion leaves the count short
        if ($fscanf(file, "%f %f", start_volts, start_step) != 2 || start_volts <= VLOW || start_volts >= VHIGH || !(start_step > 0.0 && start_step <= 1.0))
          finish($sformatf("unreadable start in %0s", START));
        else begin
          // repeated searches of one code, each from the start level (one per supply condition)
          for (int t = 1; t < targets; t++)
            if (target[t] != target[0] && state != STOP)
              finish($sformatf("a start file needs one code, %0s holds %0d and %0d", TARGETS, target[0], target[t]));
          if (state != STOP)
            started = 1'b1;
        end
        $fclose(file);
      end
    end
  end

  // Edges at time zero are ignored because the first clock value can arrive as an
  // x-to-0 or x-to-1 event there, which would shift the phase count.
  always @(posedge clk)
    if ($time > 0)
      rises <= rises + 1;

  // Code and dac move on the falling edge. The code loaded at rising edge n+1 is
  // then stable, and the new level settles for half a period before edge n+2.
  always @(negedge clk) begin
    if ($time > 0) begin
      case (state)

        // latency step
        LOW: begin
          dac <= '0;
          periods++;
          if (periods == HOLD) begin
            bottom = code;
            dac <= '1;
            periods = 0;
            state = STEP;
          end
        end

        STEP: begin
          periods++;
          if ($isunknown(bottom) || code !== bottom || periods == LATENCY_LIMIT) begin
            latency = ($isunknown(bottom) || code === bottom) ? -1 : periods - 1;
            $fdisplay(results, "servo codes=%0d phases=%0d bits=%0d epsilon=%0.6f updates=%0d latency=%0d",
                      targets, PHASES, BITS, EPSILON, UPDATES, latency);
            if (latency != 1) begin
              $display("servo: latency %0d periods, expected 1", latency);
              finish($sformatf("latency %0d periods, expected 1", latency));
            end else begin
              current = 0;
              start_search();
              state = SEARCH;
            end
          end
        end

        SEARCH: begin
          int p;
          logic apply, complete;

          // update on the code of the level applied two falling edges ago
          if (valid_old) begin
            p = index_old;
            if ($isunknown(code))
              unknown++;
            if (code >= target[current])
              level[p] -= step[p];
            else
              level[p] += step[p];
            step[p] *= EPSILON;
            if (code == target[current])
              seen[p] = 1'b1;
            updated[p]++;
          end

          complete = 1'b1;
          for (int q = 0; q < PHASES; q++)
            if (updated[q] < UPDATES)
              complete = 1'b0;

          if (complete) begin
            for (int q = 0; q < PHASES; q++)
              $fdisplay(results, "%0d %0d %0.9f %0d", target[current], q, to_volts(level[q]), !seen[q]);
            current++;
            if (current == targets) begin
              if (unknown > 0)
                finish($sformatf("%0d unknown codes read", unknown));
              else begin
                $display("servo: %0d codes located", targets);
                finish("");
              end
            end else
              start_search();
          end

          // A sample is discarded when the sample before it belongs to the same
          // integrator, because that one's update comes after this level was applied.
          if (state == SEARCH) begin
            p = rises % PHASES;
            apply = issued[p] < UPDATES && !(valid_new && index_new == p);
            if (apply)
              issued[p]++;
            dac <= to_word(level[p]);
            valid_old = valid_new;
            index_old = index_new;
            valid_new = apply;
            index_new = p;
          end
        end

        STOP: ;

      endcase
    end
  end

endmodule
