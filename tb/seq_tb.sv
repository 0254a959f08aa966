// Self-checking testbench of the wake-up sequencer.
`timescale 1ns / 1ps

module seq_tb;

  localparam real PERIOD = 8.0;  // 125 MHz

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       pd = 1'b0;
  logic [3:0] cnt = 4'd0;
  logic       bias_en, stage_en, fast, ready;

  int failures = 0;
  int unknowns = 0;
  bit watching = 1'b0;
  bit clock_running = 1'b1;
  int clock_edges = 0;
  int output_events = 0;

  tia_seq dut (.*);

  // A stopped clock finishes its high phase and then stays low.
  always #(PERIOD / 2) if (clock_running || clk) clk = ~clk;

  always @(posedge clk) clock_edges++;
  always @(bias_en or stage_en or fast or ready) output_events++;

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

  // The waits come from the sequencer itself, so the schedule follows a retune.
  function automatic int bias_wait(input int count);
    return count > dut.BIAS_FLOOR ? count : dut.BIAS_FLOOR;
  endfunction

  // Outputs n edges after the first edge that samples pd low (or rst_n high).
  function automatic logic [3:0] schedule(input int n, input int count);
    int stage = 3 + bias_wait(count);
    return {n >= 3, n >= stage, n >= 3 && n < stage + dut.FAST_CYCLES,
            n >= stage + dut.READY_WAIT};
  endfunction

  // last edge checked in a wake, three past the later of ready and the fall of fast
  function automatic int wake_length(input int count);
    int longest = dut.READY_WAIT > dut.FAST_CYCLES ? dut.READY_WAIT : dut.FAST_CYCLES;
    return 3 + bias_wait(count) + longest + 3;
  endfunction

  task automatic check_wake(input int count, input int first, input int last, input string name);
    for (int n = first; n <= last; n++) begin
      @(posedge clk);
      #1;
      expect_outputs(schedule(n, count), $sformatf("%s, cycle %0d", name, n));
    end
  endtask

  task automatic check_asleep(input int cycles, input string name);
    for (int n = 1; n <= cycles; n++) begin
      @(posedge clk);
      #1;
      expect_outputs(4'b0000, $sformatf("%s, cycle %0d", name, n));
    end
  endtask

  // outputs low and unchanged over the whole span, sampled every nanosecond
  task automatic check_quiet(input int span, input string name);
    int events = output_events;
    int edges = clock_edges;
    for (int t = 1; t <= span; t++) begin
      #1;
      expect_outputs(4'b0000, $sformatf("%s, %0d ns", name, t));
    end
    if (output_events != events) begin
      failures++;
      $display("FAIL %s: %0d output changes in %0d ns", name, output_events - events, span);
    end
    if (clock_edges != edges) begin
      failures++;
      $display("FAIL %s: %0d clock edges while stopped", name, clock_edges - edges);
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

  task automatic stop_clock();
    @(negedge clk);
    #1;
    clock_running = 1'b0;
  endtask

  // The clock resumes on its own grid, with its first rise within one period.
  task automatic start_clock();
    #1;
    clock_running = 1'b1;
  endtask

  // Wake with pd falling just after an edge and just before one.
  task automatic test_wake(input int count);
    cnt = count[3:0];
    sleep(4);
    fall_after_edge(1.0);
    check_wake(count, 1, wake_length(count), $sformatf("wake cnt %0d, fall after an edge", count));
    sleep(4);
    fall_after_edge(PERIOD - 1.0);
    check_wake(count, 1, wake_length(count), $sformatf("wake cnt %0d, fall before an edge", count));
  endtask

  // pd rises after edge k of a wake, 2 ns after that edge or 1 ns before the next, then falls again.
  task automatic test_abort(input int count, input int k, input bit late);
    string name;
    if (late)
      name = $sformatf("abort cnt %0d before cycle %0d", count, k + 1);
    else
      name = $sformatf("abort cnt %0d after cycle %0d", count, k);
    cnt = count[3:0];
    sleep(4);
    fall_after_edge(1.0);
    check_wake(count, 1, k, name);
    #(late ? PERIOD - 2.0 : 1.0);
    pd = 1'b1;
    #0.5;
    expect_outputs(4'b0000, $sformatf("%s, 0.5 ns after the rise", name));
    check_asleep(8, $sformatf("%s, after the rise", name));
    fall_after_edge(1.0);
    check_wake(count, 1, wake_length(count), $sformatf("%s, second wake", name));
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

  task automatic test_reset(input int count);
    string name = $sformatf("reset cnt %0d", count);
    cnt = count[3:0];
    pd = 1'b1;
    @(posedge clk);
    #3;
    pulse_reset(name);
    check_asleep(40, $sformatf("%s, asleep after release", name));
  endtask

  // from four cycles asleep, pd falls just after an edge and the whole wake is checked
  task automatic wake_after_edge(input int count, input string name);
    cnt = count[3:0];
    sleep(4);
    fall_after_edge(1.0);
    check_wake(count, 1, wake_length(count), name);
  endtask

  task automatic test_reset_awake(input int count);
    string name = $sformatf("reset while awake, cnt %0d", count);
    wake_after_edge(count, $sformatf("%s, first wake", name));
    #2;
    pulse_reset(name);
    check_wake(count, 1, wake_length(count), $sformatf("%s, wake from release", name));
  endtask

  // Awake, the clock stops, and pd rises with no clock.
  task automatic test_stop_awake(input int count);
    string name = $sformatf("clock stopped awake, cnt %0d", count);
    wake_after_edge(count, $sformatf("%s, wake", name));
    stop_clock();
    #20;
    pd = 1'b1;
    #1;
    expect_outputs(4'b0000, $sformatf("%s, 1 ns after the rise", name));
    check_quiet(500, $sformatf("%s, no clock", name));
    start_clock();
    check_asleep(8, $sformatf("%s, clock restarted under pd", name));
    fall_after_edge(1.0);
    check_wake(count, 1, wake_length(count), $sformatf("%s, wake after the restart", name));
  endtask

  // Asleep, the clock stops, and pd pulses low with no clock. Then pd falls with no clock
  // and stays low, so the wake counts from the first edge of the restarted clock.
  task automatic test_stop_asleep(input int count);
    string name = $sformatf("clock stopped asleep, cnt %0d", count);
    cnt = count[3:0];
    sleep(4);
    stop_clock();
    #20;
    pd = 1'b0;
    check_quiet(100, $sformatf("%s, 100 ns pulse", name));
    pd = 1'b1;
    check_quiet(50, $sformatf("%s, after the 100 ns pulse", name));
    pd = 1'b0;
    check_quiet(2, $sformatf("%s, 2 ns pulse", name));
    pd = 1'b1;
    check_quiet(50, $sformatf("%s, after the 2 ns pulse", name));
    start_clock();
    check_asleep(8, $sformatf("%s, clock restarted under pd", name));
    fall_after_edge(1.0);
    check_wake(count, 1, wake_length(count), $sformatf("%s, wake after the restart", name));

    sleep(4);
    stop_clock();
    #20;
    pd = 1'b0;
    check_quiet(200, $sformatf("%s, pd low", name));
    start_clock();
    check_wake(count, 1, wake_length(count), $sformatf("%s, wake on the restarted clock", name));
  endtask

  // SEQUENCE
  // pd starts low so that rst_n falling at 1 ns is an edge of the clear. A clear that is
  // already low at time 0 gives the flops no event in simulation, so they would stay unknown
  // until the first clock edge.
  initial begin
    #1 rst_n = 1'b0;
    #0.5 pd = 1'b1;
    #0.5 watching = 1'b1;
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    check_asleep(40, "reset release, cnt 0");

    test_reset(0);
    test_reset(15);
    test_reset_awake(7);
    test_reset_awake(0);

    for (int count = 0; count <= 15; count++) test_wake(count);

    for (int late = 0; late <= 1; late++) begin
      for (int k = 0; k < wake_length(7); k++) test_abort(7, k, late);
      for (int k = 0; k < wake_length(0); k++) test_abort(0, k, late);
      for (int k = 0; k < wake_length(15); k++) test_abort(15, k, late);
    end

    test_stop_awake(7);
    test_stop_awake(0);
    test_stop_asleep(7);
    test_stop_asleep(0);

    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
