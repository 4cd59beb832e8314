module mul_serial (
  input  logic               clk,        // REF, falling edge
  input  logic               rst_n,
  input  logic               start,
  input  logic signed [31:0] a,
  input  logic signed [23:0] b,
  input  logic [2:0]         np,         // digit pairs, 1..6; b within 4 np bits
  output logic               busy,
  output logic               last,       // last pair: product at p_next now, at p after
  output logic signed [55:0] p_next,
  output logic signed [55:0] p
);
  logic signed [31:0] ar;
  logic signed [23:0] br;
  logic [2:0]         i;                 // pair in hand, from np - 1 down to 0

  // one digit's multiple of a: t = b[2k+1], b[2k], b[2k-1]
  function automatic logic signed [33:0] digit(input logic [2:0] t, input logic signed [31:0] x);
    case (t)
      3'b001, 3'b010: return 34'(x);
      3'b011:         return 34'(x) <<< 1;
      3'b100:         return -(34'(x) <<< 1);
      3'b101, 3'b110: return -34'(x);
      default:        return '0;
    endcase
  endfunction

  logic [24:0] bx;                       // b with a zero below bit 0
  assign bx     = {br, 1'b0};
  assign last   = busy && i == 3'd0;
  assign p_next = (p <<< 4) + (56'(digit(bx[4 * i + 2 +: 3], ar)) <<< 2) + 56'(digit(bx[4 * i +: 3], ar));

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ar <= '0; br <= '0; i <= '0; busy <= 1'b0; p <= '0;
    end else if (start) begin
      ar <= a; br <= b; i <= np - 3'd1; p <= '0; busy <= 1'b1;
    end else if (busy) begin
      p <= p_next;
      if (i == 3'd0) busy <= 1'b0;
      else i <= i - 3'd1;
    end
  end
endmodule
