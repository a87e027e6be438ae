`timescale 1ns/1fs

// Behavioural ring and divider

module seldro_ring_model (
  input  logic [4:0] code,
  input  logic       pd,
  output logic       div4
);

  // Ring frequency per code in GHz, written by the testbench
  real freq [0:31];

  // Bias settling time constant in ns, zero for an instant step
  real tau = 0.0;

  event reload;

  logic toggle = 1'b0;
  real  next_edge;
  real  freq_from = 0.0;
  real  freq_to = 0.0;
  real  changed_at = 0.0;

  // Read a table file of 32 rows "code freq_ghz"
  // freq is left as it was unless every row is good; error then says why.
  task automatic read_table(input string path, output string error);
    real  values [0:31];
    int   fd, rows, status, row_code, line_number;
    real  row_freq;
    string line, extra;
    error = "";
    fd = $fopen(path, "r");
    if (fd == 0) begin
      error = $sformatf("cannot open %s", path);
      return;
    end
    rows = 0;
    line_number = 0;
    while (error == "" && $fgets(line, fd) != 0) begin
      line_number = line_number + 1;
      if (first_text(line) == 0 || first_text(line) == "#")
        continue;
      extra = "";
      status = $sscanf(line, "%d %f %s", row_code, row_freq, extra);
      if (status != 2)
        error = $sformatf("%s line %0d is not \"code freq_ghz\"", path, line_number);
      else if (rows >= 32)
        error = $sformatf("%s has more than 32 rows", path);
      else if (row_code != rows)
        error = $sformatf("%s line %0d gives code %0d where code %0d is due",
                          path, line_number, row_code, rows);
      else if (!(row_freq >= 0.0 && row_freq < 100.0))
        error = $sformatf("%s line %0d gives %g GHz", path, line_number, row_freq);
      else begin
        values[rows] = row_freq;
        rows = rows + 1;
      end
    end
    $fclose(fd);
    if (error == "" && rows != 32)
      error = $sformatf("%s has %0d rows, not 32", path, rows);
    if (error == "")
      foreach (values[index])
        freq[index] = values[index];
  endtask

  // First character that is not white space, or zero for a blank line
  function automatic byte first_text(input string line);
    for (int index = 0; index < line.len(); index++)
      if (line[index] != " " && line[index] != "\t" && line[index] != "\n" && line[index] != "\r")
        return line[index];
    return 0;
  endfunction

  // The divider is held in reset while pd is high.
  assign div4 = toggle & (pd === 1'b0);

  function automatic real present();
    if (tau <= 0.0)
      return freq_to;
    return freq_to + (freq_from - freq_to) * $exp(-($realtime - changed_at) / tau);
  endfunction

  // Step the bias on a code or table change
  always @(code or reload) begin
    freq_from  = present();
    freq_to    = (^code === 1'bx) ? 0.0 : freq[code];
    changed_at = $realtime;
  end

  // Divide the ring by four
  // A restart puts the first edge off the reference grid, so that no div4
  // edge lands on the same time step as a reference edge.
  initial begin
    forever begin
      if (pd !== 1'b0 || freq_to <= 0.0) begin
        toggle = 1'b0;
        @(pd or code or reload);
        next_edge = $realtime + 0.3737;
        #(next_edge - $realtime);
      end else begin
        next_edge = next_edge + 2.0 / present();
        #(next_edge - $realtime);
        if (pd === 1'b0)
          toggle = ~toggle;
      end
    end
  end

endmodule
