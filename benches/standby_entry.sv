  // Standby entry on the netlist (benches/standby_logic.py): the logic bench's text up to its run block,
  // then this run block. Reset, a lock at M = 10, standby, 3 us in STBY, then each flop's state and each
  // input's level with the reference low (standby_dump.svh, written for the netlist).
  int sf;
  initial begin
    bit ok, ok1;
    int n_entry;
    fd = $fopen("cal_log.txt", "w");
    sf = $fopen("standby_states.txt", "w");
    #1;
    enable = 1'b0;
    rst_n = 1'b0;
    #99;
    rst_n = 1'b1;
    #100;
    lock_at(10, ok);
    reg_addr = 2'd0;
    enter_standby(ok1, n_entry);
    #3000;
    @(negedge ref_clk);
    #5;
`include "standby_dump.svh"
    report("standby_entry", ok && ok1 && st == S_STBY && !en && hold && !lock && ref_clk == 1'b0,
           $sformatf("locked at M = 10 %0d, STBY %0d, en %b, hold %b, lock %b, gated edges after the entry %0d",
                     ok, ok1, en, hold, lock, n_gclk - n_entry));
`ifdef GATE
    report("netlist_matches_rtl", n_differ == 0 && n_compared > 0,
           $sformatf("ref cycles with an output of the netlist unlike the RTL's: %0d of %0d compared",
                     n_differ, n_compared));
`endif
    $fclose(sf);
    $fclose(fd);
    $display("failures = %0d", n_fail);
    $display("%0d passed, %0d failed", n_pass, n_fail);
    $finish;
  end

  initial begin
    #1ms;
    $display("MISS bench_timeout: standby entry not done in 1 ms simulated");
    $display("failures = %0d", n_fail + 1);
    $finish;
  end
endmodule
