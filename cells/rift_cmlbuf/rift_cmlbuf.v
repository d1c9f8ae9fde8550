// differential buffer: Y follows A while the pair is legal, X otherwise
module rift_cmlbuf (
    input  A,
    input  AN,
    output Y,
    output YN
);

    wire legal = A ^ AN;

    assign Y  = legal ? A  : 1'bx;
    assign YN = legal ? AN : 1'bx;

endmodule
