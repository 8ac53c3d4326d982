// ============================================================================
// register_block.sv      Shadow and active registers of the host port
// ============================================================================

module register_block #(
  parameter logic [20:0] RESET_FCW          = 21'd1179648,
  parameter logic [4:0]  RESET_BAND         = 5'd16,
  parameter logic [7:0]  RESET_FINE         = 8'd128,
  parameter logic [13:0] RESET_HIGH         = 14'd3160,
  parameter logic [13:0] RESET_LOW          = 14'd3160,
  parameter logic [15:0] RESET_KDCO         = 16'd5872,
  parameter logic [12:0] RESET_PHASE_OFFSET = 13'd1024,
  parameter logic [20:0] FCW_LOW            = 21'd943718,
  parameter logic [20:0] FCW_HIGH           = 21'd1258291,
  parameter logic [15:0] KDCO_LOW           = 16'd1049
) (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic        core_rst_n,

  input  logic        reg_clk,
  input  logic        reg_write,
  input  logic [3:0]  reg_addr,
  // Bits 23 to 21 of the write data belong to no register.
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [23:0] reg_wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic        reg_load,
  output logic [23:0] reg_rdata,

  input  logic        status_lock,
  input  logic        status_lost,
  input  logic        status_error,
  input  logic [2:0]  status_state,
  input  logic [4:0]  status_band,
  input  logic [7:0]  status_fine,
  input  logic [15:0] status_kdco,

  output logic [20:0] fcw,
  output logic        preset_mode,
  output logic [4:0]  preset_band,
  output logic [7:0]  preset_fine,
  output logic [13:0] preset_high,
  output logic [13:0] preset_low,
  output logic [15:0] kdco,
  output logic        kdco_override,
  output logic [12:0] phase_offset,
  output logic [12:0] preset_phase,
  output logic        load,
  output logic        preset,
  output logic        refused
);

  // --------------------------------------------------------------------------
  // Shadow registers (reg_clk)
  // --------------------------------------------------------------------------

  logic [20:0] shadow_fcw;
  logic        shadow_mode;
  logic [4:0]  shadow_band;
  logic [7:0]  shadow_fine;
  logic [13:0] shadow_high;
  logic [13:0] shadow_low;
  logic [15:0] shadow_kdco;
  logic [12:0] shadow_phase_offset;
  logic [12:0] shadow_preset_phase;

  logic        shadow_override;

  // Reset synchroniser, so that rst_n may rise at any phase of reg_clk
  logic [1:0] reg_reset;
  logic       reg_rst_n;

  always_ff @(posedge reg_clk or negedge rst_n) begin
    if (!rst_n) reg_reset <= '0;
    else        reg_reset <= {reg_reset[0], 1'b1};
  end

  assign reg_rst_n = reg_reset[1];

  always_ff @(posedge reg_clk or negedge reg_rst_n) begin
    if (!reg_rst_n) begin
      shadow_fcw          <= RESET_FCW;
      shadow_mode         <= 1'b0;
      shadow_band         <= RESET_BAND;
      shadow_fine         <= RESET_FINE;
      shadow_high         <= RESET_HIGH;
      shadow_low          <= RESET_LOW;
      shadow_kdco         <= RESET_KDCO;
      shadow_phase_offset <= RESET_PHASE_OFFSET;
      shadow_preset_phase <= '0;
      shadow_override     <= 1'b0;
    end else if (reg_write) begin
      case (reg_addr)
        4'd0:    shadow_fcw          <= reg_wdata[20:0];
        4'd1:    shadow_mode         <= reg_wdata[0];
        4'd2:    shadow_band         <= reg_wdata[4:0];
        4'd3:    shadow_fine         <= reg_wdata[7:0];
        4'd4:    shadow_high         <= reg_wdata[13:0];
        4'd5:    shadow_low          <= reg_wdata[13:0];
        4'd6:    shadow_kdco         <= reg_wdata[15:0];
        4'd7:    shadow_phase_offset <= reg_wdata[12:0];
        4'd8:    shadow_preset_phase <= reg_wdata[12:0];
        4'd9:    shadow_override     <= reg_wdata[0];
        default: ;
      endcase
    end
  end

  // --------------------------------------------------------------------------
  // Read port (reg_clk)
  // --------------------------------------------------------------------------

  // Status crosses through two reg_clk flops. The multi-bit fields can be
  // read torn while they change, so the host reads them twice.
  logic [34:0] status_meta;
  logic [34:0] status_held;

  always_ff @(posedge reg_clk or negedge reg_rst_n) begin
    if (!reg_rst_n) begin
      status_meta <= '0;
      status_held <= '0;
      reg_rdata   <= '0;
    end else begin
      status_meta <= {status_lock, status_lost, status_error, status_state,
                      status_band, status_fine, status_kdco};
      status_held <= status_meta;
      case (reg_addr)
        4'd0:    reg_rdata <= {3'd0, shadow_fcw};
        4'd1:    reg_rdata <= {23'd0, shadow_mode};
        4'd2:    reg_rdata <= {19'd0, shadow_band};
        4'd3:    reg_rdata <= {16'd0, shadow_fine};
        4'd4:    reg_rdata <= {10'd0, shadow_high};
        4'd5:    reg_rdata <= {10'd0, shadow_low};
        4'd6:    reg_rdata <= {8'd0, shadow_kdco};
        4'd7:    reg_rdata <= {11'd0, shadow_phase_offset};
        4'd8:    reg_rdata <= {11'd0, shadow_preset_phase};
        4'd9:    reg_rdata <= {23'd0, shadow_override};
        4'd10:   reg_rdata <= {18'd0, status_held[34:29]};
        4'd11:   reg_rdata <= {11'd0, status_held[28:16]};
        4'd12:   reg_rdata <= {8'd0, status_held[15:0]};
        default: reg_rdata <= '0;
      endcase
    end
  end

  // --------------------------------------------------------------------------
  // Load strobe synchroniser (ckr)
  // --------------------------------------------------------------------------

  // The synchroniser sits in the core reset, so a reg_load left high
  // through the release count is taken as one toggle.
  logic [2:0] load_sync;
  logic       toggled;

  always_ff @(negedge ckr or negedge core_rst_n) begin
    if (!core_rst_n) load_sync <= '0;
    else             load_sync <= {load_sync[1:0], reg_load};
  end

  assign toggled = load_sync[2] ^ load_sync[1];

  // --------------------------------------------------------------------------
  // Active registers
  // --------------------------------------------------------------------------

  // The shadows cross into ckr without synchronisers. They are read only on
  // a toggle, which the host gives after its last write, so the flow may
  // treat shadow to active paths as false paths.

  // A load starts a new preset only when it turns preset mode on or changes
  // a preset value. Any other load (an FCW step, for one) leaves tracking
  // running.
  logic presets_changed;
  logic acceptable;

  // A load whose FCW lies outside the output range, or whose kdco would be
  // in use (preset mode or override) below the least DCO gain, is refused
  // as a whole and flagged, so the loop keeps running on the active values.
  assign acceptable = (shadow_fcw >= FCW_LOW) && (shadow_fcw <= FCW_HIGH)
                   && (!(shadow_mode || shadow_override) || shadow_kdco >= KDCO_LOW);

  assign presets_changed = (shadow_band != preset_band) || (shadow_fine != preset_fine)
                        || (shadow_high != preset_high) || (shadow_low != preset_low)
                        || (shadow_preset_phase != preset_phase);

  always_ff @(negedge ckr or negedge core_rst_n) begin
    if (!core_rst_n) begin
      fcw          <= RESET_FCW;
      preset_mode  <= 1'b0;
      preset_band  <= RESET_BAND;
      preset_fine  <= RESET_FINE;
      preset_high  <= RESET_HIGH;
      preset_low   <= RESET_LOW;
      kdco         <= RESET_KDCO;
      kdco_override <= 1'b0;
      phase_offset <= RESET_PHASE_OFFSET;
      preset_phase <= '0;
      load         <= 1'b0;
      preset       <= 1'b0;
      refused      <= 1'b0;
    end else begin
      load    <= toggled && acceptable;
      preset  <= toggled && acceptable && shadow_mode && (!preset_mode || presets_changed);
      refused <= toggled && !acceptable;
      if (toggled && acceptable) begin
        fcw          <= shadow_fcw;
        preset_mode  <= shadow_mode;
        preset_band  <= shadow_band;
        preset_fine  <= shadow_fine;
        preset_high  <= shadow_high;
        preset_low   <= shadow_low;
        kdco         <= shadow_kdco;
        kdco_override <= shadow_override;
        phase_offset <= shadow_phase_offset;
        preset_phase <= shadow_preset_phase;
      end
    end
  end

endmodule
