// Lock and loss of lock: no loss of lock before the first lock; lock on the 32nd cycle within
// 1/16 UI and not the 31st; one cycle out drops it; loss of lock on the 8th cycle beyond 1/4 UI
// (either sign) and not the 7th, with one
// pulse; it clears when lock is reached again; the tracking code at a rail for 64 cycles (not
// 63) is a loss of lock only while the rail rule is active.
`timescale 1ps/1fs
module tb_lock_det;
  logic clk = 1, rst_n = 1, en = 1, rail_ok = 1, at_rail = 0;
  logic signed [16:0] phi = 0;
  logic [15:0] lock_thr = 16'd256, lol_thr = 16'd1024;
  logic lock, lol, lost;
  int fails = 0, checks = 0, pulses = 0;

  lock_det dut(.*);

  task automatic check(string name, bit ok, string msg);
    checks++;
    if (!ok) begin fails++; $display("FAIL %s: %s", name, msg); end
  endtask
  task automatic edges(int n); repeat (n) begin #1 clk = 0; #1 clk = 1; if (lost) pulses++; end endtask

  initial begin
    #1 rst_n = 0; #1 rst_n = 1;
    phi = 17'sd2000; at_rail = 1; edges(70);
    check("unarmed", !lol && !lock, "loss of lock before any lock");
    at_rail = 0;
    phi = 17'sd200;                          // 0.049 UI
    edges(31); check("lock-31", !lock, "lock after 31 cycles");
    edges(1);  check("lock-32", lock, "no lock after 32 cycles");
    phi = 17'sd257; edges(1); check("lock-drop", !lock, "lock held at 0.0627 UI");
    phi = -17'sd255; edges(31); check("relock-31", !lock, "lock 31 cycles after a miss");
    edges(1); check("relock-neg", lock, "no lock at -0.062 UI");
    phi = 17'sd1025; edges(7); check("lol-7", !lol && !lock, $sformatf("lol %b lock %b after 7 cycles beyond 1/4", lol, lock));
    edges(1); check("lol-8", lol && !lock, "no loss of lock after 8 cycles beyond 1/4 UI");
    phi = -17'sd1025; edges(20); check("lol-held", lol && pulses == 1, $sformatf("lol %b, %0d pulses", lol, pulses));
    phi = 17'sd1000; edges(8); check("lol-below", lol && !lock, "loss of lock changed at 0.244 UI");
    phi = 17'sd100; edges(32); check("lol-clears", lock && !lol, $sformatf("lock %b lol %b after 32 good cycles", lock, lol));
    phi = -17'sd1100; edges(8); check("lol-negative", lol && pulses == 2, "no loss of lock at -0.27 UI");
    phi = 0; edges(32);
    at_rail = 1; edges(63); check("rail-63", !lol && lock, "loss of lock after 63 cycles at a rail");
    edges(1); check("rail-64", lol && !lock, "no loss of lock after 64 cycles at a rail");
    at_rail = 0; edges(32);
    rail_ok = 0; at_rail = 1; edges(100); check("rail-suspended", !lol && lock, "rail rule acted while suspended");
    en = 0; edges(1); check("off", !lock, "lock held while the detector is off");
    en = 1; at_rail = 0; phi = 17'sd2000; edges(20); check("re-armed-only-by-lock", !lol && pulses == 3, $sformatf("lol %b after %0d pulses", lol, pulses));
    $display("%s tb_lock_det (%0d checks)", fails ? "FAIL" : "PASS", checks);
    $display("DONE");
    $finish;
  end
endmodule
