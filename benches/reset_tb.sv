// ----------------------------------------------------------------------
// reset_tb.sv   Unknown output bits after reset and EN toggles
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module reset_tb;

    logic        clk, rst_n, en;
    logic [6:1]  therm;
    logic [7:0]  backend;
    logic        dither;
    logic [4:0]  trim;
    logic [11:0] dout;

    hebline_digital dut (
        .CLK(clk), .RST_N(rst_n), .EN(en), .THERM(therm), .BACKEND(backend),
        .DITHER(dither), .TRIM(trim), .DOUT(dout));

    int unknown_outputs = 0;
    int samples = 0;

    // every output bit, counted once per sample that holds X or Z
    task automatic sample_outputs(input string when);
        logic [16:0] bits;
        int          found;
        bits  = {dither, trim, dout};
        found = 0;
        for (int i = 0; i < 17; i++)
            if (bits[i] === 1'bx || bits[i] === 1'bz)
                found++;
        if (found > 0)
            $display("%0d unknown output bits %s, at %0t ns", found, when, $time);
        unknown_outputs += found;
        samples++;
    endtask

    // decisions and codes from a fixed sequence, thermometer coded
    int step = 0;

    task automatic cycle(input string when);
        int level;
        level   = (step * 5) % 7;
        therm   = 6'b111111 >> (6 - level);
        backend = 8'((step * 37 + 11) % 256);
        step++;
        #40 clk = 0;
        #50 clk = 1;
        #10 sample_outputs(when);
    endtask

    initial begin
        clk     = 1;
        en      = 1;
        therm   = 6'b000111;
        backend = 8'd128;

        // power-on reset without a clock edge, after every process waits
        #1 rst_n = 0;
        #49 sample_outputs("in reset before any clock edge");
        repeat (3) cycle("in reset");
        rst_n = 1;
        repeat (64) cycle("after reset");

        // EN low with the clock running, then with the clock stopped
        en = 0;
        repeat (8) cycle("with EN low");
        #2000 sample_outputs("with EN low and CLK stopped");
        en = 1;
        #500 sample_outputs("after EN high, CLK stopped");
        repeat (64) cycle("after the EN toggle");

        // a short EN pulse between two edges
        #20 en = 0;
        #10 en = 1;
        repeat (8) cycle("after a short EN pulse");

        $display("%0d samples of %0d output bits", samples, 17);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
