// Deliberate latch: the lint of the training logic must reject this module
module rtl_latch (
    input  logic en,
    input  logic d,
    output logic q
);
  always @* if (en) q = d;
endmodule
