// ----------------------------------------------------------------------------
// dunlin_adc.v  pin view of the converter macro for a digital top
// ----------------------------------------------------------------------------

// The macro is analog: this view carries its pins and nothing else. The
// schematic splits vdd into five metered groups, which join vdd at the macro.
(* blackbox *)
module dunlin_adc (
    inout  wire       vdd,
    inout  wire       vss,
    input  wire       inp,
    input  wire       inn,
    input  wire       clk,
    input  wire       range_l,
    input  wire       trim1,
    input  wire       trim0,
    output wire [7:0] qp,
    output wire [7:0] qn
);
endmodule
