// Bowdac model run over a code stream

module model_run;

  logic [4:0]  code;
  logic [30:0] en;
  logic        hold, tg_en;
  logic [2:0]  seg;
  real         out_re, out_im, g_test;

  string params, codes, output_path;

  ctrl decoder (
    .code(code), .test_en(1'b0), .test_clk(1'b0), .test_rst_n(1'b0),
    .en(en), .hold(hold), .tg_en(tg_en), .seg(seg)
  );

  bowdac_model #(.PARAMS(`MODEL_PARAMS)) model (
    .en(en), .hold(hold), .out_re(out_re), .out_im(out_im), .g_test(g_test)
  );

  // Step through the codes, one a line, and write the model's output
  initial begin
    int source, sink, count, value, samples;

    if (!$value$plusargs("codes=%s", codes) || !$value$plusargs("out=%s", output_path))
      $fatal(1, "model_run: give +codes=FILE and +out=FILE");
    source = $fopen(codes, "r");
    if (source == 0)
      $fatal(1, "model_run: cannot open %0s", codes);
    sink = $fopen(output_path, "w");
    if (sink == 0)
      $fatal(1, "model_run: cannot write %0s", output_path);

    samples = 0;
    while (!$feof(source)) begin
      count = $fscanf(source, "%d\n", value);
      if (count == -1)
        break;
      if (count != 1 || value < 0 || value > 31)
        $fatal(1, "model_run: bad code at line %0d of %0s", samples + 1, codes);
      code = value[4:0];
      #1;
      $fwrite(sink, "%0d %.12e %.12e\n", value, out_re, out_im);
      samples++;
    end
    $fclose(source);
    $fclose(sink);
    $display("model_run: %0d codes", samples);
    $finish;
  end

endmodule
