`timescale 1ns / 1fs

// the logic on the phase source, for the cocotb benches and the RTL tests; watch gathers
// what the plant and its trace follow, so that one value change wakes the plant's driver
module logic_top (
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
    output logic [11:0] P,
    output logic [18:0] watch
);
  logic [3:0] state;

  // one real a skew, copied into the source: Icarus gives cocotb a word of a real array as a
  // logic handle that takes no real value
  for (genvar k = 0; k < 12; k++) begin : skew
    real ns = 0.0;
    always @(ns) source.skew_ns[k] = ns;
  end

  phase_source source (.phase(P));

  giatank_logic dut (.*);

  // STATUS.STATE while ADDR selects STATUS, else 15
  assign state = (ADDR == 4'd1) ? RDATA[11:8] : 4'd15;
  assign watch = {state, LOCK, CAL_FAIL, OSC_EN, HOLD, SEL, PUMP_EN, PFD_EN, BAND, TRIM};
endmodule
