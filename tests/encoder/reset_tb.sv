`timescale 1ns / 1ps

module reset_tb;

    localparam real HALF_PERIOD = 12.5;

    logic        clk = 1'b0;
    logic        pd = 1'b0;
    logic [62:0] therm = 'x;
    logic [5:0]  code;

    int unknown_before = 0;
    int unknown_outputs = 0;
    int samples = 0;

    agamo_encoder dut (
        .clk   (clk),
        .pd    (pd),
        .therm (therm),
        .code  (code)
    );

    always #(HALF_PERIOD) clk = ~clk;

    function automatic int unknown_bits(logic [5:0] word);
        int count = 0;
        for (int b = 0; b < 6; b++)
            if (word[b] === 1'bx || word[b] === 1'bz)
                count++;
        return count;
    endfunction

    task automatic sample();
        samples++;
        unknown_outputs += unknown_bits(code);
    endtask

    initial begin
        // registers power up unknown and take unknown inputs
        repeat (3) @(posedge clk);
        #1 unknown_before = unknown_bits(code);

        // pd between edges, inputs still unknown, clock running
        #5 pd = 1'b1;
        #1 sample();
        repeat (4) begin
            @(posedge clk);
            #1 sample();
            @(negedge clk);
            #1 sample();
        end

        // release with known inputs
        therm = 63'h1f;
        #3 pd = 1'b0;
        repeat (3) begin
            @(posedge clk);
            #1 sample();
        end

        $display("unknown_before_reset = %0d", unknown_before);
        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_before == 0)
            $fatal(1, "code was known before reset, so this test proves nothing");
        $finish;
    end

endmodule
