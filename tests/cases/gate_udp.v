primitive stub_low (q, a);
	output q;
	input a;
	table
		0 : 0;
		1 : 0;
		x : 0;
	endtable
endprimitive
