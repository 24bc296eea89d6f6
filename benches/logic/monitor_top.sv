`timescale 1ns / 1fs

// the monitor alone on the phase source
module monitor_top (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [1:0]  length,
    output logic        done,
    output logic [15:0] count,
    output logic [11:0] phase
);
  // one real a skew, copied into the source: Icarus gives cocotb a word of a real array as a
  // logic handle that takes no real value
  for (genvar k = 0; k < 12; k++) begin : skew
    real ns = 0.0;
    always @(ns) source.skew_ns[k] = ns;
  end

  phase_source source (.phase(phase));

  monitor dut (
      .ref_clk(ref_clk),
      .rst_n(rst_n),
      .phase(phase),
      .start(start),
      .length(length),
      .done(done),
      .count(count)
  );
endmodule
