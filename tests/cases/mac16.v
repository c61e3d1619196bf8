// Second design for the ORFS overlay (issue 16): a 16-bit multiply-accumulate.
// acc <= acc + a * b every cycle with en high (8 x 8 bit product, 16-bit accumulator, wrapping);
// clr clears it. Inputs are registered so that every path runs flop to flop. `id` is a
// constant, so that synthesis places tie cells.
module mac16 (
  input  wire        clk,
  input  wire        clr,
  input  wire        en,
  input  wire [7:0]  a,
  input  wire [7:0]  b,
  output wire [15:0] acc,
  output wire [1:0]  id       // a constant (2'b10): the design's tie-hi and tie-lo
);
  reg [7:0]  a_q, b_q;
  reg        en_q, clr_q;
  reg [15:0] acc_q;
  always @(posedge clk) begin
    a_q   <= a;
    b_q   <= b;
    en_q  <= en;
    clr_q <= clr;
    if (clr_q)
      acc_q <= 16'd0;
    else if (en_q)
      acc_q <= acc_q + a_q * b_q;
  end
  assign acc = acc_q;
  assign id  = 2'b10;
endmodule
