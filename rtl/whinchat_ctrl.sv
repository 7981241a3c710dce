// Conversion control, predictor and background calibration of the whinchat ADC.
module whinchat_ctrl #(
    parameter int PERIOD               = 16,      // predicted conversions from one calibration to the next
    parameter int ACQUIRE_SHIFT        = 16,
    parameter int TRACK_SHIFT          = 20,
    parameter int ACQUIRE_CALIBRATIONS = 8192,
    parameter int ACQUIRE_INTERVAL     = 512,
    parameter int TRACK_INTERVAL       = 2048,
    parameter int WINDOW               = 64,      // calibrations a block of the activity check
    parameter int BAND                 = 100663,  // 0.6% in units of 2^-24
    parameter int STEP                 = 93952,   // 0.56% in units of 2^-24
    parameter int TARGET               = -31744   // g - 1 aimed at, -0.19% in units of 2^-24, a multiple of 2^10
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,
    input  logic       calibrate,
    input  logic [3:0] trim,
    output logic       sample,
    output logic       comp_en,
    output logic [9:0] sub,
    output logic [5:0] err,
    output logic [3:0] trim_code,
    output logic [9:0] dout,
    output logic       dvalid,
    output logic       fallback
);

  // CYCLES OF ONE CONVERSION
  localparam logic [4:0] TRACK_END    = 5'd4;
  localparam logic [4:0] PRESET       = 5'd5;
  localparam logic [4:0] ERROR_FIRST  = 5'd6;
  localparam logic [4:0] ERROR_LAST   = 5'd11;
  localparam logic [4:0] FULL_FIRST   = 5'd12;
  localparam logic [4:0] FULL_LAST    = 5'd21;
  localparam logic [4:0] RESULT       = 5'd22;
  localparam logic [4:0] LAST         = 5'd23;

  // CODES
  localparam logic [9:0]  MID_CODE      = 10'd512;
  localparam logic [5:0]  ERROR_TRIAL   = 6'b100000;
  localparam logic [11:0] WINDOW_OFFSET = 12'd20;
  localparam logic [11:0] PRESET_MAX    = 12'd984;
  localparam logic [10:0] MISS_DISTANCE = 11'd300;

  // CALIBRATION
  localparam int          PERIOD_BITS   = $clog2(PERIOD);
  localparam int          COUNT_BITS    = $clog2(ACQUIRE_CALIBRATIONS);
  localparam int          SAVED_BITS    = $clog2(BAND + 1) + 1;
  localparam logic [15:0] LFSR_SEED     = 16'hACE1;
  localparam logic [5:0]  ERROR_FULL    = 6'd39;
  localparam logic [1:0]  SEEK          = 2'd0;
  localparam logic [1:0]  TRY           = 2'd1;
  localparam logic [1:0]  HOLD          = 2'd2;

  // LMS steps, by cycle of the conversion after a calibration
  localparam logic [4:0]  FIRST_LAST    = 5'd18;  // last step of the first product in the calibration
  localparam logic [4:0]  GATE          = 5'd1;
  localparam logic [4:0]  EXTRA_FIRST   = 5'd11;
  localparam logic [4:0]  UPDATE        = 5'd13;
  localparam logic [4:0]  BAND_CHECK    = 5'd14;
  localparam logic [4:0]  DECIDE        = 5'd15;
  localparam logic [4:0]  MOVE          = 5'd16;

  logic [4:0] cycle;
  logic [4:0] next_cycle;               // cycle entered at the next rising edge
  logic       running;                  // set at the first rising edge after reset
  logic       full;                     // this conversion runs the full search
  logic [3:0] mask_preset;              // holds the DAC outputs at mid code
  logic [9:0] sub_code;
  logic [5:0] err_code;
  logic [9:0] previous;                 // D(n-1), held in dout
  logic [9:0] older;                    // D(n-2)
  logic [9:0] predicted;                // preset of this conversion, for the miss check
  logic [1:0] valid_codes;              // saturates at 2

  logic                   calibrating;   // calibrate as taken at the last track start
  logic                   calibration;   // this conversion calibrates
  logic [PERIOD_BITS-1:0] phase;         // predicted conversions since the last calibration, modulo PERIOD
  logic [15:0]           lfsr_offset;    // LFSR state XOR LFSR_SEED
  logic [3:0]            trim_decided;
  logic                  pending;        // trim_decided lands at the next track start
  logic signed [21:0]    estimate;       // g - 1 - TARGET in units of 2^-24
  logic [5:0]            error_value;    // E of the calibration
  logic [25:0]           product;        // multiplier below bit 18, partial sum above
  logic                  booth_low;      // multiplier bit shifted out last
  logic                  learning;
  logic                  learning_late;  // the arithmetic has reached the next conversion
  logic                  update_ok;
  logic [COUNT_BITS-1:0] calibrations;   // modulo ACQUIRE_CALIBRATIONS
  logic                  tracking;
  logic [1:0]            stage;
  logic [SAVED_BITS-1:0] saved;          // estimate before the neighbouring code was tried
  logic                  direction_up;   // direction of the tried code
  logic                  outside;        // |estimate| beyond the band
  logic                  move;
  logic                  move_up;
  logic [9:0]            block_first;    // first full-search code of the activity block
  logic                  seen_above;     // a code one above block_first
  logic                  seen_below;     // a code one below block_first
  logic                  seen_far;       // a code two or more from block_first
  logic                  active_before;  // the last whole block moved

  logic        predict;
  logic [9:0]  preset;
  logic [9:0]  sub_next;
  logic [5:0]  err_next;
  logic        start_full;
  logic [9:0]  result;
  logic        miss;

  assign next_cycle = (!running || cycle == LAST) ? 5'd0 : cycle + 5'd1;
  assign predict = (valid_codes == 2'd2);

  // DITHER
  // u runs from -12 to +12: r - 12 for the low five bits r of the LFSR up to 24, and r - 28 above, so the
  // window offset and u together are r - 32 or r - 48.
  logic [15:0] lfsr_state;
  logic [15:0] lfsr_advanced;
  logic [4:0]  dither_bits;
  logic [11:0] preset_offset;

  function automatic logic [15:0] lfsr_shift(input logic [15:0] state);
    logic [15:0] shifted;
    shifted = state;
    for (int count = 0; count < 5; count++)
      shifted = {shifted[0] ^ shifted[2] ^ shifted[3] ^ shifted[5], shifted[15:1]};
    return shifted;
  endfunction

  assign lfsr_state = lfsr_offset ^ LFSR_SEED;
  assign lfsr_advanced = lfsr_shift(lfsr_state);
  assign dither_bits = lfsr_state[4:0];

  always_comb begin
    if (!calibration)
      preset_offset = -WINDOW_OFFSET;
    else if (dither_bits <= 5'd24)
      preset_offset = {7'b1111111, dither_bits};
    else
      preset_offset = {7'b1111111, dither_bits} - 12'd16;
  end

  // PREDICTOR
  logic [11:0] extrapolation;
  logic [11:0] lowered;

  assign extrapolation = {1'b0, previous, 1'b0} - {2'b00, older};
  assign lowered = extrapolation + preset_offset;

  assign preset = lowered[11]             ? 10'd0
                : (lowered > PRESET_MAX) ? PRESET_MAX[9:0]
                :                          lowered[9:0];

  // SEARCH STEPS
  // A resolved trial bit is kept or cleared by the decision and the next lower
  // bit is set as the following trial.
  logic [9:0] sub_resolved;
  logic [5:0] err_resolved;

  assign sub_resolved = 10'd1 << (RESULT - next_cycle);
  assign err_resolved = 6'd1 << (FULL_FIRST - next_cycle);

  logic [5:0] err_search;                // error code before the full search clears it

  always_comb begin
    sub_next = sub_code;
    err_next = err_code;

    if (next_cycle == 5'd0) begin
      sub_next = MID_CODE;
      err_next = '0;
    end else if (next_cycle == PRESET && predict) begin
      sub_next = preset;
      err_next = ERROR_TRIAL;
    end else if (comp_en && full) begin
      sub_next = (decision ? sub_code : sub_code & ~sub_resolved) | (sub_resolved >> 1);
    end else if (comp_en) begin
      err_next = (decision ? err_code : err_code & ~err_resolved) | (err_resolved >> 1);
    end

    // E = 0 or E = 39 means the input lies outside the window. A calibration
    // always follows its error search with the full search.
    err_search = err_next;
    start_full = (next_cycle == FULL_FIRST)
                 && (!predict || calibration || err_next == 6'b000000 || err_next == 6'b111111);
    if (start_full) begin
      sub_next = MID_CODE;
      err_next = '0;
    end
  end

  // RESULT AND MISS
  logic [10:0] difference;
  logic [10:0] distance;

  // E = 16 b5 + 8 (b4 + b3) + 4 b2 + 2 b1 + b0, which needs only one carry
  function automatic logic [5:0] error_sum(input logic [5:0] code);
    logic both;
    both = code[4] & code[3];
    return {code[5] & both, code[5] ^ both, code[4] ^ code[3], code[2:0]};
  endfunction

  assign result = full ? sub_next : sub_code + {4'b0000, error_sum(err_code)};

  // The miss is judged one cycle after the result, from registers, so the last
  // decision of a full search does not have to reach valid_codes through the
  // distance in the same cycle.
  assign difference = {1'b0, previous} - {1'b0, predicted};
  assign distance = difference[10] ? -difference : difference;
  assign miss = full && predict && (distance > MISS_DISTANCE);

  // LMS ARITHMETIC
  // The residual y - g E and the step (y - g E) E are two radix-4 Booth
  // products with E as the multiplicand, so the adder is only nine bits wide.
  // The first multiplies 1 + g, taken from the estimate at the start of the
  // full search, floored to 2^-14, and subtracts; y = D_f - S enters at 2^24
  // at the result, before the last two steps. The second multiplies the
  // residual, left in the low bits in units of 2^-14. While tracking, it runs
  // one zero digit more for every two bits that the tracking shift adds, so
  // the step is always read from the same bits.
  localparam int EXTRA_STEPS = (TRACK_SHIFT - ACQUIRE_SHIFT) / 2;
  localparam int STEP_LOW    = ACQUIRE_SHIFT - 10;

  logic        learn_first;
  logic        learn_second;
  logic        learn_extra;
  logic        add_residue;
  logic [1:0]  booth_bits;
  logic        booth_one;
  logic        booth_two;
  logic        booth_negative;
  logic [8:0]  booth_magnitude;
  logic [8:0]  partial_addend;
  logic        partial_carry;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [9:0]  partial_total;           // carry in at bit 0
  /* verilator lint_on UNUSEDSIGNAL */
  logic [8:0]  partial_sum;
  logic [17:0] multiplier_first;
  logic        residue_ok;
  logic        residual_ok;
  logic        error_ok;

  assign learn_first  = learning && (learning_late ? cycle == 5'd0
                                                    : (cycle >= FULL_FIRST && cycle <= FIRST_LAST) || cycle == LAST);
  assign learn_second = learning_late && cycle > GATE && cycle < EXTRA_FIRST;
  assign learn_extra  = learning_late && tracking && cycle >= EXTRA_FIRST && cycle < EXTRA_FIRST + 5'(EXTRA_STEPS);
  assign add_residue  = learning && !learning_late && cycle == RESULT;

  assign booth_bits      = product[1:0];
  assign booth_one       = booth_bits[0] ^ booth_low;
  assign booth_two       = (booth_bits == 2'b10 && !booth_low) || (booth_bits == 2'b01 && booth_low);
  assign booth_negative  = !learn_extra && (booth_bits[1] ^ learn_first);
  assign booth_magnitude = learn_extra ? 9'd0
                         : booth_two   ? {2'b00, error_value, 1'b0}
                         : booth_one   ? {3'b000, error_value}
                         :               9'd0;

  assign partial_addend = add_residue    ? {{2{difference[6]}}, difference[6:0]}
                        : booth_negative ? ~booth_magnitude
                        :                  booth_magnitude;
  assign partial_carry  = !add_residue && booth_negative;
  assign partial_total  = {product[25], product[25:18], 1'b1} + {partial_addend, partial_carry};
  assign partial_sum    = partial_total[9:1];

  // g in units of 2^-14, for g - 1 - TARGET within +-1/8
  localparam logic [17:0] ONE_AND_TARGET = 18'(16384 + TARGET / 1024);

  assign multiplier_first = ONE_AND_TARGET + {{6{estimate[21]}}, estimate[21:10]};

  assign residue_ok  = difference[10:6] == 5'b00000 || difference[10:6] == 5'b11111;
  assign residual_ok = product[25:16] == 10'd0 || product[25:16] == 10'h3FF || product == 26'd1 << 16;
  assign error_ok    = error_value != 6'd0 && error_value != ERROR_FULL;

  // ACTIVITY
  // The codes of a block span two or more exactly when one lies two or more
  // from the block's first code, or one lies on each side of it.
  logic [COUNT_BITS-1:0] calibrations_next;
  logic                  block_start;
  logic [10:0]           from_first;
  logic                  above_now;
  logic                  below_now;
  logic                  far_now;
  logic                  moving;
  logic                  active;

  assign calibrations_next = calibrations + 1'b1;
  assign block_start = (calibrations & COUNT_BITS'(WINDOW - 1)) == '0;
  assign from_first  = {1'b0, previous} - {1'b0, block_first};
  assign above_now   = seen_above || from_first == 11'd1;
  assign below_now   = seen_below || from_first == 11'h7FF;
  assign far_now     = seen_far || (from_first != 11'd0 && from_first != 11'd1 && from_first != 11'h7FF);
  assign moving      = !block_start && (far_now || (above_now && below_now));
  assign active      = active_before || moving;

  // ESTIMATE ADDER
  // One adder takes the LMS step, compares |estimate| with the band and with the
  // saved value, and moves g by the nominal step. Against the band it takes
  // estimate - BAND - 1 or estimate + BAND by the estimate's sign, and against the
  // saved value it subtracts when both have the same sign and adds otherwise,
  // so in each case the sum keeps the estimate's sign exactly when |estimate| is
  // the larger (or, against the saved value, the sum is zero).
  logic [21:0] step_update;
  logic        same_sign;
  logic [21:0] estimate_operand;
  logic        estimate_invert;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [22:0] estimate_total;          // carry in at bit 0
  /* verilator lint_on UNUSEDSIGNAL */
  logic [21:0] estimate_sum;
  logic        not_better;

  assign step_update      = 22'($signed(product) >>> STEP_LOW);
  assign same_sign        = estimate[21] != direction_up;
  assign estimate_operand = cycle == UPDATE     ? step_update
                          : cycle == BAND_CHECK ? (estimate[21] ? 22'(BAND) : 22'(BAND + 1))
                          : cycle == DECIDE     ? {{(22 - SAVED_BITS){saved[SAVED_BITS-1]}}, saved}
                          :                       22'(STEP);
  assign estimate_invert  = cycle == BAND_CHECK ? !estimate[21]
                          : cycle == DECIDE     ? same_sign
                          :                       cycle == MOVE && move_up;
  assign estimate_total   = {estimate, 1'b1} + {estimate_operand ^ {22{estimate_invert}}, estimate_invert};
  assign estimate_sum     = estimate_total[22:1];
  assign not_better       = estimate_sum == '0 || estimate_sum[21] == estimate[21];

  // TRIM DECISION
  logic towards_up;
  logic decide;
  logic can_move;

  assign towards_up = estimate > 0;
  assign decide     = (calibrations & COUNT_BITS'((tracking ? TRACK_INTERVAL : ACQUIRE_INTERVAL) - 1)) == '0;
  assign can_move   = move_up ? trim_decided != 4'd15 : trim_decided != 4'd0;

  // SEQUENCER
  // Every register that can reach an output or a decision before it is
  // written resets to zero. Verilator starts every register at zero and, with
  // rst_n already low at time zero, runs the reset branch only at the first
  // clock edge. A zero reset state keeps the co-simulated control correct
  // even when rst_n rises before that edge. For the same reason the
  // calibration holds g as its distance from 1 and the LFSR as its state XOR
  // the seed. The registers without a reset are written before they are read
  // and map to enabled flops of a single cell.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running     <= 1'b0;
      cycle       <= '0;
      sample      <= 1'b0;
      comp_en     <= 1'b0;
      full        <= 1'b0;
      sub_code    <= '0;
      err_code    <= '0;
      dout        <= '0;
      dvalid      <= 1'b0;
      fallback    <= 1'b0;
      valid_codes <= '0;
    end else begin
      running  <= 1'b1;
      cycle    <= next_cycle;
      sample   <= (next_cycle <= TRACK_END);
      dvalid   <= (next_cycle == RESULT);
      sub_code <= sub_next;
      err_code <= err_next;

      comp_en <= (predict && next_cycle >= ERROR_FIRST && next_cycle <= ERROR_LAST)
                 || start_full
                 || (full && next_cycle > FULL_FIRST && next_cycle <= FULL_LAST);

      if (next_cycle == 5'd0)
        full <= 1'b0;
      else if (start_full)
        full <= 1'b1;

      if (next_cycle == RESULT) begin
        dout     <= result;
        fallback <= full;
      end

      if (next_cycle == LAST) begin
        if (miss)
          valid_codes <= '0;
        else if (!predict)
          valid_codes <= valid_codes + 2'd1;
      end
    end
  end

  // HISTORY
  // Read only once two results follow the reset.
  assign previous = dout;

  always_ff @(posedge clk)
    if (next_cycle == RESULT) begin
      older     <= previous;
      predicted <= preset;
    end

  // CALIBRATION SEQUENCER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      calibrating   <= 1'b0;
      calibration   <= 1'b0;
      phase         <= '0;
      lfsr_offset   <= '0;
      trim_code     <= '0;
      pending       <= 1'b0;
      learning      <= 1'b0;
      learning_late <= 1'b0;
    end else begin

      // PINS AND TRIM AT THE TRACK START
      if (next_cycle == 5'd0) begin
        calibrating   <= calibrate;
        calibration   <= predict && calibrate && phase == '0;
        learning_late <= learning;
        if (predict)
          phase <= (phase == PERIOD_BITS'(PERIOD - 1)) ? '0 : phase + 1'b1;
        if (predict && calibrate && phase == '0)
          lfsr_offset <= lfsr_advanced ^ LFSR_SEED;

        if (!calibrate || !calibrating) begin
          trim_code <= trim;
          pending   <= 1'b0;
        end else if (pending) begin
          trim_code <= trim_decided;
          pending   <= 1'b0;
        end
      end

      if (next_cycle == LAST && miss)
        phase <= '0;

      if (start_full && calibration)
        learning <= 1'b1;

      // The move lands at the track start after this one, the second after
      // the calibration.
      if (learning_late && cycle == MOVE) begin
        learning      <= 1'b0;
        learning_late <= 1'b0;
        if (move && can_move)
          pending <= 1'b1;
      end
    end
  end

  // CALIBRATION ARITHMETIC
  // Every calibration state restarts when calibrate rises, and no calibration
  // runs before that after a reset.
  always_ff @(posedge clk) begin
    if (next_cycle == 5'd0 && calibrate && !calibrating) begin
      trim_decided  <= trim;
      estimate      <= '0;
      calibrations  <= '0;
      tracking      <= 1'b0;
      stage         <= SEEK;
      active_before <= 1'b0;
    end

    // RESIDUAL AND STEP
    if (start_full && calibration) begin
      error_value <= error_sum(err_search);
      product     <= {8'd0, multiplier_first};
      booth_low   <= 1'b0;
    end

    if (learn_first || learn_second || learn_extra) begin
      product   <= {partial_sum[8], partial_sum, product[17:2]};
      booth_low <= product[1];
    end

    if (add_residue)
      product[25:18] <= partial_sum[7:0];

    // GATE, ACTIVITY AND COUNT
    if (learning_late && cycle == GATE) begin
      update_ok      <= residue_ok && residual_ok && error_ok && active;
      product[25:18] <= '0;
      booth_low      <= 1'b0;
      calibrations   <= calibrations_next;

      if (block_start)
        block_first <= previous;
      seen_above <= above_now && !block_start;
      seen_below <= below_now && !block_start;
      seen_far   <= far_now && !block_start;
      if ((calibrations_next & COUNT_BITS'(WINDOW - 1)) == '0)
        active_before <= moving;
    end

    if (learning_late && cycle == UPDATE && update_ok)
      estimate <= estimate_sum;

    if (learning_late && cycle == BAND_CHECK)
      outside <= estimate_sum[21] == estimate[21];

    // TRIM DECISION
    // Acquisition moves g towards its target while |estimate| is outside the band.
    // Tracking does too, and within the band tries the neighbouring code
    // once, keeps the better of the two and holds.
    if (learning_late && cycle == DECIDE) begin
      move <= 1'b0;
      if (decide) begin
        if (!tracking) begin
          move    <= outside;
          move_up <= towards_up;
        end else if (stage == TRY) begin
          move    <= not_better;
          move_up <= !direction_up;
          stage   <= HOLD;
        end else if (outside) begin
          move    <= 1'b1;
          move_up <= towards_up;
          stage   <= SEEK;
        end else if (stage == SEEK) begin
          if (estimate != '0 && (towards_up ? trim_decided != 4'd15 : trim_decided != 4'd0)) begin
            move         <= 1'b1;
            move_up      <= towards_up;
            saved        <= estimate[SAVED_BITS-1:0];
            direction_up <= towards_up;
            stage        <= TRY;
          end else begin
            stage <= HOLD;
          end
        end
      end
      if (calibrations == '0)
        tracking <= 1'b1;
    end

    if (learning_late && cycle == MOVE && move && can_move) begin
      trim_decided <= move_up ? trim_decided + 4'd1 : trim_decided - 4'd1;
      estimate     <= estimate_sum;
    end
  end


  // PRESET AT THE FALLING EDGE OF CYCLE 5
  // The code registers take the preset at the rising edge, while the sampling
  // switches turn off. mask_preset follows sample half a cycle late and holds
  // the outputs at mid code until the falling edge, so the bottom plates move
  // only once the switches are off. Each output bit is a single AND or OR
  // with the mask, and the mask changes only while the code registers are
  // steady, so no output bit can glitch. The mask is held in four flops, one
  // for each group of outputs, so that each drives its few gates directly
  // within the DAC's clock-to-output budget. Synthesis merges flops that
  // share their input, so each copy takes sample with a condition that always
  // holds in track.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      mask_preset <= '0;
    else
      mask_preset <= {sample, sample && !comp_en, sample && !dvalid, sample && cycle <= TRACK_END};
  end

  assign sub = {sub_code[9] | mask_preset[3], sub_code[8:5] & ~{4{mask_preset[3]}}, sub_code[4:0] & ~{5{mask_preset[2]}}};
  assign err = {err_code[5:3] & ~{3{mask_preset[1]}}, err_code[2:0] & ~{3{mask_preset[0]}}};

endmodule
