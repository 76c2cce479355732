// Port order of the small routed case

module top (
  input  logic       clk,
  input  logic [1:0] a,
  output logic       y
);
endmodule
