`timescale 1ns / 1fs

// twelve divider phases from an oscillator whose period the bench sets; the bench's
// stand-in for the buffer, div2 and the Johnson counter, not part of the IP
module phase_source (
    output logic [11:0] phase
);
  // oscillator period in ns; zero or less stops the divider where it is
  real period_ns = 0.0;

  // extra delay of each phase's edges in ns, from the divider bench's phase timing
  real skew_ns[12];

  logic [5:0] ring = 6'b0;
  logic [11:0] even;

  initial for (int k = 0; k < 12; k++) skew_ns[k] = 0.0;

  // one ring step each div2 period, two oscillator cycles
  always begin
    if (period_ns > 0.0) begin
      #(2.0 * period_ns);
      ring = {ring[4:0], ~ring[5]};
    end else begin
      #(1.0);
    end
  end

  assign even = {~ring, ring};

  for (genvar k = 0; k < 12; k++) begin : delayed
    initial phase[k] = even[k];
    always @(even[k]) phase[k] <= #(skew_ns[k]) even[k];
  end
endmodule
