// Self-checking testbench of the trim decoder over every pair of codes.
module xo_trim_tb;

  reg  [2:0] trim;
  wire [7:0] sel;
  wire       vdd = 1'b1;
  wire       vss = 1'b0;

  integer checks = 0;
  integer failures = 0;
  integer from_code;
  integer to_code;

  xo_trim dut (
    .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]),
    .sel0(sel[0]), .sel1(sel[1]), .sel2(sel[2]), .sel3(sel[3]),
    .sel4(sel[4]), .sel5(sel[5]), .sel6(sel[6]), .sel7(sel[7]),
    .vdd(vdd), .vss(vss)
  );

  // REFERENCE MODEL
  // The expected selects come from a table to keep the model apart from the RTL.
  reg [7:0] expected_table [0:7];

  initial begin
    expected_table[0] = 8'b0000_0001;
    expected_table[1] = 8'b0000_0010;
    expected_table[2] = 8'b0000_0100;
    expected_table[3] = 8'b0000_1000;
    expected_table[4] = 8'b0001_0000;
    expected_table[5] = 8'b0010_0000;
    expected_table[6] = 8'b0100_0000;
    expected_table[7] = 8'b1000_0000;
  end

  function automatic integer ones(input [7:0] value);
    integer bit_index;
    begin
      ones = 0;
      for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1)
        if (value[bit_index] === 1'b1) ones = ones + 1;
    end
  endfunction

  // CHECK
  task automatic check(input integer from_value, input integer to_value);
    reg [7:0] expected;
    begin
      expected = expected_table[to_value];
      checks = checks + 1;
      if ($isunknown(sel) || sel !== expected || ones(sel) != 1) begin
        failures = failures + 1;
        $display("FAIL from %0d to %0d: sel = %b, expected %b", from_value, to_value, sel, expected);
      end
    end
  endtask

  // EVERY ORDERED PAIR
  initial begin
    #1;
    for (from_code = 0; from_code < 8; from_code = from_code + 1) begin
      for (to_code = 0; to_code < 8; to_code = to_code + 1) begin
        trim = from_code[2:0];
        #10 check(from_code, from_code);
        trim = to_code[2:0];
        #10 check(from_code, to_code);
      end
    end
    $display("xo_trim_tb: checks = %0d, failures = %0d", checks, failures);
    $finish(0);
  end

endmodule
