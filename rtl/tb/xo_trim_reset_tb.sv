// Power-up testbench of the trim decoder, from unknown trim pins to each driven code.
module xo_trim_reset_tb;

  localparam integer SETTLE = 10;  // after the pins are driven

  reg  [2:0] trim;
  wire [7:0] sel;
  wire       vdd = 1'b1;
  wire       vss = 1'b0;

  integer outputs = 0;
  integer unknown_outputs = 0;
  integer code;
  integer bit_index;

  xo_trim dut (
    .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]),
    .sel0(sel[0]), .sel1(sel[1]), .sel2(sel[2]), .sel3(sel[3]),
    .sel4(sel[4]), .sel5(sel[5]), .sel6(sel[6]), .sel7(sel[7]),
    .vdd(vdd), .vss(vss)
  );

  // UNDRIVEN, THEN DRIVEN
  initial begin
    for (code = 0; code < 8; code = code + 1) begin
      trim = 3'bxxx;
      #SETTLE;
      trim = code[2:0];
      #SETTLE;
      for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1) begin
        outputs = outputs + 1;
        if (sel[bit_index] !== 1'b0 && sel[bit_index] !== 1'b1) begin
          unknown_outputs = unknown_outputs + 1;
          $display("UNKNOWN code %0d: sel%0d = %b", code, bit_index, sel[bit_index]);
        end
      end
    end
    $display("xo_trim_reset_tb: outputs = %0d, unknown_outputs = %0d", outputs, unknown_outputs);
    $finish(0);
  end

endmodule
