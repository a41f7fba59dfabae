module daylong_sequencer (code);
 output [3:0] code;

 sg13g2_tiehi high0 (.L_HI(code[0]));
 sg13g2_tielo low1 (.L_LO(code[1]));
 sg13g2_tiehi high2 (.L_HI(code[2]));
 sg13g2_tielo low3 (.L_LO(code[3]));
endmodule
