// Testbench of swath_seq against a reference model; +reset_test runs the reset test instead
`timescale 1ns / 1ps

module swath_seq_tb;

    localparam int PERIOD = 20;
    localparam realtime HALF_CYCLE = 12.5ns;
    localparam int REPORT_LIMIT = 10;

    logic       sys_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       enable = 1'b0;
    logic [4:0] track_cycles = 5'd8;
    wire        clk;
    wire        sample;

    swath_seq dut (
        .sys_clk(sys_clk),
        .rst_n(rst_n),
        .enable(enable),
        .track_cycles(track_cycles),
        .clk(clk),
        .sample(sample)
    );

    always #(HALF_CYCLE) sys_clk = ~sys_clk;

    integer seed = 2024;
    int failures = 0;
    int unknowns = 0;
    int samples_seen = 0;
    int tracks_seen[PERIOD];
    bit reset_seen = 1'b0;

    function automatic int pick(int count);
        return $unsigned($random(seed)) % count;
    endfunction

    // reference model
    // A hold or track phase is a count of cycles left. The reset release takes two clock edges to
    // reach the sequencer, and the flag is due on the edge after clk falls.
    typedef enum {IDLE, HOLD, TRACK} mode_t;

    mode_t mode = IDLE;
    int    left = 0;
    int    length = 0;
    int    edges_since_release = 0;
    bit    flag_due = 1'b0;
    logic  model_clk = 1'b0;
    logic  model_sample = 1'b0;

    function automatic int clamp(logic [4:0] value);
        if (value < 1) return 1;
        if (value > PERIOD - 1) return PERIOD - 1;
        return value;
    endfunction

    always @(negedge rst_n) begin
        mode = IDLE;
        left = 0;
        flag_due = 1'b0;
        model_clk = 1'b0;
        model_sample = 1'b0;
        edges_since_release = 0;
    end

    always @(posedge sys_clk) begin
        if (!rst_n) begin
            edges_since_release = 0;
        end else if (edges_since_release < 2) begin
            edges_since_release++;
        end else begin
            model_sample = flag_due;
            flag_due = 1'b0;
            case (mode)
                IDLE:
                    if (enable) begin
                        length = clamp(track_cycles);
                        left = PERIOD - length;
                        mode = HOLD;
                    end
                HOLD: begin
                    left--;
                    if (left == 0 && enable) begin
                        length = clamp(track_cycles);
                        left = length;
                        mode = TRACK;
                        model_clk = 1'b1;
                    end else if (left == 0) begin
                        mode = IDLE;
                    end
                end
                TRACK: begin
                    left--;
                    if (left == 0) begin
                        left = PERIOD - length;
                        mode = HOLD;
                        model_clk = 1'b0;
                        flag_due = 1'b1;
                        tracks_seen[length]++;
                    end
                end
            endcase
        end
    end

    // comparison, mid-cycle and just after each reset assertion
    task automatic compare();
        if (clk !== model_clk || sample !== model_sample) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("# mismatch at %0.3f ns: clk %b sample %b, model clk %b sample %b",
                         $realtime, clk, sample, model_clk, model_sample);
        end
    endtask

    always @(negedge sys_clk) begin
        if (!$test$plusargs("reset_test") && reset_seen) begin
            compare();
            if (sample === 1'b1) samples_seen++;
        end
    end

    // unknown outputs, from the first reset on
    task automatic check_known(string where);
        if ((^{clk, sample}) === 1'bx) begin
            unknowns++;
            if (unknowns <= REPORT_LIMIT)
                $display("# unknown output at %0.3f ns (%s): clk %b sample %b",
                         $realtime, where, clk, sample);
        end
    endtask

    always @(posedge sys_clk) begin
        if ($test$plusargs("reset_test") && reset_seen) begin
            #1ns;
            check_known("after the clock edge");
        end
    end

    always @(negedge sys_clk)
        if ($test$plusargs("reset_test") && reset_seen) check_known("mid-cycle");

    always @(negedge rst_n) begin
        reset_seen = 1'b1;
        #1ps;
        if ($test$plusargs("reset_test")) check_known("reset asserted");
        else compare();
    end

    // stimulus, driven just after the falling clock edge
    task automatic cycles(int count);
        repeat (count) @(negedge sys_clk);
        #1ns;
    endtask

    task automatic reset_pulse();
        #3ns rst_n = 1'b0;
        cycles(2);
        #3ns rst_n = 1'b1;
        cycles(1);
    endtask

    task automatic run_periods(int track, int periods);
        track_cycles = 5'(track);
        enable = 1'b1;
        cycles(periods * PERIOD);
    endtask

    task automatic directed();
        reset_pulse();
        cycles(30);

        // design point, then every value of the port, clamped ones too
        run_periods(8, 10);
        for (int track = 0; track < 32; track++) run_periods(track, 3);
        run_periods(8, 2);

        // disable in track, in hold and for a single cycle
        enable = 1'b0;
        cycles(60);
        enable = 1'b1;
        cycles(PERIOD + 3);
        enable = 1'b0;
        cycles(1);
        enable = 1'b1;
        cycles(PERIOD + 15);
        enable = 1'b0;
        cycles(3);
        enable = 1'b1;
        cycles(4 * PERIOD);

        // track length changed in the middle of a period
        for (int i = 0; i < 40; i++) begin
            cycles(1 + pick(2 * PERIOD));
            track_cycles = 5'(pick(32));
        end

        // reset in the middle of a track
        track_cycles = 5'd8;
        cycles(PERIOD + 2);
        reset_pulse();
        cycles(3 * PERIOD);
    endtask

    task automatic random_run(int count);
        for (int i = 0; i < count; i++) begin
            cycles(1);
            if (pick(40) == 0) enable = ~enable;
            if (pick(25) == 0) track_cycles = pick(2) == 0 ? 5'(pick(32)) : 5'(6 + pick(5));
            if (pick(3000) == 0) reset_pulse();
        end
    endtask

    // reset test: resets of random length at random moments, inputs unknown while in reset
    task automatic reset_storm(int count);
        #(pick(25000) * 1ps);
        for (int i = 0; i < count; i++) begin
            rst_n = 1'b0;
            if (pick(2) == 0) begin
                enable = 1'bx;
                track_cycles = 5'bx;
            end
            #(1ps + pick(60000) * 1ps);
            enable = pick(2);
            track_cycles = 5'(pick(32));
            #(pick(5000) * 1ps);
            rst_n = 1'b1;
            repeat (pick(3 * PERIOD)) begin
                #(25ns);
                if (pick(10) == 0) enable = ~enable;
                if (pick(10) == 0) track_cycles = 5'(pick(32));
            end
            #(pick(25000) * 1ps);
        end
    endtask

    initial begin
        if ($test$plusargs("reset_test")) begin
            enable = 1'bx;
            track_cycles = 5'bx;
            cycles(3);
            reset_storm(60);
            #(4 * PERIOD * 25ns);
            $display("x_after_reset = %0d", unknowns);
        end else begin
            directed();
            random_run(20000);
            cycles(2);
            if (samples_seen < 500) begin
                $display("# only %0d samples seen, the stimulus does not reach the sequencer",
                         samples_seen);
                failures++;
            end
            for (int length = 1; length < PERIOD; length++)
                if (tracks_seen[length] == 0) begin
                    $display("# no period with a track of %0d cycles", length);
                    failures++;
                end
            $display("failures = %0d", failures);
        end
        $finish;
    end

endmodule
