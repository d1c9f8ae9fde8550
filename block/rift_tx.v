module rift_tx (
    input  CK,
    input  CKN,
    input  D,
    input  DN,
    output TX,
    output TXN,
    inout  VCC,
    inout  VEE
);

    wire clock, clock_n;
    wire data_1, data_1n, data_2, data_2n, data_3, data_3n, data_4, data_4n;

    // clock input; its load, rift_div2, is not built yet
    rift_cmlbuf clock_input (.A(CK), .AN(CKN), .Y(clock), .YN(clock_n));

    // data path until the PRBS7 source, rift_latch and rift_mux2 exist
    rift_cmlbuf stage_0 (.A(D), .AN(DN), .Y(data_1), .YN(data_1n));
    rift_cmlbuf stage_1 (.A(data_1), .AN(data_1n), .Y(data_2), .YN(data_2n));
    rift_cmlbuf stage_2 (.A(data_2), .AN(data_2n), .Y(data_3), .YN(data_3n));
    rift_cmlbuf stage_3 (.A(data_3), .AN(data_3n), .Y(data_4), .YN(data_4n));

    rift_cmlbuf output_buffer (.A(data_4), .AN(data_4n), .Y(TX), .YN(TXN));

    // one bias cell for the six tail sources of both rows; the flow joins
    // VB along the rows and by a strap between them
    rift_bias bias ();

endmodule
