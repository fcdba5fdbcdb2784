// 4-bit adder with carry in, carry out and the parity of the sum
module adder4_parity (
    input  [3:0] a,
    input  [3:0] b,
    input        cin,
    output [3:0] sum,
    output       cout,
    output       parity
);
    assign {cout, sum} = a + b + cin;
    assign parity = ^{cout, sum};
endmodule
