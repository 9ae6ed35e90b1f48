module adder (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       cin,
    input  wire [3:0] other,
    input  wire       select,
    input  wire       enable_n,
    output wire [3:0] sum,
    output wire       cout,
    output wire       overflow,
    output wire       enable_n_next
);

    wire [4:0] carry;
    wire [3:0] total;
    wire [3:0] chosen;

    assign carry[0] = cin;

    // The output stage is written with bufif0 because read_verilog warns on
    // every 1'bz constant, and a warning fails the mapping stage.
    genvar index;
    generate
        for (index = 0; index < 4; index = index + 1) begin : slice
            assign total[index] = a[index] ^ b[index] ^ carry[index];
            assign carry[index + 1] = (a[index] & b[index]) | (a[index] & carry[index]) | (b[index] & carry[index]);
            assign chosen[index] = select ? other[index] : total[index];
            bufif0 drive (sum[index], chosen[index], enable_n);
        end
    endgenerate

    assign cout = carry[4];

    // Signed overflow
    assign overflow = carry[4] ^ carry[3];

    // Enable passed on to the next slice
    assign enable_n_next = enable_n;

endmodule
