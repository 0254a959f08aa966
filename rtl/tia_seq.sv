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

  localparam logic [3:0] SETTLE = 4'd7;  // stage_en to ready is SETTLE + 1 cycles
  localparam logic [3:0] FILTER = 4'd3;  // fast falls 5 cycles after stage_en

  logic pd_meta, pd_sync;
  logic [3:0] count;
  logic [3:0] waiting;  // cycles of bias wait still to go

  assign waiting = bias_en ? count : cnt;

  // PD SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd_meta <= 1'b1;
      pd_sync <= 1'b1;
    end else begin
      pd_meta <= pd;
      pd_sync <= pd_meta;
    end
  end

  // WAKE SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en  <= 1'b0;
      stage_en <= 1'b0;
      fast     <= 1'b0;
      ready    <= 1'b0;
      count    <= 4'd0;
    end else if (pd_sync) begin
      bias_en  <= 1'b0;
      stage_en <= 1'b0;
      fast     <= 1'b0;
      ready    <= 1'b0;
      count    <= 4'd0;
    end else if (!stage_en) begin
      // the bias wait starts from cnt on the edge that asserts bias_en
      bias_en <= 1'b1;
      if (waiting == 4'd0) begin
        stage_en <= 1'b1;
        fast     <= 1'b1;
        count    <= SETTLE;
      end else begin
        count <= waiting - 4'd1;
      end
    end else if (!ready) begin
      // the filter switch opens three cycles before ready, so its step has settled out by then
      if (count == FILTER)
        fast <= 1'b0;
      if (count == 4'd0)
        ready <= 1'b1;
      else
        count <= count - 4'd1;
    end
  end

endmodule
