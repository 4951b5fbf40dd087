`timescale 1ns / 1ps

module smoke_test;

  logic        clk = 1'b0, rst_n = 1'b0;
  logic [2:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic        we = 1'b0;
  logic [15:0] rdata;
  logic        tog1 = 1'b0, tog2 = 1'b0, hi1 = 1'b0, lo1 = 1'b0, hi2 = 1'b0, lo2 = 1'b0;
  logic        en_bias, en_ring, fast, en_cp1, en_cp2, preset1, preset2, rst_div, clr1, clr2, locked;
  logic [3:0]  n1;
  logic [1:0]  n2, range1, range2;
  logic [7:0]  band1, band2;

  diorc_ctrl dut (.*);

  always #15.625 clk = ~clk;

  int cycle = 0;
  int errors = 0;
  always @(posedge clk) cycle <= cycle + 1;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      errors++;
      $display("FAIL at cycle %0d: %s", cycle, what);
    end
  endtask

  // Plant: each divider's edges come from a phase accumulator stepped every cycle, so that any window of a whole
  // period holds exactly its rate. Ring 1 gives rate1 edges in 384 cycles and divn2 rate2 in 96.
  bit dead = 1'b0;
  int slip = 0;
  int acc1 = 0, acc2 = 0, rate1, rate2, ring2;

  function automatic int ring(input int range, input int code);
    return dead ? 0 : 100 + 28 * range + code * 3 / 8;
  endfunction

  always @(posedge clk) begin
    #2;
    ring2 = ring(range2, band2);
    if (rst_div || !en_ring) begin
      rate1 = 0;
      rate2 = 0;
    end else begin
      rate1 = clr1 ? ring(range1, band1) : 192 + slip;
      // divn2 counts f1 - f2, ring 2 expressed in ring 1's counts
      rate2 = clr2 ? (16 + n1) * (ring2 > 192 ? ring2 - 192 : 192 - ring2) / (4 * (2 + n2)) : 32;
    end
    // at most one toggle a cycle
    if (rate2 > 96) rate2 = 96;
    acc1 += rate1;
    if (acc1 >= 384) begin acc1 -= 384; tog1 = ~tog1; end
    acc2 += rate2;
    if (acc2 >= 96) begin acc2 -= 96; tog2 = ~tog2; end
  end

  task automatic write(input logic [2:0] where, input logic [15:0] value);
    @(negedge clk);
    addr = where;
    wdata = value;
    we = 1'b1;
    @(negedge clk);
    we = 1'b0;
    addr = 3'd4;
  endtask

  // registers a read, addresses 0 to 7
  logic [15:0] regs [8];
  task automatic read_all;
    for (int where = 0; where < 8; where++) begin
      addr = where;
      #0.1 regs[where] = rdata;
    end
    addr = 3'd4;
  endtask

  // state trace: the state and the cycle it was entered
  int trace_state[$], trace_cycle[$];
  logic [3:0] last_state = '0;
  always @(posedge clk) begin
    #1;
    if (dut.seq.state != last_state) begin
      trace_state.push_back(dut.seq.state);
      trace_cycle.push_back(cycle);
      last_state = dut.seq.state;
    end
  end

  int begin_cycle;
  int refused_values[3] = '{10, 84, 255};
  int expected_state[$] = '{1, 2, 3, 4, 5, 6, 7};
  int expected_delay[$] = '{0, 448, 448 + 8 * 416, 448 + 24 * 416, 448 + 24 * 416 + 3 * 96,
                            448 + 24 * 416 + 3 * 96 + 13 * 128, 448 + 24 * 416 + 6 * 96 + 13 * 128};

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);

    // reset values
    read_all;
    check(regs[0] == 16'h0 && regs[1] == 16'd5 && regs[2] == 16'd128 && regs[3] == 16'd128, "reset registers");
    read_all;
    check(regs[4] == 16'h0 && regs[5] == 16'h70 && regs[6] == 16'ha && regs[7] == 16'h0, "reset status");
    check(n1 == 4'd12 && n2 == 2'd0 && clr1 && clr2 && rst_div && !en_bias && !locked, "reset outputs");

    // refused writes
    foreach (refused_values[i]) begin
      write(1, 16'(refused_values[i]));
      read_all;
      check(regs[1] == 16'd5 && regs[4][6], $sformatf("CHANNEL %0d refused", refused_values[i]));
      write(4, 16'h0);
      read_all;
      check(!regs[4][6], "STATUS write clears refused");
    end
    write(5, 16'h0010);
    read_all;
    check(regs[5] == 16'h70 && regs[4][6], "LOCKCFG with a zero count refused");
    write(4, 16'h0);

    // search and lock at channel 5 (k = 80, N1 = 28, N2 = 2), expected codes worked out by hand:
    // ring 1 counts 100 + 28 r + 3 c / 8, so range 2 holds T1 = 192 farthest inside (min(192/156, 251/192))
    // and the last code with a count of at most 192 is 98. Ring 2's target in ring 1's counts is 64 * 80 / 28
    // = 182.9, which range 1 holds farthest inside (min(182.9/128, 223/182.9)), and the last code of range 1
    // counting at most 7/8 of it, 160, is p2 = 87. divn2 then counts 28 (192 - x) / 8, above 32 from 87 up in steps
    // of 8 to 143 (x = 181, count 38) and 28 at 151 (x = 184), so the walk goes on by one from 144 and keeps 147
    // (x = 183, count 31), its thirteenth code.
    write(0, 16'h3);
    begin_cycle = cycle;
    wait (locked);
    repeat (2) @(negedge clk);
    check(trace_state.size() == expected_state.size(), $sformatf("%0d state changes", trace_state.size()));
    foreach (expected_state[i])
      check(trace_state[i] == expected_state[i] && trace_cycle[i] - begin_cycle == expected_delay[i],
            $sformatf("state %0d entered at %0d, expected %0d at %0d", trace_state[i], trace_cycle[i] - begin_cycle,
                      expected_state[i], expected_delay[i]));
    check(range1 == 2 && band1 == 98 && range2 == 1 && band2 == 147,
          $sformatf("codes %0d/%0d and %0d/%0d", range1, band1, range2, band2));
    read_all;
    check(regs[4] == 16'h0707 && !fast && !clr2 && en_cp2 && !preset1, "LOCKED status and outputs");

    // drift: hi1 held moves band 1 up 258 edges later (two synchroniser flops and 256 cycles)
    write(0, 16'h5);
    @(posedge clk);
    #3 hi1 = 1'b1;
    begin_cycle = cycle;
    wait (band1 == 99);
    check(cycle - begin_cycle == 258, $sformatf("drift step after %0d cycles", cycle - begin_cycle));
    #3 hi1 = 1'b0;

    // lock detection: 48.5 edges a window alternate moves of 0 and 1 and keep lock, 49 lose it on the second
    // window and 50 on the first
    slip = 2;
    repeat (8 * 96) @(negedge clk);
    read_all;
    check(locked && !regs[4][7], "lock kept through alternate moves of one");

    // a wobble of one edge each way in turn, as a band step's transient gives, keeps lock: ring 1 runs one edge
    // fast over a whole window of its detector and one edge slow over the next
    slip = 0;
    repeat (4 * 96) @(negedge clk);
    check(locked, "lock held before the wobble");
    @(negedge clk);
    while (!dut.detector1.done) @(negedge clk);
    @(posedge clk);
    repeat (4) begin
      slip = 4;
      repeat (96) @(posedge clk);
      slip = -4;
      repeat (96) @(posedge clk);
    end
    slip = 0;
    repeat (2 * 96) @(negedge clk);
    read_all;
    check(locked && !regs[4][7], "lock kept through moves of one each way in turn");
    slip = 4;
    begin_cycle = cycle;
    wait (!locked);
    read_all;
    check(cycle - begin_cycle <= 2 * 96 + 4 && cycle - begin_cycle > 96 && regs[4][7] && !regs[4][0],
          $sformatf("loss of lock on two moves of one after %0d cycles", cycle - begin_cycle));
    slip = 0;
    wait (locked);
    write(4, 16'h0);
    slip = 8;
    begin_cycle = cycle;
    wait (!locked);
    read_all;
    check(cycle - begin_cycle <= 96 + 4 && regs[4][7], $sformatf("loss of lock on a move of two after %0d cycles",
                                                               cycle - begin_cycle));
    slip = 0;
    wait (locked);

    // a channel write in lock goes back to RANGE1
    write(1, 16'd9);
    check(dut.seq.state == 2 && n1 == 4'd14 && n2 == 2'd1, "CHANNEL 9 restarts RANGE1");

    // no range holds a dead ring 1: FAIL after RANGE1, codes left on the ports
    dead = 1'b1;
    write(0, 16'h3);
    begin_cycle = cycle;
    wait (dut.seq.state == 8);
    check(cycle - begin_cycle == 448 + 8 * 416, $sformatf("FAIL after %0d cycles", cycle - begin_cycle));
    @(negedge clk);
    read_all;
    check(regs[4][3] && !regs[4][7] && !en_ring && preset1 && rst_div && range1 == 3 && band1 == 255, "FAIL outputs");

    // override: POWER goes to CLOSE1 with the written codes, and the tracker stops at code 0
    dead = 1'b0;
    write(1, 16'd5);
    write(2, 16'd98);
    write(3, 16'd0);
    write(6, 16'h6);
    write(0, 16'hb);
    read_all;
    check(!regs[4][3], "start clears cal_fail");
    wait (dut.seq.state == 4);
    @(negedge clk);
    check(range1 == 2 && band1 == 98 && range2 == 1 && band2 == 0, "override codes");
    wait (locked);
    check(dut.seq.state == 7, "override locks");
    write(0, 16'h5);
    #3 lo2 = 1'b1;
    repeat (260) @(negedge clk);
    read_all;
    check(regs[4][4] && band2 == 0 && locked, "band_limit at code 0");
    lo2 = 1'b0;

    // clear of enable
    write(0, 16'h0);
    check(dut.seq.state == 0 && rst_div && !en_bias && !locked, "IDLE after enable cleared");

    if (errors == 0) $display("smoke: pass");
    else $display("smoke: %0d failures", errors);
    $finish;
  end

  initial begin
    #2ms;
    $display("smoke: time-out");
    $finish;
  end

endmodule
