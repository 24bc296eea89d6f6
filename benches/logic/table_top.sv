`timescale 1ns / 1fs

// the whole logic on the phase source, which the bench's plant tunes
module table_top (
    input  logic        REF,
    input  logic        RST_N,
    input  logic        EN,
    input  logic [3:0]  ADDR,
    input  logic [15:0] WDATA,
    input  logic        WE,
    input  logic        LOCKWIN,
    output logic [15:0] RDATA,
    output logic        LOCK,
    output logic        CAL_FAIL,
    output logic        OSC_EN,
    output logic        START,
    output logic        PFD_EN,
    output logic        PUMP_EN,
    output logic [3:0]  BAND,
    output logic [2:0]  TRIM,
    output logic [1:0]  SEL,
    output logic        HOLD,
    output logic [11:0] P
);
  // one real a skew, copied into the source: Icarus gives cocotb a word of a real array as a
  // logic handle that takes no real value
  for (genvar k = 0; k < 12; k++) begin : skew
    real ns = 0.0;
    always @(ns) source.skew_ns[k] = ns;
  end

  phase_source source (.phase(P));

  giatank_logic dut (
      .REF(REF),
      .RST_N(RST_N),
      .EN(EN),
      .ADDR(ADDR),
      .WDATA(WDATA),
      .WE(WE),
      .RDATA(RDATA),
      .LOCK(LOCK),
      .CAL_FAIL(CAL_FAIL),
      .P(P),
      .LOCKWIN(LOCKWIN),
      .OSC_EN(OSC_EN),
      .START(START),
      .PFD_EN(PFD_EN),
      .PUMP_EN(PUMP_EN),
      .BAND(BAND),
      .TRIM(TRIM),
      .SEL(SEL),
      .HOLD(HOLD)
  );
endmodule
