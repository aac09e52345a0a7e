// Bowdac decoder and test sequencer

module ctrl (
  input  logic [4:0]  code,
  input  logic        test_en,
  input  logic        test_clk,
  input  logic        test_rst_n,
  output logic [30:0] en,
  output logic        hold,
  output logic        tg_en,
  output logic [2:0]  seg
);

  localparam int CELLS = 31;
  localparam int SEGMENTS = 4;
  localparam int SEGMENT_SIZE = 8;
  localparam logic [2:0] LAST_SEGMENT = 3'(SEGMENTS);

  logic [2:0] state;
  logic       clear_n;

  logic [1:0]              upper_code;
  logic [2:0]              lower_code;
  logic [SEGMENTS-1:0]     segment_full;
  logic [SEGMENTS-1:0]     segment_partial;
  logic [SEGMENT_SIZE-1:0] cell_on;

  // Clear the sequencer outside test mode
  // The clear is asynchronous and also held while test_en is low. The state
  // is then 0 throughout RF mode and on entry to test mode, and no test_clk
  // edge is needed around a test_en change.
  assign clear_n = test_rst_n & test_en;

  // Step through none and segments 1 to 4
  always_ff @(posedge test_clk or negedge clear_n) begin
    if (!clear_n)
      state <= 3'd0;
    else if (state >= LAST_SEGMENT)
      state <= 3'd0;
    else
      state <= state + 3'd1;
  end

  // Split the thermometer into segments of eight cells
  // Every en is then one AND-OR of a segment term and a cell term, which keeps
  // the code-to-en path at about three gates. Index s is segment s + 1.
  assign upper_code = code[4:3];
  assign lower_code = code[2:0];

  always_comb begin
    for (int s = 0; s < SEGMENTS; s++) begin
      segment_full[s]    = test_en ? (state == s + 1) : (upper_code > s);
      segment_partial[s] = !test_en && upper_code == s;
    end

    for (int c = 0; c < SEGMENT_SIZE; c++)
      cell_on[c] = lower_code > c;

    for (int k = 0; k < CELLS; k++)
      en[k] = segment_full[k / SEGMENT_SIZE]
              | segment_partial[k / SEGMENT_SIZE] & cell_on[k % SEGMENT_SIZE];
  end

  assign hold  = test_en;
  assign tg_en = test_en;
  assign seg   = state;

endmodule
