// Four-bit unsigned magnitude comparator with less, equal and greater outputs.
module compare4 (a, b, lt, eq, gt);
  input  [3:0] a;
  input  [3:0] b;
  output       lt;
  output       eq;
  output       gt;

  assign lt = a < b;
  assign eq = a == b;
  assign gt = a > b;
endmodule
