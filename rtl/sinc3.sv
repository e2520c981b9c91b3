// Third-order CIC decimator that turns the modulator bitstream into 20-bit words at one in 64 clocks.
module sinc3 (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               bs,
  output logic signed [19:0] dout,
  output logic               valid
);

  // RESET RELEASE
  // rst_n is asserted asynchronously and released on a rising edge, so every
  // register leaves reset together and the first bit taken is a whole one.
  logic [1:0] release_sync;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};

  assign run_n = release_sync[1];

  // BIT CAPTURE
  // bs changes a few ns after clk rises, so it is taken on the falling edge.
  logic bit_q;

  always_ff @(negedge clk or negedge run_n)
    if (!run_n) bit_q <= 1'b0;
    else        bit_q <= bs;

  // INTEGRATORS
  // The sums wrap modulo 2^20; the combs recover the exact result because
  // every output lies within +-2^18.
  logic signed [19:0] level;
  logic signed [19:0] integrator1, integrator2, integrator3;
  logic signed [19:0] integrator1_next, integrator2_next, integrator3_next;

  assign level            = bit_q ? 20'sd1 : -20'sd1;
  assign integrator1_next = integrator1 + level;
  assign integrator2_next = integrator2 + integrator1_next;
  assign integrator3_next = integrator3 + integrator2_next;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
    end else begin
      integrator1 <= integrator1_next;
      integrator2 <= integrator2_next;
      integrator3 <= integrator3_next;
    end

  // DECIMATION PHASE
  logic [5:0] phase;
  logic       last;

  assign last = (phase == 6'd63);

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) phase <= '0;
    else        phase <= phase + 6'd1;

  // COMBS
  // The combs take the integrator sum that includes the block's last bit.
  logic signed [19:0] delay1, delay2, delay3;
  logic signed [19:0] comb1, comb2, comb3;

  assign comb1 = integrator3_next - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      dout   <= '0;
      valid  <= 1'b0;
    end else begin
      valid <= last;
      if (last) begin
        delay1 <= integrator3_next;
        delay2 <= comb1;
        delay3 <= comb2;
        dout   <= comb3;
      end
    end

endmodule
