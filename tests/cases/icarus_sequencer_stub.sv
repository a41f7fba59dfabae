module daylong_sequencer;
endmodule
