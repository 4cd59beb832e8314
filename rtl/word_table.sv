// word_table: band, acquisition code and integrator of each word 8..16
// refreshed while tracking; the drift seen at the current word moves every other entry
module word_table (
  input  logic               clk,        // REF, falling edge
  input  logic               rst_n,
  // every entry from the registers (idle)
  input  logic               init,
  input  logic [8:0][5:0]    ini_band,
  input  logic [8:0][4:0]    ini_acq,
  input  logic [8:0][5:0]    ini_trk,
  // one entry, from the start-up search
  input  logic               wr,
  input  logic [3:0]         wr_w,       // word - 8
  input  logic [5:0]         wr_band,
  input  logic [4:0]         wr_acq,
  input  logic signed [27:0] wr_int,     // Q12.16 tracking LSB
  // read
  input  logic [3:0]         rd_w,
  output logic [5:0]         rd_band,
  output logic [4:0]         rd_acq,
  output logic signed [27:0] rd_int,
  // refresh: the loop tracking at word n_cur after its lock, its codes and integrator
  input  logic               rf_ok,
  input  logic               rf_base,    // an entry was loaded: the next refresh only records
  input  logic [4:0]         n_cur,
  input  logic [5:0]         cur_band,
  input  logic [4:0]         cur_acq,
  input  logic signed [31:0] cur_int,    // Q.16
  input  logic [15:0]        ratio,      // acquisition LSB in tracking LSBs, Q8.8
  output logic               busy
);
  localparam logic [5:0] RF_CYC = 6'd63;       // 64 cycles of rf_ok between refreshes
  localparam logic signed [27:0] IMAX = 28'sh7ffffff, IMIN = -28'sh8000000;
  localparam logic signed [31:0] LO = 32'sd8 <<< 16, HI = 32'sd24 <<< 16;

  logic [8:0][5:0]    e_band;
  logic [8:0][4:0]    e_acq;
  logic [8:0][27:0]   e_int;
  logic [5:0]         tmr;
  logic               run, base, nrm, more;
  logic [3:0]         j, wc;
  logic signed [27:0] dlt;
  logic [4:0]         nc;
  logic [3:0]         w_now;
  logic signed [31:0] r16, d_now, moved, stepped;
  logic signed [51:0] corr;
  logic [4:0]         acq_j;
  logic               up, dn;

  // 2^20 / N for N = 8..16
  function automatic logic [17:0] recip(input logic [3:0] i);
    case (i)
      4'd0: return 18'd131072; 4'd1: return 18'd116508; 4'd2: return 18'd104858; 4'd3: return 18'd95325;
      4'd4: return 18'd87381;  4'd5: return 18'd80660;  4'd6: return 18'd74898;  4'd7: return 18'd69905;
      default: return 18'd65536;
    endcase
  endfunction

  function automatic logic signed [27:0] sat(input logic signed [31:0] v);
    if (v > 32'(IMAX)) return IMAX;
    if (v < 32'(IMIN)) return IMIN;
    return 28'(v);
  endfunction

  assign rd_band = e_band[rd_w];
  assign rd_acq  = e_acq[rd_w];
  assign rd_int  = e_int[rd_w];
  // a pass that only normalises may be cut short: every entry is whole after each edge
  assign busy    = run && !nrm;
  assign w_now   = 4'(n_cur - 5'd8);
  assign r16     = 32'(ratio) <<< 8;
  // drift at the current word since its last refresh, in tracking LSBs (Q.16): the integrator
  // and the acquisition steps the loop took, each worth the measured ratio
  assign d_now   = cur_int - 32'(signed'(e_int[w_now]))
                 + 32'(signed'({1'b0, cur_acq}) - signed'({1'b0, e_acq[w_now]})) * r16;
  // the same relative frequency at word N asks N_c/N times the tracking codes (K_DCO ~ f^2)
  assign corr    = (52'(dlt) * signed'(52'(nc)) * signed'(52'(recip(j)))) >>> 20;
  assign moved   = 32'(signed'(e_int[j])) + 32'(corr);
  assign acq_j   = e_acq[j];
  // an entry near a rail steps its acquisition code, as the loop would (same hysteresis)
  assign up      = moved >= HI && acq_j != 5'd31 && moved - r16 >= LO;
  assign dn      = moved <= LO && acq_j != 5'd0 && moved + r16 <= HI;
  assign stepped = up ? moved - r16 : dn ? moved + r16 : moved;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      e_band <= {9{6'd32}}; e_acq <= {9{5'd16}}; e_int <= {9{28'sd16 <<< 16}};
      tmr <= '0; run <= 1'b0; base <= 1'b1; j <= '0; wc <= '0; dlt <= '0; nc <= 5'd16;
      nrm <= 1'b0; more <= 1'b0;
    end else if (init) begin
      for (int i = 0; i < 9; i++) begin
        e_band[i] <= ini_band[i]; e_acq[i] <= ini_acq[i]; e_int[i] <= 28'(ini_trk[i]) <<< 16;
      end
      tmr <= '0; run <= 1'b0; base <= 1'b1; nrm <= 1'b0;
    end else begin
      if (rf_base) base <= 1'b1;
      if (wr) begin
        e_band[wr_w] <= wr_band; e_acq[wr_w] <= wr_acq; e_int[wr_w] <= wr_int;
      end
      if (run) begin
        if (j != wc) begin
          e_int[j] <= sat(stepped);
          e_acq[j] <= up ? acq_j + 5'd1 : dn ? acq_j - 5'd1 : acq_j;
        end
        j <= j + 4'd1;
        // one step an entry a pass: passes with no drift follow while any entry stepped
        if (j == 4'd8) begin
          if (more || (j != wc && (up || dn))) begin j <= '0; dlt <= '0; nrm <= 1'b1; more <= 1'b0; end
          else run <= 1'b0;
        end else if (j != wc && (up || dn)) more <= 1'b1;
        if (rf_base && nrm) run <= 1'b0;
      end else if (!rf_ok || rf_base) tmr <= '0;
      else if (tmr != RF_CYC) tmr <= tmr + 6'd1;
      else begin
        // the current entry takes the loop's codes; the others move by its drift
        tmr <= '0;
        e_band[w_now] <= cur_band; e_acq[w_now] <= cur_acq; e_int[w_now] <= sat(cur_int);
        base <= 1'b0;
        if (!base) begin
          run <= 1'b1; j <= '0; wc <= w_now; nc <= n_cur; dlt <= sat(d_now); nrm <= 1'b0; more <= 1'b0;
        end
      end
    end
  end
endmodule
