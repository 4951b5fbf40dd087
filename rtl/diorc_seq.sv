module diorc_seq (
  input  logic       clk,
  input  logic       rst_n,

  // register events and setup
  input  logic       start,
  input  logic       start_override,
  input  logic       stop,
  input  logic       retune,
  input  logic       track,
  input  logic [17:0] least2,
  input  logic [17:0] most2,
  input  logic [8:0] under2,
  input  logic [8:0] over2,
  input  logic [8:0] start2,
  input  logic [7:0] manual_band1,
  input  logic [7:0] manual_band2,
  input  logic [1:0] manual_range1,
  input  logic [1:0] manual_range2,

  // divider edges, detectors and trackers
  input  logic       pulse1,
  input  logic [1:0] edges2,
  input  logic       done1,
  input  logic       hold1,
  input  logic       done2,
  input  logic       hold2,
  input  logic       raise1,
  input  logic       lower1,
  input  logic       raise2,
  input  logic       lower2,
  output logic       run1,
  output logic       run2,
  output logic       tracking,

  output logic [3:0] state,
  output logic       busy,
  output logic       cal_fail,
  output logic       band_limit,
  output logic       en_bias,
  output logic       en_ring,
  output logic       fast,
  output logic       en_cp1,
  output logic       en_cp2,
  output logic       preset1,
  output logic       preset2,
  output logic       rst_div,
  output logic       clr1,
  output logic       clr2,
  output logic [1:0] range1,
  output logic [1:0] range2,
  output logic [7:0] band1,
  output logic [7:0] band2,
  output logic       locked
);

  localparam logic [3:0] IDLE    = 4'd0;
  localparam logic [3:0] POWER   = 4'd1;
  localparam logic [3:0] RANGE1  = 4'd2;
  localparam logic [3:0] BAND1   = 4'd3;
  localparam logic [3:0] CLOSE1  = 4'd4;
  localparam logic [3:0] SEARCH2 = 4'd5;
  localparam logic [3:0] CLOSE2  = 4'd6;
  localparam logic [3:0] LOCKED  = 4'd7;
  localparam logic [3:0] FAIL    = 4'd8;

  localparam int HOLD = 448;
  localparam int SETTLE = 32;
  localparam int GATE1 = 384;
  localparam int TARGET1 = 192;
  localparam int TOLERANCE1 = 2;
  localparam int GATE2 = 96;
  localparam int TARGET2 = 32;
  localparam int TOLERANCE2 = 4;
  localparam int STEP = 8;
  localparam logic [3:0] FIRST = 4'd0;
  localparam logic [3:0] UP    = 4'd1;
  localparam logic [3:0] DOWN  = 4'd2;
  localparam logic [3:0] FINE  = 4'd3;
  localparam int WINDOWS = 64;
  localparam int RANGES = 4;
  localparam int BITS = 8;
  localparam logic [1:0] RANGE_RESET = 2'd2;
  localparam logic [7:0] TOP = 8'd255;
  localparam logic [7:0] MIDDLE = 8'd128;

  // {en_bias, en_ring, fast, en_cp1, en_cp2, preset1, clr1, preset2, clr2, rst_div, busy}
  function automatic logic [10:0] drive(input logic [3:0] s);
    case (s)
      POWER:           return 11'b111_11_11_11_1_1;
      RANGE1, BAND1:   return 11'b110_11_11_11_0_1;
      CLOSE1, SEARCH2: return 11'b110_11_00_11_0_1;
      CLOSE2:          return 11'b110_11_00_00_0_1;
      LOCKED:          return 11'b110_11_00_00_0_0;
      FAIL:            return 11'b100_11_11_11_1_0;
      default:         return 11'b000_00_01_01_1_0;
    endcase
  endfunction

  function automatic logic near(input logic [8:0] value, input int target, input int tolerance);
    return value >= target - tolerance && value <= target + tolerance;
  endfunction

  function automatic logic [7:0] below(input logic [7:0] code, input int offset);
    return code < offset ? '0 : 8'(code - offset);
  endfunction

  function automatic logic [7:0] above(input logic [7:0] code, input int offset);
    return 9'(code) + 9'(offset) > 9'(TOP) ? TOP : 8'(code + offset);
  endfunction

  logic [8:0] timer, count, held;
  logic [3:0] index;
  logic       manual;
  logic [7:0] saved1, predicted2, floor2;
  logic       moved_up, moved_down;

  // best range so far of each ring: the range, its margin's side and count, and whether the margin is above 1
  logic [1:0] choice1, choice2;
  logic       slow1, slow2, above1, above2;
  logic [8:0] mark1, mark2, base1;

  logic [3:0] state_next;
  logic [8:0] timer_next, count_next, held_next;
  logic [3:0] index_next;
  logic       manual_next;
  logic [7:0] saved1_next, predicted2_next, floor2_next;
  logic       moved_up_next, moved_down_next;
  logic [1:0] choice1_next, choice2_next;
  logic       slow1_next, slow2_next, above1_next, above2_next;
  logic [8:0] mark1_next, mark2_next, base1_next;
  logic [1:0] range1_next, range2_next;
  logic [7:0] band1_next, band2_next;
  logic       limit;

  // shared measurement counter
  logic       counting, finish, low;
  logic [8:0] total, aim;
  logic [7:0] code;

  assign counting = timer >= SETTLE;
  // divn2 runs free of the reference in SEARCH2, and its edges are counted on both clock edges
  assign total = count + (!counting ? 9'd0 : state == SEARCH2 ? 9'(edges2) : 9'(pulse1));
  always_comb begin
    case (state)
      RANGE1, BAND1: finish = timer == SETTLE + GATE1 - 1;
      SEARCH2:       finish = timer == SETTLE + GATE2 - 1;
      default:       finish = 1'b0;
    endcase
  end

  // range picks, evaluated at the end of each code 255 count
  logic       new_slow1, new_slow2, better1, better2, new_above1, new_above2;
  logic [8:0] new_mark1, new_mark2;
  logic [17:0] span;

  assign span = held * total;

  diorc_pick pick1 (
    .low(held), .high(total), .span, .least(18'(TARGET1 * TARGET1)), .most(18'(TARGET1 * TARGET1)),
    .under(9'(TARGET1)), .over(9'(TARGET1)), .first(index == 4'd1), .best_slow(slow1), .best_mark(mark1),
    .slow(new_slow1), .mark(new_mark1), .better(better1), .above(new_above1)
  );

  diorc_pick pick2 (
    .low(held), .high(total), .span, .least(least2), .most(most2), .under(under2), .over(over2),
    .first(index == 4'd1), .best_slow(slow2), .best_mark(mark2),
    .slow(new_slow2), .mark(new_mark2), .better(better2), .above(new_above2)
  );

  always_comb begin
    state_next   = state;
    timer_next   = '0;
    count_next   = '0;
    held_next    = held;
    index_next   = index;
    manual_next  = manual;
    saved1_next  = saved1;
    predicted2_next = predicted2;
    floor2_next  = floor2;
    moved_up_next   = moved_up;
    moved_down_next = moved_down;
    choice1_next = choice1;
    slow1_next   = slow1;
    mark1_next   = mark1;
    above1_next  = above1;
    base1_next   = base1;
    choice2_next = choice2;
    slow2_next   = slow2;
    mark2_next   = mark2;
    above2_next  = above2;
    range1_next  = range1;
    range2_next  = range2;
    band1_next   = band1;
    band2_next   = band2;
    limit        = 1'b0;
    low          = 1'b0;
    code         = band1;
    aim          = index[3] ? 9'(TARGET1) : start2;

    if (stop) begin
      state_next = IDLE;
    end else if (start) begin
      state_next  = POWER;
      manual_next = start_override;
    end else if (retune && state >= RANGE1 && state <= LOCKED) begin
      // in POWER the wait goes on and RANGE1 then counts with the new channel
      state_next  = RANGE1;
      manual_next = 1'b0;
      index_next  = '0;
      range1_next = '0;
      band1_next  = '0;
    end else begin
      case (state)
        POWER: begin
          if (timer != 9'(HOLD - 1)) begin
            timer_next = timer + 1'b1;
          end else if (manual) begin
            state_next  = CLOSE1;
            range1_next = manual_range1;
            range2_next = manual_range2;
            band1_next  = manual_band1;
            band2_next  = manual_band2;
          end else begin
            state_next  = RANGE1;
            index_next  = '0;
            range1_next = '0;
            band1_next  = '0;
          end
        end

        // codes 0 and 255 of each range in turn
        RANGE1: begin
          if (!finish) begin
            timer_next = timer + 1'b1;
            count_next = total;
          end else if (band1 == '0) begin
            held_next  = total;
            band1_next = TOP;
            index_next = index + 1'b1;
          end else begin
            if (better1) begin
              choice1_next = range1;
              slow1_next   = new_slow1;
              mark1_next   = new_mark1;
              above1_next  = new_above1;
              base1_next   = held;
            end
            if (better2) begin
              choice2_next = range1;
              slow2_next   = new_slow2;
              mark2_next   = new_mark2;
              above2_next  = new_above2;
            end
            if (index != 4'(2 * RANGES - 1)) begin
              index_next  = index + 1'b1;
              range1_next = range1 + 1'b1;
              band1_next  = '0;
            end else if (!above1_next) begin
              state_next = FAIL;
            end else begin
              state_next  = BAND1;
              index_next  = 4'(2 * BITS - 1);
              range1_next = choice1_next;
              band1_next  = MIDDLE;
              held_next   = base1_next;
            end
          end
        end

        // Two successive approximations: index 15 to 8 finds ring 1's code against T1, with held keeping the count
        // of the last code kept, and index 7 to 0 the start of ring 2's walk in ring 2's range. A count kept against
        // 7/8 of ring 2's target, c N1 <= 56 k, is c <= start2, because c is a whole number.
        BAND1: begin
          if (!finish) begin
            timer_next = timer + 1'b1;
            count_next = total;
          end else begin
            if (total > aim) code = band1 & ~(8'd1 << index[2:0]);
            else if (index[3]) held_next = total;
            if (index[2:0] != '0) begin
              index_next = index - 1'b1;
              band1_next = code | (8'd1 << index_next[2:0]);
            end else if (index[3] && !near(held_next, TARGET1, TOLERANCE1)) begin
              band1_next = code;
              state_next = FAIL;
            end else if (index[3]) begin
              saved1_next = code;
              index_next  = index - 1'b1;
              range1_next = choice2;
              band1_next  = MIDDLE;
            end else begin
              predicted2_next = code;
              state_next  = CLOSE1;
              range1_next = choice1;
              band1_next  = saved1;
            end
          end
        end

        // timer counts the detector's windows
        CLOSE1: begin
          timer_next = timer;
          if (done1) begin
            if (hold1) begin
              if (manual) begin
                state_next = CLOSE2;
              end else if (!above2) begin
                state_next = FAIL;
              end else begin
                state_next  = SEARCH2;
                index_next  = FIRST;
                moved_up_next   = 1'b0;
                moved_down_next = 1'b0;
                range2_next = choice2;
                band2_next  = predicted2;
              end
            end else if (timer == 9'(WINDOWS - 1)) begin
              state_next = FAIL;
            end else begin
              timer_next = timer + 1'b1;
            end
          end
        end

        // Ring 2's walk: up by STEP while divn2 counts above T2, down by STEP while it counts at most T2, then up
        // by one from the last code above T2 to the first at most T2. A bank that ends short moves ring 2 to the
        // next range from code 0, and never back the other way.
        SEARCH2: begin
          if (!finish) begin
            timer_next = timer + 1'b1;
            count_next = total;
          end else begin
            low = total <= TARGET2;
            if (index == FINE) begin
              if (low) state_next = near(total, TARGET2, TOLERANCE2) ? CLOSE2 : FAIL;
              else if (band2 == TOP) state_next = FAIL;
              else band2_next = band2 + 1'b1;
            end else if (!low) begin
              floor2_next = band2;
              if (index == DOWN) begin
                index_next = FINE;
                band2_next = band2 + 1'b1;
              end else if (band2 != TOP) begin
                index_next = UP;
                band2_next = above(band2, STEP);
              end else if (range2 == 2'(RANGES - 1) || moved_down) begin
                state_next = FAIL;
              end else begin
                index_next    = FIRST;
                moved_up_next = 1'b1;
                range2_next   = range2 + 1'b1;
                band2_next    = '0;
              end
            end else if (index == UP) begin
              index_next = FINE;
              band2_next = floor2 + 1'b1;
            end else if (band2 != '0) begin
              index_next = DOWN;
              band2_next = below(band2, STEP);
            end else if (range2 == '0 || moved_up) begin
              state_next = FAIL;
            end else begin
              index_next      = FIRST;
              moved_down_next = 1'b1;
              range2_next     = range2 - 1'b1;
              band2_next      = '0;
            end
          end
        end

        CLOSE2: begin
          timer_next = timer;
          if (done2) begin
            if (hold2) state_next = LOCKED;
            else if (timer == 9'(WINDOWS - 1)) state_next = FAIL;
            else timer_next = timer + 1'b1;
          end
        end

        LOCKED: begin
          if (raise1 || lower1) begin
            if (raise1 ? band1 == TOP : band1 == '0) limit = 1'b1;
            else band1_next = raise1 ? band1 + 1'b1 : band1 - 1'b1;
          end
          if (raise2 || lower2) begin
            if (raise2 ? band2 == TOP : band2 == '0) limit = 1'b1;
            else band2_next = raise2 ? band2 + 1'b1 : band2 - 1'b1;
          end
        end

        default: ;
      endcase
    end

    if (state_next != state) begin
      timer_next = '0;
      count_next = '0;
    end
  end

  // each detector runs from the edge its loop closes, and is cleared on the edge the sequence leaves
  assign run1 = state_next >= CLOSE1 && state_next <= LOCKED;
  assign run2 = state_next == CLOSE2 || state_next == LOCKED;
  assign tracking = state == LOCKED && track;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      timer      <= '0;
      count      <= '0;
      held       <= '0;
      index      <= '0;
      manual     <= 1'b0;
      saved1     <= '0;
      predicted2 <= '0;
      floor2     <= '0;
      moved_up   <= 1'b0;
      moved_down <= 1'b0;
      choice1    <= '0;
      slow1      <= 1'b0;
      mark1      <= '0;
      above1     <= 1'b0;
      base1      <= '0;
      choice2    <= '0;
      slow2      <= 1'b0;
      mark2      <= '0;
      above2     <= 1'b0;
      range1     <= RANGE_RESET;
      range2     <= RANGE_RESET;
      band1      <= MIDDLE;
      band2      <= MIDDLE;
      cal_fail   <= 1'b0;
      band_limit <= 1'b0;
      locked     <= 1'b0;
      {en_bias, en_ring, fast, en_cp1, en_cp2, preset1, clr1, preset2, clr2, rst_div, busy} <= drive(IDLE);
    end else begin
      state      <= state_next;
      timer      <= timer_next;
      count      <= count_next;
      held       <= held_next;
      index      <= index_next;
      manual     <= manual_next;
      saved1     <= saved1_next;
      predicted2 <= predicted2_next;
      floor2     <= floor2_next;
      moved_up   <= moved_up_next;
      moved_down <= moved_down_next;
      choice1    <= choice1_next;
      slow1      <= slow1_next;
      mark1      <= mark1_next;
      above1     <= above1_next;
      base1      <= base1_next;
      choice2    <= choice2_next;
      slow2      <= slow2_next;
      mark2      <= mark2_next;
      above2     <= above2_next;
      range1     <= range1_next;
      range2     <= range2_next;
      band1      <= band1_next;
      band2      <= band2_next;
      locked     <= run1 && run2 && hold1 && hold2;
      {en_bias, en_ring, fast, en_cp1, en_cp2, preset1, clr1, preset2, clr2, rst_div, busy} <= drive(state_next);

      if (start) cal_fail <= 1'b0;
      else if (state_next == FAIL && state != FAIL) cal_fail <= 1'b1;

      if (start) band_limit <= 1'b0;
      else if (limit) band_limit <= 1'b1;
    end
  end

endmodule
