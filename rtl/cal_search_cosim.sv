// d_cosim wrapper with one input and one output vector

module cal_search_cosim (
    input  logic [3:0] din,
    output logic [8:0] dout
);

    logic cal;

    cal_search search (
        .clk   (din[3]),
        .rst_n (din[2]),
        .strobe(din[1]),
        .cmp   (din[0]),
        .code  (dout[8:3]),
        .cal   (cal),
        .done  (dout[1]),
        .rnd   (dout[0])
    );

    // The ngspice shim keeps its record of the reported outputs across a second tran, while d_cosim
    // restarts them at 0, so an output that is 1 at the first evaluation can stay unreported. We pass
    // cal inverted to keep every output at 0 there, and the deck inverts it back.
    assign dout[2] = !cal;

endmodule
