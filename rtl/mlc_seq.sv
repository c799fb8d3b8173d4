// Start-up sequencer and lock monitor of the clock multiplier.
// A cold start runs bias, band search, Kvco trim, PLL settling and injection alignment, then
// watches the fdiv count and in_window and realigns the injection at intervals. Counts come
// from mlc_counter over windows opened here, and early and in_window arrive synchronised.
// Any failure parks the block in PLL mode at the best code with cal_fail set.
module mlc_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        enable,
  input  logic        mode64,
  input  logic        realign_en,
  input  logic [11:0] k_trim,
  input  logic        early_s,
  input  logic        in_window_s,
  input  logic [15:0] count,
  output logic        gate,
  output logic [2:0]  state,
  output logic [4:0]  band,
  output logic [5:0]  icp,
  output logic [6:0]  inj_dly,
  output logic [1:0]  vforce,
  output logic        cp_req,
  output logic        inj_en,
  output logic        loop_en,
  output logic        bias_en,
  output logic        lock,
  output logic        loss_of_lock_set,
  output logic        cal_fail,
  output logic [1:0]  fail_reason,
  output logic [15:0] last_count,
  output logic [7:0]  dn_sat,
  output logic [6:0]  period
);

  // states
  localparam logic [2:0] S_IDLE = 3'd0, S_BIAS = 3'd1, S_BAND = 3'd2, S_KVCO = 3'd3,
                         S_PLL = 3'd4, S_ALIGN = 3'd5, S_LOCKED = 3'd6, S_FAIL = 3'd7;

  // waits and windows in clk_logic cycles, as in model/calibration.py
  localparam int BIAS_WAIT        = 200;
  localparam int BAND_SETTLE      = 8;
  localparam int BAND_LONG        = 1024;
  localparam int BAND_SHORT       = 256;
  localparam int KVCO_SETTLE_M64  = 672;
  localparam int KVCO_SETTLE_M50  = 528;
  localparam int KVCO_WINDOW_M64  = 3072;
  localparam int KVCO_WINDOW_M50  = 2304;
  localparam int READ_WAIT        = 5;
  localparam int PLL_WAIT_M64     = 1024;
  localparam int PLL_WAIT_M50     = 800;
  localparam int ALIGN_SETTLE     = 16;
  localparam int ALIGN_VOTE       = 15;
  localparam int JUMP_SETTLE      = 48;
  localparam int LOCK_WINDOW      = 256;
  localparam int LOCK_SAMPLES     = 64;
  localparam int MISS_LIMIT       = 8;
  localparam int REALIGN_INTERVAL = 8192;
  localparam int ALIGN_SUBSTEP    = 8;
  localparam int ALIGN_START      = 64;
  localparam int PERIOD_OFFSET    = 4;
  localparam int REALIGN_STEPS    = 12;
  localparam int DN_MIN           = 30;

  localparam logic [1:0] FAIL_REACH = 2'd0, FAIL_DN = 2'd1, FAIL_ALIGN = 2'd2, FAIL_REALIGN = 2'd3;
  localparam logic [1:0] F_OFF = 2'b00, F_LOW = 2'b01, F_MID = 2'b10, F_HIGH = 2'b11;

  logic abort;
  assign abort = start || !enable;

  // count window
  localparam logic [1:0] M_IDLE = 2'd0, M_SETTLE = 2'd1, M_OPEN = 2'd2, M_READ = 2'd3;
  logic [1:0]  meas_phase;
  logic [15:0] meas_timer;
  logic [15:0] meas_settle;
  logic [15:0] meas_window;
  logic        meas_go;
  logic        meas_done;
  logic [15:0] meas_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meas_phase <= M_IDLE;
      meas_timer <= '0;
      meas_done  <= 1'b0;
      meas_count <= '0;
      gate       <= 1'b0;
      last_count <= '0;
    end else begin
      meas_done <= 1'b0;
      if (abort) begin
        meas_phase <= M_IDLE;
        gate       <= 1'b0;
      end else begin
        case (meas_phase)
          M_IDLE:
            if (meas_go) begin
              meas_timer <= meas_settle;
              meas_phase <= M_SETTLE;
            end
          M_SETTLE:
            if (meas_timer == 0) begin
              gate       <= 1'b1;
              meas_timer <= meas_window - 16'd1;
              meas_phase <= M_OPEN;
            end else
              meas_timer <= meas_timer - 16'd1;
          M_OPEN:
            if (meas_timer == 0) begin
              gate       <= 1'b0;
              meas_timer <= 16'(READ_WAIT - 1);
              meas_phase <= M_READ;
            end else
              meas_timer <= meas_timer - 16'd1;
          default:
            if (meas_timer == 0) begin
              meas_done  <= 1'b1;
              meas_count <= count;
              last_count <= count;
              meas_phase <= M_IDLE;
            end else
              meas_timer <= meas_timer - 16'd1;
        endcase
      end
    end
  end

  // inj_dly moves and early votes
  localparam logic [1:0] P_IDLE = 2'd0, P_MOVE = 2'd1, P_SETTLE = 2'd2, P_VOTE = 2'd3;
  logic [1:0]  probe_phase;
  logic [7:0]  probe_timer;
  logic [4:0]  probe_ones;
  logic        probe_go;
  logic [6:0]  probe_goal;
  logic        probe_jump;
  logic [7:0]  probe_settle;
  logic        probe_vote;
  logic        probe_done;
  logic        probe_early;
  logic [6:0]  dly;
  logic        dly_init;

  function automatic logic [6:0] substep(input logic [6:0] from, input logic [6:0] to);
    if (to > from)
      substep = (to - from > 7'(ALIGN_SUBSTEP)) ? from + 7'(ALIGN_SUBSTEP) : to;
    else
      substep = (from - to > 7'(ALIGN_SUBSTEP)) ? from - 7'(ALIGN_SUBSTEP) : to;
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      probe_phase <= P_IDLE;
      probe_timer <= '0;
      probe_ones  <= '0;
      probe_done  <= 1'b0;
      probe_early <= 1'b0;
      dly         <= 7'(ALIGN_START);
    end else begin
      probe_done <= 1'b0;
      if (abort || dly_init) begin
        probe_phase <= P_IDLE;
        dly         <= 7'(ALIGN_START);
      end else begin
        case (probe_phase)
          P_IDLE:
            if (probe_go)
              probe_phase <= P_MOVE;
          P_MOVE: begin
            dly         <= probe_jump ? probe_goal : substep(dly, probe_goal);
            probe_timer <= probe_settle;
            probe_phase <= P_SETTLE;
          end
          P_SETTLE:
            if (probe_timer == 0) begin
              if (dly != probe_goal)
                probe_phase <= P_MOVE;
              else if (probe_vote) begin
                probe_timer <= 8'(ALIGN_VOTE - 1);
                probe_ones  <= '0;
                probe_phase <= P_VOTE;
              end else begin
                probe_done  <= 1'b1;
                probe_phase <= P_IDLE;
              end
            end else
              probe_timer <= probe_timer - 8'd1;
          default: begin
            probe_ones <= probe_ones + 5'(early_s);
            if (probe_timer == 0) begin
              probe_early <= (probe_ones + 5'(early_s)) > 5'(ALIGN_VOTE / 2);
              probe_done  <= 1'b1;
              probe_phase <= P_IDLE;
            end else
              probe_timer <= probe_timer - 8'd1;
          end
        endcase
      end
    end
  end

  assign inj_dly = dly;

  // sequencer
  logic [3:0]  phase;
  logic [15:0] timer;
  logic [2:0]  band_step;
  logic [4:0]  code;
  logic [4:0]  best;
  logic [4:0]  trial;
  logic        kept;
  logic [15:0] pair_count;
  logic [15:0] count_low;
  logic [15:0] count_high;
  logic [16:0] dn;
  logic        retried;
  logic [6:0]  quotient;
  logic [6:0]  quotient_bit;
  logic        realign;
  logic [6:0]  base;
  logic [6:0]  search_bit;
  logic        period_up;
  logic [5:0]  half;
  logic [5:0]  half_bit;
  logic        realign_up;
  logic [3:0]  realign_count;
  logic [15:0] good_run;
  logic [3:0]  miss_run;
  logic        count_ok;
  logic [15:0] lock_timer;

  logic [15:0] band_window;
  logic [15:0] kvco_window;
  logic [15:0] kvco_settle;
  logic [15:0] pll_wait;
  logic [15:0] kvco_target;
  logic [16:0] margin;
  logic [18:0] numerator;
  logic [17:0] denominator;
  logic [6:0]  quotient_trial;
  logic [5:0]  jump_back;
  logic [6:0]  period_out;
  logic [6:0]  period_back;
  logic [6:0]  wrap_up;
  logic [6:0]  wrap_down;
  logic        wrap_up_ok;
  logic        wrap_down_ok;
  logic [15:0] pair_target;
  logic [15:0] err_code;
  logic [15:0] err_next;

  assign band_window  = (band_step < 3) ? 16'(BAND_SHORT) : 16'(BAND_LONG);
  assign kvco_window  = mode64 ? 16'(KVCO_WINDOW_M64) : 16'(KVCO_WINDOW_M50);
  assign kvco_settle  = mode64 ? 16'(KVCO_SETTLE_M64) : 16'(KVCO_SETTLE_M50);
  assign pll_wait     = mode64 ? 16'(PLL_WAIT_M64) : 16'(PLL_WAIT_M50);
  assign kvco_target  = kvco_window << 1;
  assign margin       = dn >> 3;
  assign numerator    = {6'd0, k_trim, 1'b0} + {2'd0, dn};
  assign denominator  = {dn, 1'b0};
  assign quotient_trial = quotient | quotient_bit;

  // period search: out by half - offset in sub-steps, back by half in one jump
  assign jump_back   = (half > 6'(PERIOD_OFFSET)) ? half - 6'(PERIOD_OFFSET) : 6'd0;
  assign period_out  = period_up ? base + 7'(jump_back) : base - 7'(jump_back);
  assign period_back = period_up ? ((base > 7'(PERIOD_OFFSET)) ? base - 7'(PERIOD_OFFSET) : 7'd0)
                                 : ((base < 7'(127 - PERIOD_OFFSET)) ? base + 7'(PERIOD_OFFSET) : 7'd127);

  // a step past either end of the line wraps by one period
  assign wrap_up_ok   = dly != 7'd127 || (period != 0 && period <= 7'd127);
  assign wrap_down_ok = dly != 7'd0 || (period != 0 && period <= 7'd127);
  assign wrap_up      = (dly == 7'd127) ? 7'd127 - period + 7'd1 : dly + 7'd1;
  assign wrap_down    = (dly == 7'd0) ? period - 7'd1 : dly - 7'd1;

  assign pair_target = 16'(2 * BAND_LONG);
  assign err_code = kept ? ((pair_count > pair_target) ? pair_count - pair_target : pair_target - pair_count)
                         : ((meas_count > pair_target) ? meas_count - pair_target : pair_target - meas_count);
  assign err_next = kept ? ((meas_count > pair_target) ? meas_count - pair_target : pair_target - meas_count)
                         : ((pair_count > pair_target) ? pair_count - pair_target : pair_target - pair_count);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= S_IDLE;
      phase            <= '0;
      timer            <= '0;
      band_step        <= '0;
      code             <= 5'd16;
      best             <= 5'd16;
      trial            <= 5'd16;
      band             <= 5'd16;
      kept             <= 1'b0;
      pair_count       <= '0;
      count_low        <= '0;
      count_high       <= '0;
      dn               <= '0;
      dn_sat           <= '0;
      retried          <= 1'b0;
      quotient         <= '0;
      quotient_bit     <= '0;
      icp              <= 6'd32;
      vforce           <= F_OFF;
      cp_req           <= 1'b0;
      inj_en           <= 1'b0;
      loop_en          <= 1'b0;
      bias_en          <= 1'b0;
      lock             <= 1'b0;
      loss_of_lock_set <= 1'b0;
      cal_fail         <= 1'b0;
      fail_reason      <= FAIL_REACH;
      realign          <= 1'b0;
      base             <= '0;
      search_bit       <= '0;
      period_up        <= 1'b0;
      half             <= '0;
      half_bit         <= '0;
      period           <= '0;
      realign_up       <= 1'b0;
      realign_count    <= '0;
      good_run         <= '0;
      miss_run         <= '0;
      count_ok         <= 1'b0;
      lock_timer       <= '0;
      meas_go          <= 1'b0;
      meas_settle      <= '0;
      meas_window      <= '0;
      probe_go         <= 1'b0;
      probe_goal       <= '0;
      probe_jump       <= 1'b0;
      probe_settle     <= '0;
      probe_vote       <= 1'b0;
      dly_init         <= 1'b0;
    end else begin
      meas_go          <= 1'b0;
      probe_go         <= 1'b0;
      dly_init         <= 1'b0;
      loss_of_lock_set <= 1'b0;

      if (!enable) begin
        state    <= S_IDLE;
        bias_en  <= 1'b0;
        vforce   <= F_OFF;
        cp_req   <= 1'b0;
        inj_en   <= 1'b0;
        loop_en  <= 1'b0;
        lock     <= 1'b0;
      end else if (start) begin
        // cold start from any state
        state     <= S_BIAS;
        timer     <= 16'(BIAS_WAIT);
        bias_en   <= 1'b1;
        vforce    <= F_MID;
        cp_req    <= 1'b0;
        inj_en    <= 1'b0;
        loop_en   <= 1'b0;
        lock      <= 1'b0;
        cal_fail  <= 1'b0;
        retried   <= 1'b0;
        realign   <= 1'b0;
        period    <= '0;
        icp       <= 6'd32;
        dly_init  <= 1'b1;
      end else begin
        case (state)
          S_BIAS:
            if (timer == 0) begin
              state       <= S_BAND;
              phase       <= 4'd0;
              band_step   <= 3'd0;
              code        <= 5'd0;
              trial       <= 5'd16;
              band        <= 5'd16;
            end else
              timer <= timer - 16'd1;

          S_BAND:
            case (phase)
              // binary steps: a higher code is slower, so keep the bit while the count is high enough
              4'd0: begin
                band        <= trial;
                meas_settle <= 16'(BAND_SETTLE);
                meas_window <= band_window;
                meas_go     <= 1'b1;
                phase       <= 4'd1;
              end
              4'd1:
                if (meas_done) begin
                  kept <= meas_count >= (band_window << 1);
                  if (meas_count >= (band_window << 1))
                    code <= trial;
                  if (band_step == 3'd4) begin
                    pair_count <= meas_count;
                    phase      <= 4'd2;
                  end else begin
                    band_step <= band_step + 3'd1;
                    trial     <= ((meas_count >= (band_window << 1)) ? trial : code) | (5'd8 >> band_step);
                    phase     <= 4'd0;
                  end
                end
              // neighbour compare: the last step counted one of code and code + 1
              4'd2:
                if (code == 5'd31) begin
                  band  <= code;
                  best  <= code;
                  state <= S_KVCO;
                  phase <= 4'd0;
                end else begin
                  band        <= kept ? code + 5'd1 : code;
                  meas_settle <= 16'(BAND_SETTLE);
                  meas_window <= 16'(BAND_LONG);
                  meas_go     <= 1'b1;
                  phase       <= 4'd3;
                end
              4'd3:
                if (meas_done) begin
                  if (err_next < err_code)
                    code <= code + 5'd1;
                  best  <= (err_next < err_code) ? code + 5'd1 : code;
                  state <= S_KVCO;
                  phase <= 4'd4;
                end
              default: begin
                band  <= code;
                phase <= 4'd0;
              end
            endcase

          S_KVCO:
            case (phase)
              4'd0, 4'd4: begin
                band        <= code;
                vforce      <= F_LOW;
                meas_settle <= kvco_settle;
                meas_window <= kvco_window;
                meas_go     <= 1'b1;
                phase       <= 4'd1;
              end
              4'd1:
                if (meas_done) begin
                  count_low   <= meas_count;
                  vforce      <= F_HIGH;
                  meas_settle <= kvco_settle;
                  meas_window <= kvco_window;
                  meas_go     <= 1'b1;
                  phase       <= 4'd2;
                end
              4'd2:
                if (meas_done) begin
                  count_high <= meas_count;
                  dn         <= (meas_count > count_low) ? {1'b0, meas_count - count_low} : 17'd0;
                  phase      <= 4'd3;
                end
              4'd3: begin
                dn_sat <= (dn > 17'd255) ? 8'd255 : dn[7:0];
                // a failed retry parks on the band search's code, not on its neighbour
                if (dn < 17'(DN_MIN)) begin
                  code        <= best;
                  fail_reason <= FAIL_DN;
                  state       <= S_FAIL;
                end else if ({1'b0, count_low} + margin <= {1'b0, kvco_target} &&
                             {1'b0, kvco_target} + margin <= {1'b0, count_high}) begin
                  quotient     <= '0;
                  quotient_bit <= 7'd64;
                  phase        <= 4'd5;
                end else if (!retried &&
                             !({1'b0, kvco_target} + margin <= {1'b0, count_high}) && code != 5'd0) begin
                  // target above reach: one retry on the faster neighbour
                  retried <= 1'b1;
                  code    <= code - 5'd1;
                  phase   <= 4'd4;
                end else if (!retried &&
                             !({1'b0, count_low} + margin <= {1'b0, kvco_target}) && code != 5'd31) begin
                  retried <= 1'b1;
                  code    <= code + 5'd1;
                  phase   <= 4'd4;
                end else begin
                  code        <= best;
                  fail_reason <= FAIL_REACH;
                  state       <= S_FAIL;
                end
              end
              // icp = round(K / dN) as floor((2K + dN) / 2dN), one quotient bit a cycle
              4'd5: begin
                if ({11'd0, quotient_trial} * {1'b0, denominator} <= {7'd0, numerator})
                  quotient <= quotient_trial;
                if (quotient_bit == 7'd1)
                  phase <= 4'd6;
                else
                  quotient_bit <= quotient_bit >> 1;
              end
              default: begin
                icp     <= (quotient > 7'd63) ? 6'd63 : (quotient < 7'd20) ? 6'd20 : quotient[5:0];
                vforce  <= F_OFF;
                loop_en <= 1'b1;
                cp_req  <= 1'b1;
                timer   <= pll_wait;
                state   <= S_PLL;
                phase   <= 4'd0;
              end
            endcase

          S_PLL: begin
            vforce  <= F_OFF;
            loop_en <= 1'b1;
            cp_req  <= 1'b1;
            inj_en  <= 1'b0;
            if (timer == 0) begin
              // pump frozen, injection on, settle where inj_dly stands
              cp_req       <= 1'b0;
              inj_en       <= 1'b1;
              state        <= S_ALIGN;
              phase        <= realign ? 4'd8 : 4'd0;
              probe_goal   <= dly;
              probe_jump   <= 1'b1;
              probe_settle <= 8'(JUMP_SETTLE);
              probe_vote   <= realign;
              probe_go     <= 1'b1;
              base         <= '0;
              search_bit   <= 7'd64;
            end else
              timer <= timer - 16'd1;
          end

          S_ALIGN:
            case (phase)
              // binary search for the smallest code at which early is 0
              4'd0:
                if (probe_done) begin
                  probe_goal   <= (base | search_bit) - 7'd1;
                  probe_jump   <= 1'b0;
                  probe_settle <= 8'(ALIGN_SETTLE);
                  probe_vote   <= 1'b1;
                  probe_go     <= 1'b1;
                  phase        <= 4'd1;
                end
              4'd1:
                if (probe_done) begin
                  if (probe_early)
                    base <= base | search_bit;
                  if (search_bit == 7'd1)
                    phase <= 4'd2;
                  else begin
                    search_bit   <= search_bit >> 1;
                    probe_goal   <= ((probe_early ? (base | search_bit) : base) | (search_bit >> 1)) - 7'd1;
                    probe_go     <= 1'b1;
                  end
                end
              4'd2: begin
                probe_goal   <= base;
                probe_jump   <= 1'b0;
                probe_settle <= 8'(ALIGN_SETTLE);
                probe_vote   <= 1'b1;
                probe_go     <= 1'b1;
                phase        <= 4'd3;
              end
              4'd3:
                if (probe_done) begin
                  if (base == 7'd0 || (base == 7'd127 && probe_early)) begin
                    fail_reason <= FAIL_ALIGN;
                    inj_en      <= 1'b0;
                    state       <= S_FAIL;
                  end else begin
                    period_up <= base < 7'(ALIGN_START);
                    half      <= '0;
                    half_bit  <= 6'd32;
                    phase     <= 4'd4;
                  end
                end
              // period: out continuously, jump back past the start, vote, undo both
              4'd4: begin
                half         <= half | half_bit;
                phase        <= 4'd5;
              end
              4'd5: begin
                probe_goal   <= period_out;
                probe_jump   <= 1'b0;
                probe_settle <= 8'(ALIGN_SETTLE);
                probe_vote   <= 1'b0;
                probe_go     <= 1'b1;
                phase        <= 4'd6;
              end
              4'd6:
                if (probe_done) begin
                  probe_goal   <= period_back;
                  probe_jump   <= 1'b1;
                  probe_settle <= 8'(JUMP_SETTLE);
                  probe_vote   <= 1'b1;
                  probe_go     <= 1'b1;
                  phase        <= 4'd7;
                end
              4'd7:
                if (probe_done) begin
                  // no slip means the jump was under half a period
                  if (probe_early != period_up)
                    half <= half & ~half_bit;
                  probe_goal   <= period_out;
                  probe_jump   <= 1'b1;
                  probe_settle <= 8'(JUMP_SETTLE);
                  probe_vote   <= 1'b0;
                  probe_go     <= 1'b1;
                  phase        <= 4'd9;
                end
              4'd9:
                if (probe_done) begin
                  probe_goal   <= base;
                  probe_jump   <= 1'b0;
                  probe_settle <= 8'(ALIGN_SETTLE);
                  probe_vote   <= 1'b0;
                  probe_go     <= 1'b1;
                  phase        <= 4'd10;
                end
              4'd10:
                if (probe_done) begin
                  if (half_bit == 6'd1) begin
                    period <= {half, 1'b1};
                    phase  <= 4'd12;
                  end else begin
                    half_bit <= half_bit >> 1;
                    phase    <= 4'd4;
                  end
                end
              // realignment: step one code at a time until early changes
              4'd8:
                if (probe_done) begin
                  realign_up    <= probe_early;
                  realign_count <= '0;
                  phase         <= 4'd11;
                end
              4'd11: begin
                if ((realign_up && !wrap_up_ok) || (!realign_up && !wrap_down_ok) ||
                    realign_count == 4'(REALIGN_STEPS)) begin
                  fail_reason <= FAIL_REALIGN;
                  inj_en      <= 1'b0;
                  lock        <= 1'b0;
                  state       <= S_FAIL;
                end else begin
                  probe_goal    <= realign_up ? wrap_up : wrap_down;
                  probe_jump    <= 1'b1;
                  probe_settle  <= 8'(ALIGN_SETTLE);
                  probe_vote    <= 1'b1;
                  probe_go      <= 1'b1;
                  realign_count <= realign_count + 4'd1;
                  phase         <= 4'd13;
                end
              end
              4'd13:
                if (probe_done) begin
                  if (realign_up && !probe_early)
                    phase <= 4'd12;
                  else if (!realign_up && probe_early) begin
                    probe_goal   <= wrap_up;
                    probe_vote   <= 1'b0;
                    probe_go     <= 1'b1;
                    phase        <= 4'd14;
                  end else
                    phase <= 4'd11;
                end
              4'd14:
                if (probe_done)
                  phase <= 4'd12;
              default: begin
                cp_req     <= 1'b1;
                inj_en     <= 1'b1;
                state      <= S_LOCKED;
                phase      <= 4'd0;
                good_run   <= '0;
                miss_run   <= '0;
                count_ok   <= 1'b0;
                lock_timer <= '0;
              end
            endcase

          S_LOCKED: begin
            cp_req  <= 1'b1;
            inj_en  <= 1'b1;
            loop_en <= 1'b1;

            if (phase == 4'd0) begin
              meas_settle <= 16'd0;
              meas_window <= 16'(LOCK_WINDOW);
              meas_go     <= 1'b1;
              phase       <= 4'd1;
            end else if (meas_done) begin
              count_ok <= meas_count + 16'd1 >= 16'(2 * LOCK_WINDOW) &&
                          meas_count <= 16'(2 * LOCK_WINDOW + 1);
              phase    <= 4'd0;
            end

            if (in_window_s) begin
              miss_run <= '0;
              if (good_run != 16'hffff)
                good_run <= good_run + 16'd1;
            end else begin
              good_run <= '0;
              if (miss_run != 4'hf)
                miss_run <= miss_run + 4'd1;
            end

            if (lock_timer != 16'hffff)
              lock_timer <= lock_timer + 16'd1;

            if (lock) begin
              if ((meas_done && !(meas_count + 16'd1 >= 16'(2 * LOCK_WINDOW) &&
                                  meas_count <= 16'(2 * LOCK_WINDOW + 1))) ||
                  miss_run >= 4'(MISS_LIMIT)) begin
                // loss of lock: report it and realign from the PLL step
                lock             <= 1'b0;
                loss_of_lock_set <= 1'b1;
                realign          <= 1'b1;
                inj_en           <= 1'b0;
                timer            <= pll_wait;
                state            <= S_PLL;
              end else if (realign_en && lock_timer >= 16'(REALIGN_INTERVAL)) begin
                realign <= 1'b1;
                inj_en  <= 1'b0;
                timer   <= pll_wait;
                state   <= S_PLL;
              end
            end else if (count_ok && good_run >= 16'(LOCK_SAMPLES))
              lock <= 1'b1;
          end

          S_FAIL: begin
            // safe state: PLL mode at the best code, injection off
            cal_fail <= 1'b1;
            band     <= code;
            vforce   <= F_OFF;
            cp_req   <= 1'b1;
            inj_en   <= 1'b0;
            loop_en  <= 1'b1;
            lock     <= 1'b0;
          end

          default: ;
        endcase
      end
    end
  end

endmodule
