`timescale 1ns / 1fs

// a slow staircase through the model, STEPS conversions from LOW up to HIGH and STEPS back down.
// Each output line holds the input of sample n and its code, read after edge n+1.
module model_ramp #(
    parameter real LOW = 1.04,
    parameter real HIGH = 1.06,
    parameter int STEPS = 80,
    parameter real FIRST_EDGE = 50.0,
    parameter CODES = "model_ramp_codes.txt"
) ();

    localparam real PERIOD = 25.0;
    localparam int SAMPLES = 2 * STEPS + 1;

    logic clk = 1'b0;
    logic pd = 1'b1;
    logic [5:0] code;
    real vin = LOW;
    int file;
    int edges = 0;

    agamo_model model (.clk(clk), .pd(pd), .vin(vin), .vin_slope(0.0), .code(code));

    function automatic real level(int sample);
        if (sample <= STEPS)
            return LOW + (HIGH - LOW) * sample / STEPS;
        return HIGH - (HIGH - LOW) * (sample - STEPS) / STEPS;
    endfunction

    // clock from the first edge, pd released a period before
    initial begin
        file = $fopen(CODES, "w");
        if (file == 0)
            $fatal(1, "model ramp: cannot write %0s", CODES);
        #(FIRST_EDGE - PERIOD) pd = 1'b0;
        #(PERIOD);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // the next level half a period after each edge, long before the comparators look back
    always @(negedge clk) begin
        edges++;
        if (edges >= 2)
            $fdisplay(file, "%0.9f %0d", level(edges - 2), code);
        if (edges == SAMPLES + 1) begin
            $fclose(file);
            $finish;
        end
        vin = level(edges);
    end

endmodule
