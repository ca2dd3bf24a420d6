// ----------------------------------------------------------------------------
// vco_ctl_tb.sv  self-checking VCO control testbench
// ----------------------------------------------------------------------------
`timescale 1us/1ns
module vco_ctl_tb;

  logic clk = 0, rstn, smp = 0, hi = 0, lo = 0, rng = 1;
  logic p1, p2, q1, q2, wir, win, wod, wos, clr, evt;
  int failures = 0, reset_unknown = 0;
  int seed = 11;

  vco_ctl dut (.*);

  always #50 clk = ~clk;

  task automatic fail(string what);
    failures++;
    $display("%0.3f us: %s", $realtime, what);
  endtask

  // ---- Reference model ---------------------------------------------------------
  // Decisions at the rising edge; a window lasts one period from its decision.
  logic ref_down = 0, ref_up = 0, ref_clr = 1, ref_seen = 0, ref_sync = 0;
  int   decisions_in_clear = 0;

  always @(negedge smp) if (rstn === 1'b1) ref_seen = 1;

  always @(posedge clk) if (rstn === 1'b1) begin
    logic busy;
    busy = ref_down | ref_up;
    if (ref_clr && hi) decisions_in_clear++;
    if (busy || ref_clr) begin
      ref_down = 0;
      ref_up   = 0;
    end else begin
      ref_down = hi;
      ref_up   = lo & ~hi;
    end
    ref_clr  = ~ref_sync;
    ref_sync = ref_seen;
  end

  task automatic reference_reset();
    ref_down = 0; ref_up = 0; ref_clr = 1; ref_seen = 0; ref_sync = 0;
  endtask

  always @(negedge rstn) reference_reset();

  // Expected levels: {p1, p2, q1, q2, wir, win, wod, wos, clr, evt}
  function automatic logic [9:0] expected();
    logic [3:0] phases, window;
    phases = {clk, ~clk, clk | ~rng, ~clk & rng};
    if (ref_down && clk)       window = 4'b1001;
    else if (ref_down)         window = 4'b0110;
    else if (ref_up && clk)    window = 4'b0101;
    else                       window = 4'b1010;
    return {phases, window, ref_clr, ref_down};
  endfunction

  function automatic logic [9:0] outputs();
    return {p1, p2, q1, q2, wir, win, wod, wos, clr, evt};
  endfunction

  // ---- Level checks --------------------------------------------------------------
  // One microsecond after each clock edge, and in the middle of each phase
  task automatic compare();
    if (^outputs() === 1'bx) reset_unknown++;
    else if (outputs() !== expected())
      fail($sformatf("outputs %b, expected %b", outputs(), expected()));
  endtask

  always @(clk) if (rstn !== 1'bx) begin
    #1  compare();
    #24 compare();
  end

  // ---- Continuous checks -----------------------------------------------------------
  // Checked 1 ns after a change, past the zero-delay update of the complement
  always @(wir or win) #0.001 if (wir === 1'b1 && win === 1'b1) fail("wir and win both high");
  always @(wod or wos) #0.001 if (wod === 1'b1 && wos === 1'b1) fail("wod and wos both high");

  // Two changes of an output at one instant are a glitch
  wire [9:0] levels = {p1, p2, q1, q2, wir, win, wod, wos, clr, evt};
  realtime last_change [10];
  initial foreach (last_change[i]) last_change[i] = -1.0;
  for (genvar i = 0; i < 10; i++) begin : glitch
    always @(levels[i]) begin
      if (rstn === 1'b1 && $realtime == last_change[i]) fail($sformatf("glitch on output %0d", 9 - i));
      last_change[i] = $realtime;
    end
  end

  // One window per event, exactly one period long, never two in a row
  realtime evt_rise = -1.0, evt_fall = -1000.0;
  int      outer_steps = 0, inner_joins = 0, events = 0;
  always @(posedge evt) begin
    events++;
    evt_rise = $realtime;
    if (evt_rise - evt_fall < 99.0) fail("two events in a row");
  end
  always @(posedge wos) #0.1 if (evt) outer_steps++;
  always @(posedge win) #0.1 if (evt) inner_joins++;
  always @(negedge evt) begin
    evt_fall = $realtime;
    if (rstn === 1'b1) begin
      if (evt_fall - evt_rise != 100.0) fail("event not one period long");
      if (outer_steps != 1 || inner_joins != 1)
        fail($sformatf("%0d outer steps and %0d inner joins in one event", outer_steps, inner_joins));
    end
    outer_steps = 0;
    inner_joins = 0;
  end

  // ---- Stimulus ----------------------------------------------------------------------
  // The comparators settle within P2, so hi and lo change 20 us after a falling edge.
  task automatic compare_inputs(bit down, bit up);
    @(negedge clk) #20;
    hi = down;
    lo = up;
  endtask

  task automatic sample_pulse(realtime offset);
    @(posedge clk) #(offset);
    smp = 1;
    #20 smp = 0;
  endtask

  task automatic reset_pulse(realtime width);
    rstn = 0;
    #(width) rstn = 1;
  endtask

  // SMP at one phase against CLK releases the clear exactly once, one to two
  // periods after it ends
  int      releases = 0;
  realtime smp_end, clr_end;
  always @(negedge smp) smp_end = $realtime;
  always @(negedge clr) if (rstn === 1'b1) begin
    releases++;
    clr_end = $realtime;
  end

  task automatic sweep_step(realtime offset);
    @(negedge clk) #10 reset_pulse(30);
    repeat (3) @(posedge clk);
    if (clr !== 1'b1) fail("clear released without a sample");
    releases = 0;
    sample_pulse(offset);
    repeat (6) @(posedge clk);
    if (releases != 1 || clr !== 1'b0)
      fail($sformatf("sample at +%0.1f us: clear released %0d times", offset, releases));
    else if (clr_end - smp_end < 100.0 || clr_end - smp_end > 200.0)
      fail($sformatf("sample at +%0.1f us: clear released %0.1f us after its end", offset, clr_end - smp_end));
  endtask

  task automatic report();
    $display("vco_ctl events = %0d", events);
    $display("failures = %0d", failures);
    $display("reset_unknown = %0d", reset_unknown);
  endtask

  // A sequence that stalls waiting for an event is a failure
  initial begin
    #150000;
    fail("time-out");
    report();
    $finish;
  end

  initial begin
    // Reset falls from unknown, as at power-up
    #0.5 rstn = 0;
    #0.5 if (^outputs() === 1'bx) reset_unknown++;
    #300 @(negedge clk) rstn = 1;

    // No decision while clear, whatever the comparators say
    repeat (3) compare_inputs(1, 0);
    repeat (3) compare_inputs(0, 1);
    compare_inputs(0, 0);
    if (events != 0) fail("event while clear");
    sample_pulse(37);
    repeat (3) @(posedge clk);
    if (clr !== 1'b0) fail("clear held after a sample");

    // Random comparator decisions in both ranges, both high included
    for (int range = 1; range >= 0; range--) begin
      @(negedge clk) #10 rng = range;
      repeat (300) begin
        int draw;
        draw = $urandom(seed) % 8;
        compare_inputs(draw == 0 || draw == 3, draw == 1 || draw == 3);
      end
    end
    compare_inputs(0, 0);

    // Held high: a window every other cycle, never two events in a row
    repeat (20) compare_inputs(1, 0);
    compare_inputs(0, 0);
    repeat (20) compare_inputs(0, 1);
    compare_inputs(0, 0);

    // Reset inside an event: no event until the next sample has ended
    compare_inputs(1, 0);
    @(posedge evt);
    #20 reset_pulse(30);
    if (evt !== 1'b0) fail("event held through reset");
    repeat (5) @(posedge clk);
    if (evt !== 1'b0 || events == 0) fail("event after reset inside an event");
    begin : after_event
      int earlier;
      earlier = events;
      repeat (10) @(posedge clk);
      if (events != earlier) fail("event after reset inside an event");
    end
    hi = 0;
    sample_pulse(12);
    repeat (3) @(posedge clk);

    // Reset inside an upward window: the plates return to rest at once
    compare_inputs(0, 1);
    @(posedge clk) #1 lo = 0;
    #4 if (win !== 1'b1) fail("no upward window");
    reset_pulse(30);
    if ({wir, win, wod, wos} !== 4'b1010) fail("upward window held through reset");
    begin : after_window
      int earlier;
      earlier = events;
      hi = 1;
      repeat (10) @(posedge clk);
      if (events != earlier) fail("event after reset inside an upward window");
      hi = 0;
    end

    // SMP phase against CLK in 5 us steps
    for (int step = 0; step < 20; step++) sweep_step(5.0 * step + 0.5);

    if (decisions_in_clear == 0) fail("clear was never tested with hi");
    report();
    $finish;
  end

endmodule
