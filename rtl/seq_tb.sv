// ----------------------------------------------------------------------------
// seq_tb.sv  self-checking sequencer testbench
// ----------------------------------------------------------------------------
`timescale 1us/1ns
module seq_tb;

  logic clk = 0, rstn, evt = 0;
  logic cath, anod, zero, busy;
  int failures = 0, reset_unknown = 0;

  seq dut (.*);

  always #50 clk = ~clk;

  // Reference timing, as offsets from the edge that starts a sequence
  int edge_count, start, hold_end, sample1, sample2, sample3;
  bit ref_pending, ref_rise, started;
  logic [2:0] expected;  // cath, anod, zero

  function automatic logic [2:0] phase(int offset);
    if (offset >= 0  && offset <= 4)  return 3'b100;
    if (offset == 5)                  return 3'b000;
    if (offset >= 6  && offset <= 10) return 3'b010;
    if (offset >= 11 && offset <= 20) return 3'b001;
    return 3'b000;
  endfunction

  task automatic reference_reset();
    edge_count = 0; hold_end = 59; started = 0; ref_pending = 0;
    sample1 = 0; sample2 = 0; sample3 = 0; expected = 3'b001;
  endtask

  always @(posedge clk) if (rstn) begin
    bit idle;
    edge_count++;
    ref_rise = sample2 && !sample3;
    idle = (expected == 3'b000) && !(started && edge_count - 1 - start == 5);
    if (idle && (ref_rise || ref_pending)) begin
      start = edge_count; started = 1; ref_pending = 0;
    end else if (ref_rise) ref_pending = 1;
    sample3 = sample2; sample2 = sample1; sample1 = evt;
    if (edge_count <= hold_end) expected = 3'b001;
    else if (started)           expected = phase(edge_count - start);
    else                        expected = 3'b000;
    #1;
    if ({cath, anod, zero} !== expected) begin
      failures++;
      $display("mismatch at %0t: got %b expected %b", $time, {cath, anod, zero}, expected);
    end
  end

  // Unknown outputs after reset
  always @(negedge clk)
    if (^{cath, anod, zero, busy} === 1'bx) reset_unknown++;

  // Events change on the falling clock edge
  task automatic event_after(int cycles);
    repeat (cycles) @(negedge clk);
    evt = 1;
    @(negedge clk) evt = 0;
  endtask

  initial begin
    static int seed = 7;
    reference_reset();
    // Reset falls from unknown, as at power-up
    #0.5 rstn = 0;
    #0.5 if (^{cath, anod, zero, busy} === 1'bx) reset_unknown++;
    #200 @(negedge clk) rstn = 1;

    // Events idle, then random spacing including events inside a sequence
    repeat (80) @(negedge clk);
    repeat (40) event_after($urandom(seed) % 30 + 1);

    // Reset in the middle of the cathodic phase
    event_after(40);
    repeat (4) @(negedge clk);
    #20 rstn = 0;
    #1 if ({cath, anod, zero} !== 3'b001) failures++;
    reference_reset();
    #100 @(negedge clk) rstn = 1;
    repeat (10) event_after($urandom(seed) % 40 + 1);
    repeat (90) @(negedge clk);

    $display("failures = %0d", failures);
    $display("reset_unknown = %0d", reset_unknown);
    $finish;
  end

endmodule
