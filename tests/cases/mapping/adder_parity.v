// Mapping design: a 4-bit ripple-carry adder and an 8-input parity tree

module full_adder (
    input  wire a,
    input  wire b,
    input  wire carry_in,
    output wire sum,
    output wire carry_out
);
    assign sum = a ^ b ^ carry_in;
    assign carry_out = (a & b) | (carry_in & (a ^ b));
endmodule

module ripple_adder4 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       carry_in,
    output wire [3:0] sum,
    output wire       carry_out
);
    wire [4:0] carry;
    assign carry[0] = carry_in;

    genvar bit_index;
    generate
        for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1) begin : stage
            full_adder adder (
                .a(a[bit_index]),
                .b(b[bit_index]),
                .carry_in(carry[bit_index]),
                .sum(sum[bit_index]),
                .carry_out(carry[bit_index + 1])
            );
        end
    endgenerate

    assign carry_out = carry[4];
endmodule

module parity8 (
    input  wire [7:0] data,
    output wire       parity
);
    // three levels of two-input XOR
    wire [3:0] level1 = data[7:4] ^ data[3:0];
    wire [1:0] level2 = level1[3:2] ^ level1[1:0];
    assign parity = level2[1] ^ level2[0];
endmodule

module adder_parity (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       carry_in,
    input  wire [7:0] data,
    output wire [3:0] sum,
    output wire       carry_out,
    output wire       parity
);
    ripple_adder4 adder (
        .a(a),
        .b(b),
        .carry_in(carry_in),
        .sum(sum),
        .carry_out(carry_out)
    );

    parity8 tree (
        .data(data),
        .parity(parity)
    );
endmodule
