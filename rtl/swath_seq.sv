// Sample sequencer of the SWATH track-and-hold.
//
// A period is 20 cycles of the 40 MHz system clock (2 MS/s): clk is high (track) for the first
// track_cycles of them and low (hold) for the rest, and sample is raised for one cycle one system
// clock after clk falls. The track length is taken at the start of each period and clamped to 1..19,
// so a change never cuts a phase short. Every enable starts with a full hold phase, which charges the
// bootstrap capacitors before the first track, and enable is looked at only when a hold phase ends,
// so a disable lets the current sample finish and leaves clk low.

module swath_seq (
    input  logic       sys_clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [4:0] track_cycles,
    output logic       clk,
    output logic       sample
);

    localparam int PERIOD = 20;
    localparam int DESIGN_TRACK = 8;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic       running;
    logic [4:0] step;
    logic [4:0] track;
    logic [4:0] track_clamped;
    logic       clk_delayed;

    // reset release synchroniser
    // Assertion still reaches every register at once through reset_n.
    always_ff @(posedge sys_clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // track length, both phases at least one cycle
    always_comb
        if (track_cycles == 5'd0)               track_clamped = 5'd1;
        else if (track_cycles > 5'(PERIOD - 1)) track_clamped = 5'(PERIOD - 1);
        else                                    track_clamped = track_cycles;

    // period counter and clk
    // Step 0 starts the track phase. An enable enters the period at step = track, the first step of
    // hold, so the first clk rise comes after a whole hold phase.
    always_ff @(posedge sys_clk or negedge reset_n)
        if (!reset_n) begin
            running <= 1'b0;
            step    <= 5'd0;
            track   <= 5'(DESIGN_TRACK);
            clk     <= 1'b0;
        end else if (!running) begin
            if (enable) begin
                running <= 1'b1;
                track   <= track_clamped;
                step    <= track_clamped;
            end
        end else if (step == 5'(PERIOD - 1)) begin
            step <= 5'd0;
            if (enable) begin
                track <= track_clamped;
                clk   <= 1'b1;
            end else begin
                running <= 1'b0;
            end
        end else begin
            step <= step + 5'd1;
            clk  <= step + 5'd1 < track;
        end

    // sample flag, one cycle after clk falls
    always_ff @(posedge sys_clk or negedge reset_n)
        if (!reset_n) begin
            clk_delayed <= 1'b0;
            sample      <= 1'b0;
        end else begin
            clk_delayed <= clk;
            sample      <= clk_delayed && !clk;
        end

endmodule
