`timescale 1ns/1fs

// SELDRO calibration reset test

module seldro_cal_reset_tb;

  localparam real REF_PERIOD = 20.0;
  localparam int LOCK_LIMIT = 200;

  logic ref_clk = 1'b0;

  always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

  // Power-up with every input unknown or undriven until reset
  logic       a_rst_n;
  logic       a_pd;
  logic       a_load;
  logic [4:0] a_trim;
  logic       a_ring_on = 1'b0;
  wire        a_ring_div4;
  wire        a_div4 = a_ring_on ? a_ring_div4 : 1'bx;
  logic [4:0] a_code;
  logic       a_lock;

  seldro_cal a_dut (
    .ref_clk(ref_clk), .rst_n(a_rst_n), .pd(a_pd), .load(a_load), .trim(a_trim),
    .div4(a_div4), .code(a_code), .lock(a_lock)
  );
  seldro_ring_model a_ring (.code(a_code), .pd(a_pd), .div4(a_ring_div4));

  // rst_n low from time zero, so it gives no falling edge
  logic       b_rst_n = 1'b0;
  logic       b_pd = 1'b0;
  logic       b_load = 1'b1;
  logic [4:0] b_trim = 5'd13;
  wire        b_div4;
  logic [4:0] b_code;
  logic       b_lock;

  seldro_cal b_dut (
    .ref_clk(ref_clk), .rst_n(b_rst_n), .pd(b_pd), .load(b_load), .trim(b_trim),
    .div4(b_div4), .code(b_code), .lock(b_lock)
  );
  seldro_ring_model b_ring (.code(b_code), .pd(b_pd), .div4(b_div4));

  // pd high from time zero and rst_n never pulsed
  logic       c_rst_n = 1'b1;
  logic       c_pd = 1'b1;
  logic       c_load = 1'b0;
  logic [4:0] c_trim = 5'bz;
  wire        c_div4;
  logic [4:0] c_code;
  logic       c_lock;

  seldro_cal c_dut (
    .ref_clk(ref_clk), .rst_n(c_rst_n), .pd(c_pd), .load(c_load), .trim(c_trim),
    .div4(c_div4), .code(c_code), .lock(c_lock)
  );
  seldro_ring_model c_ring (.code(c_code), .pd(c_pd), .div4(c_div4));

  int unknown_outputs [0:2] = '{0, 0, 0};
  bit armed [0:2] = '{0, 0, 0};
  int samples [0:2] = '{0, 0, 0};
  bit finished [0:2] = '{0, 0, 0};
  int lock_misses [0:2] = '{0, 0, 0};
  int failures = 0;

  function automatic int unknown_bits(input logic [5:0] value);
    int total;
    total = 0;
    foreach (value[index])
      if (value[index] !== 1'b0 && value[index] !== 1'b1)
        total = total + 1;
    return total;
  endfunction

  task automatic sample(input int scenario);
    logic [5:0] value;
    case (scenario)
      0: value = {a_code, a_lock};
      1: value = {b_code, b_lock};
      default: value = {c_code, c_lock};
    endcase
    samples[scenario] = samples[scenario] + 1;
    unknown_outputs[scenario] = unknown_outputs[scenario] + unknown_bits(value);
  endtask

  // Sample every cycle once reset has taken effect
  always @(negedge ref_clk)
    for (int scenario = 0; scenario < 3; scenario++)
      if (armed[scenario] && !finished[scenario])
        sample(scenario);

  task automatic load_typical();
    for (int index = 0; index < 32; index++) begin
      a_ring.freq[index] = 0.71 * (33.0 + index) / 33.0;
      b_ring.freq[index] = 0.71 * (33.0 + index) / 33.0;
      c_ring.freq[index] = 0.71 * (33.0 + index) / 33.0;
    end
    ->a_ring.reload;
    ->b_ring.reload;
    ->c_ring.reload;
  endtask

  // Wait for lock, then hold a few cycles
  task automatic settle(input string name, input int scenario);
    bit locked;
    locked = 0;
    for (int cycle = 0; cycle < LOCK_LIMIT && !locked; cycle++) begin
      @(posedge ref_clk);
      #1;
      case (scenario)
        0: locked = a_lock === 1'b1;
        1: locked = b_lock === 1'b1;
        default: locked = c_lock === 1'b1;
      endcase
    end
    if (!locked) begin
      lock_misses[scenario] = lock_misses[scenario] + 1;
      $display("  %s: no lock within %0d cycles", name, LOCK_LIMIT);
    end
    repeat (10) @(posedge ref_clk);
  endtask

  // Release reset, then cycle pd during the search and while locked
  initial begin : scenario_a
    a_rst_n = 1'bx;
    a_pd = 1'bx;
    a_load = 1'bz;
    a_trim = 5'bz;
    #15;
    a_rst_n = 1'b0;
    #0.1;
    armed[0] = 1;
    sample(0);
    #30;
    a_pd = 1'b0;
    a_load = 1'b0;
    a_trim = 5'd0;
    a_ring_on = 1'b1;
    @(negedge ref_clk);
    a_rst_n = 1'b1;
    repeat (60) @(posedge ref_clk);
    pulse_pd(0);
    settle("reset_unknown_inputs", 0);
    pulse_pd(0);
    settle("reset_unknown_inputs", 0);
    finished[0] = 1;
  end

  // Release reset on the test path, then cycle pd while locked
  initial begin : scenario_b
    @(posedge ref_clk);
    #1;
    armed[1] = 1;
    sample(1);
    @(negedge ref_clk);
    b_rst_n = 1'b1;
    settle("reset_low_from_time_zero", 1);
    pulse_pd(1);
    settle("reset_low_from_time_zero", 1);
    finished[1] = 1;
  end

  // Release pd alone, then cycle it during the search and while locked
  initial begin : scenario_c
    @(posedge ref_clk);
    #1;
    armed[2] = 1;
    sample(2);
    repeat (3) @(negedge ref_clk);
    c_pd = 1'b0;
    repeat (80) @(posedge ref_clk);
    pulse_pd(2);
    settle("pd_high_from_time_zero", 2);
    pulse_pd(2);
    settle("pd_high_from_time_zero", 2);
    finished[2] = 1;
  end

  // Raise pd between edges, sample at once, release at a falling edge
  task automatic pulse_pd(input int scenario);
    @(posedge ref_clk);
    #3;
    case (scenario)
      0: a_pd = 1'b1;
      1: b_pd = 1'b1;
      default: c_pd = 1'b1;
    endcase
    #0.1;
    sample(scenario);
    repeat (5) @(negedge ref_clk);
    case (scenario)
      0: a_pd = 1'b0;
      1: b_pd = 1'b0;
      default: c_pd = 1'b0;
    endcase
  endtask

  task automatic judge(input string name, input int scenario, input logic [4:0] final_code);
    if (unknown_outputs[scenario] == 0 && lock_misses[scenario] == 0) begin
      $display("PASS %s: no unknown output bits in %0d samples, code %0d",
               name, samples[scenario], final_code);
    end else begin
      failures = failures + 1;
      $display("FAIL %s: %0d unknown output bits in %0d samples, %0d releases without lock",
               name, unknown_outputs[scenario], samples[scenario], lock_misses[scenario]);
    end
  endtask

  // Report when every scenario has finished
  initial begin : report
    string failures_path, unknown_path;
    int total, fd;

    if (!$value$plusargs("failures=%s", failures_path) ||
        !$value$plusargs("unknown=%s", unknown_path))
      $fatal(1, "seldro_cal_reset_tb: no result files given");

    $display("seldro_cal_reset_tb: three power-up cases");
    #1;
    load_typical();
    wait (finished[0] && finished[1] && finished[2]);

    judge("reset_unknown_inputs", 0, a_code);
    judge("reset_low_from_time_zero", 1, b_code);
    judge("pd_high_from_time_zero", 2, c_code);
    total = 0;
    foreach (unknown_outputs[index])
      total = total + unknown_outputs[index];
    $display("seldro_cal_reset_tb: 3 cases, %0d failed, %0d unknown output bits", failures, total);

    fd = $fopen(failures_path, "w");
    $fdisplay(fd, "%0d", failures);
    $fclose(fd);
    fd = $fopen(unknown_path, "w");
    $fdisplay(fd, "%0d", total);
    $fclose(fd);
    $finish;
  end

endmodule
