// Broken trim decoder with the selects of codes 1 and 2 exchanged.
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
  inout  wire vdd,  // supply pins reach the cells in the SPICE netlist only
  inout  wire vss
);

  wire [2:0] code = {trim2, trim1, trim0};

  assign sel0 = (code == 3'd0);
  assign sel1 = (code == 3'd2);
  assign sel2 = (code == 3'd1);
  assign sel3 = (code == 3'd3);
  assign sel4 = (code == 3'd4);
  assign sel5 = (code == 3'd5);
  assign sel6 = (code == 3'd6);
  assign sel7 = (code == 3'd7);

endmodule
