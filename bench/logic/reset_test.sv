`timescale 1ns / 1ps

module reset_test;

  localparam int CYCLES = 256;
  localparam time HALF_PERIOD = 10ns;

  logic       clk = 1'b0;
  logic       reset_b;
  logic [7:0] out;
  logic [7:0] expected [CYCLES];
  string      expected_file;
  int         passed = 0;
  int         failed = 0;
  bit         watching = 1'b0;

  logic_load dut (
    .clk     (clk),
    .reset_b (reset_b),
    .out     (out)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // unknown outputs between samples count too
  always @(out) begin
    if (watching && $isunknown(out)) begin
      $display("FAIL at %0t: unknown output %b", $time, out);
      failed++;
    end
  end

  task automatic check(input int cycle);
    if ($isunknown(out)) begin
      $display("FAIL cycle %0d: unknown output %b", cycle, out);
      failed++;
    end else if (out !== expected[cycle]) begin
      $display("FAIL cycle %0d: out %02h, expected %02h", cycle, out, expected[cycle]);
      failed++;
    end else begin
      passed++;
    end
  endtask

  initial begin
    if (!$value$plusargs("expected=%s", expected_file))
      expected_file = "build/logic/logic_expected.hex";
    $readmemh(expected_file, expected);
    foreach (expected[k]) begin
      if ($isunknown(expected[k])) begin
        $display("FAIL expected values: %s holds no word for cycle %0d", expected_file, k);
        $fatal(1);
      end
    end

    // reset value before any clock edge
    reset_b = 1'b0;
    #(HALF_PERIOD / 2);
    watching = 1'b1;
    check(0);
    repeat (3) @(posedge clk);

    // release mid low phase, away from both edges
    @(negedge clk);
    #(HALF_PERIOD / 2) reset_b = 1'b1;
    check(0);

    // sample at the falling edge, half a period after the flops update
    for (int cycle = 1; cycle < CYCLES; cycle++) begin
      @(negedge clk);
      check(cycle);
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) begin
      $display("FAIL");
      $fatal(1);
    end
    $display("PASS");
    $finish(0);
  end

endmodule
