// ============================================================================
// lock_detector.sv      Lock and sticky loss of lock
// ============================================================================

module lock_detector (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        hold_off,
  input  logic        clear_sticky,
  input  logic        update,
  input  logic [16:0] deviation,
  output logic        lock,
  output logic        lost,
  output logic        lost_sticky
);

  // 5.12 cycles
  localparam logic [16:0] LOCK_LIMIT = 17'd1024;
  localparam logic [16:0] LOSS_LIMIT = 17'd2048;

  localparam logic [5:0] LOCK_CYCLES     = 6'd32;
  localparam logic [3:0] LOSS_CYCLES     = 4'd8;
  localparam logic [7:0] HOLD_OFF_CYCLES = 8'd128;

  logic [16:0] size;
  logic [5:0]  near_count;
  logic [3:0]  far_count;
  logic [7:0]  holding;

  assign size = deviation[16] ? -deviation : deviation;

  always_ff @(negedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      lock        <= 1'b0;
      lost        <= 1'b0;
      lost_sticky <= 1'b0;
      near_count      <= '0;
      far_count     <= '0;
      holding     <= '0;
    end else begin
      lost <= 1'b0;
      if (clear_sticky) lost_sticky <= 1'b0;
      if (clear) begin
        lock    <= 1'b0;
        near_count  <= '0;
        far_count <= '0;
        holding <= hold_off ? HOLD_OFF_CYCLES : 8'd0;
      end else if (update) begin
        if (holding != 8'd0) holding <= holding - 8'd1;

        // Lock count
        if (size < LOCK_LIMIT) begin
          if (near_count != LOCK_CYCLES) near_count <= near_count + 6'd1;
          else                       lock   <= 1'b1;
        end else begin
          near_count <= '0;
        end

        // Loss count, held off after an FCW write
        if (size > LOSS_LIMIT && holding == 8'd0) begin
          if (far_count == LOSS_CYCLES - 4'd1) begin
            lock        <= 1'b0;
            lost        <= 1'b1;
            lost_sticky <= 1'b1;
            far_count     <= '0;
            near_count      <= '0;
          end else begin
            far_count <= far_count + 4'd1;
          end
        end else begin
          far_count <= '0;
        end
      end
    end
  end

endmodule
