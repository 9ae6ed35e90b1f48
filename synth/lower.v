// TWO-INPUT GATES
(* techmap_celltype = "$_AND_" *)
module and_gate (input A, input B, output Y);
    wire inverse;
    \$_NAND_ gate (.A(A), .B(B), .Y(inverse));
    \$_NOT_ invert (.A(inverse), .Y(Y));
endmodule

(* techmap_celltype = "$_OR_" *)
module or_gate (input A, input B, output Y);
    wire inverse;
    \$_NOR_ gate (.A(A), .B(B), .Y(inverse));
    \$_NOT_ invert (.A(inverse), .Y(Y));
endmodule

(* techmap_celltype = "$_ANDNOT_" *)
module andnot_gate (input A, input B, output Y);
    wire inverse;
    \$_NOT_ invert (.A(A), .Y(inverse));
    \$_NOR_ gate (.A(inverse), .B(B), .Y(Y));
endmodule

(* techmap_celltype = "$_ORNOT_" *)
module ornot_gate (input A, input B, output Y);
    wire inverse;
    \$_NOT_ invert (.A(A), .Y(inverse));
    \$_NAND_ gate (.A(inverse), .B(B), .Y(Y));
endmodule

// A XOR B is NOT((A AND B) OR (A NOR B)), two a21oi_2 cells.
(* techmap_celltype = "$_XOR_" *)
module xor_gate (input A, input B, output Y);
    wire neither;
    \$_NOR_ gate (.A(A), .B(B), .Y(neither));
    \$_AOI3_ combine (.A(A), .B(B), .C(neither), .Y(Y));
endmodule

(* techmap_celltype = "$_XNOR_" *)
module xnor_gate (input A, input B, output Y);
    wire difference;
    \$_XOR_ gate (.A(A), .B(B), .Y(difference));
    \$_NOT_ invert (.A(difference), .Y(Y));
endmodule

// COMPOUND GATES

(* techmap_celltype = "$_OAI3_" *)
module oai3_gate (input A, input B, input C, output Y);
    wire either;
    \$_OR_ gate (.A(A), .B(B), .Y(either));
    \$_NAND_ combine (.A(either), .B(C), .Y(Y));
endmodule

(* techmap_celltype = "$_AOI4_" *)
module aoi4_gate (input A, input B, input C, input D, output Y);
    wire both;
    \$_AND_ gate (.A(C), .B(D), .Y(both));
    \$_AOI3_ combine (.A(A), .B(B), .C(both), .Y(Y));
endmodule

(* techmap_celltype = "$_OAI4_" *)
module oai4_gate (input A, input B, input C, input D, output Y);
    wire first, second;
    \$_OR_ gate_first (.A(A), .B(B), .Y(first));
    \$_OR_ gate_second (.A(C), .B(D), .Y(second));
    \$_NAND_ combine (.A(first), .B(second), .Y(Y));
endmodule

// MULTIPLEXER AND BUFFERS

(* techmap_celltype = "$_MUX_" *)
module mux_gate (input A, input B, input S, output Y);
    wire inverse;
    \$_NMUX_ gate (.A(A), .B(B), .S(S), .Y(inverse));
    \$_NOT_ invert (.A(inverse), .Y(Y));
endmodule

(* techmap_celltype = "$_BUF_" *)
module buffer_gate (input A, output Y);
    assign Y = A;
endmodule

// The inverter in front of einvp_1 meets the inverter behind a mux2i_1, and
// opt removes the pair before map.v runs.
(* techmap_celltype = "$_TBUF_" *)
module tristate_gate (input A, input E, output Y);
    wire inverse;
    \$_NOT_ invert (.A(A), .Y(inverse));
    sky130_fd_sc_hd__einvp_1 drive (.A(inverse), .TE(E), .Z(Y));
endmodule
