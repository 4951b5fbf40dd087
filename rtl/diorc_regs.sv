module diorc_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [2:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,

  // control and setup
  output logic        start,
  output logic        stop,
  output logic        retune,
  output logic        drift_en,
  output logic        override,
  output logic [3:0]  n1,
  output logic [1:0]  n2,
  output logic [17:0] least2,
  output logic [17:0] most2,
  output logic [8:0]  under2,
  output logic [8:0]  over2,
  output logic [8:0]  start2,
  output logic [7:0]  manual_band1,
  output logic [7:0]  manual_band2,
  output logic [1:0]  manual_range1,
  output logic [1:0]  manual_range2,
  output logic [4:0]  window,
  output logic [2:0]  need,

  // status sources
  input  logic [3:0]  state,
  input  logic        busy,
  input  logic        lock1,
  input  logic        lock2,
  input  logic        locked,
  input  logic        cal_fail,
  input  logic        band_limit,
  input  logic        lost_event,
  input  logic [7:0]  band1,
  input  logic [7:0]  band2,
  input  logic [1:0]  range1,
  input  logic [1:0]  range2
);

  localparam logic [2:0] CTRL    = 3'd0;
  localparam logic [2:0] CHANNEL = 3'd1;
  localparam logic [2:0] BAND1   = 3'd2;
  localparam logic [2:0] BAND2   = 3'd3;
  localparam logic [2:0] STATUS  = 3'd4;
  localparam logic [2:0] LOCKCFG = 3'd5;
  localparam logic [2:0] RANGE   = 3'd6;

  localparam int CHANNELS = 10;
  localparam logic [3:0] CHANNEL_RESET = 4'd5;
  localparam logic [7:0] BAND_RESET = 8'd128;
  localparam logic [1:0] RANGE_RESET = 2'd2;
  localparam logic [4:0] WINDOW_RESET = 5'd16;
  localparam logic [2:0] NEED_RESET = 3'd3;
  localparam int K_BASE = 75;
  localparam int N1_BASE = 16;
  localparam int N2_BASE = 2;
  localparam int TARGET1 = 192;

  logic [3:0] channel;
  logic enable, refused, lost;
  logic write_ctrl, write_channel, write_lockcfg, write_status;
  logic channel_ok, lockcfg_ok;

  assign write_ctrl    = we && addr == CTRL;
  assign write_channel = we && addr == CHANNEL;
  assign write_lockcfg = we && addr == LOCKCFG;
  assign write_status  = we && addr == STATUS;

  assign channel_ok = wdata[7:0] < CHANNELS;
  assign lockcfg_ok = wdata[4:0] != '0 && wdata[7:5] != '0;

  assign start  = write_ctrl && wdata[1] && wdata[0];
  assign stop   = write_ctrl && !wdata[0];
  assign retune = write_channel && channel_ok;

  // N1 and N2 of channel k = 75 + index, where 3 N1 - 2 N2 = k
  function automatic logic [9:0] plan(input logic [3:0] index);
    case (index)
      4'd0:    return {5'd27, 5'd3};
      4'd1:    return {5'd28, 5'd4};
      4'd2:    return {5'd27, 5'd2};
      4'd3:    return {5'd28, 5'd3};
      4'd4:    return {5'd29, 5'd4};
      4'd5:    return {5'd28, 5'd2};
      4'd6:    return {5'd29, 5'd3};
      4'd7:    return {5'd30, 5'd4};
      4'd8:    return {5'd29, 5'd2};
      default: return {5'd30, 5'd3};
    endcase
  endfunction

  function automatic logic [5:0] divisors(input logic [3:0] index);
    logic [9:0] entry;
    entry = plan(index);
    return {4'(entry[9:5] - N1_BASE), 2'(entry[4:0] - N2_BASE)};
  endfunction

  // Ring 2's target in ring 1's counts is T1 f2 / f1 = T1 k / (3 N1). Its square rounded up and down and itself
  // rounded up and down are constants of the channel, so that the range pick multiplies counts only. 7/8 of it,
  // rounded down, sets where ring 2's walk starts.
  function automatic logic [62:0] bounds(input logic [3:0] index);
    int aim, divide, square, divide_square;
    aim = TARGET1 / 3 * (K_BASE + int'(index));
    divide = int'(plan(index) >> 5);
    square = aim * aim;
    divide_square = divide * divide;
    return {18'((square + divide_square - 1) / divide_square), 18'(square / divide_square),
            9'((aim + divide - 1) / divide), 9'(aim / divide), 9'(aim * 7 / 8 / divide)};
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b0;
      drift_en      <= 1'b0;
      override      <= 1'b0;
      channel       <= CHANNEL_RESET;
      {n1, n2}      <= divisors(CHANNEL_RESET);
      manual_band1  <= BAND_RESET;
      manual_band2  <= BAND_RESET;
      manual_range1 <= RANGE_RESET;
      manual_range2 <= RANGE_RESET;
      window        <= WINDOW_RESET;
      need          <= NEED_RESET;
      refused       <= 1'b0;
      lost          <= 1'b0;
    end else begin
      if (write_ctrl) begin
        enable   <= wdata[0];
        drift_en <= wdata[2];
        override <= wdata[3];
      end

      if (retune) begin
        channel <= wdata[3:0];
        {n1, n2} <= divisors(wdata[3:0]);
      end

      if (we && addr == BAND1) manual_band1 <= wdata[7:0];
      if (we && addr == BAND2) manual_band2 <= wdata[7:0];
      if (we && addr == RANGE) begin
        manual_range1 <= wdata[1:0];
        manual_range2 <= wdata[3:2];
      end

      if (write_lockcfg && lockcfg_ok) begin
        window <= wdata[4:0];
        need   <= wdata[7:5];
      end

      if ((write_channel && !channel_ok) || (write_lockcfg && !lockcfg_ok)) refused <= 1'b1;
      else if (write_status) refused <= 1'b0;

      // a loss on the edge of a STATUS write stays set
      if (lost_event) lost <= 1'b1;
      else if (write_status || start) lost <= 1'b0;
    end
  end

  logic [62:0] limits [CHANNELS];

  for (genvar index = 0; index < CHANNELS; index++) begin : limit
    localparam logic [62:0] LIMITS = bounds(4'(index));
    assign limits[index] = LIMITS;
  end

  assign {least2, most2, under2, over2, start2} = channel < CHANNELS ? limits[channel] : '0;

  always_comb begin
    rdata = '0;
    case (addr)
      CTRL:    rdata[3:0] = {override, drift_en, 1'b0, enable};
      CHANNEL: rdata[3:0] = channel;
      BAND1:   rdata[7:0] = band1;
      BAND2:   rdata[7:0] = band2;
      STATUS:  rdata[11:0] = {state, lost, refused, busy, band_limit, cal_fail, locked, lock2, lock1};
      LOCKCFG: rdata[7:0] = {need, window};
      RANGE:   rdata[3:0] = {range2, range1};
      default: rdata = '0;
    endcase
  end

endmodule
