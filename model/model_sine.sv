`timescale 1ns / 1fs

// coherent sine through the model; sample n is taken at rising edge n and its code read
// after edge n+1
module model_sine #(
    parameter int SAMPLES = 4096,
    parameter int CYCLES = 1857,
    parameter real AMPLITUDE = 0.238,
    parameter real MIDDLE = 1.05,
    parameter real FIRST_EDGE = 150.0,
    parameter real CHORD = 0.5,
    parameter CODES = "model_sine_codes.txt"
) ();

    localparam real PERIOD = 25.0;
    localparam real PI = 3.14159265358979323846;
    localparam real OMEGA = 2.0 * PI * CYCLES / SAMPLES / PERIOD;

    logic clk = 1'b0;
    logic pd = 1'b1;
    logic [5:0] code;
    real vin = MIDDLE;
    real vin_slope = 0.0;
    int file;
    int edges = 0;

    agamo_model model (.clk(clk), .pd(pd), .vin(vin), .vin_slope(vin_slope), .code(code));

    // input as chords of the sine, exact at each breakpoint
    initial begin
        real finish, level, next;
        finish = FIRST_EDGE + (SAMPLES + 4) * PERIOD;
        level = MIDDLE;
        while ($realtime < finish) begin
            next = MIDDLE + AMPLITUDE * $sin(OMEGA * ($realtime + CHORD));
            vin_slope = (next - level) / CHORD;
            vin = level;
            level = next;
            #(CHORD);
        end
    end

    // clock from the first edge, pd released a period before; +first_edge=NS moves the edge
    initial begin
        real first_edge;
        if (!$value$plusargs("first_edge=%f", first_edge))
            first_edge = FIRST_EDGE;
        file = $fopen(CODES, "w");
        if (file == 0)
            $fatal(1, "model sine: cannot write %0s", CODES);
        #(first_edge - PERIOD) pd = 1'b0;
        #(PERIOD);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    always @(negedge clk) begin
        edges++;
        if (edges >= 2 && edges <= SAMPLES + 1)
            $fdisplay(file, "%0d", code);
        if (edges == SAMPLES + 1) begin
            $fclose(file);
            $finish;
        end
    end

endmodule
