// Self-checking testbench of sinc3 against a direct convolution with the sinc3 weights, with reset tests.
`timescale 1ns / 10ps

module sinc3_tb;

  localparam real PERIOD = 325.5;      // 3.072 MHz
  localparam real SETTLE = 5.0;        // bs changes this long after clk rises
  localparam int  DECIMATION = 64;
  localparam int  TAPS = 3 * DECIMATION - 2;
  localparam int  FULL_SCALE = 262144;  // 2^18, the sum of the weights
  localparam int  HISTORY = 65536;
  localparam int  REPORTED = 10;       // failures printed in full

  typedef enum {ZEROS, ONES, ALTERNATE, LOOP} source_t;

  logic               clk = 1'b0;
  logic               rst_n;
  logic               bs;
  logic signed [19:0] dout;
  logic               valid;

  sinc3 dut (.clk(clk), .rst_n(rst_n), .bs(bs), .dout(dout), .valid(valid));

  always #(PERIOD / 2) clk = ~clk;

  // SINC3 WEIGHTS
  // Three 64-tap boxcars convolved term by term, kept apart from the RTL's
  // integrator and comb structure.
  longint weight [TAPS];

  task automatic make_weights();
    longint pair [2 * DECIMATION - 1];
    longint total;
    foreach (pair[k]) pair[k] = 0;
    foreach (weight[k]) weight[k] = 0;
    for (int i = 0; i < DECIMATION; i++)
      for (int j = 0; j < DECIMATION; j++)
        pair[i + j] += 1;
    for (int i = 0; i < 2 * DECIMATION - 1; i++)
      for (int j = 0; j < DECIMATION; j++)
        weight[i + j] += pair[i];
    total = 0;
    foreach (weight[k]) total += weight[k];
    if (total != FULL_SCALE || weight[0] != 1 || weight[TAPS - 1] != 1) begin
      $display("sinc3_tb: weights sum to %0d, first %0d, last %0d", total, weight[0], weight[TAPS - 1]);
      $fatal(1);
    end
  endtask

  // BITSTREAM SOURCES
  // The delta-sigma streams stand in for the real-number model of the
  // modulator until it exists. They come from an ideal second-order
  // single-bit loop (Boser-Wooley, both gains 1/2, NTF (1 - z^-1)^2) in
  // plain real arithmetic, with a small dither from a fixed seed.
  source_t source = ZEROS;
  real     levels [7] = '{-0.8, -0.5, -0.1, 0.0, 0.05, 0.37, 0.7};
  real     input_level = 0.0;     // fraction of full scale
  real     tone_amplitude = 0.0;  // fraction of full scale
  real     tone_hz = 0.0;
  real     state1 = 0.0, state2 = 0.0;
  int      seed = 20261224;
  longint  clock_count = 0;
  logic    alternate_bit = 1'b0;

  function automatic logic loop_bit();
    real u, y;
    logic decision;
    u = input_level + tone_amplitude * $sin(2.0 * 3.14159265358979 * tone_hz * clock_count * PERIOD * 1e-9)
        + 1e-4 * ($random(seed) % 1000) / 1000.0;
    decision = (state2 >= 0.0);
    y = decision ? 1.0 : -1.0;
    state2 = state2 + 0.5 * (state1 - y);
    state1 = state1 + 0.5 * (u - y);
    return decision;
  endfunction

  function automatic logic next_bit();
    case (source)
      ZEROS:     return 1'b0;
      ONES:      return 1'b1;
      ALTERNATE: begin alternate_bit = ~alternate_bit; return alternate_bit; end
      default:   return loop_bit();
    endcase
  endfunction

  // A bit undefined while rst_n is low must not reach the outputs.
  always @(posedge clk) begin
    clock_count++;
    #(SETTLE) bs = (rst_n === 1'b1) ? next_bit() : 1'bx;
  end

  // BITS TAKEN BY THE DECIMATOR
  // The decimator releases its registers on the second rising edge after
  // rst_n rises and takes its first bit on the falling edge that follows.
  logic   history [HISTORY];
  int     taken = 0;
  int     rises = 0;
  bit     reset_seen = 1'b0;
  int     checked = 0;
  int     failures = 0;

  always @(negedge rst_n) begin
    reset_seen = 1'b1;
    rises = 0;
    taken = 0;
  end

  always @(posedge clk)
    if (rst_n === 1'b1) rises++;

  function automatic longint expected_output();
    longint sum = 0;
    for (int k = 0; k < TAPS; k++)
      if (taken - 1 - k >= 0)
        sum += history[taken - 1 - k] ? weight[k] : -weight[k];
    return sum;
  endfunction

  task automatic fail(string what);
    failures++;
    if (failures <= REPORTED) $display("sinc3_tb: FAIL at %0.1f ns, %s", $realtime, what);
  endtask

  // CHECKS
  // Outputs are read at the falling edge, half a clock after they change.
  always @(negedge clk) begin
    logic expected_valid;
    longint expected;
    if (reset_seen) begin
      expected_valid = (rst_n === 1'b1) && taken > 0 && taken % DECIMATION == 0;
      if ($isunknown(valid) || $isunknown(dout))
        fail($sformatf("unknown output, valid %b, dout %b", valid, dout));
      else if (valid !== expected_valid)
        fail($sformatf("valid %b after %0d bits", valid, taken));
      else if (valid) begin
        expected = expected_output();
        checked++;
        if (longint'(dout) != expected)
          fail($sformatf("dout %0d, expected %0d, after %0d bits", dout, expected, taken));
      end
    end
    if (rst_n === 1'b1 && rises >= 2) begin
      if (taken == HISTORY) $fatal(1, "sinc3_tb: bit history full");
      history[taken] = bs;
      taken++;
    end
  end

  // RESET CHECKS
  task automatic assert_reset(real width);
    rst_n = 1'b0;
    #1;
    if ($isunknown(valid) || $isunknown(dout) || valid !== 1'b0 || dout !== 20'sd0)
      fail($sformatf("outputs not cleared by reset, valid %b, dout %b", valid, dout));
    #(width - 1);
    rst_n = 1'b1;
  endtask

  task automatic run(source_t kind, real level, int outputs);
    source = kind;
    input_level = level;
    repeat (outputs * DECIMATION) @(posedge clk);
  endtask

  // SEQUENCE
  initial begin
    make_weights();

    // Power-up reset, released between edges while clk is high.
    #1 assert_reset(2.7 * PERIOD);
    @(posedge clk);

    run(ZEROS, 0.0, 8);
    run(ONES, 0.0, 8);
    run(ALTERNATE, 0.0, 8);
    run(ZEROS, 0.0, 4);

    foreach (levels[i]) run(LOOP, levels[i], 16);

    // Mid-run reset in the middle of a block, released while clk is low.
    repeat (23) @(posedge clk);
    #(0.6 * PERIOD) assert_reset(2.3 * PERIOD);
    run(LOOP, -0.3, 16);

    // Tone at 5 kHz, -6 dBFS.
    input_level = 0.0;
    tone_amplitude = 0.5;
    tone_hz = 5000.0;
    run(LOOP, 0.0, 40);

    // Reset pulse shorter than a clock, then the tone again.
    repeat (41) @(posedge clk);
    #(0.2 * PERIOD) assert_reset(0.25 * PERIOD);
    run(LOOP, 0.0, 40);

    tone_amplitude = 0.0;
    run(ONES, 0.0, 4);
    run(LOOP, 0.8, 12);

    if (checked == 0) fail("no output was checked");
    $display("checked = %0d", checked);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
