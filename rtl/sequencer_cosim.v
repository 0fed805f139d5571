// ============================================================================
// sequencer_cosim.v : sequencer with packed ports for d_cosim
// ============================================================================

// vlnggen orders the ports of the top by its own rule, so the top has one
// input vector and one output vector. d_cosim maps its first pin to the MSB.
// XSPICE starts every d_cosim output at 0 and solves the operating point
// with it, so pd and kick leave inverted and the subcircuit restores them.
module sequencer_cosim (
    input  wire [3:0] din,
    output wire [3:0] dout
);

    wire pd;
    wire kick;
    wire ready;
    wire fault;

    sequencer core (
        .clk    (din[3]),
        .rst_n  (din[2]),
        .en     (din[1]),
        .amp_ok (din[0]),
        .pd     (pd),
        .kick   (kick),
        .ready  (ready),
        .fault  (fault)
    );

    assign dout = {~pd, ~kick, ready, fault};

endmodule
