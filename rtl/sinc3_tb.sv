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

  typedef enum {ZEROS, ONES, ALTERNATE, STREAM} source_t;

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
  // The delta-sigma streams are the real-number model's own bitstreams, which
  // `make sinc3` writes to the folder given by +streams=, one file a stream
  // holding one line of 0 and 1 (rosense/streams.py).
  source_t source = ZEROS;
  string   streams_folder;
  string   dc_streams [7] = '{"dc-0.80", "dc-0.50", "dc-0.10", "dc+0.00", "dc+0.05", "dc+0.37", "dc+0.70"};
  string   stream_name = "";
  logic    stream_bits [$];
  int      stream_position = 0;
  logic    alternate_bit = 1'b0;

  task automatic start_stream(string name);
    string path;
    int fd, character;
    path = {streams_folder, "/", name, ".txt"};
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "sinc3_tb: cannot open %0s", path);
    stream_bits.delete();
    character = $fgetc(fd);
    while (character == "0" || character == "1") begin
      stream_bits.push_back(character == "1");
      character = $fgetc(fd);
    end
    if (character != "\n" || $fgetc(fd) != -1) $fatal(1, "sinc3_tb: %0s holds more than one line of 0 and 1", path);
    $fclose(fd);
    if (stream_bits.size() == 0) $fatal(1, "sinc3_tb: %0s is empty", path);
    stream_name = name;
    stream_position = 0;
  endtask

  function automatic logic stream_bit();
    if (stream_position == stream_bits.size())
      $fatal(1, "sinc3_tb: stream %0s ran out after %0d bits", stream_name, stream_position);
    stream_position++;
    return stream_bits[stream_position - 1];
  endfunction

  function automatic logic next_bit();
    case (source)
      ZEROS:     return 1'b0;
      ONES:      return 1'b1;
      ALTERNATE: begin alternate_bit = ~alternate_bit; return alternate_bit; end
      default:   return stream_bit();
    endcase
  endfunction

  // The modulator runs on while the decimator is reset, so a stream moves on
  // at every clock. A bit undefined while rst_n is low must not reach the outputs.
  always @(posedge clk) begin
    logic next;
    #(SETTLE) next = next_bit();
    bs = (rst_n === 1'b1) ? next : 1'bx;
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

  task automatic run(source_t kind, int outputs);
    source = kind;
    repeat (outputs * DECIMATION) @(posedge clk);
  endtask

  task automatic play(string name, int outputs);
    if (name != stream_name) start_stream(name);
    source = STREAM;
    repeat (outputs * DECIMATION) @(posedge clk);
  endtask

  // SEQUENCE
  initial begin
    if (!$value$plusargs("streams=%s", streams_folder)) $fatal(1, "sinc3_tb: no +streams=");
    make_weights();

    // Power-up reset, released between edges while clk is high.
    #1 assert_reset(2.7 * PERIOD);
    @(posedge clk);

    run(ZEROS, 8);
    run(ONES, 8);
    run(ALTERNATE, 8);
    run(ZEROS, 4);

    // DC streams, the level in the name as a fraction of full scale.
    foreach (dc_streams[i]) play(dc_streams[i], 16);

    // Mid-run reset in the middle of a block, released while clk is low.
    repeat (23) @(posedge clk);
    #(0.6 * PERIOD) assert_reset(2.3 * PERIOD);
    play("dc-0.30", 16);

    // Tone at 5 kHz, -6 dBFS.
    play("tone", 40);

    // Reset pulse shorter than a clock, then the same tone stream goes on.
    repeat (41) @(posedge clk);
    #(0.2 * PERIOD) assert_reset(0.25 * PERIOD);
    play("tone", 40);

    run(ONES, 4);
    play("dc+0.80", 12);

    if (checked == 0) fail("no output was checked");
    $display("checked = %0d", checked);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
