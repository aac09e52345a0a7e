// Testbench of ctrl

`timescale 1ns / 1ps

module ctrl_tb;

  localparam int CELLS = 31;
  localparam int SEGMENT_SIZE = 8;

  logic [4:0]  code;
  logic        test_en;
  logic        test_clk;
  logic        test_rst_n;
  logic [30:0] en;
  logic        hold;
  logic        tg_en;
  logic [2:0]  seg;

  int checks = 0;
  int failures = 0;
  int unknowns = 0;

  ctrl dut (
    .code       (code),
    .test_en    (test_en),
    .test_clk   (test_clk),
    .test_rst_n (test_rst_n),
    .en         (en),
    .hold       (hold),
    .tg_en      (tg_en),
    .seg        (seg)
  );

  function automatic logic [30:0] thermometer(input int value);
    logic [30:0] cells;
    for (int k = 0; k < CELLS; k++)
      cells[k] = value > k;
    return cells;
  endfunction

  function automatic logic [30:0] segment_cells(input int segment);
    logic [30:0] cells;
    for (int k = 0; k < CELLS; k++)
      cells[k] = segment != 0 && k / SEGMENT_SIZE + 1 == segment;
    return cells;
  endfunction

  // Compare every output, refusing X and Z
  task automatic check(input string label, input logic [30:0] en_expected,
                       input logic mode_expected, input int seg_expected);
    #1;
    checks++;
    if (^{en, hold, tg_en, seg} === 1'bx) begin
      unknowns++;
      failures++;
      $display("FAIL %s: unknown output en=%b hold=%b tg_en=%b seg=%b",
               label, en, hold, tg_en, seg);
    end else if (en !== en_expected || hold !== mode_expected
                 || tg_en !== mode_expected || seg !== 3'(seg_expected)) begin
      failures++;
      $display("FAIL %s: en=%b hold=%b tg_en=%b seg=%0d, expected en=%b hold=tg_en=%b seg=%0d",
               label, en, hold, tg_en, seg, en_expected, mode_expected, seg_expected);
    end
  endtask

  task automatic clock_edge();
    #4 test_clk = 1'b1;
    #5 test_clk = 1'b0;
  endtask

  task automatic check_rf_codes(input string label);
    for (int value = 0; value < 32; value++) begin
      code = 5'(value);
      check($sformatf("%s, code %0d", label, value), thermometer(value), 1'b0, 0);
    end
  endtask

  initial begin
    code = 5'd0;
    test_en = 1'b1;
    test_clk = 1'b0;
    test_rst_n = 1'b0;

    // Hold the sequencer in reset
    $display("ctrl_tb: reset state");
    check("in reset", '0, 1'b1, 0);
    clock_edge();
    check("clock edge in reset", '0, 1'b1, 0);
    test_rst_n = 1'b1;
    check("after reset", '0, 1'b1, 0);

    // Step through the five states and wrap, with the decoder bypassed
    $display("ctrl_tb: sequencer states");
    code = 5'd31;
    for (int step = 1; step <= 6; step++) begin
      clock_edge();
      check($sformatf("test mode, edge %0d", step), segment_cells(step % 5), 1'b1, step % 5);
    end

    // Clear the state asynchronously by test_rst_n
    $display("ctrl_tb: reset from segment 1");
    test_rst_n = 1'b0;
    check("reset asserted in segment 1", '0, 1'b1, 0);
    test_rst_n = 1'b1;
    check("reset released", '0, 1'b1, 0);

    // Leave test mode from segment 3
    $display("ctrl_tb: test_en falls in segment 3");
    repeat (3) clock_edge();
    check("test mode, segment 3", segment_cells(3), 1'b1, 3);
    code = 5'd12;
    test_en = 1'b0;
    check("test_en low from segment 3", thermometer(12), 1'b0, 0);

    // Sweep every code in RF mode, with test_clk running
    $display("ctrl_tb: all codes in RF mode");
    check_rf_codes("RF mode");
    clock_edge();
    code = 5'd16;
    check("test_clk edge in RF mode", thermometer(16), 1'b0, 0);

    // Enter test mode and find the state cleared
    $display("ctrl_tb: test_en rises");
    test_en = 1'b1;
    check("test_en high", '0, 1'b1, 0);
    repeat (2) clock_edge();
    check("test mode, segment 2", segment_cells(2), 1'b1, 2);

    // Pulse test_en low between clock edges
    $display("ctrl_tb: test_en pulse in segment 2");
    test_en = 1'b0;
    check("test_en pulse low", thermometer(16), 1'b0, 0);
    test_en = 1'b1;
    check("test_en back high", '0, 1'b1, 0);
    clock_edge();
    check("first edge after test_en pulse", segment_cells(1), 1'b1, 1);

    // Leave test mode from segment 4, then sweep the codes again
    $display("ctrl_tb: test_en falls in segment 4");
    repeat (3) clock_edge();
    check("test mode, segment 4", segment_cells(4), 1'b1, 4);
    test_en = 1'b0;
    check_rf_codes("RF mode after segment 4");

    $display("ctrl_tb: %0d checks, %0d failures, %0d unknown", checks, failures, unknowns);
    $finish(0);
  end

endmodule
