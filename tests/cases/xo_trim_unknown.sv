// Broken trim decoder whose sel6 comes from a register that is never written.
module xo_trim (
  input  wire trim0,
  input  wire trim1,
  input  wire trim2,
  output wire sel0,
  output wire sel1,
  output wire sel2,
  output wire sel3,
  output wire sel4,
  output wire sel5,
  output wire sel6,
  output wire sel7,
  inout  wire vdd,
  inout  wire vss
);

  wire [2:0] code = {trim2, trim1, trim0};
  reg        held;

  assign sel0 = (code == 3'd0);
  assign sel1 = (code == 3'd1);
  assign sel2 = (code == 3'd2);
  assign sel3 = (code == 3'd3);
  assign sel4 = (code == 3'd4);
  assign sel5 = (code == 3'd5);
  assign sel6 = held;
  assign sel7 = (code == 3'd7);

endmodule
