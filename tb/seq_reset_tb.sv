// Reset test of the wake-up sequencer from unknown inputs and state.
`timescale 1ns / 1ps

module seq_reset_tb;

  localparam real PERIOD = 8.0;    // 125 MHz
  localparam real SETTLE = 0.1;    // check after an edge or a change
  localparam int  CASES = 10;
  localparam int  WATCHDOG = 1e4;  // ns of simulated time

  int failures = 0;
  int unknowns = 0;
  int checks = 0;
  int finished = 0;

  // CASES
  // Every case has its own sequencer, so each starts with unknown inputs and flops. Cases 0 to 7
  // take pd high and low at cnt 0, 5, 10 and 15, and half of them run the clock before reset.
  // Cases 8 and 9 leave pd unknown until 1 ns before the release.
  for (genvar index = 0; index < CASES; index++) begin : scenario
    localparam bit PD_HIGH     = index % 2;
    localparam int COUNT       = index < 8 ? (index / 2) * 5 : (index == 8 ? 8 : 3);
    localparam bit PD_LATE     = index >= 8;
    localparam bit CLOCK_EARLY = (index / 2) % 2 == 1 || index == 9;

    logic       clk;
    logic       rst_n;
    logic       pd;
    logic [3:0] cnt;
    logic       bias_en, stage_en, fast, ready;
    bit         clock_running = 1'b0;
    bit         checking = 1'b0;
    bit         expect_low = 1'b1;
    string      name = $sformatf("case %0d (pd %0d, cnt %0d%s%s)", index, PD_HIGH, COUNT,
                                 PD_LATE ? ", pd known at release" : "",
                                 CLOCK_EARLY ? ", clock before reset" : "");

    tia_seq dut (.*);

    always #(PERIOD / 2) if (clock_running) clk = ~clk;

    // CHECKS
    task automatic check(input string moment);
      logic [3:0] outputs = {bias_en, stage_en, fast, ready};
      checks++;
      if ((^outputs) === 1'bx) begin
        unknowns++;
        $display("UNKNOWN %s, %s: outputs %b at %0.1f ns", name, moment, outputs, $realtime);
      end else if (expect_low && outputs != 4'b0000) begin
        failures++;
        $display("FAIL %s, %s: outputs %b, expected 0000 at %0.1f ns",
                 name, moment, outputs, $realtime);
      end
    endtask

    always @(posedge clk) if (checking) begin
      #(SETTLE);
      check("after an edge");
    end

    always @(negedge clk) if (checking) check("mid-cycle");

    always @(bias_en or stage_en or fast or ready) if (checking) begin
      #(SETTLE);
      check("after an output change");
    end

    // STIMULUS
    initial begin
      if (CLOCK_EARLY) begin
        #1 clk = 1'b0;
        clock_running = 1'b1;
      end

      // Before reset the flops must still be unknown, or the test starts from known state.
      #2;
      if ((^{bias_en, stage_en, fast, ready}) !== 1'bx) begin
        failures++;
        $display("FAIL %s: outputs %b before reset, so the flops did not start unknown",
                 name, {bias_en, stage_en, fast, ready});
      end

      #3 rst_n = 1'b0;
      #(SETTLE);
      checking = 1'b1;
      check("as rst_n falls");

      #1;
      cnt = COUNT[3:0];
      if (!PD_LATE) pd = PD_HIGH;
      if (!CLOCK_EARLY) begin
        clk = 1'b0;
        clock_running = 1'b1;
      end
      check("inputs known in reset");

      repeat (4) @(posedge clk);
      #1;
      if (PD_LATE) pd = PD_HIGH;
      #1 rst_n = 1'b1;
      check("at the release");

      // The synchroniser holds every output low for two edges after the release. With pd low
      // the wake then starts, and its outputs need only be known.
      repeat (2) @(posedge clk);
      #1;
      expect_low = PD_HIGH;
      repeat (10) @(posedge clk);
      #1;
      checking = 1'b0;
      finished++;
    end
  end

  initial begin
    wait (finished == CASES);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

  initial begin
    #(WATCHDOG);
    $display("watchdog: %0d of %0d cases ended within %0d ns", finished, CASES, WATCHDOG);
    $fatal(1);
  end

endmodule
