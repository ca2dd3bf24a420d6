// ----------------------------------------------------------------------------
// seq.sv  biphasic pulse sequencer
// ----------------------------------------------------------------------------
module seq (
  input  logic clk,
  input  logic rstn,
  input  logic evt,
  output logic cath,
  output logic anod,
  output logic zero,
  output logic busy
);

  localparam int CATH_CYCLES = 5;
  localparam int GAP_CYCLES  = 1;
  localparam int ANOD_CYCLES = 5;
  localparam int ZERO_CYCLES = 10;
  // Zero is held after reset until a discharged electrode is certain
  localparam int HOLD_CYCLES = 60;

  logic [2:0] sync;
  logic       rise, pending, gap, hold;
  logic [5:0] count;

  assign rise = sync[1] & ~sync[2];
  assign busy = cath | gap | anod | zero;

  // Synchroniser and edge detect
  always_ff @(posedge clk or negedge rstn)
    if (!rstn) sync <= '0;
    else       sync <= {sync[1:0], evt};

  // Phases
  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      {cath, gap, anod} <= '0;
      zero    <= 1'b1;
      hold    <= 1'b1;
      pending <= 1'b0;
      count   <= '0;
    end else begin
      count <= count + 1'b1;
      if (rise && busy) pending <= 1'b1;

      if (!busy) begin
        if (rise || pending) begin
          cath    <= 1'b1;
          pending <= 1'b0;
          count   <= '0;
        end
      end else if (cath && count == CATH_CYCLES - 1) begin
        cath <= 1'b0; gap <= 1'b1; count <= '0;
      end else if (gap && count == GAP_CYCLES - 1) begin
        gap <= 1'b0; anod <= 1'b1; count <= '0;
      end else if (anod && count == ANOD_CYCLES - 1) begin
        anod <= 1'b0; zero <= 1'b1; count <= '0;
      end else if (zero && !hold && count == ZERO_CYCLES - 1) begin
        zero <= 1'b0; count <= '0;
      end else if (zero && hold && count == HOLD_CYCLES - 1) begin
        zero <= 1'b0; hold <= 1'b0; count <= '0;
      end
    end
  end

endmodule
