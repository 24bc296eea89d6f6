module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        run,
    input  logic        test,
    input  logic        manual,
    input  logic        recalibrate,
    input  logic [3:0]  manual_band,
    input  logic [2:0]  manual_trim,
    input  logic [7:0]  target,
    input  logic        lockwin,
    input  logic        count_done,
    input  logic [15:0] count,
    output logic        count_start,
    output logic [1:0]  count_length,
    output logic        osc_en,
    output logic        start_step,
    output logic        pfd_en,
    output logic        pump_en,
    output logic [3:0]  band,
    output logic [2:0]  trim,
    output logic [1:0]  sel,
    output logic        hold,
    output logic        lock,
    output logic        cal_fail,
    output logic        trim_saturated,
    output logic        table_done,
    output logic        retried,
    output logic [3:0]  state,
    output logic [15:0] delta,
    output logic [15:0] search_codes,
    output logic [35:0] search_counts,
    output logic        table_write,
    output logic [3:0]  table_band
);
  typedef enum logic [3:0] {
    IDLE    = 4'd0,
    START   = 4'd1,
    SEARCH  = 4'd2,
    PAIR    = 4'd3,
    TRIM    = 4'd4,
    RELEASE = 4'd5,
    ACQUIRE = 4'd6,
    LOCKED  = 4'd7,
    TABLE   = 4'd8,
    FAILED  = 4'd9
  } state_t;

  localparam logic [15:0] GOAL_32 = 16'd384;
  localparam logic [15:0] GOAL_128 = 16'd1536;
  localparam logic [15:0] GOAL_256 = 16'd3072;
  localparam logic [8:0] START_CYCLES = 9'd100;
  localparam logic [8:0] RELEASE_CYCLES = 9'd350;
  localparam logic [8:0] ACQUIRE_CYCLES = 9'd500;
  localparam logic [6:0] CLEAN_CYCLES = 7'd64;
  localparam logic [6:0] LOSS_FLAGS = 7'd4;

  state_t      current;
  state_t      current_next;
  logic [8:0]  cycle;
  logic [8:0]  cycle_next;
  logic        waiting;
  logic        waiting_next;
  logic [1:0]  trial;
  logic [1:0]  trial_next;
  logic [3:0]  low;
  logic [3:0]  low_next;
  logic [3:0]  high;
  logic [3:0]  high_next;
  logic        second;
  logic        second_next;
  logic [15:0] first_count;
  logic [15:0] first_count_next;
  logic [3:0]  band_next;
  logic [2:0]  trim_next;
  logic        manual_run;
  logic        manual_run_next;
  logic        retry_used;
  logic        retry_used_next;
  logic        retried_next;
  logic        cal_fail_next;
  logic        trim_saturated_next;
  logic        table_done_next;
  logic [3:0]  table_band_next;
  logic [15:0] delta_next;
  logic [15:0] search_codes_next;
  logic [35:0] search_counts_next;
  logic        count_ok;
  logic        count_ok_next;
  logic        trim_start;
  logic [6:0]  clean;
  logic [63:0] flag_history;
  logic [6:0]  flag_count;

  logic [3:0]  middle;
  logic [3:0]  low_after;
  logic [8:0]  settle;
  logic        measured;
  logic        near_goal;
  logic        off_goal;
  logic [15:0] above;
  logic [15:0] below;
  logic        trim_done;
  logic [2:0]  trim_code;
  logic        trim_code_saturated;

  assign middle = 4'((5'(low) + 5'(high) + 5'd1) >> 1);
  assign low_after = (count >= GOAL_32) ? middle : low;
  assign settle = (current == TRIM) ? 9'd30 : 9'd8;
  assign measured = waiting && count_done;
  assign near_goal = count >= GOAL_32 - 16'd1 && count <= GOAL_32 + 16'd1;
  assign off_goal = count <= GOAL_32 - 16'd3 || count >= GOAL_32 + 16'd3;
  assign above = (first_count > GOAL_128) ? first_count - GOAL_128 : GOAL_128 - first_count;
  assign below = (count > GOAL_128) ? count - GOAL_128 : GOAL_128 - count;

  trim_select trim_arithmetic (
      .clk      (clk),
      .rst_n    (rst_n),
      .start    (trim_start),
      .delta    (count - first_count),
      .scale    (band[3:2]),
      .target   (target),
      .done     (trim_done),
      .code     (trim_code),
      .saturated(trim_code_saturated)
  );

  always_comb begin
    current_next        = current;
    cycle_next          = cycle + 1'b1;
    waiting_next        = waiting;
    trial_next          = trial;
    low_next            = low;
    high_next           = high;
    second_next         = second;
    first_count_next    = first_count;
    band_next           = band;
    trim_next           = trim;
    manual_run_next     = manual_run;
    retry_used_next     = retry_used;
    retried_next        = retried;
    cal_fail_next       = cal_fail;
    trim_saturated_next = trim_saturated;
    table_done_next     = table_done;
    table_band_next     = table_band;
    delta_next          = delta;
    search_codes_next   = search_codes;
    search_counts_next  = search_counts;
    count_ok_next       = count_ok;
    count_start         = 1'b0;
    count_length        = 2'd0;
    trim_start          = 1'b0;
    table_write         = 1'b0;

    // a window opens two cycles after the settle, so that it holds the phase edges of the
    // count cycles and its done falls in the step's last cycle
    case (current)
      SEARCH:  count_length = 2'd0;
      PAIR:    count_length = 2'd1;
      ACQUIRE: count_length = 2'd0;
      LOCKED:  count_length = 2'd0;
      default: count_length = 2'd2;
    endcase
    if ((current == SEARCH || current == PAIR || current == TRIM || (current == TABLE && !table_done))
        && !waiting && cycle == settle + 9'd2) begin
      count_start  = 1'b1;
      waiting_next = 1'b1;
    end
    if (measured) waiting_next = 1'b0;

    // the trim code reaches TRIM in the tenth cycle of release, while the detector is still off
    if (trim_done && current == RELEASE) begin
      trim_next           = trim_code;
      trim_saturated_next = trim_code_saturated;
    end

    // manual band and trim
    if (manual_run && (current == RELEASE || current == ACQUIRE || current == LOCKED)) begin
      band_next = manual_band;
      trim_next = manual_trim;
    end

    case (current)
      IDLE:
        if (enable && run) begin
          current_next    = START;
          cycle_next      = '0;
          band_next       = 4'd8;
          cal_fail_next   = 1'b0;
          retried_next    = 1'b0;
          retry_used_next = 1'b0;
        end

      START:
        if (cycle == START_CYCLES - 1'b1) current_next = SEARCH;

      SEARCH:
        if (measured) begin
          search_codes_next[4*trial+:4]  = band;
          search_counts_next[9*trial+:9] = count[8:0];
          if (count >= GOAL_32) low_next = middle;
          else high_next = middle - 1'b1;
          cycle_next = '0;
          if (trial == 2'd3) begin
            if (low_after == 4'd15) begin
              current_next = TRIM;
              band_next    = 4'd15;
              second_next  = 1'b0;
            end else begin
              current_next = PAIR;
              band_next    = low_after;
              second_next  = 1'b0;
            end
          end else begin
            trial_next = trial + 1'b1;
            band_next  = 4'((5'(low_next) + 5'(high_next) + 5'd1) >> 1);
          end
        end

      PAIR:
        if (measured) begin
          cycle_next = '0;
          if (!second) begin
            first_count_next = count;
            second_next      = 1'b1;
            band_next        = low + 1'b1;
          end else begin
            // code 0 below the goal is kept as the end of the bank, as the model does
            current_next = TRIM;
            second_next  = 1'b0;
            if (low == 4'd0 && first_count < GOAL_128) band_next = 4'd0;
            else band_next = (above <= below) ? low : low + 1'b1;
          end
        end

      TRIM:
        if (measured) begin
          cycle_next = '0;
          if (!second) begin
            first_count_next = count;
            second_next      = 1'b1;
          end else begin
            delta_next  = count - first_count;
            second_next = 1'b0;
            if ((band == 4'd0 && count < GOAL_256) || (band == 4'd15 && first_count > GOAL_256)) begin
              current_next  = FAILED;
              cal_fail_next = 1'b1;
            end else begin
              current_next = RELEASE;
              trim_start   = 1'b1;
            end
          end
        end

      RELEASE:
        if (cycle == RELEASE_CYCLES - 1'b1) begin
          current_next  = ACQUIRE;
          cycle_next    = '0;
          count_ok_next = 1'b0;
        end

      ACQUIRE: begin
        if (cycle == '0 || measured) begin
          count_start  = 1'b1;
          waiting_next = 1'b1;
        end
        if (measured) count_ok_next = near_goal;
        if (clean >= CLEAN_CYCLES && count_ok) begin
          current_next    = LOCKED;
          retry_used_next = 1'b0;
        end else if (cycle == ACQUIRE_CYCLES - 1'b1) begin
          if (retry_used) begin
            current_next  = FAILED;
            cal_fail_next = 1'b1;
            waiting_next  = 1'b0;
          end else begin
            current_next    = SEARCH;
            retry_used_next = 1'b1;
            retried_next    = 1'b1;
          end
        end
      end

      LOCKED:
        if (flag_count >= LOSS_FLAGS || (measured && off_goal) || test) current_next = SEARCH;
        else if (measured) begin
          count_start  = 1'b1;
          waiting_next = 1'b1;
        end

      TABLE:
        if (!test) current_next = SEARCH;
        else if (measured) begin
          table_write = 1'b1;
          cycle_next  = '0;
          if (table_band == 4'd15) table_done_next = 1'b1;
          else begin
            table_band_next = table_band + 1'b1;
            band_next       = table_band + 1'b1;
          end
        end

      FAILED: ;

      default: current_next = IDLE;
    endcase

    // every way into calibration goes through the band table, manual bands or the search
    if ((current_next == SEARCH && current != SEARCH) || (recalibrate && current != IDLE && current != START)) begin
      cycle_next      = '0;
      waiting_next    = 1'b0;
      manual_run_next = manual;
      if (test) begin
        current_next    = TABLE;
        table_band_next = '0;
        table_done_next = 1'b0;
        band_next       = '0;
      end else if (manual) begin
        current_next = RELEASE;
        band_next    = manual_band;
        trim_next    = manual_trim;
      end else begin
        current_next = SEARCH;
        trial_next   = '0;
        low_next     = '0;
        high_next    = 4'd15;
        band_next    = 4'd8;
      end
    end

    if (recalibrate) begin
      cal_fail_next   = 1'b0;
      retry_used_next = 1'b0;
      retried_next    = 1'b0;
    end

    if (!enable || !run) begin
      current_next = IDLE;
      waiting_next = 1'b0;
    end
    if (!enable) cal_fail_next = 1'b0;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      current        <= IDLE;
      cycle          <= '0;
      waiting        <= 1'b0;
      trial          <= '0;
      low            <= '0;
      high           <= 4'd15;
      second         <= 1'b0;
      first_count    <= '0;
      band           <= 4'd8;
      trim           <= 3'd3;
      manual_run     <= 1'b0;
      retry_used     <= 1'b0;
      retried        <= 1'b0;
      cal_fail       <= 1'b0;
      trim_saturated <= 1'b0;
      table_done     <= 1'b0;
      table_band     <= '0;
      delta          <= '0;
      search_codes   <= '0;
      search_counts  <= '0;
      count_ok       <= 1'b0;
      osc_en         <= 1'b0;
      start_step     <= 1'b0;
      pfd_en         <= 1'b0;
      pump_en        <= 1'b0;
      sel            <= 2'b00;
      hold           <= 1'b0;
      lock           <= 1'b0;
    end else begin
      current        <= current_next;
      cycle          <= cycle_next;
      waiting        <= waiting_next;
      trial          <= trial_next;
      low            <= low_next;
      high           <= high_next;
      second         <= second_next;
      first_count    <= first_count_next;
      band           <= band_next;
      trim           <= trim_next;
      manual_run     <= manual_run_next;
      retry_used     <= retry_used_next;
      retried        <= retried_next;
      cal_fail       <= cal_fail_next;
      trim_saturated <= trim_saturated_next;
      table_done     <= table_done_next;
      table_band     <= table_band_next;
      delta          <= delta_next;
      search_codes   <= search_codes_next;
      search_counts  <= search_counts_next;
      count_ok       <= count_ok_next;

      // outputs decoded from the next state, so that none of them glitches
      osc_en     <= current_next != IDLE;
      start_step <= current_next == START;
      pfd_en     <= current_next == ACQUIRE || current_next == LOCKED;
      // the pump starts with release, its currents on dump, so its replica loop settles under the hold
      pump_en    <= current_next == RELEASE || current_next == ACQUIRE || current_next == LOCKED;
      hold       <= current_next != IDLE && current_next != ACQUIRE && current_next != LOCKED;
      lock       <= current_next == LOCKED;
      if (current_next == TRIM) sel <= second_next ? 2'b10 : 2'b01;
      else sel <= 2'b00;
    end

  // phase window flags, clean run and sliding count
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      clean        <= '0;
      flag_history <= '0;
      flag_count   <= '0;
    end else begin
      flag_history <= {flag_history[62:0], lockwin};
      flag_count   <= flag_count + 7'(lockwin) - 7'(flag_history[63]);
      if (lockwin || current != ACQUIRE) clean <= '0;
      else if (clean < CLEAN_CYCLES) clean <= clean + 1'b1;
    end

  assign state = current;
endmodule
