`timescale 1ns / 1fs

// prints one "check" line a sample point, one "unknown" line for each output bit found X or Z
// there (RDATA is read at every address), and a closing "summary" line
module reset_tb;
  localparam int WIDTH = 32;
  localparam real PERIOD_NS = 1.0 / 2.4;

  logic        REF = 1'b0;
  logic        RST_N;
  logic        EN = 1'b0;
  logic [3:0]  ADDR = '0;
  logic [15:0] WDATA = '0;
  logic        WE = 1'b0;
  logic        LOCKWIN = 1'b0;
  logic [15:0] RDATA;
  logic        LOCK;
  logic        CAL_FAIL;
  logic [11:0] P;
  logic        OSC_EN;
  logic        START;
  logic        PFD_EN;
  logic        PUMP_EN;
  logic [3:0]  BAND;
  logic [2:0]  TRIM;
  logic [1:0]  SEL;
  logic        HOLD;

  logic [WIDTH-1:0] outputs;
  logic [WIDTH-1:0] ever_unknown = '0;
  int checks = 0;

  phase_source source (.phase(P));

  giatank_logic dut (.*);

  always #5 REF = ~REF;

  assign outputs = {RDATA, LOCK, CAL_FAIL, OSC_EN, START, PFD_EN, PUMP_EN, BAND, TRIM, SEL, HOLD};

  function automatic string bit_name(int index);
    if (index >= 16) return $sformatf("RDATA[%0d]", index - 16);
    case (index)
      15: return "LOCK";
      14: return "CAL_FAIL";
      13: return "OSC_EN";
      12: return "START";
      11: return "PFD_EN";
      10: return "PUMP_EN";
      9, 8, 7, 6: return $sformatf("BAND[%0d]", index - 6);
      5, 4, 3: return $sformatf("TRIM[%0d]", index - 3);
      2, 1: return $sformatf("SEL[%0d]", index - 1);
      default: return "HOLD";
    endcase
  endfunction

  task automatic check(string point);
    logic [WIDTH-1:0] unknown;
    unknown = '0;
    for (int address = 0; address < 16; address++) begin
      ADDR = 4'(address);
      #0.1;
      for (int index = 0; index < WIDTH; index++)
        if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown[index] = 1'b1;
    end
    ADDR = '0;
    checks++;
    ever_unknown |= unknown;
    $display("check %s %0.1f %0d", point, $realtime, $countones(unknown));
    for (int index = 0; index < WIDTH; index++)
      if (unknown[index]) $display("unknown %s %s", point, bit_name(index));
  endtask

  initial begin
    // in reset, phases idle, then running, then with EN high. the reset falls from X after
    // the start, because an initial value would give the flops no edge to act on
    #0.5 RST_N = 1'b0;
    #0.5 check("reset_idle");
    #20 source.period_ns = PERIOD_NS;
    #80 check("reset_phases");
    EN = 1'b1;
    #100 check("reset_enabled");

    // released with EN low, then the sequence running
    EN = 1'b0;
    #50 RST_N = 1'b1;
    #100 check("released_disabled");
    EN = 1'b1;
    #600 check("start_step");
    #1000 check("band_search");
    #2800 check("trim");
    #4640 check("release");
    #800 check("acquire");
    #1400 check("locked");

    // reset while running, and released again
    RST_N = 1'b0;
    #1 check("reset_running");
    #200 check("reset_running_later");
    RST_N = 1'b1;
    #500 check("restart");

    // released with the phases stopped, through to the failed calibration
    RST_N = 1'b0;
    source.period_ns = 0.0;
    #100 check("reset_stopped");
    RST_N = 1'b1;
    #2000 check("stopped_search");
    #10000 check("stopped_end");

    $display("summary checks %0d unknown_outputs %0d", checks, $countones(ever_unknown));
    $finish;
  end
endmodule
