// ----------------------------------------------------------------------------
// logic_tb.sv  self-checking bench of count and sinc3
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb;

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam real    PERIOD      = 10.0;        // ns
    localparam real    F_CLOCK     = 100.0e6;
    localparam int     RATIO       = 50;
    localparam int     WIDTH       = 22;

    // The output strobed at an edge is the sinc3 sum of the differences
    // registered up to seven edges before it: three integrators, the sample
    // and three combs. The first strobe after reset comes three clocks after
    // the first decimation tick.
    localparam int     LATENCY     = 7;
    localparam int     FIRST_VALID = RATIO + 3;

    // halves' V-to-f polynomials, Hz per V^k
    localparam real    P0 = 4.50e6,  P1 = 17.00e6, P2 = 0.20e6,  P3 = -0.30e6, P4 = 0.0;
    localparam real    N0 = 4.45e6,  N1 = 17.10e6, N2 = 0.15e6,  N3 = -0.31e6, N4 = 0.0;
    localparam real    JITTER      = 1.0e-12;
    localparam integer SEED        = 7;
    localparam integer MARK_SEED   = 11;

    // range, code and supply the polynomials stand for
    localparam logic       RANGE_L     = 1'b0;
    localparam logic [1:0] TRIM        = 2'd2;
    localparam real        VDD         = 1.80;

    // schedule, in clocks
    localparam int     POWER_UP    = 3;
    localparam int     RESET_HOLD  = 4;
    localparam int     LEVELS      = 9;
    localparam int     LEVEL_HOLD  = 400;
    localparam int     FULL_HOLD   = 300;
    localparam int     RANDOM_HOLD = 237;
    localparam int     REPEAT_HOLD = 3;
    localparam int     AFTER_HOLD  = 400;
    localparam int     TONE_HOLD   = 68 * RATIO;
    localparam int     MAX_CLOCKS  = 20000;
    localparam int     PIN_HOLD    = 4;
    localparam int     PIN_CASES   = 4;

    // coherent tone, 5 cycles in 64 outputs, about -1 dBFS
    localparam real    TONE_HZ     = 5.0 / 64.0 * F_CLOCK / RATIO;
    localparam real    TONE_VOLTS  = 0.8;
    localparam real    COMMON      = 0.9;
    localparam real    PI          = 3.14159265358979;

    // A settled DC output is held to the polynomial within TOLERANCE. Each
    // half's sum of marks over a window is exact to within a fraction of a
    // transition at either end, and the two later sums weigh that error by at
    // most 1875 counts.
    localparam int     SETTLE      = 200;
    localparam real    TOLERANCE   = 4000.0;

    // expected counts, clocks from each reset's release to the next reset or the end
    localparam int     FIRST_RUN   = LEVELS * LEVEL_HOLD + 2 * FULL_HOLD + RANDOM_HOLD;
    localparam int     SECOND_RUN  = AFTER_HOLD + TONE_HOLD;
    localparam int     EXPECTED_OUTPUTS      = (FIRST_RUN - FIRST_VALID) / RATIO + 1
                                             + (SECOND_RUN - FIRST_VALID) / RATIO + 1;
    localparam int     EXPECTED_LEVEL_CHECKS = LEVELS * ((LEVEL_HOLD - SETTLE) / RATIO);

    // ------------------------------------------------------------------------
    // Design and marks
    // ------------------------------------------------------------------------

    logic              clk = 1'b0;
    logic              rst = 1'b0;
    real               vdd = VDD;
    real               vss = 0.0;
    logic              range_l = RANGE_L;
    logic        [1:0] trim    = TRIM;
    real               inp = COMMON;
    real               inn = COMMON;
    logic        [7:0] model_p, model_n;
    logic        [7:0] forced_p = '0, forced_n = '0;
    logic              forced   = 1'b0;
    logic        [7:0] marks_p, marks_n;
    logic signed [WIDTH-1:0] y;
    logic              valid;

    always #(PERIOD / 2.0) clk = ~clk;

    dunlin_model #(
        .P0 (P0), .P1 (P1), .P2 (P2), .P3 (P3), .P4 (P4),
        .N0 (N0), .N1 (N1), .N2 (N2), .N3 (N3), .N4 (N4),
        .JITTER (JITTER), .SEED (SEED),
        .RANGE_L (RANGE_L), .TRIM (TRIM), .VDD (VDD)
    ) model (
        .vdd     (vdd),
        .vss     (vss),
        .inp     (inp),
        .inn     (inn),
        .clk     (clk),
        .range_l (range_l),
        .trim1   (trim[1]),
        .trim0   (trim[0]),
        .qp      (model_p),
        .qn      (model_n)
    );

    assign marks_p = forced ? forced_p : model_p;
    assign marks_n = forced ? forced_n : model_n;

    dunlin_backend dut (
        .clk   (clk),
        .rst   (rst),
        .qp    (marks_p),
        .qn    (marks_n),
        .y     (y),
        .valid (valid)
    );

    // ------------------------------------------------------------------------
    // Inputs
    // ------------------------------------------------------------------------

    logic tone     = 1'b0;
    real  level_p  = 1.35;
    real  level_n  = 0.45;
    int   clocks   = 0;
    int   level_at = 0;

    function automatic real frequency_p(input real v);
        frequency_p = P0 + v * (P1 + v * (P2 + v * (P3 + v * P4)));
    endfunction

    function automatic real frequency_n(input real v);
        frequency_n = N0 + v * (N1 + v * (N2 + v * (N3 + v * N4)));
    endfunction

    always @(posedge clk)
        clocks <= clocks + 1;

    // Inputs move a quarter period away from the edges, where the model
    // reads them.
    initial begin
        #(PERIOD / 4.0);
        forever begin
            if (tone) begin
                inp = COMMON + TONE_VOLTS * $sin(2.0 * PI * TONE_HZ * $realtime * 1.0e-9);
                inn = 2.0 * COMMON - inp;
            end else begin
                inp = level_p;
                inn = level_n;
            end
            #(PERIOD / 2.0);
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int     failures        = 0;
    int     unknown_outputs = 0;
    int     outputs         = 0;
    int     level_checks    = 0;
    int     reported        = 0;
    logic   armed           = 1'b0;
    logic   reset_seen      = 1'b0;
    int     clocks_to_valid = 0;
    int     expected_d      = 0;
    real    expected_y;
    int     slot            = 0;
    longint past_d    [RATIO];
    longint past_sum1 [RATIO];
    longint past_sum2 [RATIO];
    longint delayed   [LATENCY + 1];
    longint sum1, sum2, sum3;

    function automatic int marks(input logic [7:0] q);
        marks = 0;
        for (int k = 0; k < 8; k++)
            marks += int'(q[k]);
    endfunction

    function automatic int unknown_bits(input logic [WIDTH + 5:0] bits);
        unknown_bits = 0;
        foreach (bits[k])
            if (bits[k] === 1'bx || bits[k] === 1'bz)
                unknown_bits++;
    endfunction

    task automatic fail(input string what, input longint seen, input longint wanted);
        failures++;
        if (reported < 20)
            $display("logic_tb: clock %0d %s %0d, expected %0d", clocks, what, seen, wanted);
        reported++;
    endtask

    task automatic clear_reference();
        for (int k = 0; k < RATIO; k++) begin
            past_d[k] = 0;
            past_sum1[k] = 0;
            past_sum2[k] = 0;
        end
        for (int k = 0; k <= LATENCY; k++)
            delayed[k] = 0;
        sum1 = 0;
        sum2 = 0;
        sum3 = 0;
        slot = 0;
    endtask

    // Three moving sums of RATIO, wide and unwrapped
    task automatic push_reference(input int difference);
        sum1 += difference - past_d[slot];
        past_d[slot] = difference;
        sum2 += sum1 - past_sum1[slot];
        past_sum1[slot] = sum1;
        sum3 += sum2 - past_sum2[slot];
        past_sum2[slot] = sum2;
        slot = (slot + 1) % RATIO;
        for (int k = LATENCY; k > 0; k--)
            delayed[k] = delayed[k - 1];
        delayed[0] = sum3;
    endtask

    always @(posedge clk)
        reset_seen <= rst;

    // Everything settles by the falling edge, where it is checked. Checks and
    // the count of unknown bits start at the first reset edge.
    always @(negedge clk) begin
        if (reset_seen)
            armed = 1'b1;

        if (armed) begin
            unknown_outputs += unknown_bits({y, valid, dut.d});

            if (reset_seen) begin
                if (dut.d !== '0)   fail("d in reset", dut.d, 0);
                if (y !== '0)       fail("y in reset", y, 0);
                if (valid !== 1'b0) fail("valid in reset", valid, 0);
                clear_reference();
                clocks_to_valid = FIRST_VALID;
            end else begin
                if (dut.d !== 5'(expected_d))
                    fail("d", dut.d, expected_d);
                push_reference(expected_d);

                // strobe spacing
                clocks_to_valid--;
                if (valid !== (clocks_to_valid == 0))
                    fail("valid", valid, clocks_to_valid == 0);
                if (clocks_to_valid == 0)
                    clocks_to_valid = RATIO;

                if (valid === 1'b1) begin
                    outputs++;
                    if (longint'(y) !== delayed[LATENCY])
                        fail("y", y, delayed[LATENCY]);
                    if (!forced && !tone && clocks - level_at >= SETTLE) begin
                        expected_y = RATIO * RATIO * RATIO * 16.0
                                   * (frequency_p(level_p) - frequency_n(level_n)) / F_CLOCK;
                        level_checks++;
                        if (real'(y) - expected_y > TOLERANCE || expected_y - real'(y) > TOLERANCE)
                            fail("y at a DC level", y, longint'(expected_y));
                    end
                end
            end
        end

        // d registered at the next edge
        expected_d = marks(marks_p) - marks(marks_n);
    end

    always @(posedge clk)
        if (clocks > MAX_CLOCKS) begin
            $display("logic_tb: time-out after %0d clocks", clocks);
            $finish(0);
        end

    // ------------------------------------------------------------------------
    // Schedule
    // ------------------------------------------------------------------------

    task automatic hold_level(input real p, input real n);
        level_p  <= p;
        level_n  <= n;
        level_at <= clocks;
        repeat (LEVEL_HOLD) @(posedge clk);
    endtask

    task automatic hold_reset(input int count);
        rst <= 1'b1;
        repeat (count) @(posedge clk);
        rst <= 1'b0;
    endtask

    integer mark_seed = MARK_SEED;

    // The model's marks must turn unknown under a range, code or supply that
    // its polynomials were not fitted for, and come back once restored. Run
    // while the back-end takes forced marks.
    int pin_checks = 0;

    task automatic try_pins(input string what, input logic range_value, input logic [1:0] trim_value,
                            input real supply);
        range_l <= range_value;
        trim    <= trim_value;
        vdd     <= supply;
        repeat (PIN_HOLD) @(posedge clk);
        @(negedge clk);
        if (model_p !== 8'hxx || model_n !== 8'hxx) begin
            failures++;
            $display("logic_tb: model marks %h %h known with %s", model_p, model_n, what);
        end
        range_l <= RANGE_L;
        trim    <= TRIM;
        vdd     <= VDD;
        repeat (PIN_HOLD) @(posedge clk);
        @(negedge clk);
        if ((^{model_p, model_n}) === 1'bx) begin
            failures++;
            $display("logic_tb: model marks %h %h still unknown after %s", model_p, model_n, what);
        end
        pin_checks++;
    endtask

    initial begin
        // registers unknown, marks running
        repeat (POWER_UP) @(posedge clk);
        hold_reset(RESET_HOLD);

        // DC levels, both inputs over 0 V to 1.98 V
        hold_level(1.35, 0.45);
        hold_level(1.98, 0.0);
        hold_level(0.0,  1.98);
        hold_level(0.0,  0.0);
        hold_level(1.98, 1.98);
        hold_level(0.9,  0.9);
        hold_level(1.8,  0.0);
        hold_level(0.0,  1.8);
        hold_level(0.45, 1.35);

        // full scale of the difference, beyond the rings' reach
        forced   <= 1'b1;
        forced_p <= 8'hff;
        forced_n <= 8'h00;
        fork
            repeat (FULL_HOLD) @(posedge clk);
            begin
                try_pins("range L", 1'b1, TRIM, VDD);
                try_pins("another trim code", RANGE_L, TRIM ^ 2'd1, VDD);
                try_pins("a low supply", RANGE_L, TRIM, 1.62);
                try_pins("an unknown trim bit", RANGE_L, 2'bx0, VDD);
            end
        join
        forced_p <= 8'h00;
        forced_n <= 8'hff;
        repeat (FULL_HOLD) @(posedge clk);

        // Random marks, then a second reset in mid count, which must behave
        // as from power-up.
        repeat (RANDOM_HOLD) begin
            forced_p <= $random(mark_seed);
            forced_n <= $random(mark_seed);
            @(posedge clk);
        end
        hold_reset(REPEAT_HOLD);
        repeat (AFTER_HOLD) begin
            forced_p <= $random(mark_seed);
            forced_n <= $random(mark_seed);
            @(posedge clk);
        end

        // tone
        forced <= 1'b0;
        tone   <= 1'b1;
        repeat (TONE_HOLD) @(posedge clk);

        // results, after the last edge's checks
        @(negedge clk);
        #(PERIOD / 4.0);
        $display("logic_tb: %0d outputs compared of %0d expected, %0d DC levels checked of %0d",
                 outputs, EXPECTED_OUTPUTS, level_checks, EXPECTED_LEVEL_CHECKS);
        if (outputs < EXPECTED_OUTPUTS)
            failures++;
        if (level_checks < EXPECTED_LEVEL_CHECKS)
            failures++;
        $display("logic_tb: %0d model pin cases of %0d", pin_checks, PIN_CASES);
        if (pin_checks < PIN_CASES)
            failures++;
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
