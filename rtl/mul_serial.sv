// mul_serial: signed a times signed b, radix-4 Booth, one digit of b a REF cycle from the top
// p = a b exactly once done; b must lie in 2 nd bits (unsigned values need a zero sign bit)
module mul_serial (
  input  logic               clk,        // REF, falling edge
  input  logic               rst_n,
  input  logic               start,
  input  logic signed [31:0] a,
  input  logic signed [23:0] b,
  input  logic [3:0]         nd,         // Booth digits, 1..12
  output logic               busy,
  output logic               done,       // one cycle; p holds until the next start
  output logic signed [55:0] p
);
  logic signed [31:0] ar;
  logic signed [23:0] br;
  logic [3:0]         i;                 // digit in hand, from nd - 1 down to 0
  logic [2:0]         t;                 // b[2i+1], b[2i], b[2i-1]
  logic signed [33:0] m;                 // digit times a

  // digit select: b with a zero below bit 0
  logic [24:0] bx;
  assign bx = {br, 1'b0};
  assign t  = bx[2 * i +: 3];

  always_comb begin
    case (t)
      3'b001, 3'b010: m = 34'(ar);
      3'b011:         m = 34'(ar) <<< 1;
      3'b100:         m = -(34'(ar) <<< 1);
      3'b101, 3'b110: m = -34'(ar);
      default:        m = '0;
    endcase
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ar <= '0; br <= '0; i <= '0; busy <= 1'b0; done <= 1'b0; p <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        ar <= a; br <= b; i <= nd - 4'd1; p <= '0; busy <= 1'b1;
      end else if (busy) begin
        p <= (p <<< 2) + 56'(m);
        if (i == 4'd0) begin busy <= 1'b0; done <= 1'b1; end
        else i <= i - 4'd1;
      end
    end
  end
endmodule
