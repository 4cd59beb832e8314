// div_serial: unsigned restoring division, one quotient bit a REF cycle
// q is all ones when d = 0, which the callers' range checks reject
module div_serial #(
  parameter int WN = 40,
  parameter int WD = 24
) (
  input  logic          clk,        // REF, falling edge
  input  logic          rst_n,
  input  logic          start,
  input  logic [WN-1:0] n,
  input  logic [WD-1:0] d,
  output logic          busy,
  output logic          done,
  output logic [WN-1:0] q
);
  logic [WD:0]   rem;
  logic [WN-1:0] num;
  logic [WD-1:0] den;
  logic [$clog2(WN+1)-1:0] cnt;
  logic [WD:0]   trial;

  assign trial = {rem[WD-1:0], num[WN-1]} - {1'b0, den};

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rem <= '0; num <= '0; den <= '0; q <= '0; cnt <= '0; busy <= 1'b0; done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        rem <= '0; num <= n; den <= d; q <= '0; cnt <= '0; busy <= 1'b1;
      end else if (busy) begin
        if (!trial[WD]) begin
          rem <= trial;
          q   <= {q[WN-2:0], 1'b1};
        end else begin
          rem <= {rem[WD-1:0], num[WN-1]};
          q   <= {q[WN-2:0], 1'b0};
        end
        num <= num << 1;
        cnt <= cnt + 1'b1;
        if (cnt == $clog2(WN+1)'(WN - 1)) begin busy <= 1'b0; done <= 1'b1; end
      end
    end
  end
endmodule
