// ============================================================================
// sequencer.sv : wake-up sequencer of the quadrature source
// ============================================================================

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic amp_ok,
    output logic pd,
    output logic kick,
    output logic ready,
    output logic fault
);

    localparam int BIAS_CLOCKS    = 32;
    localparam int SETTLE_CLOCKS  = 64;
    localparam int TIMEOUT_CLOCKS = 1000;
    localparam int TIMER_WIDTH    = $clog2(TIMEOUT_CLOCKS);
    localparam int SETTLE_WIDTH   = $clog2(SETTLE_CLOCKS);

    localparam logic [TIMER_WIDTH-1:0]  BIAS_LAST    = TIMER_WIDTH'(BIAS_CLOCKS - 1);
    localparam logic [TIMER_WIDTH-1:0]  TIMEOUT_LAST = TIMER_WIDTH'(TIMEOUT_CLOCKS - 1);
    localparam logic [SETTLE_WIDTH-1:0] SETTLE_LAST  = SETTLE_WIDTH'(SETTLE_CLOCKS - 1);

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------
    // RST_N or EN low clears every flop at once, with or without a clock.
    // The release waits for two clock edges.
    logic       clear_n;
    logic [1:0] release_sync;
    logic       reset_n;

    assign clear_n = rst_n & en;

    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) release_sync <= '0;
        else          release_sync <= {release_sync[0], 1'b1};

    assign reset_n = release_sync[1];

    // ------------------------------------------------------------------------
    // amp_ok synchroniser
    // ------------------------------------------------------------------------
    logic [1:0] amp_sync;
    logic       amp_high;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) amp_sync <= '0;
        else          amp_sync <= {amp_sync[0], amp_ok};

    assign amp_high = amp_sync[1];

    // ------------------------------------------------------------------------
    // Start-up sequence
    // ------------------------------------------------------------------------
    // Every flop clears to 0 and all zeros is OFF, so a state held since
    // power-up with no edge on the reset still reads as OFF.
    logic                    bias_on;
    logic                    kick_done;
    logic                    watching;
    logic [TIMER_WIDTH-1:0]  timer;
    logic [SETTLE_WIDTH-1:0] settle;
    logic                    settled;

    // amp_ok qualifier
    assign settled = amp_high && settle == SETTLE_LAST;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            settle <= '0;
            ready  <= 1'b0;
        end else if (!kick_done || !amp_high) begin
            settle <= '0;
            ready  <= 1'b0;
        end else if (settled) begin
            ready  <= 1'b1;
        end else begin
            settle <= settle + 1'b1;
        end

    // bias start, kick release and time-out
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            bias_on   <= 1'b0;
            kick_done <= 1'b0;
            watching  <= 1'b0;
            fault     <= 1'b0;
            timer     <= '0;
        end else if (!bias_on) begin
            bias_on <= 1'b1;
        end else if (!kick_done) begin
            if (timer == BIAS_LAST) begin
                kick_done <= 1'b1;
                watching  <= 1'b1;
                timer     <= '0;
            end else begin
                timer <= timer + 1'b1;
            end
        end else if (watching) begin
            if (ready || settled) begin
                watching <= 1'b0;
            end else if (timer == TIMEOUT_LAST) begin
                watching <= 1'b0;
                fault    <= 1'b1;
            end else begin
                timer <= timer + 1'b1;
            end
        end

    assign pd   = !bias_on;
    assign kick = !kick_done;

endmodule
