`timescale 1ns / 1fs

// the servo of the transistor benches, with its bench DAC driving the model directly
module model_servo #(
    parameter real VLOW = 0.78,
    parameter real VHIGH = 1.32,
    parameter int UPDATES = 10,
    parameter int PERIOD_LIMIT = 5000
) ();

    logic clk = 1'b0;
    logic [19:0] dac;
    logic done;
    logic [5:0] code;
    real vin = VLOW;
    int periods = 0;

    always #12.5 clk = ~clk;

    always @(dac)
        vin = VLOW + (VHIGH - VLOW) * dac / 1048576.0;

    servo #(.BITS(6), .DACBITS(20), .VLOW(VLOW), .VHIGH(VHIGH), .UPDATES(UPDATES)) servo (
        .clk(clk), .code(code), .dac(dac), .done(done));

    agamo_model model (.clk(clk), .pd(1'b0), .vin(vin), .vin_slope(0.0), .code(code));

    always @(posedge clk) begin
        periods++;
        if (done)
            $finish;
        if (periods == PERIOD_LIMIT)
            $fatal(1, "model servo: no result after %0d periods", PERIOD_LIMIT);
    end

endmodule
