// Written by char/verilog.py from cells/rift_cmlbuf/rift_cmlbuf.v, with specify delays read from
// rift_typ.lib (min and typ) and rift_slow.lib (max) at an input transition
// of 15 ps and a load of 10 fF on each output. Rebuild it with make verilog.
`timescale 1ns / 1fs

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

    specify
        (A => Y) = (0.0081:0.0081:0.0103, 0.0081:0.0081:0.0103);
        (AN => YN) = (0.0081:0.0081:0.0103, 0.0081:0.0081:0.0103);
    endspecify

endmodule
