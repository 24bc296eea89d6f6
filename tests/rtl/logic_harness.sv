`timescale 1ns / 1fs

module logic_harness (
    input  logic        REF,
    input  logic        RST_N,
    input  logic        EN,
    input  logic [3:0]  ADDR,
    input  logic [15:0] WDATA,
    input  logic        WE,
    output logic [15:0] RDATA,
    output logic        LOCK,
    output logic        CAL_FAIL,
    input  logic        LOCKWIN,
    output logic        OSC_EN,
    output logic        START,
    output logic        PFD_EN,
    output logic        PUMP_EN,
    output logic [3:0]  BAND,
    output logic [2:0]  TRIM,
    output logic [1:0]  SEL,
    output logic        HOLD
);
  logic [11:0] P;

  phase_source source (.phase(P));

  giatank_logic dut (.*);
endmodule
