// type: buf
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : daxlate_lsh_1
//   cell_description : Contention-free level shifter, VDDL to VDD
//*****************************************************************

// The supply ports carry no logic. Signoff ties VDDL to 0 in its Verilog bench, since
// 0.40 V is not above VDD/2, so the function must not depend on VDDL.
module daxlate_lsh_1 (X, A, VDD, VDDL, VSS);

	output X;
	input A;
	inout VDD, VDDL, VSS;

	// Function

	buf (X, A);

endmodule
`endcelldefine
