module giatank_logic (
    input  logic        REF,
    input  logic        RST_N,
    input  logic        EN,
    input  logic [3:0]  ADDR,
    input  logic [15:0] WDATA,
    input  logic        WE,
    output logic [15:0] RDATA,
    output logic        LOCK,
    output logic        CAL_FAIL,
    input  logic [11:0] P,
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
  logic [1:0]  reset_sync;
  logic        rst_n;
  logic [1:0]  enable_sync;
  logic [1:0]  lockwin_sync;

  logic        run;
  logic        test;
  logic        manual;
  logic        recalibrate;
  logic [3:0]  manual_band;
  logic [2:0]  manual_trim;
  logic [7:0]  target;
  logic        count_start;
  logic [1:0]  count_length;
  logic        count_done;
  logic [15:0] count;
  logic        trim_saturated;
  logic        table_done;
  logic        retried;
  logic [3:0]  state;
  logic [15:0] delta;
  logic [15:0] search_codes;
  logic        table_write;
  logic [3:0]  table_band;

  // reset release
  always_ff @(posedge REF or negedge RST_N)
    if (!RST_N) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign rst_n = reset_sync[1];

  // pin and detector synchronisers
  always_ff @(posedge REF or negedge rst_n)
    if (!rst_n) begin
      enable_sync  <= '0;
      lockwin_sync <= '0;
    end else begin
      enable_sync  <= {enable_sync[0], EN};
      lockwin_sync <= {lockwin_sync[0], LOCKWIN};
    end

  monitor frequency_monitor (
      .ref_clk(REF),
      .rst_n  (rst_n),
      .phase  (P),
      .start  (count_start),
      .length (count_length),
      .done   (count_done),
      .count  (count)
  );

  sequencer control (
      .clk           (REF),
      .rst_n         (rst_n),
      .enable        (enable_sync[1]),
      .run           (run),
      .test          (test),
      .manual        (manual),
      .recalibrate   (recalibrate),
      .manual_band   (manual_band),
      .manual_trim   (manual_trim),
      .target        (target),
      .lockwin       (lockwin_sync[1]),
      .count_done    (count_done),
      .count         (count),
      .count_start   (count_start),
      .count_length  (count_length),
      .osc_en        (OSC_EN),
      .start_step    (START),
      .pfd_en        (PFD_EN),
      .pump_en       (PUMP_EN),
      .band          (BAND),
      .trim          (TRIM),
      .sel           (SEL),
      .hold          (HOLD),
      .lock          (LOCK),
      .cal_fail      (CAL_FAIL),
      .trim_saturated(trim_saturated),
      .table_done    (table_done),
      .retried       (retried),
      .state         (state),
      .delta         (delta),
      .search_codes  (search_codes),
      .table_write   (table_write),
      .table_band    (table_band)
  );

  registers register_file (
      .clk           (REF),
      .rst_n         (rst_n),
      .address       (ADDR),
      .write_data    (WDATA),
      .write_enable  (WE),
      .read_data     (RDATA),
      .run           (run),
      .test          (test),
      .manual        (manual),
      .recalibrate   (recalibrate),
      .manual_band   (manual_band),
      .manual_trim   (manual_trim),
      .target        (target),
      .lock          (LOCK),
      .cal_fail      (CAL_FAIL),
      .trim_saturated(trim_saturated),
      .table_done    (table_done),
      .retried       (retried),
      .state         (state),
      .band          (BAND),
      .trim          (TRIM),
      .count         (count),
      .delta         (delta),
      .search_codes  (search_codes),
      .table_write   (table_write),
      .table_band    (table_band),
      .table_count   (count)
  );
endmodule
