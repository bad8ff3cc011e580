// ----------------------------------------------------------------------------
// dunlin_model.sv  real-number model of the two halves
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// One half: ring phase from the V-to-f polynomial, eight FDC marks
module dunlin_model_half #(
    parameter real    C0     = 4.0e6,     // f = C0 + C1 v + C2 v^2 + C3 v^3 + C4 v^4, in Hz
    parameter real    C1     = 18.0e6,
    parameter real    C2     = 0.0,
    parameter real    C3     = 0.0,
    parameter real    C4     = 0.0,
    parameter real    JITTER = 0.0,       // rms timing error of one stage transition, in s
    parameter integer SEED   = 1,
    parameter real    PHASE  = 0.5        // starting phase, in transitions
) (
    input  logic       clk,
    input  real        vin,
    output logic [7:0] q
);

    localparam int TRANSITIONS = 16;      // per ring period, two per stage

    real        phase    = PHASE;
    real        last     = 0.0;
    integer     seed     = SEED;
    logic [7:0] decision = '0;
    logic [7:0] first    = '0;
    logic [7:0] second   = '0;

    function automatic real frequency(input real v);
        frequency = C0 + v * (C1 + v * (C2 + v * (C3 + v * C4)));
        if (frequency < 0.0)
            frequency = 0.0;
    endfunction

    function automatic real gaussian();
        gaussian = $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Transition m toggles stage m mod 8, so stage k has toggled once for
    // every m in [0, floor(phase)] with m = k mod 8.
    function automatic logic [7:0] stages(input real theta);
        longint count;
        count = longint'($floor(theta));
        for (int k = 0; k < 8; k++)
            stages[k] = (count < k) ? 1'b0 : 1'(((count - k) / 8 + 1) % 2);
    endfunction

    // Phase advance over the half clock just ended. Every transition adds an
    // independent timing error, so the ring's time error is a random walk of
    // JITTER times the square root of the transitions made.
    task automatic advance();
        real now, f, made;
        now  = $realtime * 1.0e-9;
        f    = frequency(vin);
        made = TRANSITIONS * f * (now - last);
        phase = phase + made;
        if (JITTER > 0.0 && made > 0.0)
            phase = phase + TRANSITIONS * f * JITTER * $sqrt(made) * gaussian();
        last = now;
    endtask

    // latch decides as the clock falls
    always @(negedge clk) begin
        advance();
        decision <= stages(phase);
    end

    // first and second flip-flops, XOR of the two
    always @(posedge clk) begin
        advance();
        first  <= decision;
        second <= first;
    end

    assign q = first ^ second;

endmodule


module dunlin_model #(
    parameter real    P0       = 4.0e6,
    parameter real    P1       = 18.0e6,
    parameter real    P2       = 0.0,
    parameter real    P3       = 0.0,
    parameter real    P4       = 0.0,
    parameter real    N0       = 4.0e6,
    parameter real    N1       = 18.0e6,
    parameter real    N2       = 0.0,
    parameter real    N3       = 0.0,
    parameter real    N4       = 0.0,
    parameter real    JITTER   = 0.0,
    parameter integer SEED     = 1,
    parameter logic   RANGE_L  = 1'b0,    // range the polynomials were fitted in
    parameter logic [1:0] TRIM = 2'd0,    // trim code they were fitted for
    parameter real    VDD      = 1.80     // supply they were fitted at, in V
) (
    input  real        vdd,
    input  real        vss,
    input  real        inp,
    input  real        inn,
    input  logic       clk,
    input  logic       range_l,
    input  logic       trim1,
    input  logic       trim0,
    output logic [7:0] qp,
    output logic [7:0] qn
);

    localparam real SUPPLY_TOLERANCE = 0.01;

    logic [7:0] marks_p, marks_n;
    logic       fitted = 1'b0;
    logic       fits;

    // The polynomials hold for one range, one code and one supply. Any other
    // setting, or an unknown pin, turns the marks unknown rather than wrong.
    always @(clk, range_l, trim1, trim0) begin
        fits = range_l === RANGE_L && {trim1, trim0} === TRIM
               && vdd - vss - VDD < SUPPLY_TOLERANCE && VDD - (vdd - vss) < SUPPLY_TOLERANCE;
        if (fitted && !fits)
            $display("dunlin_model: range_l %b, trim %b%b, supply %.3f V at %0t ns, fitted for %b, %b, %.3f V",
                     range_l, trim1, trim0, vdd - vss, $time, RANGE_L, TRIM, VDD);
        fitted = fits;
    end

    assign qp = fitted ? marks_p : 'x;
    assign qn = fitted ? marks_n : 'x;

    // The halves start a quarter period apart, as two free rings would.
    dunlin_model_half #(
        .C0 (P0), .C1 (P1), .C2 (P2), .C3 (P3), .C4 (P4),
        .JITTER (JITTER), .SEED (2 * SEED), .PHASE (0.5)
    ) half_p (
        .clk (clk),
        .vin (inp),
        .q   (marks_p)
    );

    dunlin_model_half #(
        .C0 (N0), .C1 (N1), .C2 (N2), .C3 (N3), .C4 (N4),
        .JITTER (JITTER), .SEED (2 * SEED + 1), .PHASE (4.5)
    ) half_n (
        .clk (clk),
        .vin (inn),
        .q   (marks_n)
    );

endmodule
