// ============================================================================
// seq_reset_tb.sv : sequencer reset from an unknown state
// ============================================================================
`timescale 1ns / 1ps

module seq_reset_tb;

    // case 0 RST_N low, 1 RST_N low and clocked, 2 EN low, 3 EN low and clocked
    localparam int CASES = 4;
    localparam int EDGES = 8;

    logic [CASES-1:0] clk;
    logic [CASES-1:0] rst_n;
    logic [CASES-1:0] en;
    logic [CASES-1:0] amp_ok;
    logic [CASES-1:0] pd;
    logic [CASES-1:0] kick;
    logic [CASES-1:0] ready;
    logic [CASES-1:0] fault;

    int unknowns = 0;

    // ------------------------------------------------------------------------
    // One sequencer a case
    // ------------------------------------------------------------------------
    // Each case has its own instance, so every one starts with its flops at X.
    for (genvar index = 0; index < CASES; index++) begin : cases
        sequencer dut (
            .clk    (clk[index]),
            .rst_n  (rst_n[index]),
            .en     (en[index]),
            .amp_ok (amp_ok[index]),
            .pd     (pd[index]),
            .kick   (kick[index]),
            .ready  (ready[index]),
            .fault  (fault[index])
        );
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    // A known output with the wrong value is counted with the unknown ones.
    function automatic void check(string moment);
        for (int index = 0; index < CASES; index++) begin
            check_bit(index, moment, "pd",    pd[index],    1'b1);
            check_bit(index, moment, "kick",  kick[index],  1'b1);
            check_bit(index, moment, "ready", ready[index], 1'b0);
            check_bit(index, moment, "fault", fault[index], 1'b0);
        end
    endfunction

    function automatic void check_bit(int index, string moment, string name,
                                      logic value, logic expected);
        if ($isunknown(value)) begin
            unknowns++;
            $display("case %0d %s: %s is %b", index, moment, name, value);
        end else if (value !== expected) begin
            unknowns++;
            $display("case %0d %s: %s is %b, expected %b", index, moment, name,
                     value, expected);
        end
    endfunction

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    initial begin
        clk    = 'x;
        rst_n  = 'x;
        en     = 'x;
        amp_ok = 'x;

        // the test means nothing if the outputs are known before the reset
        #5;
        if (!$isunknown(pd) || !$isunknown(kick) || !$isunknown(ready)
                || !$isunknown(fault))
            $fatal(1, "outputs known before reset: pd %b kick %b ready %b fault %b",
                   pd, kick, ready, fault);

        // reset inputs low, all else unknown
        #5;
        rst_n[0] = 1'b0;
        rst_n[1] = 1'b0;
        en[2]    = 1'b0;
        en[3]    = 1'b0;
        #1;
        check("at once");

        // clock edges on cases 1 and 3
        #9;
        repeat (EDGES) begin
            clk[1] = 1'b0;
            clk[3] = 1'b0;
            #5;
            clk[1] = 1'b1;
            clk[3] = 1'b1;
            #5;
        end
        #5;
        check($sformatf("after %0d edges", EDGES));

        $display("reset_unknowns = %0d", unknowns);
        if (unknowns != 0)
            $fatal(1, "%0d output bits unknown or wrong after reset", unknowns);
        $finish;
    end

endmodule
