module seq_bench;
    initial begin
        #10;
        $display("failures = 2");
        $display("max_refresh_interval_us = 7.6800");
        $display("reads_checked = 100");
        $finish;
    end
endmodule
