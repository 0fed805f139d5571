// ============================================================================
// seq_count_tb.sv : exact clock counts of the sequencer
// ============================================================================
`timescale 1ns / 1ps

module seq_count_tb;

    localparam int RELEASE_CLOCKS = 3;
    localparam int BIAS_CLOCKS    = 32;
    localparam int SETTLE_CLOCKS  = 66;    // 64 high, after the amp_ok synchroniser
    localparam int KICK_SETTLE    = 64;    // amp_ok already high at the kick's release
    localparam int DROP_CLOCKS    = 3;
    localparam int TIMEOUT_CLOCKS = 1000;
    localparam int MARGIN         = 10;    // edges watched past an expected change

    // output vectors {pd, kick, ready, fault}
    localparam logic [3:0] OFF     = 4'b1100;
    localparam logic [3:0] WAITING = 4'b0000;
    localparam logic [3:0] SETTLED = 4'b0010;
    localparam logic [3:0] FAULTED = 4'b0001;

    localparam int PD_BIT    = 3;
    localparam int KICK_BIT  = 2;
    localparam int READY_BIT = 1;
    localparam int FAULT_BIT = 0;

    logic clk = 1'b0;
    logic rst_n;
    logic en;
    logic amp_ok;
    logic pd;
    logic kick;
    logic ready;
    logic fault;

    int checks   = 0;
    int failures = 0;

    sequencer dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (en),
        .amp_ok (amp_ok),
        .pd     (pd),
        .kick   (kick),
        .ready  (ready),
        .fault  (fault)
    );

    // 1 MHz
    always #500 clk = ~clk;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    // Inputs change at the falling clock edge. Outputs are read 1 ns after
    // every rising edge, and every task returns at the next falling edge.
    function automatic logic [3:0] outputs();
        return {pd, kick, ready, fault};
    endfunction

    function automatic string name(int bit_index);
        case (bit_index)
            PD_BIT:    return "pd";
            KICK_BIT:  return "kick";
            READY_BIT: return "READY";
            default:   return "FAULT";
        endcase
    endfunction

    function automatic void verdict(logic passed, string what, string seen);
        checks++;
        if (!passed) begin
            failures++;
            $display("check failed: %s, %s", what, seen);
        end
    endfunction

    task automatic clocks(int count);
        repeat (count) @(posedge clk);
        @(negedge clk);
    endtask

    // outputs held at expected for count rising edges
    task automatic steady(logic [3:0] expected, int count, string what);
        int   edge_index;
        logic passed;
        string seen;

        passed = 1'b1;
        seen   = "";
        for (edge_index = 1; edge_index <= count; edge_index++) begin
            @(posedge clk);
            #1;
            if (passed && outputs() !== expected) begin
                passed = 1'b0;
                seen = $sformatf("pd kick READY FAULT %b after %0d clocks, expected %b",
                                 outputs(), edge_index, expected);
            end
        end
        @(negedge clk);
        verdict(passed, what, seen);
    endtask

    // amp_ok high and low by turns, no output expected to move
    task automatic chatter(int high, int low, int count, string what);
        int   edge_index;
        logic passed;
        string seen;

        passed = 1'b1;
        seen   = "";
        for (edge_index = 1; edge_index <= count * (high + low); edge_index++) begin
            amp_ok = (edge_index - 1) % (high + low) < high;
            @(posedge clk);
            #1;
            if (passed && outputs() !== WAITING) begin
                passed = 1'b0;
                seen = $sformatf("pd kick READY FAULT %b after %0d clocks",
                                 outputs(), edge_index);
            end
            @(negedge clk);
        end
        verdict(passed, what, seen);
    endtask

    // Counts rising edges from already until the output reaches level, and
    // stops there, so a change that comes early is seen at its own edge.
    task automatic reaches(int bit_index, logic level, int expected, string what,
                           int already = 0);
        int         edge_index;
        logic [3:0] now;

        edge_index = already;
        now = outputs();
        while (now[bit_index] !== level && edge_index < expected + MARGIN) begin
            @(posedge clk);
            #1;
            edge_index++;
            now = outputs();
        end
        @(negedge clk);
        if (now[bit_index] !== level)
            verdict(1'b0, what, $sformatf("%s still %b after %0d clocks",
                                          name(bit_index), now[bit_index], edge_index));
        else
            verdict(edge_index == expected, what,
                    $sformatf("%0d clocks, expected %0d", edge_index, expected));
    endtask

    // EN low for a few clocks, then high until the kick's release
    task automatic wake(string label);
        en = 1'b0;
        #1;
        verdict(outputs() === OFF, {label, ": OFF at once with EN low"},
                $sformatf("pd kick READY FAULT %b", outputs()));
        clocks(3);

        en = 1'b1;
        reaches(PD_BIT, 1'b0, RELEASE_CLOCKS, {label, ": pd release after EN rises"});
        reaches(KICK_BIT, 1'b0, BIAS_CLOCKS, {label, ": kick release after pd release"});
    endtask

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------
    initial begin
        rst_n  = 1'b0;
        en     = 1'b0;
        amp_ok = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        clocks(2);

        // amp_ok drops for 5 clocks during the count
        wake("drop of 5");
        amp_ok = 1'b1;
        steady(WAITING, 30, "drop of 5: READY low, amp_ok high 30 clocks");
        amp_ok = 1'b0;
        steady(WAITING, 5, "drop of 5: READY low while amp_ok is low");
        amp_ok = 1'b1;
        reaches(READY_BIT, 1'b1, SETTLE_CLOCKS, "drop of 5: READY after amp_ok returns");

        // One clock low, sampled by the edge that would have raised READY.
        // The settle count stands at its last value there.
        amp_ok = 1'b0;
        wake("last clock");
        amp_ok = 1'b1;
        steady(WAITING, 63, "last clock: READY low, amp_ok high 63 clocks");
        amp_ok = 1'b0;
        steady(WAITING, 1, "last clock: READY low while amp_ok is low");
        amp_ok = 1'b1;
        reaches(READY_BIT, 1'b1, SETTLE_CLOCKS, "last clock: READY after amp_ok returns");

        // amp_ok falls one clock too late to stop READY
        amp_ok = 1'b0;
        wake("one late");
        amp_ok = 1'b1;
        steady(WAITING, 64, "one late: READY low, amp_ok high 64 clocks");
        amp_ok = 1'b0;
        reaches(READY_BIT, 1'b1, SETTLE_CLOCKS, "one late: READY as the drop arrives", 64);
        amp_ok = 1'b1;
        reaches(READY_BIT, 1'b0, DROP_CLOCKS, "one late: READY fall after amp_ok falls", 2);
        reaches(READY_BIT, 1'b1, SETTLE_CLOCKS, "one late: READY after amp_ok returns", 1);

        // amp_ok high before the kick's release
        amp_ok = 1'b1;
        wake("early");
        reaches(READY_BIT, 1'b1, KICK_SETTLE, "early: READY after the kick's release");

        // drops after READY, the watch stopped
        steady(SETTLED, TIMEOUT_CLOCKS, "early: READY held, no FAULT past the time-out");
        amp_ok = 1'b0;
        steady(SETTLED, 1, "after READY: READY high one clock after amp_ok falls");
        amp_ok = 1'b1;
        reaches(READY_BIT, 1'b0, DROP_CLOCKS, "after READY: READY fall after a one-clock drop", 1);
        reaches(READY_BIT, 1'b1, SETTLE_CLOCKS, "after READY: READY after a one-clock drop", 2);
        amp_ok = 1'b0;
        reaches(READY_BIT, 1'b0, DROP_CLOCKS, "after READY: READY fall after amp_ok falls");
        steady(WAITING, 20, "after READY: READY low while amp_ok is low");
        amp_ok = 1'b1;
        reaches(READY_BIT, 1'b1, SETTLE_CLOCKS, "after READY: READY after a long drop");

        // EN low during the count restarts the whole sequence
        wake("EN drop");
        steady(WAITING, 40, "EN drop: READY low 40 clocks after the kick's release");
        wake("EN drop, again");
        reaches(READY_BIT, 1'b1, KICK_SETTLE, "EN drop: READY after the kick's release");

        // amp_ok chatters past the time-out
        amp_ok = 1'b0;
        wake("chatter");
        chatter(60, 2, 16, "chatter: READY low, amp_ok high 60 and low 2 clocks");
        reaches(FAULT_BIT, 1'b1, TIMEOUT_CLOCKS, "chatter: FAULT after the kick's release", 992);
        steady(FAULTED, 100, "chatter: FAULT held, pd and kick released, READY low");

        // READY on the time-out's own edge wins over FAULT
        amp_ok = 1'b0;
        wake("in time");
        steady(WAITING, TIMEOUT_CLOCKS - SETTLE_CLOCKS, "in time: READY low, amp_ok low");
        amp_ok = 1'b1;
        reaches(READY_BIT, 1'b1, TIMEOUT_CLOCKS, "in time: READY after the kick's release",
                TIMEOUT_CLOCKS - SETTLE_CLOCKS);
        steady(SETTLED, 100, "in time: READY held, no FAULT");

        // one clock later, FAULT
        amp_ok = 1'b0;
        wake("too late");
        steady(WAITING, TIMEOUT_CLOCKS - SETTLE_CLOCKS + 1, "too late: READY low, amp_ok low");
        amp_ok = 1'b1;
        reaches(FAULT_BIT, 1'b1, TIMEOUT_CLOCKS, "too late: FAULT after the kick's release",
                TIMEOUT_CLOCKS - SETTLE_CLOCKS + 1);

        $display("count_checks = %0d", checks);
        $display("count_failures = %0d", failures);
        $finish;
    end

endmodule
