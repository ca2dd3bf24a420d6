// ----------------------------------------------------------------------------
// vco_ctl.sv  VCO phases, window sequence and clear
// ----------------------------------------------------------------------------
module vco_ctl (
  input  logic clk,
  input  logic rstn,
  input  logic smp,
  input  logic hi,
  input  logic lo,
  input  logic rng,
  output logic p1,
  output logic p2,
  output logic q1,
  output logic q2,
  output logic wir,
  output logic win,
  output logic wod,
  output logic wos,
  output logic clr,
  output logic evt
);

  logic down, up, down_late, up_late;
  logic sampled, sampled_sync;

  // ---- Phases ----------------------------------------------------------------
  assign p1 = clk;
  assign p2 = ~clk;
  assign q1 = clk | ~rng;
  assign q2 = ~clk & rng;

  // ---- Clear -----------------------------------------------------------------
  // SMP can fall between two clock edges, so its end is caught by its own edge
  // and then synchronised by two flops on the rising clock edge.
  always_ff @(negedge smp or negedge rstn)
    if (!rstn) sampled <= 1'b0;
    else       sampled <= 1'b1;

  always_ff @(posedge clk or negedge rstn)
    if (!rstn) begin
      sampled_sync <= 1'b0;
      clr          <= 1'b1;
    end else begin
      sampled_sync <= sampled;
      clr          <= ~sampled_sync;
    end

  // ---- Decision --------------------------------------------------------------
  // Taken at the end of P2, never in the cycle after a window or while clear.
  always_ff @(posedge clk or negedge rstn)
    if (!rstn) begin
      down <= 1'b0;
      up   <= 1'b0;
    end else if (down || up || clr) begin
      down <= 1'b0;
      up   <= 1'b0;
    end else begin
      down <= hi;
      up   <= lo & ~hi;
    end

  // Copies taken at the falling edge mark the second phase of a window, so
  // every window output changes on one register edge and never on a clock
  // edge that a register also follows.
  always_ff @(negedge clk or negedge rstn)
    if (!rstn) begin
      down_late <= 1'b0;
      up_late   <= 1'b0;
    end else begin
      down_late <= down;
      up_late   <= up;
    end

  // ---- Window switches -------------------------------------------------------
  assign win = (down & down_late) | (up & ~up_late);
  assign wos = (down & ~down_late) | (up & ~up_late);
  assign wir = ~win;
  assign wod = ~wos;
  assign evt = down;

endmodule
