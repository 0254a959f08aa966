// Self-checking testbench of the wake-up sequencer against a reference model of its datasheet.
`timescale 1ns / 1ps

module seq_tb;

  localparam real PERIOD = 8.0;    // 125 MHz
  localparam real SETTLE = 0.1;    // check after an edge or a clear
  localparam int  WATCHDOG = 5e6;  // ns of simulated time

  // DATASHEET WAITS
  localparam int BIAS_FLOOR = 8;   // least bias wait in cycles
  localparam int READY_WAIT = 9;   // stage_en to ready
  localparam int FAST_HOLD  = 2;   // fast held after stage_en

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       pd = 1'b0;
  logic [3:0] cnt = 4'd0;
  logic       bias_en, stage_en, fast, ready;

  int failures = 0;
  int unknowns = 0;
  int checks = 0;
  bit watching = 1'b0;
  bit clock_running = 1'b1;
  int clock_edges = 0;
  int output_events = 0;
  string case_name = "power-up";

  tia_seq dut (.*);

  // A stopped clock finishes its high phase and then stays low.
  always #(PERIOD / 2) if (clock_running || clk) clk = ~clk;

  always @(posedge clk) clock_edges++;
  always @(bias_en or stage_en or fast or ready) output_events++;

  // REFERENCE MODEL
  // A high pd or a low rst_n clears the sequence at once and presets both synchroniser flops.
  // bias_en and fast rise on the first edge that finds the synchroniser released, stage_en
  // after the bias wait, and fast falls and ready rises a fixed number of edges after stage_en.
  logic sleep_request;
  logic model_meta = 1'b1, model_sync = 1'b1;
  int   model_bias = -1;    // edges since bias_en rose, -1 before
  int   model_stage = -1;   // edges since stage_en rose, -1 before

  assign sleep_request = pd | ~rst_n;

  function automatic int bias_wait(input int count);
    return count > BIAS_FLOOR ? count : BIAS_FLOOR;
  endfunction

  always @(posedge clk or posedge sleep_request)
    if (sleep_request) begin
      model_meta  <= 1'b1;
      model_sync  <= 1'b1;
      model_bias  <= -1;
      model_stage <= -1;
    end else begin
      model_meta <= pd;
      model_sync <= model_meta;
      if (!model_sync) begin
        if (model_bias < 0)
          model_bias <= 0;
        else if (model_stage < 0) begin
          if (model_bias + 1 >= bias_wait(cnt))
            model_stage <= 0;
          else
            model_bias <= model_bias + 1;
        end else if (model_stage < READY_WAIT)
          model_stage <= model_stage + 1;
      end
    end

  function automatic logic [3:0] model_outputs();
    logic biased = model_bias >= 0;
    return {biased, model_stage >= 0, biased && model_stage < FAST_HOLD,
            model_stage >= READY_WAIT};
  endfunction

  // CLOSED-FORM SCHEDULE
  // outputs n edges after the first edge that samples pd low (or rst_n high), for full wakes
  function automatic logic [3:0] schedule(input int n, input int count);
    int stage = 3 + bias_wait(count);
    return {n >= 3, n >= stage, n >= 3 && n < stage + FAST_HOLD, n >= stage + READY_WAIT};
  endfunction

  // last edge of a wake, three past ready
  function automatic int wake_length(input int count);
    return 3 + bias_wait(count) + READY_WAIT + 3;
  endfunction

  // CHECKS
  task automatic compare(input string moment);
    logic [3:0] outputs = {bias_en, stage_en, fast, ready};
    logic [3:0] expected = model_outputs();
    if (watching) begin
      checks++;
      if ((^outputs) === 1'bx) begin
        unknowns++;
        $display("UNKNOWN %s, %s: outputs %b at %0.1f ns", case_name, moment, outputs, $realtime);
      end
      if (outputs !== expected) begin
        failures++;
        $display("FAIL %s, %s: outputs %b, model %b at %0.1f ns",
                 case_name, moment, outputs, expected, $realtime);
      end
    end
  endtask

  always @(posedge clk) begin
    #(SETTLE);
    compare("after an edge");
  end

  always @(negedge clk) compare("mid-cycle");

  always @(posedge sleep_request) begin
    #(SETTLE);
    compare("after the clear");
  end

  always @(bias_en or stage_en or fast or ready) begin
    #(SETTLE);
    compare("after an output change");
  end

  task automatic expect_outputs(input logic [3:0] expected, input string where);
    if ({bias_en, stage_en, fast, ready} !== expected) begin
      failures++;
      $display("FAIL %s, %s: outputs %b%b%b%b, expected %b at %0.1f ns",
               case_name, where, bias_en, stage_en, fast, ready, expected, $realtime);
    end
  endtask

  // outputs low and unchanged over the whole span, sampled every nanosecond
  task automatic check_quiet(input int span, input string where);
    int events = output_events;
    int edges = clock_edges;
    for (int t = 1; t <= span; t++) begin
      #1;
      expect_outputs(4'b0000, $sformatf("%s, %0d ns", where, t));
      compare($sformatf("%s, %0d ns", where, t));
    end
    if (output_events != events) begin
      failures++;
      $display("FAIL %s, %s: %0d output changes in %0d ns", case_name, where,
               output_events - events, span);
    end
    if (clock_edges != edges) begin
      failures++;
      $display("FAIL %s, %s: %0d clock edges while stopped", case_name, where,
               clock_edges - edges);
    end
  endtask

  task automatic check_asleep(input int cycles);
    for (int n = 1; n <= cycles; n++) begin
      @(posedge clk);
      #1;
      expect_outputs(4'b0000, $sformatf("asleep, edge %0d", n));
    end
  endtask

  // every edge against the model, and against the schedule where the wake runs uninterrupted
  task automatic run_wake(input int count, input int first, input int last, input bit full);
    for (int n = first; n <= last; n++) begin
      @(posedge clk);
      #1;
      if (full) expect_outputs(schedule(n, count), $sformatf("edge %0d of the wake", n));
    end
  endtask

  task automatic expect_awake();
    expect_outputs(4'b1101, "awake at the end of the wake");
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

  // from four cycles asleep, pd falls just after an edge and the whole wake runs
  task automatic full_wake(input int count);
    cnt = count[3:0];
    sleep(4);
    fall_after_edge(1.0);
    run_wake(count, 1, wake_length(count), 1'b1);
    expect_awake();
  endtask

  // rst_n low until just after the next edge; every output must clear at once
  task automatic pulse_reset();
    rst_n = 1'b0;
    #1;
    expect_outputs(4'b0000, "during reset");
    @(posedge clk);
    #1;
    rst_n = 1'b1;
  endtask

  // CASES
  task automatic test_reset(input int count);
    case_name = $sformatf("reset under pd, cnt %0d", count);
    cnt = count[3:0];
    pd = 1'b1;
    @(posedge clk);
    #3;
    pulse_reset();
    check_asleep(40);
  endtask

  task automatic test_reset_awake(input int count);
    case_name = $sformatf("reset while awake, cnt %0d", count);
    full_wake(count);
    #2;
    pulse_reset();
    run_wake(count, 1, wake_length(count), 1'b1);
    expect_awake();
  endtask

  // rst_n pulses low for 3 ns after edge k of a wake, and the wake starts again
  task automatic test_reset_glitch(input int count, input int k);
    case_name = $sformatf("reset pulse after edge %0d, cnt %0d", k, count);
    cnt = count[3:0];
    sleep(4);
    fall_after_edge(1.0);
    run_wake(count, 1, k, 1'b0);
    #1.5;
    rst_n = 1'b0;
    #3;
    rst_n = 1'b1;
    run_wake(count, 1, wake_length(count), 1'b1);
    expect_awake();
  endtask

  // Wake with pd falling just after an edge and just before one.
  task automatic test_wake(input int count);
    case_name = $sformatf("wake cnt %0d, fall after an edge", count);
    full_wake(count);
    case_name = $sformatf("wake cnt %0d, fall before an edge", count);
    sleep(4);
    fall_after_edge(PERIOD - 1.0);
    run_wake(count, 1, wake_length(count), 1'b1);
    expect_awake();
  endtask

  // pd rises after edge k of a wake, 2 ns after that edge or 1 ns before the next, then falls again.
  task automatic test_abort(input int count, input int k, input bit late);
    case_name = $sformatf("pd rising %s edge %0d, cnt %0d", late ? "before" : "after",
                          late ? k + 1 : k, count);
    cnt = count[3:0];
    sleep(4);
    fall_after_edge(1.0);
    run_wake(count, 1, k, 1'b0);
    #(late ? PERIOD - 2.0 : 1.0);
    pd = 1'b1;
    #0.5;
    expect_outputs(4'b0000, "0.5 ns after the rise");
    check_asleep(8);
    fall_after_edge(1.0);
    run_wake(count, 1, wake_length(count), 1'b1);
    expect_awake();
  endtask

  // pd pulses high for width ns from offset ns after edge k of a wake. A pulse 2.5 ns after an
  // edge lies between two edges (0.3 or 3 ns wide), and one 6 ns after an edge crosses the next
  // edge (4 ns wide).
  task automatic test_glitch(input int count, input int k, input real offset, input real width);
    case_name = $sformatf("pd pulse of %0.1f ns, %0.1f ns after edge %0d, cnt %0d",
                          width, offset, k, count);
    cnt = count[3:0];
    sleep(4);
    fall_after_edge(1.0);
    run_wake(count, 1, k, 1'b0);
    #(offset - 1.0);
    pd = 1'b1;
    #(width);
    pd = 1'b0;
    run_wake(count, 1, wake_length(count), 1'b1);
    expect_awake();
  endtask

  // pd rises at every edge of a wake, and pulses in every cycle of it
  task automatic test_interruptions(input int count);
    for (int late = 0; late <= 1; late++)
      for (int k = 0; k < wake_length(count); k++) test_abort(count, k, late);
    for (int k = 1; k <= wake_length(count); k++) begin
      test_glitch(count, k, 2.5, 0.3);
      test_glitch(count, k, 2.5, 3.0);
      test_glitch(count, k, 6.0, 4.0);
    end
  endtask

  // Asleep, pd dips low for width ns from offset ns after an edge. A dip seen by fewer than
  // three edges must leave every output low; a longer one raises bias_en until pd returns.
  task automatic test_dip(input int count, input real offset, input real width, input bit quiet);
    int events;
    case_name = $sformatf("pd dip of %0.1f ns, %0.1f ns after an edge, cnt %0d",
                          width, offset, count);
    cnt = count[3:0];
    sleep(4);
    events = output_events;
    @(posedge clk);
    #(offset);
    pd = 1'b0;
    #(width);
    pd = 1'b1;
    check_asleep(8);
    if (quiet && output_events != events) begin
      failures++;
      $display("FAIL %s: %0d output changes", case_name, output_events - events);
    end
    fall_after_edge(1.0);
    run_wake(count, 1, wake_length(count), 1'b1);
    expect_awake();
  endtask

  // Awake, the clock stops, and pd rises with no clock.
  task automatic test_stop_awake(input int count);
    case_name = $sformatf("clock stopped awake, cnt %0d", count);
    full_wake(count);
    stop_clock();
    #20;
    pd = 1'b1;
    #1;
    expect_outputs(4'b0000, "1 ns after the rise");
    check_quiet(500, "no clock");
    start_clock();
    check_asleep(8);
    fall_after_edge(1.0);
    run_wake(count, 1, wake_length(count), 1'b1);
    expect_awake();
  endtask

  // Asleep, the clock stops, and pd pulses low with no clock. Then pd falls with no clock
  // and stays low, so the wake counts from the first edge of the restarted clock.
  task automatic test_stop_asleep(input int count);
    case_name = $sformatf("clock stopped asleep, cnt %0d", count);
    cnt = count[3:0];
    sleep(4);
    stop_clock();
    #20;
    pd = 1'b0;
    check_quiet(100, "100 ns pulse");
    pd = 1'b1;
    check_quiet(50, "after the 100 ns pulse");
    pd = 1'b0;
    check_quiet(2, "2 ns pulse");
    pd = 1'b1;
    check_quiet(50, "after the 2 ns pulse");
    start_clock();
    check_asleep(8);
    fall_after_edge(1.0);
    run_wake(count, 1, wake_length(count), 1'b1);
    expect_awake();

    sleep(4);
    stop_clock();
    #20;
    pd = 1'b0;
    check_quiet(200, "pd low");
    start_clock();
    run_wake(count, 1, wake_length(count), 1'b1);
    expect_awake();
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
    case_name = "reset release, cnt 0";
    check_asleep(40);

    test_reset(0);
    test_reset(15);
    test_reset_awake(7);
    test_reset_awake(0);
    for (int k = 1; k <= wake_length(8); k++) test_reset_glitch(8, k);

    for (int count = 0; count <= 15; count++) test_wake(count);

    test_interruptions(0);
    test_interruptions(7);
    test_interruptions(15);

    test_dip(7, 2.5, 0.3, 1'b1);
    test_dip(7, 2.5, 3.0, 1'b1);
    test_dip(7, 6.0, 4.0, 1'b1);
    test_dip(7, 6.0, 12.0, 1'b1);
    test_dip(7, 6.0, 20.0, 1'b0);

    test_stop_awake(7);
    test_stop_awake(0);
    test_stop_asleep(7);
    test_stop_asleep(0);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

  initial begin
    #(WATCHDOG);
    $display("watchdog: the sequence did not end within %0d ns", WATCHDOG);
    $fatal(1);
  end

endmodule
