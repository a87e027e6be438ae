`timescale 1ns/1fs

// SELDRO lock time testbench

module seldro_lock_tb;

  localparam real REF_PERIOD = 20.0;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b0;
  logic       load = 1'b0;
  logic [4:0] trim = '0;
  wire        div4;
  wire  [4:0] code;
  wire        lock;

  seldro_cal dut (
    .ref_clk(ref_clk),
    .rst_n(rst_n),
    .pd(pd),
    .load(load),
    .trim(trim),
    .div4(div4),
    .code(code),
    .lock(lock)
  );

  seldro_ring_model ring (
    .code(code),
    .pd(pd),
    .div4(div4)
  );

  always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

  // Record the count behind each decision
  // DECIDE lasts one reference cycle, and the count has stopped by then, so
  // the falling edge inside it sees the count that the decision uses.
  int  decided_count [0:31];
  bit  decided [0:31];
  int  decisions = 0;

  always @(negedge ref_clk)
    if (rst_n === 1'b1 && dut.state == dut.DECIDE) begin
      decided_count[dut.code] = dut.count;
      decided[dut.code] = 1'b1;
      decisions = decisions + 1;
    end

  real released_at = -1.0;
  real locked_at = -1.0;

  always @(posedge lock)
    if (released_at >= 0.0 && locked_at < 0.0)
      locked_at = $realtime;

  initial begin : run
    string table_path, result_path, error;
    real   settle_tau;
    int    cycles, unknown_cycles, fd;

    if (!$value$plusargs("table=%s", table_path))
      $fatal(1, "seldro_lock_tb: no +table file given");
    if (!$value$plusargs("result=%s", result_path))
      $fatal(1, "seldro_lock_tb: no +result file given");
    if (!$value$plusargs("tau=%f", settle_tau))
      settle_tau = 5.0;
    if (!$value$plusargs("cycles=%d", cycles))
      cycles = 400;

    // Load the ring table
    ring.read_table(table_path, error);
    if (error != "")
      $fatal(1, "seldro_lock_tb: %s", error);
    ring.tau = settle_tau;
    ->ring.reload;
    $display("seldro_lock_tb: table %s, settling %0.3f ns, at most %0d cycles",
             table_path, settle_tau, cycles);

    // Release reset just after a reference edge
    // That is the latest phase for the synchroniser, so the lock time taken
    // here is the longest that any release phase gives.
    repeat (3) @(posedge ref_clk);
    #1;
    rst_n = 1'b1;
    released_at = $realtime;

    // Run until lock rises or the cycles run out
    unknown_cycles = 0;
    for (int cycle = 0; cycle < cycles && locked_at < 0.0; cycle++) begin
      @(posedge ref_clk);
      #1;
      if (^{code, lock} === 1'bx)
        unknown_cycles = unknown_cycles + 1;
    end
    if (unknown_cycles > 0)
      $fatal(1, "seldro_lock_tb: code or lock unknown in %0d cycles", unknown_cycles);
    if (!decided[code])
      $fatal(1, "seldro_lock_tb: no count was taken at the final code %0d", code);

    // Write the results
    if (locked_at >= 0.0)
      $display("seldro_lock_tb: lock after %0.1f ns at code %0d, count %0d, %0d decisions",
               locked_at - released_at, code, decided_count[code], decisions);
    else
      $display("seldro_lock_tb: lock low after %0d cycles at code %0d, count %0d, %0d decisions",
               cycles, code, decided_count[code], decisions);
    fd = $fopen(result_path, "w");
    if (fd == 0)
      $fatal(1, "seldro_lock_tb: cannot write %s", result_path);
    $fdisplay(fd, "locked %0d", locked_at >= 0.0);
    if (locked_at >= 0.0)
      $fdisplay(fd, "lock_time_us %0.6f", (locked_at - released_at) / 1000.0);
    $fdisplay(fd, "final_code %0d", code);
    $fdisplay(fd, "final_count %0d", decided_count[code]);
    $fdisplay(fd, "decisions %0d", decisions);
    $fclose(fd);
    $finish;
  end

endmodule
