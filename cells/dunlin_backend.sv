// ----------------------------------------------------------------------------
// dunlin_backend.sv  mark count and sinc3 decimator
// ----------------------------------------------------------------------------

module dunlin_backend (
    input  logic               clk,
    input  logic               rst,
    input  logic        [7:0]  qp,
    input  logic        [7:0]  qn,
    output logic signed [21:0] y,
    output logic               valid
);

    logic signed [4:0] d;

    dunlin_count count (
        .clk (clk),
        .rst (rst),
        .qp  (qp),
        .qn  (qn),
        .d   (d)
    );

    dunlin_sinc3 #(
        .RATIO (50),
        .WIDTH (22)
    ) sinc3 (
        .clk   (clk),
        .rst   (rst),
        .d     (d),
        .y     (y),
        .valid (valid)
    );

endmodule
