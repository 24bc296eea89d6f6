`timescale 1ns / 1fs

module monitor_harness (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [1:0]  length,
    output logic        done,
    output logic [15:0] count
);
  logic [11:0] phase;

  // the delay of phase k is skew_pattern[k] * skew_scale_ns, set from the test. the pattern
  // stays positive because the phase source cannot take a negative delay
  real skew_scale_ns = 0.0;
  real skew_pattern[12] = '{1.0, 0.0, 0.75, 0.25, 0.5, 0.125, 1.0, 0.375, 0.875, 0.0, 0.5, 0.625};

  phase_source source (.phase(phase));

  always @(skew_scale_ns)
    for (int k = 0; k < 12; k++) source.skew_ns[k] = skew_pattern[k] * skew_scale_ns;

  monitor dut (.*);
endmodule
