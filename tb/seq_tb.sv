// Self-checking testbench of the wake-up sequencer.
`timescale 1ns / 1ps

module seq_tb;

  localparam real PERIOD = 8.0;  // 125 MHz

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       pd = 1'b1;
  logic [3:0] cnt = 4'd0;
  logic       bias_en, stage_en, fast, ready;

  int failures = 0;
  int unknowns = 0;
  bit watching = 1'b0;

  tia_seq dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // UNKNOWN MONITOR
  always @(posedge clk or negedge clk or bias_en or stage_en or fast or ready)
    if (watching && (^{bias_en, stage_en, fast, ready}) === 1'bx) begin
      unknowns++;
      $display("UNKNOWN outputs %b%b%b%b at %0d ns", bias_en, stage_en, fast, ready, $time);
    end

  // CHECKS
  task automatic expect_outputs(input logic [3:0] expected, input string where);
    if ({bias_en, stage_en, fast, ready} !== expected) begin
      failures++;
      $display("FAIL %s: outputs %b%b%b%b, expected %b at %0d ns",
               where, bias_en, stage_en, fast, ready, expected, $time);
    end
  endtask

  // Outputs n edges after the first edge that samples pd low (or rst_n high).
  function automatic logic [3:0] schedule(input int n, input int wait_cycles);
    return {n >= 3, n >= 3 + wait_cycles, n >= 3 + wait_cycles && n < 8 + wait_cycles, n >= 11 + wait_cycles};
  endfunction

  task automatic check_wake(input int wait_cycles, input int first, input int last, input string name);
    for (int n = first; n <= last; n++) begin
      @(posedge clk);
      #1;
      expect_outputs(schedule(n, wait_cycles), $sformatf("%s, cycle %0d", name, n));
    end
  endtask

  task automatic check_asleep(input int cycles, input string name);
    for (int n = 1; n <= cycles; n++) begin
      @(posedge clk);
      #1;
      expect_outputs(4'b0000, $sformatf("%s, cycle %0d", name, n));
    end
  endtask

  // STIMULUS
  task automatic fall_after_edge(input real offset);
    @(posedge clk);
    #(offset);
    pd = 1'b0;
  endtask

  task automatic sleep(input int cycles);
    @(posedge clk);
    #2;
    pd = 1'b1;
    repeat (cycles) @(posedge clk);
  endtask

  // Wake with pd falling just after an edge and just before one.
  task automatic test_wake(input int wait_cycles);
    cnt = wait_cycles[3:0];
    sleep(4);
    fall_after_edge(1.0);
    check_wake(wait_cycles, 1, wait_cycles + 14, $sformatf("wake cnt %0d, fall after an edge", wait_cycles));
    sleep(4);
    fall_after_edge(PERIOD - 1.0);
    check_wake(wait_cycles, 1, wait_cycles + 14, $sformatf("wake cnt %0d, fall before an edge", wait_cycles));
  endtask

  // pd rises after edge k of a wake, then falls again.
  task automatic test_abort(input int wait_cycles, input int k);
    string name = $sformatf("abort cnt %0d after cycle %0d", wait_cycles, k);
    cnt = wait_cycles[3:0];
    sleep(4);
    fall_after_edge(1.0);
    check_wake(wait_cycles, 1, k, name);
    #1;
    pd = 1'b1;
    for (int m = 1; m <= 8; m++) begin
      @(posedge clk);
      #1;
      if (m >= 3)
        expect_outputs(4'b0000, $sformatf("%s, cleared by cycle %0d", name, m));
      else if (({bias_en, stage_en, fast, ready} & ~schedule(k + m, wait_cycles)) != 4'b0000)
        expect_outputs(schedule(k + m, wait_cycles), $sformatf("%s, cycle %0d after the rise", name, m));
    end
    fall_after_edge(1.0);
    check_wake(wait_cycles, 1, wait_cycles + 14, $sformatf("%s, second wake", name));
  endtask

  // rst_n low until just after the next edge; every output must clear at once
  task automatic pulse_reset(input string name);
    rst_n = 1'b0;
    #1;
    expect_outputs(4'b0000, $sformatf("%s, during reset", name));
    @(posedge clk);
    #1;
    rst_n = 1'b1;
  endtask

  task automatic test_reset(input int wait_cycles);
    string name = $sformatf("reset cnt %0d", wait_cycles);
    cnt = wait_cycles[3:0];
    pd = 1'b1;
    @(posedge clk);
    #3;
    pulse_reset(name);
    check_asleep(40, $sformatf("%s, asleep after release", name));
  endtask

  task automatic test_reset_awake(input int wait_cycles);
    string name = $sformatf("reset while awake, cnt %0d", wait_cycles);
    cnt = wait_cycles[3:0];
    sleep(4);
    fall_after_edge(1.0);
    check_wake(wait_cycles, 1, wait_cycles + 14, $sformatf("%s, first wake", name));
    #2;
    pulse_reset(name);
    check_wake(wait_cycles, 1, wait_cycles + 14, $sformatf("%s, wake from release", name));
  endtask

  // SEQUENCE
  initial begin
    #1 rst_n = 1'b0;
    #1 watching = 1'b1;
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    check_asleep(40, "reset release, cnt 0");

    test_reset(0);
    test_reset(15);
    test_reset_awake(7);
    test_reset_awake(0);

    test_wake(0);
    test_wake(1);
    test_wake(7);
    test_wake(15);

    for (int k = 0; k <= 20; k++) test_abort(7, k);
    for (int k = 0; k <= 13; k++) test_abort(0, k);
    for (int k = 0; k <= 28; k++) test_abort(15, k);

    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
