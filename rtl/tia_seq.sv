// Wake-up sequencer of the receive front end.
module tia_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,        // 1 = sleep, asynchronous
  input  logic [3:0] cnt,       // bias wait in cycles, static
  output logic       bias_en,
  output logic       stage_en,
  output logic       fast,
  output logic       ready
);

  // fast runs the vbn boost and shorts the replica filter from bias_en on, and falls well
  // before ready, so that the step of its switches has settled out
  localparam int BIAS_FLOOR  = 8;  // least bias wait, whatever cnt says
  localparam int READY_WAIT  = 9;  // stage_en to ready
  localparam int FAST_CYCLES = 2;  // fast held after stage_en

  // count holds the bias wait (up to 15 or the floor) and the stage waits
  localparam int STAGE_LONGEST = READY_WAIT > FAST_CYCLES ? READY_WAIT : FAST_CYCLES;
  localparam int BIAS_LONGEST  = BIAS_FLOOR > 15 ? BIAS_FLOOR : 15;
  localparam int COUNT_BITS =
      $clog2((STAGE_LONGEST > BIAS_LONGEST ? STAGE_LONGEST : BIAS_LONGEST) + 1);

  logic clear_n;
  logic pd_meta, pd_sync;
  logic [COUNT_BITS-1:0] count;
  logic [COUNT_BITS-1:0] elapsed;    // bias wait cycles done after this edge
  logic [COUNT_BITS-1:0] bias_wait;

  // A high pd clears the sequence and presets the synchroniser without a clock. Both flops
  // stay preset until pd falls, so the outputs are held for two edges after its release.
  assign clear_n = rst_n & ~pd;

  assign bias_wait = cnt < BIAS_FLOOR ? COUNT_BITS'(BIAS_FLOOR) : COUNT_BITS'(cnt);
  assign elapsed   = bias_en ? count + 1'b1 : '0;

  // PD SYNCHRONISER
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      pd_meta <= 1'b1;
      pd_sync <= 1'b1;
    end else begin
      pd_meta <= pd;
      pd_sync <= pd_meta;
    end
  end

  // WAKE SEQUENCE
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      bias_en  <= 1'b0;
      stage_en <= 1'b0;
      fast     <= 1'b0;
      ready    <= 1'b0;
      count    <= '0;
    end else if (pd_sync) begin
      bias_en  <= 1'b0;
      stage_en <= 1'b0;
      fast     <= 1'b0;
      ready    <= 1'b0;
      count    <= '0;
    end else if (!stage_en) begin
      bias_en <= 1'b1;
      fast    <= 1'b1;
      if (elapsed >= bias_wait) begin
        stage_en <= 1'b1;
        fast     <= FAST_CYCLES > 0;
        ready    <= READY_WAIT == 0;
        count    <= '0;
      end else begin
        count <= elapsed;
      end
    end else if (!ready || fast) begin
      if (count + 1 >= FAST_CYCLES)
        fast <= 1'b0;
      if (count + 1 >= READY_WAIT)
        ready <= 1'b1;
      count <= count + 1'b1;
    end
  end

endmodule
