// Spare inputs of nand3_1 and a21oi_2 are tied high.

(* techmap_celltype = "$_NOT_" *)
module inverter (input A, output Y);
    sky130_fd_sc_hd__nand3_1 cell (.A(A), .B(1'b1), .C(1'b1), .Y(Y));
endmodule

(* techmap_celltype = "$_NAND_" *)
module nand_gate (input A, input B, output Y);
    sky130_fd_sc_hd__nand3_1 cell (.A(A), .B(B), .C(1'b1), .Y(Y));
endmodule

(* techmap_celltype = "$_NOR_" *)
module nor_gate (input A, input B, output Y);
    sky130_fd_sc_hd__a21oi_2 cell (.A1(A), .A2(1'b1), .B1(B), .Y(Y));
endmodule

(* techmap_celltype = "$_AOI3_" *)
module aoi3_gate (input A, input B, input C, output Y);
    sky130_fd_sc_hd__a21oi_2 cell (.A1(A), .A2(B), .B1(C), .Y(Y));
endmodule

(* techmap_celltype = "$_NMUX_" *)
module nmux_gate (input A, input B, input S, output Y);
    sky130_fd_sc_hd__mux2i_1 cell (.A0(A), .A1(B), .S(S), .Y(Y));
endmodule

(* techmap_celltype = "$fa" *)
module full_adder (A, B, C, X, Y);
    parameter WIDTH = 1;
    input [WIDTH-1:0] A, B, C;
    output [WIDTH-1:0] X, Y;

    genvar index;
    generate
        for (index = 0; index < WIDTH; index = index + 1) begin : slice
            sky130_fd_sc_hd__fa_1 cell (.A(A[index]), .B(B[index]), .CIN(C[index]), .COUT(X[index]), .SUM(Y[index]));
        end
    endgenerate
endmodule
