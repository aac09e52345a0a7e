// Bowdac real-number model

module bowdac_model #(
  parameter string PARAMS = "bowdac_model.params"
) (
  input  logic [30:0] en,
  input  logic        hold,
  output real         out_re,
  output real         out_im,
  output real         g_test
);

  localparam int CELLS = 31;
  localparam int SEGMENTS = 4;
  localparam int SEGMENT_SIZE = 8;
  localparam int NAMES = 4 + 4 * SEGMENTS;

  // Norton parameters, one set per segment
  real v0, phase0;
  real load_g, load_b;
  real g [SEGMENTS];
  real theta [SEGMENTS];
  real off_g [SEGMENTS];
  real off_b [SEGMENTS];
  bit  loaded;

  // Read the parameter file written by the codes testbench
  // Every name must appear exactly once, so a short or garbled file stops the
  // run instead of leaving a parameter at zero.
  initial begin : load
    int fd, count, index;
    bit seen [NAMES];
    reg [8*16-1:0] name;
    real value;

    fd = $fopen(PARAMS, "r");
    if (fd == 0)
      $fatal(1, "bowdac_model: cannot open %0s", PARAMS);
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %g\n", name, value);
      if (count == 2) begin
        index = slot(name);
        if (index < 0)
          $fatal(1, "bowdac_model: unknown parameter %0s in %0s", name, PARAMS);
        if (seen[index])
          $fatal(1, "bowdac_model: parameter %0s given twice in %0s", name, PARAMS);
        seen[index] = 1;
        store(index, value);
      end else if (count != -1)
        $fatal(1, "bowdac_model: unreadable line in %0s", PARAMS);
    end
    $fclose(fd);
    for (int i = 0; i < NAMES; i++)
      if (!seen[i])
        $fatal(1, "bowdac_model: parameter %0d missing from %0s", i, PARAMS);
    if (load_g <= 0.0)
      $fatal(1, "bowdac_model: load_g must be positive");
    loaded = 1;
  end

  function automatic int slot(input reg [8*16-1:0] name);
    case (name)
      "v0":     return 0;
      "phase0": return 1;
      "load_g": return 2;
      "load_b": return 3;
      "g1":     return 4;  "g2":     return 5;  "g3":     return 6;  "g4":     return 7;
      "theta1": return 8;  "theta2": return 9;  "theta3": return 10; "theta4": return 11;
      "off_g1": return 12; "off_g2": return 13; "off_g3": return 14; "off_g4": return 15;
      "off_b1": return 16; "off_b2": return 17; "off_b3": return 18; "off_b4": return 19;
      default:  return -1;
    endcase
  endfunction

  function automatic void store(input int index, input real value);
    case (index)
      0: v0 = value;
      1: phase0 = value;
      2: load_g = value;
      3: load_b = value;
      default:
        if (index < 8)       g[index - 4] = value;
        else if (index < 12) theta[index - 8] = value;
        else if (index < 16) off_g[index - 12] = value;
        else                 off_b[index - 16] = value;
    endcase
  endfunction

  // Sum the cells
  // out = v0 exp(j phase0) sum(g exp(j theta)) / (sum(g) + Y_off + G_L + j B_L),
  // the sums over the enabled cells and Y_off over the cells that are off.
  always @(en, hold, loaded) begin : norton
    real source_re, source_im, total_re, total_im, held, scale, denominator;
    int s;

    source_re = 0.0;
    source_im = 0.0;
    total_re = load_g;
    total_im = load_b;
    held = 0.0;
    for (int k = 0; k < CELLS; k++) begin
      s = k / SEGMENT_SIZE;
      if (en[k] === 1'b1) begin
        source_re += g[s] * $cos(theta[s]);
        source_im += g[s] * $sin(theta[s]);
        total_re += g[s];
        held += g[s];
      end else begin
        total_re += off_g[s];
        total_im += off_b[s];
      end
    end

    // Divide by the total admittance and turn by the clock path's phase
    denominator = total_re * total_re + total_im * total_im;
    scale = v0 / denominator;
    out_re = scale * ((source_re * total_re + source_im * total_im) * $cos(phase0)
                      - (source_im * total_re - source_re * total_im) * $sin(phase0));
    out_im = scale * ((source_re * total_re + source_im * total_im) * $sin(phase0)
                      + (source_im * total_re - source_re * total_im) * $cos(phase0));

    // Hold the clock in test mode, which leaves only the enabled conductance
    if (hold === 1'b1) begin
      out_re = 0.0;
      out_im = 0.0;
      g_test = held;
    end else
      g_test = 0.0;

    // Propagate an unknown control as a non-number
    if ($isunknown({en, hold})) begin
      out_re = 0.0 / 0.0;
      out_im = out_re;
      g_test = out_re;
    end
  end

endmodule
