// Power manager's crossing: a toggle is seen on the second REF fall and not the first, with the
// word it was made with; take and answer; ack equals req only after the answer; words outside
// 8..16 (7, 17, 0, 31) answered at once with the refusal flag and no open request, 8 and 16
// taken; an answer without a take changes nothing; two toggles inside the synchroniser cancel
// (the hazard the manager's rule of waiting for ack avoids).
`timescale 1ps/1fs
module tb_word_xing;
  logic clk = 1, rst_n = 1, pm_req = 0, take = 0, answer = 0;
  logic [4:0] pm_word = 5'd16;
  logic req_s, pend, ack, refused;
  logic [4:0] w_req;
  int fails = 0, checks = 0;

  word_xing dut(.*);

  task automatic check(string name, bit ok, string msg);
    checks++;
    if (!ok) begin fails++; $display("FAIL %s: %s", name, msg); end
  endtask
  task automatic fall(); #1 clk = 0; #1 clk = 1; endtask
  task automatic request(logic [4:0] w); pm_word = w; pm_req = ~pm_req; endtask

  initial begin
    #1 rst_n = 0; #1 rst_n = 1;
    check("reset", !pend && !ack && !req_s && !refused, "not at rest after reset");
    // a word in range
    request(5'd12);
    fall(); check("first-flop", !pend && !req_s, "request seen after one flop");
    fall(); check("seen", pend && req_s && w_req == 12 && ack != pm_req, $sformatf("pend %b word %0d ack %b", pend, w_req, ack));
    pm_word = 5'd9;
    fall(); check("held", pend && w_req == 12, $sformatf("word %0d after the manager's word moved", w_req));
    take = 1; fall(); take = 0;
    check("taken", !pend && ack != pm_req, $sformatf("pend %b ack %b req %b", pend, ack, pm_req));
    repeat (5) fall();
    check("no-answer-yet", ack != pm_req, "ack before the answer");
    answer = 1; fall(); answer = 0;
    check("answered", ack == pm_req && !refused, $sformatf("ack %b req %b", ack, pm_req));
    answer = 1; fall(); answer = 0;
    check("answer-again", ack == pm_req, "a second answer moved ack");
    // outside 8..16: refused at once, nothing open
    for (int i = 0; i < 4; i++) begin
      logic [4:0] w;
      w = (i == 0) ? 5'd7 : (i == 1) ? 5'd17 : (i == 2) ? 5'd0 : 5'd31;
      request(w);
      fall(); check($sformatf("refuse-%0d-early", w), ack != pm_req, "answered before the synchroniser");
      fall(); check($sformatf("refuse-%0d", w), ack == pm_req && refused && !pend,
                    $sformatf("ack %b req %b refused %b pend %b", ack, pm_req, refused, pend));
    end
    // the range's ends are taken
    request(5'd8); fall(); fall();
    check("word-8", pend && !refused && w_req == 8, $sformatf("pend %b refused %b", pend, refused));
    take = 1; fall(); take = 0; answer = 1; fall(); answer = 0;
    check("word-8-answer", ack == pm_req, "no answer");
    request(5'd16); fall(); fall();
    check("word-16", pend && !refused && w_req == 16, $sformatf("pend %b refused %b", pend, refused));
    // an answer before the take answers the old request only
    answer = 1; fall(); answer = 0;
    check("answer-before-take", ack != pm_req && pend, $sformatf("ack %b req %b", ack, pm_req));
    take = 1; fall(); take = 0; answer = 1; fall(); answer = 0;
    check("word-16-answer", ack == pm_req, "no answer");
    // two toggles between two falls never reach the REF domain
    request(5'd10); #0.5 request(5'd11);
    repeat (3) fall();
    check("double-toggle", !pend && ack == pm_req, "two toggles in one cycle did not cancel");
    $display("%s tb_word_xing (%0d checks)", fails ? "FAIL" : "PASS", checks);
    $display("DONE");
    $finish;
  end
endmodule
