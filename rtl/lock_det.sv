// lock_det: lock and loss of lock, REF domain
module lock_det (
  input  logic               clk,        // REF, falling edge
  input  logic               rst_n,
  input  logic               en,         // tracking
  input  logic               rail_ok,    // rail rule active (not during a word change)
  input  logic signed [16:0] phi,        // Q5.12
  input  logic               at_rail,
  input  logic [15:0]        lock_thr,   // Q4.12
  input  logic [15:0]        lol_thr,
  output logic               lock,
  output logic               lol,
  output logic               lost
);
  logic [5:0]  lock_cnt;
  logic [3:0]  lol_cnt;
  logic [6:0]  rail_cnt;
  logic [16:0] abs_phi;
  logic        ph_small, ph_big, lol_now, armed;

  assign abs_phi = phi[16] ? 17'(-phi) : 17'(phi);
  assign ph_small   = abs_phi < 17'(lock_thr);
  assign ph_big     = abs_phi > 17'(lol_thr);
  assign lol_now = en && armed && ((ph_big && lol_cnt >= 4'd7) || (rail_ok && at_rail && rail_cnt >= 7'd63));

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock_cnt <= '0; lol_cnt <= '0; rail_cnt <= '0;
      lock <= 1'b0; lol <= 1'b0; lost <= 1'b0; armed <= 1'b0;
    end else if (!en) begin
      lock_cnt <= '0; lol_cnt <= '0; rail_cnt <= '0;
      lock <= 1'b0; lost <= 1'b0; armed <= 1'b0;
    end else begin
      if (lock) armed <= 1'b1;
      if (ph_small) begin
        if (lock_cnt != 6'd32) lock_cnt <= lock_cnt + 6'd1;
      end else lock_cnt <= '0;
      if (ph_big) begin
        if (lol_cnt != 4'd8) lol_cnt <= lol_cnt + 4'd1;
      end else lol_cnt <= '0;
      if (rail_ok && at_rail) begin
        if (rail_cnt != 7'd64) rail_cnt <= rail_cnt + 7'd1;
      end else rail_cnt <= '0;
      lost <= lol_now && !lol;
      if (lol_now) begin
        lol  <= 1'b1;
        lock <= 1'b0;
        lock_cnt <= '0;
      end else begin
        lock <= ph_small && (lock_cnt >= 6'd31);
        if (ph_small && lock_cnt >= 6'd31) lol <= 1'b0;
      end
    end
  end
endmodule
