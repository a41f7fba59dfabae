`timescale 1ns / 1ps

// one column's read of a stored one, a stored zero and a weak one through the macro model
module model_read;

`include "model_read_levels.svh"

    logic [15:0] wwlen = '0, rwlen = '0, wdata = '0;
    logic        rd = 1'b0;
    logic [15:0] sdata;

    daylong_model #(
`include "model_parameters.svh"
    ) dut (
        .wwlen (wwlen),
        .rwlen (rwlen),
        .wdata (wdata),
        .rd    (rd),
        .sdata (sdata)
    );

    realtime rd_rise, one_edge, zero_edge;

    task automatic write_word(input int word, input logic [15:0] value);
        wdata = value;
        #1 wwlen[word] = 1'b1;
        #9 wwlen[word] = 1'b0;
        #10;
    endtask

    task automatic read_word(input int word);
        rwlen = 16'(1) << word;
        rd = 1'b1;
        rd_rise = $realtime;
        #10 rd = 1'b0;
        #10 rwlen = '0;
    endtask

    always @(posedge sdata[0]) one_edge = $realtime;
    always @(negedge sdata[0]) zero_edge = $realtime;

    initial begin
        one_edge = -1;
        zero_edge = -1;
        #20 write_word(0, 16'hffff);
        write_word(1, 16'h0000);

        // the output latch starts low, so the one is read first and each read flips it
        wdata = 16'h0000;
        #20 read_word(0);
        if (one_edge < rd_rise || sdata !== 16'hffff)
            $fatal(1, "the stored one was not read: sdata %h", sdata);
        $display("model_access_one_ns = %.4f", one_edge - rd_rise - dut.rd_to_rwl_ns);

        read_word(1);
        if (zero_edge < rd_rise || sdata !== 16'h0000)
            $fatal(1, "the stored zero was not read: sdata %h", sdata);
        $display("model_access_zero_ns = %.4f", zero_edge - rd_rise - dut.rd_to_rwl_ns);

        // word 2 holds the weak one, set on its storage nodes as the transistor bench sets them
        for (int bit_index = 0; bit_index < 16; bit_index++)
            dut.storage_v[2][bit_index] = weak_one_v;
        read_word(2);
        if (one_edge < rd_rise || sdata !== 16'hffff)
            $fatal(1, "the weak one at %.4f V was not read: sdata %h", weak_one_v, sdata);
        $display("model_access_weak_ns = %.4f", one_edge - rd_rise - dut.rd_to_rwl_ns);
        $display("model_latch_input_weak_mv = %.4f",
                 1e3 * (dut.bitline_fall_v(weak_one_v) - dut.reference_below_supply_v));

        $display("model_bitline_clipped_one = %0d", dut.bitline_discharge_v(dut.one_written_v) > dut.supply_v);
        $display("model_bitline_clipped_zero = %0d", dut.bitline_discharge_v(dut.zero_written_v) > dut.supply_v);
        $display("model_bitline_clipped_weak = %0d", dut.bitline_discharge_v(weak_one_v) > dut.supply_v);
        $finish;
    end

endmodule
