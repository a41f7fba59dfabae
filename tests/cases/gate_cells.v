`timescale 1ns/10ps

module sg13g2_tiehi (L_HI);
	output L_HI;
	buf (L_HI, 1'b1);
endmodule

module sg13g2_tielo (L_LO);
	output L_LO;
	stub_low (L_LO, 1'b1);
endmodule
