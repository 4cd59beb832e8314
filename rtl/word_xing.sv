// word_xing: the power manager's word and request toggle into the REF domain, and its acknowledge
// the word is held by the manager until ack equals req, so it is taken on the toggle's edge
module word_xing (
  input  logic       clk,         // REF, falling edge
  input  logic       rst_n,
  input  logic [4:0] pm_word,     // manager's word, held while its request is open
  input  logic       pm_req,      // manager's request toggle
  input  logic       take,        // the sequencer takes the open request
  input  logic       answer,      // the taken word has passed the lock test
  output logic       req_s,       // request toggle in the REF domain
  output logic       pend,        // a request seen and not yet taken
  output logic [4:0] w_req,       // its word
  output logic       ack,         // acknowledge toggle
  output logic       refused      // the last request's word was outside 8..16
);
  logic s1, tk;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      s1 <= 1'b0; req_s <= 1'b0; tk <= 1'b0; ack <= 1'b0; w_req <= 5'd16; refused <= 1'b0;
    end else begin
      s1    <= pm_req;
      req_s <= s1;
      if (take)   tk  <= req_s;
      if (answer) ack <= tk;
      // a toggle reaching the second flop: the word has stood a cycle since the first flop saw it
      if (s1 != req_s) begin
        w_req <= pm_word;
        refused <= pm_word < 5'd8 || pm_word > 5'd16;
        // refused at once, nothing else changes
        if (pm_word < 5'd8 || pm_word > 5'd16) begin tk <= s1; ack <= s1; end
      end
    end
  end

  assign pend = req_s != tk;
endmodule
