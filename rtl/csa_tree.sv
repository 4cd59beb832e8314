// csa_tree: N words to two by 3:2 compressors, the oldest three first (Wallace for equal arrivals)
module csa_tree #(
  parameter int N = 3,
  parameter int W = 8
) (
  input  logic [N-1:0][W-1:0] rows,
  output logic [W-1:0]        s,
  output logic [W-1:0]        c
);
  localparam int M = 3 * N - 4;   // the N rows and two words from each of the N - 2 compressors

  logic [W-1:0] q [M];

  always_comb begin
    for (int i = 0; i < N; i++) q[i] = rows[i];
    for (int k = 0; k < N - 2; k++) begin
      q[N + 2 * k]     = q[3 * k] ^ q[3 * k + 1] ^ q[3 * k + 2];
      q[N + 2 * k + 1] = W'(((q[3 * k] & q[3 * k + 1]) | (q[3 * k] & q[3 * k + 2])
                            | (q[3 * k + 1] & q[3 * k + 2])) << 1);
    end
  end
  assign s = q[M - 2];
  assign c = q[M - 1];
endmodule
