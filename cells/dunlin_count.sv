// ----------------------------------------------------------------------------
// dunlin_count.sv  mark sums of both halves and their difference
// ----------------------------------------------------------------------------

module dunlin_count (
    input  logic              clk,
    input  logic              rst,
    input  logic        [7:0] qp,
    input  logic        [7:0] qn,
    output logic signed [4:0] d
);

    function automatic logic [3:0] marks(input logic [7:0] q);
        marks = '0;
        for (int k = 0; k < 8; k++)
            marks = marks + 4'(q[k]);
    endfunction

    // The marks are valid for the whole clock after a rising edge, so they are
    // registered on the next one.
    always_ff @(posedge clk)
        if (rst)
            d <= '0;
        else
            d <= $signed({1'b0, marks(qp)}) - $signed({1'b0, marks(qn)});

endmodule
