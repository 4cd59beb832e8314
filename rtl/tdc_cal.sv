// tdc_cal: K_cf and the ten (c, parity) offsets of the TDC by code density
// K_cf = A / H over whole bins' interior codes; off_j = s_j / n_j - K_cf / 2; an unfilled bin keeps its seed
module tdc_cal (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,        // one cycle: seeds loaded, sweeps begin
  input  logic               run,          // samples valid (DCO settled at its code)
  input  logic [4:0]         fcw,
  input  logic [10:0]        kcf_seed,     // Q3.8
  input  logic [9:0][9:0]    off_seed,     // Q4.6 signed
  input  logic [6:0]         cc,           // coarse code C = 5P + c
  input  logic [2:0]         c,
  input  logic               par,          // P mod 2
  input  logic [3:0]         f,            // Vernier count
  input  logic [4:0]         q,            // DCO count
  output logic               busy,
  output logic               done,
  output logic               fail,         // no sweeps within the time-out
  output logic               fail_kcf,     // K_cf outside half to twice its seed, or no interior code
  output logic [10:0]        kcf,          // Q3.8
  output logic [9:0][9:0]    off,
  // the sequencer's divider, lent while this block runs
  output logic               dv_start,
  output logic [39:0]        dv_n,
  output logic [23:0]        dv_d,
  input  logic               dv_busy,
  input  logic               dv_done,
  input  logic [39:0]        dv_q
);
  localparam logic [2:0] T_IDLE = 3'd0, T_FIRST = 3'd1, T_EXT = 3'd2, T_ACC = 3'd3,
    T_KDIV = 3'd4, T_DIV = 3'd5;
  // sweeps that sum A and H, after the one that finds each bin's extreme codes
  localparam int SWEEPS = 3;

  logic [2:0]  st;
  logic [14:0] tcnt;
  logic [4:0]  q_prev;
  logic [6:0]  c_prev, c_lo, c_hi;
  logic [1:0]  sweeps;
  logic [3:0]  j;
  // a bin takes at most 256 samples a sweep over all bins, and about a fifth of them at most
  // (more than 255 in four sweeps would need one coarse step over a fifth of T_DCO)
  logic [7:0]  n [10];
  logic [10:0] s [10];
  logic [3:0]  fmin [10];
  logic [3:0]  fmax [10];
  logic [15:0] acc_a, acc_h;
  logic [4:0]  dq;
  logic        slip_up, slip_dn, slip, back, in_bins;
  logic [3:0]  jb, nint;
  logic        interior;

  assign dq       = q - q_prev;
  assign slip_up  = run && dq == fcw + 5'd1;
  assign slip_dn  = run && dq == fcw - 5'd1;
  assign slip     = slip_up || slip_dn;
  assign in_bins  = cc > c_lo && cc < c_hi;
  assign jb       = {c, 1'b0} + {3'b0, par};
  // a bin the first sweep never saw has fmin 15, fmax 0: no interior code
  assign nint     = (5'(fmax[jb]) > 5'(fmin[jb]) + 5'd1) ? fmax[jb] - fmin[jb] - 4'd1 : 4'd0;
  assign interior = f > fmin[jb] && f < fmax[jb];
  // the divider's operands by state: it takes them on the edge after its start
  assign dv_n = (st == T_KDIV) ? 40'(acc_a) << 8 : 40'(s[j]) << 6;
  assign dv_d = (st == T_KDIV) ? 24'(acc_h) : 24'(n[j]);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st <= T_IDLE; tcnt <= '0; q_prev <= '0; c_prev <= '0; c_lo <= '0; c_hi <= '0;
      sweeps <= '0; j <= '0; back <= 1'b0; acc_a <= '0; acc_h <= '0;
      for (int i = 0; i < 10; i++) begin n[i] <= '0; s[i] <= '0; fmin[i] <= 4'hf; fmax[i] <= '0; end
      dv_start <= 1'b0;
      busy <= 1'b0; done <= 1'b0; fail <= 1'b0; fail_kcf <= 1'b0;
      kcf <= 11'd1116; off <= {10{10'd64}};
    end else begin
      q_prev <= q;
      c_prev <= cc;
      dv_start <= 1'b0;
      done <= 1'b0;
      if (busy) tcnt <= tcnt + 15'd1;
      if (start) begin
        st <= T_FIRST; tcnt <= '0; sweeps <= '0; back <= 1'b0; acc_a <= '0; acc_h <= '0;
        for (int i = 0; i < 10; i++) begin n[i] <= '0; s[i] <= '0; fmin[i] <= 4'hf; fmax[i] <= '0; end
        busy <= 1'b1; fail <= 1'b0; fail_kcf <= 1'b0; kcf <= kcf_seed; off <= off_seed;
      end else if (busy && tcnt == 15'd24575) begin
        st <= T_IDLE; busy <= 1'b0; fail <= 1'b1;
      end else case (st)
        // the DCO runs fast: a sweep ends at a cycle of N + 1 counts; one of N - 1 is the
        // code's dither stepping back over the wrap, and the next N + 1 only undoes it
        T_FIRST: if (slip_up) begin
          // the partial bins: just before and just after the wrap
          c_lo <= (c_prev < cc) ? c_prev : cc;
          c_hi <= (c_prev < cc) ? cc : c_prev;
          st   <= T_EXT;
        end
        T_EXT, T_ACC: begin
          if (run && in_bins && !slip) begin
            if (n[jb] != 8'hff) begin
              n[jb] <= n[jb] + 8'd1;
              s[jb] <= s[jb] + 11'(f);
            end
            if (st == T_EXT) begin
              if (f < fmin[jb]) fmin[jb] <= f;
              if (f > fmax[jb]) fmax[jb] <= f;
            end else if (acc_h != 16'hffff && acc_a < 16'hfff0) begin
              acc_a <= acc_a + 16'(nint);
              acc_h <= acc_h + 16'(interior);
            end
          end
          if (slip_dn) back <= 1'b1;
          else if (slip_up && back) back <= 1'b0;
          else if (slip_up) begin
            if (st == T_EXT) st <= T_ACC;
            else begin
              sweeps <= sweeps + 2'd1;
              if (sweeps == 2'(SWEEPS - 1)) st <= T_KDIV;
            end
          end
        end
        T_KDIV: begin
          // K_cf (Q3.8) = A 256 / H, then the range check
          if (!dv_busy && !dv_start && !dv_done) begin
            if (acc_h == 16'd0) begin
              st <= T_IDLE; busy <= 1'b0; fail_kcf <= 1'b1;
            end else begin
              dv_start <= 1'b1;
            end
          end else if (dv_done) begin
            if (dv_q[39:11] != 0 || dv_q[10:0] < (kcf_seed >> 1) || 12'(dv_q[10:0]) > (12'(kcf_seed) << 1)) begin
              st <= T_IDLE; busy <= 1'b0; fail_kcf <= 1'b1;
            end else begin
              kcf <= dv_q[10:0]; st <= T_DIV; j <= '0;
            end
          end
        end
        T_DIV: begin
          if (!dv_busy && !dv_start && !dv_done) begin
            if (n[j] == 0) begin
              if (j == 4'd9) begin st <= T_IDLE; busy <= 1'b0; done <= 1'b1; end
              else j <= j + 4'd1;
            end else begin
              dv_start <= 1'b1;
            end
          end else if (dv_done) begin
            off[j] <= dv_q[9:0] - 10'(kcf >> 3);
            if (j == 4'd9) begin st <= T_IDLE; busy <= 1'b0; done <= 1'b1; end
            else j <= j + 4'd1;
          end
        end
        default: ;
      endcase
    end
  end
endmodule
