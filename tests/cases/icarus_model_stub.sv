module daylong_model;
endmodule
