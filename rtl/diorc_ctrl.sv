module diorc_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [2:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,
  input  logic        tog1,
  input  logic        tog2,
  input  logic        hi1,
  input  logic        lo1,
  input  logic        hi2,
  input  logic        lo2,
  output logic        en_bias,
  output logic        en_ring,
  output logic        fast,
  output logic        en_cp1,
  output logic        en_cp2,
  output logic        preset1,
  output logic        preset2,
  output logic        rst_div,
  output logic        clr1,
  output logic        clr2,
  output logic [3:0]  n1,
  output logic [1:0]  n2,
  output logic [1:0]  range1,
  output logic [1:0]  range2,
  output logic [7:0]  band1,
  output logic [7:0]  band2,
  output logic        locked
);

  logic       pulse1, pulse2;
  logic [1:0] edges2;
  logic [3:0] monitor;
  logic       start, stop, retune, drift_en, override;
  logic [17:0] least2, most2;
  logic [8:0] under2, over2, start2;
  logic [7:0] manual_band1, manual_band2;
  logic [1:0] manual_range1, manual_range2;
  logic [4:0] window;
  logic [2:0] need;
  logic [3:0] state;
  logic       busy, cal_fail, band_limit;
  logic       run1, run2, tracking;
  logic       lock1, lock2, done1, done2, hold1, hold2, lost1, lost2;
  logic       raise1, lower1, raise2, lower2;

  diorc_toggle toggle1 (.clk, .rst_n, .tog(tog1), .pulse(pulse1), .edges());
  diorc_toggle toggle2 (.clk, .rst_n, .tog(tog2), .pulse(pulse2), .edges(edges2));
  diorc_sync monitors (.clk, .rst_n, .in({hi1, lo1, hi2, lo2}), .out(monitor));

  diorc_regs regs (
    .clk, .rst_n, .addr, .wdata, .we, .rdata,
    .start, .stop, .retune, .drift_en, .override, .n1, .n2, .least2, .most2, .under2, .over2, .start2,
    .manual_band1, .manual_band2, .manual_range1, .manual_range2, .window, .need,
    .state, .busy, .lock1, .lock2, .locked, .cal_fail, .band_limit, .lost_event(lost1 || lost2),
    .band1, .band2, .range1, .range2
  );

  diorc_seq seq (
    .clk, .rst_n,
    .start, .start_override(wdata[3]), .stop, .retune, .track(drift_en && !override),
    .least2, .most2, .under2, .over2, .start2,
    .manual_band1, .manual_band2, .manual_range1, .manual_range2,
    .pulse1, .edges2, .done1, .hold1, .done2, .hold2, .raise1, .lower1, .raise2, .lower2,
    .run1, .run2, .tracking,
    .state, .busy, .cal_fail, .band_limit,
    .en_bias, .en_ring, .fast, .en_cp1, .en_cp2, .preset1, .preset2, .rst_div, .clr1, .clr2,
    .range1, .range2, .band1, .band2, .locked
  );

  diorc_lock #(.RATIO(2)) detector1 (
    .clk, .rst_n, .run(run1), .pulse(pulse1), .window, .need, .lock(lock1), .done(done1), .hold(hold1), .lost(lost1)
  );

  diorc_lock #(.RATIO(3)) detector2 (
    .clk, .rst_n, .run(run2), .pulse(pulse2), .window, .need, .lock(lock2), .done(done2), .hold(hold2), .lost(lost2)
  );

  diorc_track tracker1 (.clk, .rst_n, .run(tracking), .hi(monitor[3]), .lo(monitor[2]), .raise(raise1), .lower(lower1));
  diorc_track tracker2 (.clk, .rst_n, .run(tracking), .hi(monitor[1]), .lo(monitor[0]), .raise(raise2), .lower(lower2));

endmodule
