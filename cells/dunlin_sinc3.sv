// ----------------------------------------------------------------------------
// dunlin_sinc3.sv  sinc3 decimator by 50 of the difference stream
// ----------------------------------------------------------------------------

module dunlin_sinc3 #(
    parameter int RATIO = 50,
    parameter int WIDTH = 22
) (
    input  logic                    clk,
    input  logic                    rst,
    input  logic signed       [4:0] d,
    output logic signed [WIDTH-1:0] y,
    output logic                    valid
);

    // Integrators wrap modulo 2^WIDTH. The gain is RATIO^3 = 125000, so the
    // largest output, 8 x 125000, fits WIDTH bits and the combs undo the wrap.
    logic signed [WIDTH-1:0] integrator1, integrator2, integrator3;
    logic signed [WIDTH-1:0] sample, delay1, delay2, delay3;
    logic signed [WIDTH-1:0] comb1, comb2;
    logic [$clog2(RATIO)-1:0] phase;
    logic              [2:0] stage;

    // integrators at the clock rate
    always_ff @(posedge clk)
        if (rst) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= integrator1 + WIDTH'(d);
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
        end

    // decimation phase
    always_ff @(posedge clk)
        if (rst || phase == RATIO - 1)
            phase <= '0;
        else
            phase <= phase + 1'b1;

    // One comb a clock after each decimation tick, so that no path holds more
    // than one WIDTH-bit adder.
    always_ff @(posedge clk)
        if (rst) begin
            stage  <= '0;
            sample <= '0;
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            comb1  <= '0;
            comb2  <= '0;
            y      <= '0;
            valid  <= 1'b0;
        end else begin
            stage <= {stage[1:0], phase == RATIO - 1};
            valid <= stage[2];

            if (phase == RATIO - 1) begin
                sample <= integrator3;
                delay1 <= sample;
            end
            if (stage[0]) begin
                comb1  <= sample - delay1;
                delay2 <= comb1;
            end
            if (stage[1]) begin
                comb2  <= comb1 - delay2;
                delay3 <= comb2;
            end
            if (stage[2])
                y <= comb2 - delay3;
        end

endmodule
