`timescale 1ns/1fs

// SELDRO calibration testbench

module seldro_cal_tb;

  localparam int SYNC = 2;
  localparam int START = 4;
  localparam int SETTLE = 2;
  localparam int WINDOW = 16;
  localparam int DRAIN = 2;
  localparam int BIT_CYCLES = SETTLE + WINDOW + DRAIN + 1;
  localparam int TARGET = 80;
  localparam int LOCK_MIN = 76;
  localparam int LOCK_MAX = 83;
  localparam int SATURATION = 128;
  localparam real REF_PERIOD = 20.0;
  localparam int RUN_CYCLES = 200;
  localparam int MAX_OUTCOMES = 64;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b0;
  logic       load = 1'b0;
  logic [4:0] trim = '0;
  logic       div4;
  logic [4:0] code;
  logic       lock;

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

  int failures = 0;
  int cases = 0;

  // Table held by the testbench for its own expectation
  real table_freq [0:31];

  // Expected outcomes of one calibration
  int outcome_count;
  int outcome_code [0:MAX_OUTCOMES-1];
  int outcome_lock [0:MAX_OUTCOMES-1];
  int outcome_cycles [0:MAX_OUTCOMES-1];
  int outcome_windows [0:MAX_OUTCOMES-1];

  // Results of one observation
  int lock_cycle;
  int last_change;
  int lock_drops;
  int unknown_samples;
  int windows_seen;
  int window_errors;

  // Table setup
  task automatic load_table(input real settle_tau);
    ring.tau = settle_tau;
    foreach (table_freq[index])
      ring.freq[index] = table_freq[index];
    ->ring.reload;
  endtask

  task automatic line_table(input real f0);
    foreach (table_freq[index])
      table_freq[index] = f0 * (33.0 + index) / 33.0;
  endtask

  task automatic count_table(input int base);
    foreach (table_freq[index])
      table_freq[index] = exact_freq(base + index);
  endtask

  task automatic flat_table(input real frequency);
    foreach (table_freq[index])
      table_freq[index] = frequency;
  endtask

  // Frequency that puts exactly this many div4 edges in a window
  function automatic real exact_freq(input int counts);
    return 4.0 * counts / (WINDOW * REF_PERIOD);
  endfunction

  // Counts a window can read at one code
  task automatic count_range(input int code_value, output int low, output int high);
    real nominal;
    int nearest;
    nominal = table_freq[code_value] * WINDOW * REF_PERIOD / 4.0;
    nearest = $rtoi(nominal + 0.5);
    if (nominal <= 0.0) begin
      low = 0;
      high = 0;
    end else if (magnitude(nominal - nearest) < 1.0e-6) begin
      low = nearest;
      high = nearest;
      if (ring.tau > 0.0) begin
        low = nearest - 1;
        high = nearest + 1;
      end
    end else begin
      low = $rtoi($floor(nominal));
      high = low + 1;
      if (ring.tau > 0.0 && nominal - low < 0.01)
        low = low - 1;
      if (ring.tau > 0.0 && high - nominal < 0.01)
        high = high + 1;
    end
    if (low > SATURATION)
      low = SATURATION;
    if (high > SATURATION)
      high = SATURATION;
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Code closest to 1 GHz
  function automatic int ideal_code();
    int best;
    best = 0;
    for (int index = 1; index < 32; index++)
      if (magnitude(table_freq[index] - 1.0) < magnitude(table_freq[best] - 1.0))
        best = index;
    return best;
  endfunction

  // Enumerate the search for every low or high reading of each window
  // Lock judges the final code by the last count taken at that code in this
  // calibration, and only a code never counted costs one more window.
  task automatic expect_search(input bit test_path, input logic [4:0] trim_value);
    int trial_code, first_bit, cycles, windows, reading, low, high;
    int counted [0:31];
    bit locked, duplicate;
    outcome_count = 0;
    for (int choice = 0; choice < MAX_OUTCOMES; choice++) begin
      foreach (counted[index])
        counted[index] = -1;
      windows = 0;
      cycles = SYNC + START;
      trial_code = test_path ? (trim_value & 5'b11110) : 0;
      first_bit = test_path ? 0 : 4;
      for (int bit_index = first_bit; bit_index >= 0; bit_index--) begin
        trial_code = trial_code | (1 << bit_index);
        cycles = cycles + BIT_CYCLES;
        count_range(trial_code, low, high);
        reading = choice[windows] ? high : low;
        windows = windows + 1;
        counted[trial_code] = reading;
        if (reading >= TARGET)
          trial_code = trial_code & ~(1 << bit_index);
      end
      if (counted[trial_code] < 0) begin
        cycles = cycles + BIT_CYCLES;
        count_range(trial_code, low, high);
        reading = choice[windows] ? high : low;
        windows = windows + 1;
        counted[trial_code] = reading;
      end
      reading = counted[trial_code];
      locked = reading >= LOCK_MIN && reading <= LOCK_MAX;
      duplicate = 0;
      for (int index = 0; index < outcome_count; index++)
        if (outcome_code[index] == trial_code && outcome_lock[index] == locked &&
            outcome_cycles[index] == cycles && outcome_windows[index] == windows)
          duplicate = 1;
      if (!duplicate) begin
        outcome_code[outcome_count] = trial_code;
        outcome_lock[outcome_count] = locked;
        outcome_cycles[outcome_count] = cycles;
        outcome_windows[outcome_count] = windows;
        outcome_count = outcome_count + 1;
      end
    end
  endtask

  // Check every window count just before its decision
  bit watch_windows = 0;

  always @(negedge dut.window) begin : window_check
    logic [4:0] counted;
    int low, high, reading;
    counted = code;
    repeat (DRAIN) @(posedge ref_clk);
    @(negedge ref_clk);
    if (watch_windows && dut.clear === 1'b0 && rst_n === 1'b1 && pd === 1'b0) begin
      reading = dut.count;
      count_range(counted, low, high);
      windows_seen = windows_seen + 1;
      if (^dut.count === 1'bx || reading < low || reading > high) begin
        window_errors = window_errors + 1;
        $display("  window at code %0d read %0d counts, expected %0d to %0d",
                 counted, dut.count, low, high);
      end
    end
  end

  // Reset and release
  task automatic start_case(input real settle_tau, input bit test_path, input logic [4:0] trim_value);
    watch_windows = 0;
    rst_n = 1'b0;
    pd = 1'b0;
    load = test_path;
    trim = trim_value;
    load_table(settle_tau);
    repeat (3) @(posedge ref_clk);
    release_reset();
  endtask

  task automatic release_reset();
    @(negedge ref_clk);
    rst_n = 1'b1;
    clear_observation();
  endtask

  task automatic release_pd();
    @(negedge ref_clk);
    pd = 1'b0;
    clear_observation();
  endtask

  task automatic clear_observation();
    windows_seen = 0;
    window_errors = 0;
    watch_windows = 1;
  endtask

  // Watch lock and code for a number of reference cycles
  task automatic observe(input int limit);
    logic [4:0] previous;
    previous = code;
    lock_cycle = -1;
    last_change = 0;
    lock_drops = 0;
    unknown_samples = 0;
    for (int cycle = 1; cycle <= limit; cycle++) begin
      @(posedge ref_clk);
      #1;
      if (^{code, lock} === 1'bx)
        unknown_samples = unknown_samples + 1;
      if (code !== previous) begin
        last_change = cycle;
        previous = code;
      end
      if (lock === 1'b1 && lock_cycle < 0)
        lock_cycle = cycle;
      if (lock !== 1'b1 && lock_cycle >= 0)
        lock_drops = lock_drops + 1;
    end
  endtask

  // Run until lock, for cases that cycle pd or reset afterwards
  bit lock_before_pd;

  task automatic wait_lock(input int limit);
    for (int cycle = 1; cycle <= limit && lock !== 1'b1; cycle++)
      @(posedge ref_clk);
    #3;
    lock_before_pd = (lock === 1'b1);
  endtask

  function automatic string windows_text(input int windows);
    if (windows == 1)
      return "1 window";
    return $sformatf("%0d windows", windows);
  endfunction

  // Compare one calibration against the expected outcomes
  task automatic judge(input string name, input int want_lock, input int want_windows,
                       input bit near_ideal, input int extra_errors);
    int match, ideal, errors;
    string found, reason;
    cases = cases + 1;
    match = -1;
    for (int index = 0; index < outcome_count; index++)
      if (outcome_code[index] == code && outcome_lock[index] == (lock === 1'b1) &&
          outcome_windows[index] == windows_seen &&
          last_change <= outcome_cycles[index] &&
          (lock !== 1'b1 || lock_cycle == outcome_cycles[index]))
        match = index;

    if (lock === 1'b1)
      found = $sformatf("code %0d, lock after %0d cycles, %s", code, lock_cycle, windows_text(windows_seen));
    else
      found = $sformatf("code %0d, lock low, %s", code, windows_text(windows_seen));

    errors = extra_errors;
    reason = "";
    if (match < 0) begin
      errors = errors + 1;
      reason = {reason, "; outcome not expected"};
    end
    if (want_lock >= 0 && (lock === 1'b1) != want_lock) begin
      errors = errors + 1;
      reason = {reason, want_lock ? "; lock should be high" : "; lock should stay low"};
    end
    if (want_windows >= 0 && windows_seen != want_windows) begin
      errors = errors + 1;
      reason = {reason, $sformatf("; %s wanted", windows_text(want_windows))};
    end
    ideal = ideal_code();
    if (near_ideal && (code > ideal + 1 || code < ideal - 1)) begin
      errors = errors + 1;
      reason = {reason, $sformatf("; ideal code is %0d", ideal)};
    end
    if (window_errors > 0) begin
      errors = errors + 1;
      reason = {reason, $sformatf("; %0d window counts wrong", window_errors)};
    end
    if (lock_drops > 0) begin
      errors = errors + 1;
      reason = {reason, "; lock dropped after rising"};
    end
    if (unknown_samples > 0) begin
      errors = errors + 1;
      reason = {reason, "; unknown outputs"};
    end

    if (errors == 0) begin
      $display("PASS %s: %s", name, found);
    end else begin
      failures = failures + 1;
      $display("FAIL %s: %s%s", name, found, reason);
      for (int index = 0; index < outcome_count; index++)
        if (outcome_lock[index])
          $display("  expected code %0d, lock after %0d cycles, %s",
                   outcome_code[index], outcome_cycles[index], windows_text(outcome_windows[index]));
        else
          $display("  expected code %0d, lock low, %s",
                   outcome_code[index], windows_text(outcome_windows[index]));
    end
  endtask

  // One calibration from reset release
  task automatic search_case(input string name, input real settle_tau, input bit test_path,
                             input logic [4:0] trim_value, input int want_lock,
                             input int want_windows, input bit near_ideal);
    start_case(settle_tau, test_path, trim_value);
    expect_search(test_path, trim_value);
    observe(RUN_CYCLES);
    judge(name, want_lock, want_windows, near_ideal, 0);
  endtask

  // Full search that must lock on a given cycle
  task automatic timed_case(input string name, input int want_windows, input int want_cycles);
    int step_errors;
    start_case(0.0, 1'b0, 5'd0);
    expect_search(1'b0, 5'd0);
    observe(RUN_CYCLES);
    step_errors = (lock_cycle != want_cycles);
    judge(name, 1, want_windows, 0, step_errors);
    if (step_errors)
      $display("  lock wanted after %0d cycles", want_cycles);
  endtask

  // Full search on the model's table of one corner, then the load path from its code
  // The table is named by +model_CORNER, and a missing or bad one ends the run.
  task automatic model_case(input string corner);
    string path, error;
    logic [4:0] trim_value;
    if (!$value$plusargs({"model_", corner, "=%s"}, path))
      $fatal(1, "seldro_cal_tb: no +model_%s table given", corner);
    ring.read_table(path, error);
    if (error != "")
      $fatal(1, "seldro_cal_tb: %s", error);
    foreach (table_freq[index])
      table_freq[index] = ring.freq[index];
    search_case({"model_", corner}, 5.0, 1'b0, 5'd0, -1, -1, 0);
    trim_value = code | 5'd1;
    search_case({"model_", corner, "_load"}, 5.0, 1'b1, trim_value, -1, -1, 0);
  endtask

  // pd raised in the middle of a cycle must drop lock and clear the counter at once
  task automatic raise_pd(output int errors);
    @(posedge ref_clk);
    #3;
    pd = 1'b1;
    #0.1;
    errors = 0;
    if (lock !== 1'b0) begin
      errors = errors + 1;
      $display("  lock still high after pd");
    end
    if (dut.count !== 8'd0) begin
      errors = errors + 1;
      $display("  counter not cleared by pd");
    end
    repeat (6) @(posedge ref_clk);
    #1;
    if (lock !== 1'b0 || code !== 5'd0) begin
      errors = errors + 1;
      $display("  outputs not held in reset during pd");
    end
  endtask

  initial begin : cases_run
    string result_path;
    int step_errors;
    int fd;

    if (!$value$plusargs("result=%s", result_path))
      $fatal(1, "seldro_cal_tb: no result file given");

    $display("seldro_cal_tb: calibration cases");

    // Full search at three process tables
    line_table(0.71);
    search_case("search_typical", 5.0, 1'b0, 5'd21, 1, -1, 1);
    line_table(0.62);
    search_case("search_slow", 5.0, 1'b0, 5'd0, 1, -1, 1);
    line_table(0.80);
    search_case("search_fast", 5.0, 1'b0, 5'd0, 1, -1, 1);

    // Test path through load and trim
    line_table(0.62);
    search_case("load_bit_kept", 5.0, 1'b1, 5'd19, 1, 1, 0);
    search_case("load_bit_cleared", 5.0, 1'b1, 5'd21, 1, 2, 0);
    line_table(0.80);
    search_case("load_trim_high_fast", 5.0, 1'b1, 5'd31, 0, 2, 0);
    line_table(0.71);
    search_case("load_trim_high_typical", 5.0, 1'b1, 5'd31, 0, 2, 0);
    line_table(0.62);
    search_case("load_trim_low_slow", 5.0, 1'b1, 5'd0, 0, 1, 0);

    // Rings that cannot reach the band
    flat_table(0.0);
    search_case("dead_ring", 0.0, 1'b0, 5'd0, 0, 5, 0);
    line_table(0.45);
    search_case("top_code_below_band", 5.0, 1'b0, 5'd0, 0, 5, 0);
    line_table(0.4963);
    search_case("top_code_in_band", 5.0, 1'b0, 5'd0, 1, 5, 0);
    line_table(1.10);
    search_case("bottom_code_above_band", 5.0, 1'b0, 5'd0, 0, 6, 0);
    line_table(1.02);
    search_case("bottom_code_in_band", 5.0, 1'b0, 5'd0, 1, 6, 0);
    flat_table(3.5);
    search_case("counter_saturates", 0.0, 1'b0, 5'd0, 0, 6, 0);

    // Exact counts at the target and the band edges
    count_table(60);
    search_case("target_edge_80_clears", 0.0, 1'b0, 5'd0, 1, 5, 0);
    count_table(61);
    search_case("search_bit0_cleared", 0.0, 1'b0, 5'd0, 1, 5, 0);
    table_freq[19] = exact_freq(76);
    search_case("band_edge_76_locks", 0.0, 1'b0, 5'd0, 1, 5, 0);
    table_freq[19] = exact_freq(75);
    search_case("band_edge_75_no_lock", 0.0, 1'b0, 5'd0, 0, 5, 0);
    count_table(60);
    table_freq[20] = exact_freq(83);
    search_case("band_edge_83_locks", 0.0, 1'b1, 5'd20, 1, 2, 0);
    table_freq[20] = exact_freq(84);
    search_case("band_edge_84_no_lock", 0.0, 1'b1, 5'd20, 0, 2, 0);
    count_table(83);
    search_case("bottom_edge_83_locks", 0.0, 1'b0, 5'd0, 1, 6, 0);
    count_table(84);
    search_case("bottom_edge_84_no_lock", 0.0, 1'b0, 5'd0, 0, 6, 0);

    // Final window counting low
    line_table(0.71);
    table_freq[13] = 0.80;
    search_case("final_window_low", 5.0, 1'b0, 5'd0, 0, 5, 0);

    // Bit 0 cleared, lock taken from the last kept trial
    count_table(71);
    timed_case("bit0_cleared_at_code_8_locks", 5, 111);
    table_freq[8] = exact_freq(75);
    search_case("bit0_cleared_at_code_8_no_lock", 0.0, 1'b0, 5'd0, 0, 5, 0);

    // Search down to code 0, counted in one more window
    count_table(80);
    table_freq[0] = exact_freq(76);
    timed_case("code_0_in_band_locks", 6, 132);
    table_freq[0] = exact_freq(75);
    search_case("code_0_below_band_no_lock", 0.0, 1'b0, 5'd0, 0, 6, 0);

    // Two kept trials on opposite sides of the band edge
    count_table(90);
    table_freq[16] = exact_freq(78);
    table_freq[18] = exact_freq(75);
    search_case("last_kept_below_band_no_lock", 0.0, 1'b0, 5'd0, 0, 5, 0);
    table_freq[16] = exact_freq(75);
    table_freq[18] = exact_freq(78);
    timed_case("last_kept_in_band_locks", 5, 111);

    // pd in the middle of a search
    line_table(0.71);
    start_case(5.0, 1'b0, 5'd0);
    repeat (50) @(posedge ref_clk);
    raise_pd(step_errors);
    release_pd();
    expect_search(1'b0, 5'd0);
    observe(RUN_CYCLES);
    judge("pd_during_search", 1, -1, 1, step_errors);

    // pd while locked
    start_case(5.0, 1'b0, 5'd0);
    wait_lock(RUN_CYCLES);
    raise_pd(step_errors);
    step_errors = step_errors + (lock_before_pd ? 0 : 1);
    release_pd();
    expect_search(1'b0, 5'd0);
    observe(RUN_CYCLES);
    judge("pd_while_locked", 1, -1, 1, step_errors);

    // Ring dies while locked, so a stale count must not survive pd
    start_case(5.0, 1'b0, 5'd0);
    wait_lock(RUN_CYCLES);
    flat_table(0.0);
    load_table(0.0);
    raise_pd(step_errors);
    step_errors = step_errors + (lock_before_pd ? 0 : 1);
    release_pd();
    expect_search(1'b0, 5'd0);
    observe(RUN_CYCLES);
    judge("stale_count_after_pd", 0, 5, 0, step_errors);

    // pd release with load high takes the test path again
    line_table(0.62);
    start_case(5.0, 1'b1, 5'd21);
    wait_lock(RUN_CYCLES);
    raise_pd(step_errors);
    step_errors = step_errors + (lock_before_pd ? 0 : 1);
    release_pd();
    expect_search(1'b1, 5'd21);
    observe(RUN_CYCLES);
    judge("load_after_pd", 1, 2, 0, step_errors);

    // Reset in the middle of a search
    line_table(0.62);
    start_case(5.0, 1'b0, 5'd0);
    repeat (70) @(posedge ref_clk);
    #3;
    rst_n = 1'b0;
    #0.1;
    step_errors = (lock !== 1'b0 || code !== 5'd0 || dut.count !== 8'd0);
    if (step_errors)
      $display("  outputs or counter not reset at once");
    repeat (2) @(posedge ref_clk);
    release_reset();
    expect_search(1'b0, 5'd0);
    observe(RUN_CYCLES);
    judge("reset_during_search", 1, -1, 1, step_errors);

    // Model tables at the four corners
    model_case("tt");
    model_case("slow");
    model_case("fast");
    model_case("slow_cold");

    $display("seldro_cal_tb: %0d cases, %0d failed", cases, failures);
    fd = $fopen(result_path, "w");
    $fdisplay(fd, "%0d", failures);
    $fclose(fd);
    $finish;
  end

endmodule
