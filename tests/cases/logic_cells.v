`timescale 1ns/10ps
`celldefine
module sg13g2_buf_1 (X, A);
	output X;
	input A;

	buf (X, A);

	specify
		(posedge A => (X : A)) = (0.0,0.0);
		(negedge A => (X : A)) = (0.0,0.0);
	endspecify

endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
module sg13g2_dlygate4sd3_1 (X, A);
	output X;
	input A;

	buf (X, A);

	specify
		if (A) (posedge A => (X : A)) = (0.0,0.0);
		ifnone (negedge A => (X : A)) = (0.0,0.0);
	endspecify

endmodule
`endcelldefine
