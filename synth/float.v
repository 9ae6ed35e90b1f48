// A three-state output is read once with Z as 0 and once with Z as 1.
// Two netlists that agree in both readings have the same enable on every
// output and, where it is enabled, the same data.

`ifdef FLOAT_HIGH
`define FLOAT_LEVEL 1'b1
`else
`define FLOAT_LEVEL 1'b0
`endif

(* techmap_celltype = "$tribuf" *)
module float_tribuf (A, EN, Y);
    parameter WIDTH = 1;
    input [WIDTH-1:0] A;
    input EN;
    output [WIDTH-1:0] Y;
    assign Y = EN ? A : {WIDTH{`FLOAT_LEVEL}};
endmodule

