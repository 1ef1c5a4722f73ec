`timescale 1ns / 1ps

module encoder_tb;

    localparam real HALF_PERIOD = 12.5;

    logic        clk = 1'b0;
    logic        pd = 1'b1;
    logic [62:0] therm = '0;
    logic [5:0]  code;

    int failures = 0;
    int vectors = 0;
    int expected_now = 0;
    int expected_next = 0;

    agamo_encoder dut (
        .clk   (clk),
        .pd    (pd),
        .therm (therm),
        .code  (code)
    );

    always #(HALF_PERIOD) clk = ~clk;

    initial begin
        #1ms;
        $display("failures = %0d", failures + 1);
        $display("vectors = %0d", vectors);
        $fatal(1, "watchdog: the bench did not finish");
    end

    function automatic logic [62:0] clean_code(int value);
        logic [62:0] word = '0;
        for (int k = 0; k < value; k++)
            word[k] = 1'b1;
        return word;
    endfunction

    // a bubble two or more places from the transition is removed, and one closer reads
    // as the plain count of ones, so a single bubble moves the code by 1 LSB at most
    function automatic int reference(int value, int flipped);
        logic [62:0] word = clean_code(value);
        int distance;
        if (flipped == 0)
            return value;
        word[flipped-1] = ~word[flipped-1];
        distance = (flipped <= value) ? value - flipped : flipped - value - 1;
        return (distance <= 1) ? $countones(word) : value;
    endfunction

    task automatic check(string what, int expected);
        vectors++;
        if (code !== expected[5:0]) begin
            failures++;
            if (failures <= 20)
                $display("mismatch %s: code %0d, expected %0d at %0t", what, code, expected, $time);
        end
    endtask

    // edge n samples, the slice outputs settle 3 ns later, and edge n loads the code
    // of sample n-1
    task automatic convert(logic [62:0] word, int expected);
        @(posedge clk);
        #1 check("after edge", expected_now);
        #2 therm = word;
        expected_next = expected;
        #21 check("before next edge", expected_now);
        expected_now = expected_next;
    endtask

    initial begin
        // power-down at start
        #(4 * HALF_PERIOD + 3);
        vectors++;
        if (code !== 6'd0)
            failures++;
        @(posedge clk);
        #8 pd = 1'b0;

        // clean codes, up and down
        for (int value = 0; value < 64; value++)
            convert(clean_code(value), value);
        for (int value = 63; value >= 0; value--)
            convert(clean_code(value), value);

        // every single bubble in every clean code
        for (int value = 0; value < 64; value++)
            for (int flipped = 1; flipped < 64; flipped++) begin
                logic [62:0] word;
                word = clean_code(value);
                word[flipped-1] = ~word[flipped-1];
                convert(word, reference(value, flipped));
            end

        // below the first tap and above the last
        convert('0, 0);
        convert('1, 63);
        convert('0, 0);
        convert('1, 63);

        // large steps between conversions
        for (int step = 0; step < 64; step++)
            convert(clean_code((step * 37) % 64), (step * 37) % 64);

        // pd between edges clears code at once and holds it with the clock running
        convert(clean_code(45), 45);
        convert(clean_code(52), 52);
        @(posedge clk);
        #1 check("after edge", expected_now);
        #5 pd = 1'b1;
        #1 check("pd asserted", 0);
        therm = clean_code(33);
        repeat (3) begin
            @(posedge clk);
            #1 check("pd held", 0);
            therm = ~therm;
            @(negedge clk);
            #1 check("pd held", 0);
        end

        // release after the falling edge, so the next rising edge loads from a
        // therm register that only pd can have cleared
        therm = clean_code(45);
        @(negedge clk);
        #7 pd = 1'b0;
        @(posedge clk);
        #1 check("first edge after release", 0);
        #2 therm = clean_code(17);
        expected_now = 17;
        @(posedge clk);
        #1 check("first code after release", expected_now);

        // release before the falling edge, so the first sample is kept
        #5 pd = 1'b1;
        #1 check("pd asserted", 0);
        @(posedge clk);
        #3 therm = clean_code(60);
        #4 pd = 1'b0;
        expected_now = 60;
        for (int value = 59; value > 50; value--)
            convert(clean_code(value), value);
        convert(clean_code(50), 50);
        convert(clean_code(50), 50);

        // the count is the result, so a failing vector ends the run normally; make encoder-test
        // fails on any count but zero
        $display("failures = %0d", failures);
        $display("vectors = %0d", vectors);
        $finish;
    end

endmodule
