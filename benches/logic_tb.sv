// Logic testbench of ctrl and the Bowdac model

`timescale 1ns / 1ps

module logic_tb;

  localparam int CELLS = 31;
  localparam int CODES = 32;
  localparam int SEGMENTS = 4;
  localparam int SEGMENT_SIZE = 8;
  localparam int OUTPUT_BITS = 36;
  localparam real CLOCK_PERIOD = 20.0;
  localparam real SETTLE = 0.25;
  localparam real PULSE = 1.0;
  localparam real TOLERANCE = 1e-9;
  localparam int WATCHDOG_CYCLES = 1000;
  localparam int SHOWN_FAILURES = 20;

  logic [4:0]  code;
  logic        test_en;
  logic        test_clk = 1'b0;
  logic        test_rst_n;
  wire  [30:0] en;
  wire         hold;
  wire         tg_en;
  wire  [2:0]  seg;
  real         out_re, out_im, g_test;

  real rf_re [CODES];
  real rf_im [CODES];
  real segment_g [SEGMENTS + 1];

  int checks = 0;
  int failures = 0;
  int reset_unknowns = 0;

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

  bowdac_model #(.PARAMS(`MODEL_PARAMS)) model (
    .en     (en),
    .hold   (hold),
    .out_re (out_re),
    .out_im (out_im),
    .g_test (g_test)
  );

  // Run the tester clock at 50 MHz
  initial
    forever #(CLOCK_PERIOD / 2) test_clk = ~test_clk;

  // Stop a run that hangs
  initial begin
    #(WATCHDOG_CYCLES * CLOCK_PERIOD);
    $fatal(1, "logic_tb: not finished after %0d test_clk cycles", WATCHDOG_CYCLES);
  end

  // Read the expected values
  task automatic read_tables();
    string path;
    int fd, count, index, rows;
    real first, second;

    if (!$value$plusargs("rf=%s", path))
      $fatal(1, "logic_tb: give +rf=FILE");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "logic_tb: cannot open %0s", path);
    rows = 0;
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%d %g %g\n", index, first, second);
      if (count == -1)
        break;
      if (count != 3 || index != rows || rows >= CODES)
        $fatal(1, "logic_tb: bad line %0d in %0s", rows + 1, path);
      rf_re[index] = first;
      rf_im[index] = second;
      rows++;
    end
    $fclose(fd);
    if (rows != CODES)
      $fatal(1, "logic_tb: %0s holds %0d codes, expected %0d", path, rows, CODES);

    if (!$value$plusargs("segments=%s", path))
      $fatal(1, "logic_tb: give +segments=FILE");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "logic_tb: cannot open %0s", path);
    rows = 0;
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%d %g\n", index, first);
      if (count == -1)
        break;
      if (count != 2 || index != rows || rows > SEGMENTS)
        $fatal(1, "logic_tb: bad line %0d in %0s", rows + 1, path);
      segment_g[index] = first;
      rows++;
    end
    $fclose(fd);
    if (rows != SEGMENTS + 1)
      $fatal(1, "logic_tb: %0s holds %0d states, expected %0d", path, rows, SEGMENTS + 1);
  endtask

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

  // Compare a complex value within the relative tolerance
  // A non-number fails, because every comparison with it is false.
  function automatic bit near(input real re, input real im, input real re_expected, input real im_expected);
    real error, size;
    error = $sqrt((re - re_expected) ** 2 + (im - im_expected) ** 2);
    size = $sqrt(re_expected ** 2 + im_expected ** 2);
    return error <= TOLERANCE * size;
  endfunction

  // Compare every output of ctrl and the model
  task automatic compare(input string label, input logic [30:0] en_expected, input logic mode_expected,
                         input int seg_expected, input real re_expected, input real im_expected,
                         input real g_expected);
    checks++;
    if (en !== en_expected || hold !== mode_expected || tg_en !== mode_expected || seg !== 3'(seg_expected)
        || !near(out_re, out_im, re_expected, im_expected) || !near(g_test, 0.0, g_expected, 0.0)) begin
      failures++;
      if (failures <= SHOWN_FAILURES) begin
        $display("FAIL %0s: en=%b hold=%b tg_en=%b seg=%b out=(%.12g, %.12g) g_test=%.12g", label,
                 en, hold, tg_en, seg, out_re, out_im, g_test);
        $display("     expected en=%b hold=tg_en=%b seg=%0d out=(%.12g, %.12g) g_test=%.12g",
                 en_expected, mode_expected, seg_expected, re_expected, im_expected, g_expected);
      end
    end
  endtask

  task automatic check_rf(input string label, input int value);
    #SETTLE;
    compare(label, thermometer(value), 1'b0, 0, rf_re[value], rf_im[value], 0.0);
  endtask

  task automatic check_test(input string label, input int segment);
    #SETTLE;
    compare(label, segment_cells(segment), 1'b1, segment, 0.0, 0.0, segment_g[segment]);
  endtask

  // Count unknown output bits and non-number model outputs
  function automatic int unknowns();
    logic [OUTPUT_BITS-1:0] bits;
    int count;
    bits = {en, hold, tg_en, seg};
    count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if ($isunknown(bits[i]))
        count++;
    if (out_re != out_re)
      count++;
    if (out_im != out_im)
      count++;
    if (g_test != g_test)
      count++;
    return count;
  endfunction

  task automatic check_reset(input string label, input int segment);
    int count;
    check_test(label, segment);
    count = unknowns();
    if (count != 0)
      $display("FAIL %0s: %0d unknown outputs", label, count);
    reset_unknowns += count;
  endtask

  // Reset from power-up, then one round of the sequencer
  // In test mode the decoder is bypassed, so no output may depend on code.
  // The floating case leaves code unknown to show that. In RF mode en follows
  // code, and an unknown code rightly gives an unknown en, so that case is not run.
  task automatic reset_test(input bit floating);
    code = floating ? 5'bx : 5'd19;
    test_en = 1'b1;
    test_rst_n = 1'b1;
    @(negedge test_clk);
    $display("logic_tb: %0d unknown outputs at power-up, before reset", unknowns());

    #2 test_rst_n = 1'b0;
    check_reset("in reset", 0);
    @(negedge test_clk);
    check_reset("test_clk edge in reset", 0);
    #2 test_rst_n = 1'b1;
    check_reset("after reset", 0);

    for (int step = 1; step <= SEGMENTS + 2; step++) begin
      @(negedge test_clk);
      check_reset($sformatf("edge %0d after reset", step), step % (SEGMENTS + 1));
    end
  endtask

  task automatic sweep_rf(input string label, input bit falling);
    int value;
    for (int step = 0; step < CODES; step++) begin
      value = falling ? CODES - 1 - step : step;
      code = 5'(value);
      check_rf($sformatf("%0s, code %0d", label, value), value);
    end
  endtask

  // Run every check after the reset test
  task automatic functional();
    // Sweep the codes in RF mode with test_clk running
    $display("logic_tb: RF codes rising");
    @(negedge test_clk);
    #2 test_en = 1'b0;
    sweep_rf("RF mode", 0);

    // Enter test mode with a full-scale code
    $display("logic_tb: test_en rises");
    code = 5'd31;
    @(negedge test_clk);
    #2 test_en = 1'b1;
    check_test("test_en rises", 0);

    // Step through the five states and wrap, sweeping code in each
    $display("logic_tb: sequencer states and code sweep");
    for (int step = 1; step <= SEGMENTS + 2; step++) begin
      @(negedge test_clk);
      check_test($sformatf("edge %0d in test mode", step), step % (SEGMENTS + 1));
      if (step <= SEGMENTS + 1)
        for (int value = 0; value < CODES; value++) begin
          code = 5'(value);
          check_test($sformatf("state %0d, code %0d", step % (SEGMENTS + 1), value), step % (SEGMENTS + 1));
        end
    end

    // Reset in the low phase of test_clk
    $display("logic_tb: test_rst_n in segment 2");
    @(negedge test_clk);
    check_test("test mode, segment 2", 2);
    #2 test_rst_n = 1'b0;
    check_test("test_rst_n low in segment 2", 0);
    @(negedge test_clk);
    check_test("test_clk edge in reset", 0);
    #2 test_rst_n = 1'b1;
    check_test("test_rst_n released", 0);
    @(negedge test_clk);
    check_test("first edge after reset", 1);

    // Reset in the high phase of test_clk
    $display("logic_tb: test_rst_n in segment 4");
    repeat (2) @(negedge test_clk);
    check_test("test mode, segment 3", 3);
    @(posedge test_clk);
    check_test("rising edge to segment 4", 4);
    #2 test_rst_n = 1'b0;
    check_test("test_rst_n low after a rising edge", 0);
    #2 test_rst_n = 1'b1;
    check_test("test_rst_n released in the high phase", 0);
    @(negedge test_clk);
    check_test("no rising edge since reset", 0);
    @(negedge test_clk);
    check_test("first edge after reset", 1);

    // Leave test mode from segment 3 and come back
    $display("logic_tb: test_en falls in segment 3");
    repeat (2) @(negedge test_clk);
    check_test("test mode, segment 3", 3);
    #2 code = 5'd12;
    test_en = 1'b0;
    check_rf("test_en low from segment 3", 12);
    repeat (2) begin
      @(negedge test_clk);
      check_rf("test_clk edge in RF mode", 12);
    end
    #2 test_en = 1'b1;
    check_test("test_en high again", 0);
    @(negedge test_clk);
    check_test("first edge in test mode", 1);

    // Pulse test_en low between two edges
    $display("logic_tb: test_en pulse in segment 2");
    @(negedge test_clk);
    check_test("test mode, segment 2", 2);
    #2 test_en = 1'b0;
    check_rf("during the test_en pulse", 12);
    #(PULSE - SETTLE) test_en = 1'b1;
    check_test("after the test_en pulse", 0);
    @(negedge test_clk);
    check_test("first edge after the test_en pulse", 1);

    // Leave test mode from segment 4 and sweep down
    $display("logic_tb: test_en falls in segment 4");
    repeat (3) @(negedge test_clk);
    check_test("test mode, segment 4", 4);
    #2 test_en = 1'b0;
    sweep_rf("RF mode after segment 4", 1);
  endtask

  initial begin
    string reset_case;

    read_tables();
    if (!$value$plusargs("reset=%s", reset_case) || !(reset_case == "driven" || reset_case == "floating"))
      $fatal(1, "logic_tb: give +reset=driven or +reset=floating");
    if (reset_case == "floating" && !$test$plusargs("reset_only"))
      $fatal(1, "logic_tb: the floating-code case runs with +reset_only");

    $display("logic_tb: reset test, code %0s", reset_case);
    reset_test(reset_case == "floating");
    if (!$test$plusargs("reset_only"))
      functional();

    if (failures > SHOWN_FAILURES)
      $display("logic_tb: %0d more failures not shown", failures - SHOWN_FAILURES);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish(0);
  end

endmodule
