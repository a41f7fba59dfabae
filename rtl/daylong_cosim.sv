`timescale 1ns / 1ps

// d_cosim maps every port most significant bit first, in port order. The Icarus
// shim swaps the 32-bit words of a wider port, so the 84 output bits are split
// into ports of at most 32 bits and keep their order across them.
// inputs  = {clk, rst_n, sdata[15:0]}
// outputs = {wwlen[15:0], rwlen[15:0], wdata[15:0], rd, ready, dout[15:0],
//            expect[15:0], check, done}
module daylong_cosim (
    input  wire [17:0] inputs,
    output wire [31:0] outputs_high,
    output wire [31:0] outputs_middle,
    output wire [19:0] outputs_low
);

    logic        clk, rst_n;
    logic [15:0] sdata;

    assign {clk, rst_n, sdata} = inputs;

    logic        req, we;
    logic [3:0]  addr;
    logic [15:0] din;
    logic        ready, rd;
    logic [15:0] dout, wwlen, rwlen, wdata;

    daylong_sequencer sequencer (
        .clk   (clk),
        .rst_n (rst_n),
        .req   (req),
        .we    (we),
        .addr  (addr),
        .din   (din),
        .sdata (sdata),
        .ready (ready),
        .dout  (dout),
        .wwlen (wwlen),
        .rwlen (rwlen),
        .wdata (wdata),
        .rd    (rd)
    );

    // pattern: checkerboard written and read, then its inverse written and read
    logic [6:0]  step;
    logic        inverse;
    logic [15:0] pattern;

    assign req     = (step < 7'd64);
    assign we      = !step[4];
    assign addr    = step[3:0];
    assign inverse = step[5];
    assign pattern = (addr[0] ? 16'h5555 : 16'hAAAA) ^ {16{inverse}};
    assign din     = pattern;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            step <= '0;
        else if (ready && req)
            step <= step + 7'd1;
    end

    // expected data follows the read into the cycle whose falling edge loads dout
    logic        read_pending, read_last;
    logic [15:0] read_expect;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_pending <= 1'b0;
            read_last    <= 1'b0;
            read_expect  <= '0;
        end else begin
            read_pending <= ready && req && !we;
            read_last    <= (step == 7'd63);
            if (ready && req && !we)
                read_expect <= pattern;
        end
    end

    // check is high from the falling edge that loads dout to the next rising edge,
    // so back-to-back reads still give one strobe each
    logic [15:0] expected;
    logic        check, check_cleared, done;
    logic        check_set, last_loaded;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            expected  <= '0;
            check_set   <= 1'b0;
            last_loaded <= 1'b0;
        end else if (read_pending) begin
            expected  <= read_expect;
            check_set <= !check_set;
            if (read_last)
                last_loaded <= 1'b1;
        end
    end

    // done waits for the end of the last strobe, so a run that stops on it has sampled every read
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            check_cleared <= 1'b0;
            done          <= 1'b0;
        end else begin
            check_cleared <= check_set;
            done          <= last_loaded;
        end
    end

    assign check = check_set ^ check_cleared;

    assign {outputs_high, outputs_middle, outputs_low} =
        {wwlen, rwlen, wdata, rd, ready, dout, expected, check, done};

endmodule
