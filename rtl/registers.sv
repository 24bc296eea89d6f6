module registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  address,
    // the map has no writable field above bit 7, but the bus keeps its full width
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0] write_data,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic        write_enable,
    output logic [15:0] read_data,
    output logic        run,
    output logic        test,
    output logic        manual,
    output logic        recalibrate,
    output logic [3:0]  manual_band,
    output logic [2:0]  manual_trim,
    output logic [7:0]  target,
    input  logic        lock,
    input  logic        cal_fail,
    input  logic        trim_saturated,
    input  logic        table_done,
    input  logic        retried,
    input  logic [3:0]  state,
    input  logic [3:0]  band,
    input  logic [2:0]  trim,
    input  logic [15:0] count,
    input  logic [15:0] delta,
    input  logic [15:0] search_codes,
    input  logic        table_write,
    input  logic [3:0]  table_band,
    input  logic [15:0] table_count
);
  localparam logic [3:0] CTRL = 4'd0;
  localparam logic [3:0] STATUS = 4'd1;
  localparam logic [3:0] BAND = 4'd2;
  localparam logic [3:0] TRIM = 4'd3;
  localparam logic [3:0] COUNT = 4'd4;
  localparam logic [3:0] TABLE_INDEX = 4'd5;
  localparam logic [3:0] TABLE_DATA = 4'd6;
  localparam logic [3:0] TARGET = 4'd7;
  localparam logic [3:0] DELTA = 4'd8;
  localparam logic [3:0] SEARCH = 4'd9;

  logic [3:0]  table_index;
  logic [15:0] band_table [16];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run         <= 1'b1;
      test        <= 1'b0;
      manual      <= 1'b0;
      recalibrate <= 1'b0;
      manual_band <= 4'd8;
      manual_trim <= 3'd3;
      table_index <= '0;
      target      <= 8'd63;
    end else begin
      recalibrate <= write_enable && address == CTRL && write_data[2];
      if (write_enable)
        case (address)
          CTRL: begin
            run    <= write_data[0];
            test   <= write_data[1];
            manual <= write_data[3];
          end
          BAND:        manual_band <= write_data[3:0];
          TRIM:        manual_trim <= write_data[2:0];
          TABLE_INDEX: table_index <= write_data[3:0];
          TARGET:      target <= write_data[7:0];
          default: ;
        endcase
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) for (int k = 0; k < 16; k++) band_table[k] <= '0;
    else if (table_write) band_table[table_band] <= table_count;

  always_comb
    case (address)
      CTRL:        read_data = {12'd0, manual, 1'b0, test, run};
      STATUS:      read_data = {4'd0, state, 3'd0, retried, table_done, trim_saturated, cal_fail, lock};
      BAND:        read_data = {12'd0, band};
      TRIM:        read_data = {13'd0, trim};
      COUNT:       read_data = count;
      TABLE_INDEX: read_data = {12'd0, table_index};
      TABLE_DATA:  read_data = band_table[table_index];
      TARGET:      read_data = {8'd0, target};
      DELTA:       read_data = delta;
      SEARCH:      read_data = search_codes;
      default:     read_data = '0;
    endcase
endmodule
