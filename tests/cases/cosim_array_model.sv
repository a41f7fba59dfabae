`timescale 1ns / 1ps

// Test bench of the co-simulation stimulus: the sequencer and its stimulus
// around a behavioural array.  The array writes WDATA into the word of WWLEN
// at the falling clock edge and returns the word of RWLEN on SDATA 7 ns after
// RD rises, the output latch holding it until the next read.
//   +stale=N  read number N (from 1) leaves SDATA as it was, a read lost
//   +flip=N   read number N returns its word with bit 0 inverted
// At the end it prints one line: checks, errors and RD pulses.
module cosim_array_model;

    logic        clk = 1'b0, rst_n = 1'b0;
    logic [15:0] sdata = '0;
    wire  [31:0] high, middle;
    wire  [19:0] low;

    daylong_cosim stimulus (
        .inputs         ({clk, rst_n, sdata}),
        .outputs_high   (high),
        .outputs_middle (middle),
        .outputs_low    (low)
    );

    wire [15:0] wwlen  = high[31:16];
    wire [15:0] rwlen  = high[15:0];
    wire [15:0] wdata  = middle[31:16];
    wire        rd     = middle[15];
    wire [15:0] seen   = {middle[13:0], low[19:18]};
    wire [15:0] expect_word = low[17:2];
    wire        check  = low[1];
    wire        done   = low[0];

    logic [15:0] cells [16];
    int stale = -1, flip = -1;
    int reads = 0, checks = 0, errors = 0;

    initial begin
        for (int word = 0; word < 16; word++)
            cells[word] = '0;
        void'($value$plusargs("stale=%d", stale));
        void'($value$plusargs("flip=%d", flip));
    end

    always #10 clk = !clk;
    initial #50 rst_n = 1'b1;

    always @(negedge clk)
        for (int word = 0; word < 16; word++)
            if (wwlen[word])
                cells[word] = wdata;

    always @(posedge rd) begin
        int word;
        reads++;
        #1 word = -1;
        for (int index = 0; index < 16; index++)
            if (rwlen[index])
                word = index;
        #6 if (word >= 0 && reads != stale)
            sdata = cells[word] ^ ((reads == flip) ? 16'h0001 : 16'h0000);
    end

    always @(posedge check) begin
        #5 checks++;
        if (seen !== expect_word)
            errors++;
    end

    initial begin
        wait (done);
        #1 $display("checks=%0d errors=%0d reads=%0d", checks, errors, reads);
        $finish;
    end

    initial #100000 begin
        $display("timeout");
        $finish;
    end

endmodule
