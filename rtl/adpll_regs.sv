// adpll_regs: register block on the tile's bus clock
// written while the loop is idle; the REF domain reads quasi-static levels
module adpll_regs (
  input  logic        bus_clk,
  input  logic        rst_n,
  input  logic        bus_we,
  input  logic [5:0]  bus_addr,
  input  logic [31:0] bus_wdata,
  output logic [31:0] bus_rdata,
  // configuration
  output logic        cfg_start,       // leave idle (cold start or preset start)
  output logic        cfg_preset,      // 1: codes and constants from the registers (no calibration)
  output logic        cfg_gear_off,    // override: acquisition gear held off
  output logic        cfg_hold,        // override: filter frozen, codes held (open loop)
  output logic        cfg_coarse,      // override: TDC in coarse mode
  output logic        cfg_acq_off,     // override: no acquisition stepping in tracking
  output logic [4:0]  cfg_fcw,
  output logic [5:0]  cfg_band,
  output logic [4:0]  cfg_acq,
  output logic [5:0]  cfg_trk,
  output logic [11:0] cfg_alpha,       // Q0.12
  output logic [11:0] cfg_rho,         // Q0.12
  output logic [7:0]  cfg_gear_cyc,
  output logic [3:0]  cfg_gear_ps,     // proportional gear: shift left
  output logic [3:0]  cfg_gear_is,     // integral gear: shift left
  output logic [15:0] cfg_lock_thr,    // Q4.12 UI
  output logic [15:0] cfg_lol_thr,     // Q4.12 UI
  output logic [10:0] cfg_kcf,         // Q3.8
  output logic [27:0] cfg_tref_inv,    // Q0.28
  output logic [19:0] cfg_k,           // Q12.8
  output logic [9:0][9:0] cfg_off,     // Q4.6 signed, word 2c + parity
  output logic [9:0]  cfg_off_r0,      // Q4.6 signed
  output logic [7:0]  cfg_bias_cyc,
  output logic [7:0]  cfg_start_cyc,
  output logic [7:0]  cfg_settle_cyc,
  output logic [15:0] cfg_k_min,       // integer tracking LSB per UI
  output logic [15:0] cfg_k_max,
  output logic [15:0] cfg_reach,       // Q4.12 UI per REF cycle
  output logic [15:0] cfg_acq_ratio,   // Q8.8 tracking LSB per acquisition LSB
  output logic        cfg_fill,        // search every word 8..16 at start-up
  output logic [8:0][5:0] cfg_tbl_band,  // per-word entries of words 8..16 (no search)
  output logic [8:0][4:0] cfg_tbl_acq,
  output logic [8:0][5:0] cfg_tbl_trk,
  // word change status from the REF domain
  input  logic        st_settled, st_req, st_ack,
  input  logic [4:0]  st_word,
  input  logic [1:0]  st_wstat,
  // status from the REF domain
  input  logic [3:0]  st_state,
  input  logic        st_lock, st_lol, st_cal_fail, st_cal_done, st_gear,
  input  logic        st_gains,        // the gains follow the registers: a preset start may go
  input  logic [3:0]  st_fail_cause,
  input  logic [5:0]  st_band,
  input  logic [4:0]  st_acq,
  input  logic [5:0]  st_fine,
  input  logic [19:0] st_k,
  input  logic [15:0] st_acq_ratio,
  input  logic [27:0] st_tref,
  input  logic [10:0] st_kcf,
  input  logic signed [16:0] st_phi
);
  localparam logic [5:0] A_CTRL = 6'h00, A_WORD = 6'h01, A_CODES = 6'h02, A_GAINS = 6'h03,
    A_GEAR = 6'h04, A_LOCK = 6'h05, A_KCF = 6'h06, A_TREF = 6'h07, A_K = 6'h08,
    A_OFF0 = 6'h09, A_OFF_R0 = 6'h0e, A_SEQ = 6'h0f, A_KLIM = 6'h10, A_REACH = 6'h11,
    A_RATIO = 6'h12, A_STATUS = 6'h20, A_CODE_RD = 6'h21, A_CAL_K = 6'h22, A_CAL_RATIO = 6'h23,
    A_PHI = 6'h24, A_CAL_TREF = 6'h25, A_CAL_KCF = 6'h26, A_TBL = 6'h13, A_WSTAT = 6'h27;

  logic [10:0] st_sync1, st_sync2;  // gains ack req wstat settled, lock lol cal_fail cal_done gear
  logic [3:0] ti;                   // table entry of a TABLE address
  logic [5:0] st_flags;
  logic       st_g;
  logic [1:0] st_ws, st_ra;
  assign ti = 4'(bus_addr - A_TBL);
  assign {st_g, st_ra, st_ws, st_flags} = st_sync2;

  always_ff @(posedge bus_clk or negedge rst_n) begin
    if (!rst_n) begin
      {cfg_start, cfg_preset, cfg_gear_off, cfg_hold, cfg_coarse, cfg_acq_off, cfg_fill} <= '0;
      cfg_fcw        <= 5'd16;
      cfg_band       <= 6'd32;
      cfg_acq        <= 5'd16;
      cfg_trk        <= 6'd16;
      cfg_alpha      <= 12'd368;     // 2^-4 + 2^-6 + 2^-7 + 2^-8, for 1.5 cycles of latency
      cfg_rho        <= 12'd9;       // 2^-9 + 2^-12
      cfg_gear_cyc   <= 8'd24;
      cfg_gear_ps    <= 4'd1;        // alpha x2 (x4 is unstable at 1.5 cycles of latency)
      cfg_gear_is    <= 4'd3;        // rho x8
      cfg_lock_thr   <= 16'd256;     // 1/16 UI
      cfg_lol_thr    <= 16'd1024;    // 1/4 UI
      cfg_kcf        <= 11'd1116;    // 4.36
      cfg_tref_inv   <= 28'd369099;  // 1 / 727.27
      cfg_k          <= 20'd45714;   // 250 MHz / 1.4 MHz
      cfg_off        <= {10{10'd64}};  // 1.0 fine step
      cfg_off_r0     <= 10'd0;
      cfg_bias_cyc   <= 8'd8;
      cfg_start_cyc  <= 8'd2;
      cfg_settle_cyc <= 8'd2;
      cfg_k_min      <= 16'd16;
      cfg_k_max      <= 16'd4000;
      cfg_reach      <= 16'd2048;    // 1/2 UI a REF cycle
      cfg_acq_ratio  <= 16'd4389;    // 17.14
      cfg_tbl_band   <= {9{6'd32}};
      cfg_tbl_acq    <= {9{5'd16}};
      cfg_tbl_trk    <= {9{6'd16}};
    end else if (bus_we) begin
      case (bus_addr)
        A_CTRL:  {cfg_fill, cfg_acq_off, cfg_coarse, cfg_hold, cfg_gear_off, cfg_preset, cfg_start} <= bus_wdata[6:0];
        A_WORD:  cfg_fcw <= bus_wdata[4:0];
        A_CODES: begin cfg_band <= bus_wdata[5:0]; cfg_acq <= bus_wdata[12:8]; cfg_trk <= bus_wdata[21:16]; end
        A_GAINS: begin cfg_alpha <= bus_wdata[11:0]; cfg_rho <= bus_wdata[27:16]; end
        A_GEAR:  begin cfg_gear_cyc <= bus_wdata[7:0]; cfg_gear_ps <= bus_wdata[11:8]; cfg_gear_is <= bus_wdata[15:12]; end
        A_LOCK:  begin cfg_lock_thr <= bus_wdata[15:0]; cfg_lol_thr <= bus_wdata[31:16]; end
        A_KCF:   cfg_kcf <= bus_wdata[10:0];
        A_TREF:  cfg_tref_inv <= bus_wdata[27:0];
        A_K:     cfg_k <= bus_wdata[19:0];
        A_OFF0, A_OFF0 + 6'd1, A_OFF0 + 6'd2, A_OFF0 + 6'd3, A_OFF0 + 6'd4: begin
          cfg_off[2 * (bus_addr - A_OFF0)]     <= bus_wdata[9:0];
          cfg_off[2 * (bus_addr - A_OFF0) + 1] <= bus_wdata[25:16];
        end
        A_OFF_R0: cfg_off_r0 <= bus_wdata[9:0];
        A_SEQ:   begin cfg_bias_cyc <= bus_wdata[7:0]; cfg_start_cyc <= bus_wdata[15:8]; cfg_settle_cyc <= bus_wdata[23:16]; end
        A_KLIM:  begin cfg_k_min <= bus_wdata[15:0]; cfg_k_max <= bus_wdata[31:16]; end
        A_REACH: cfg_reach <= bus_wdata[15:0];
        A_RATIO: cfg_acq_ratio <= bus_wdata[15:0];
        A_TBL, A_TBL + 6'd1, A_TBL + 6'd2, A_TBL + 6'd3, A_TBL + 6'd4, A_TBL + 6'd5, A_TBL + 6'd6,
        A_TBL + 6'd7, A_TBL + 6'd8: begin
          cfg_tbl_band[ti] <= bus_wdata[5:0]; cfg_tbl_acq[ti] <= bus_wdata[12:8]; cfg_tbl_trk[ti] <= bus_wdata[21:16];
        end
        default: ;
      endcase
    end
  end

  // status bits into the bus domain
  always_ff @(posedge bus_clk or negedge rst_n) begin
    if (!rst_n) begin
      st_sync1 <= '0;
      st_sync2 <= '0;
    end else begin
      st_sync1 <= {st_gains, st_ack, st_req, st_wstat, st_settled, st_gear, st_cal_done, st_cal_fail, st_lol, st_lock};
      st_sync2 <= st_sync1;
    end
  end

  always_comb begin
    bus_rdata = '0;
    case (bus_addr)
      A_CTRL:   bus_rdata[6:0] = {cfg_fill, cfg_acq_off, cfg_coarse, cfg_hold, cfg_gear_off, cfg_preset, cfg_start};
      A_WORD:   bus_rdata[4:0] = cfg_fcw;
      A_CODES:  begin bus_rdata[5:0] = cfg_band; bus_rdata[12:8] = cfg_acq; bus_rdata[21:16] = cfg_trk; end
      A_GAINS:  begin bus_rdata[11:0] = cfg_alpha; bus_rdata[27:16] = cfg_rho; end
      A_GEAR:   bus_rdata[15:0] = {cfg_gear_is, cfg_gear_ps, cfg_gear_cyc};
      A_LOCK:   bus_rdata = {cfg_lol_thr, cfg_lock_thr};
      A_KCF:    bus_rdata[10:0] = cfg_kcf;
      A_TREF:   bus_rdata[27:0] = cfg_tref_inv;
      A_K:      bus_rdata[19:0] = cfg_k;
      A_OFF0, A_OFF0 + 6'd1, A_OFF0 + 6'd2, A_OFF0 + 6'd3, A_OFF0 + 6'd4: begin
        bus_rdata[9:0]   = cfg_off[2 * (bus_addr - A_OFF0)];
        bus_rdata[25:16] = cfg_off[2 * (bus_addr - A_OFF0) + 1];
      end
      A_OFF_R0: bus_rdata[9:0] = cfg_off_r0;
      A_SEQ:    bus_rdata[23:0] = {cfg_settle_cyc, cfg_start_cyc, cfg_bias_cyc};
      A_KLIM:   bus_rdata = {cfg_k_max, cfg_k_min};
      A_REACH:  bus_rdata[15:0] = cfg_reach;
      A_RATIO:  bus_rdata[15:0] = cfg_acq_ratio;
      A_TBL, A_TBL + 6'd1, A_TBL + 6'd2, A_TBL + 6'd3, A_TBL + 6'd4, A_TBL + 6'd5, A_TBL + 6'd6,
      A_TBL + 6'd7, A_TBL + 6'd8: begin
        bus_rdata[5:0] = cfg_tbl_band[ti]; bus_rdata[12:8] = cfg_tbl_acq[ti]; bus_rdata[21:16] = cfg_tbl_trk[ti];
      end
      A_STATUS: begin
        bus_rdata[5:0]   = st_flags;             // lock lol cal_fail cal_done gear settled
        bus_rdata[6]     = st_g;                 // gains
        bus_rdata[11:8]  = st_state;
        bus_rdata[15:12] = st_fail_cause;
        bus_rdata[21:16] = st_band;
        bus_rdata[28:24] = st_acq;
      end
      A_CODE_RD:   bus_rdata[5:0] = st_fine;
      A_CAL_K:     bus_rdata[19:0] = st_k;
      A_CAL_RATIO: bus_rdata[15:0] = st_acq_ratio;
      A_PHI:       bus_rdata[16:0] = st_phi;
      A_CAL_TREF:  bus_rdata[27:0] = st_tref;
      A_CAL_KCF:   bus_rdata[10:0] = st_kcf;
      // the word changes only while the status reads 1 (in progress)
      A_WSTAT:     begin bus_rdata[4:0] = st_word; bus_rdata[9:8] = st_ws; bus_rdata[13:12] = st_ra; end
      default: ;
    endcase
  end
endmodule
