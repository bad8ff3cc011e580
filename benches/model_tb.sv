// ----------------------------------------------------------------------------
// model_tb.sv  model run on a stimulus file, counts per clock
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_tb;

    // P0..P4, N0..N4, JITTER, SEED, RANGE_L, TRIM, VDD and CLOCKS of the run
    `include "model_parameters.svh"

    localparam real HALF_PERIOD = 5.0;

    logic       clk = 1'b0;
    real        vdd = VDD;
    real        vss = 0.0;
    real        inp = 0.0;
    real        inn = 0.0;
    logic [7:0] qp;
    logic [7:0] qn;
    integer     stimulus;
    integer     counts;
    integer     fields;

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
        .range_l (RANGE_L),
        .trim1   (TRIM[1]),
        .trim0   (TRIM[0]),
        .qp      (qp),
        .qn      (qn)
    );

    // Each stimulus line holds the inputs of one clock, set between edges.
    initial begin
        stimulus = $fopen("stimulus.txt", "r");
        counts   = $fopen("counts.txt", "w");
        if (stimulus == 0 || counts == 0) begin
            $display("model_tb: cannot open stimulus.txt or counts.txt");
            $finish;
        end

        for (int clock = 0; clock < CLOCKS; clock++) begin
            fields = $fscanf(stimulus, "%f %f\n", inp, inn);
            if (fields != 2) begin
                $display("model_tb: stimulus line %0d unreadable", clock + 1);
                $finish;
            end
            #(HALF_PERIOD / 2) clk = 1'b1;
            #(HALF_PERIOD / 2);
            if ((^{qp, qn}) === 1'bx) begin
                $display("model_tb: unknown marks at clock %0d", clock + 1);
                $finish;
            end
            $fdisplay(counts, "%0d %0d", $countones(qp), $countones(qn));
            #(HALF_PERIOD / 2) clk = 1'b0;
            #(HALF_PERIOD / 2);
        end

        $fclose(counts);
        $display("model_tb: %0d clocks done", CLOCKS);
        $finish;
    end

endmodule
