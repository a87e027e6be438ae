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
