// Conversion control and predictor of the whinchat ADC.
module whinchat_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,
    output logic       sample,
    output logic       comp_en,
    output logic [9:0] sub,
    output logic [5:0] err,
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

  logic [4:0] cycle;
  logic [4:0] next_cycle;               // cycle entered at the next rising edge
  logic       running;                  // set at the first rising edge after reset
  logic       full;                     // this conversion runs the full search
  logic       mask_preset;              // holds the DAC outputs at mid code
  logic [9:0] sub_code;
  logic [5:0] err_code;
  logic [9:0] previous;                 // D(n-1)
  logic [9:0] older;                    // D(n-2)
  logic [9:0] predicted;                // preset of this conversion, for the miss check
  logic [1:0] valid_codes;              // saturates at 2

  logic        predict;
  logic [9:0]  preset;
  logic [9:0]  sub_next;
  logic [5:0]  err_next;
  logic        start_full;
  logic [9:0]  result;
  logic        miss;

  assign next_cycle = (!running || cycle == LAST) ? 5'd0 : cycle + 5'd1;
  assign predict = (valid_codes == 2'd2);

  // PREDICTOR
  logic [11:0] extrapolation;
  logic [11:0] lowered;

  assign extrapolation = {1'b0, previous, 1'b0} - {2'b00, older};
  assign lowered = extrapolation - WINDOW_OFFSET;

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

    // E = 0 or E = 39 means the input lies outside the window.
    start_full = (next_cycle == FULL_FIRST)
                 && (!predict || err_next == 6'b000000 || err_next == 6'b111111);
    if (start_full) begin
      sub_next = MID_CODE;
      err_next = '0;
    end
  end

  // RESULT AND MISS
  logic [5:0]  error_sum;
  logic [10:0] difference;
  logic [10:0] distance;

  assign error_sum = {err_code[5], 4'b0000} + {2'b00, err_code[4], 3'b000}
                   + {2'b00, err_code[3], 3'b000} + {3'b000, err_code[2], 2'b00}
                   + {4'b0000, err_code[1], 1'b0} + {5'b00000, err_code[0]};
  assign result = full ? sub_next : sub_code + {4'b0000, error_sum};

  // The miss is judged one cycle after the result, from registers, so the last
  // decision of a full search does not have to reach valid_codes through the
  // distance in the same cycle.
  assign difference = {1'b0, previous} - {1'b0, predicted};
  assign distance = difference[10] ? -difference : difference;
  assign miss = full && predict && (distance > MISS_DISTANCE);

  // SEQUENCER
  // Every register resets to zero. Verilator starts every register at zero
  // and, with rst_n already low at time zero, runs the reset branch only at
  // the first clock edge. A zero reset state keeps the co-simulated control
  // correct even when rst_n rises before that edge.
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
      previous    <= '0;
      older       <= '0;
      predicted   <= '0;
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
        previous  <= result;
        older     <= previous;
        predicted <= preset;
      end

      if (next_cycle == LAST) begin
        if (miss)
          valid_codes <= '0;
        else if (!predict)
          valid_codes <= valid_codes + 2'd1;
      end
    end
  end

  // PRESET AT THE FALLING EDGE OF CYCLE 5
  // The code registers take the preset at the rising edge, while the sampling
  // switches turn off. mask_preset follows sample half a cycle late and holds
  // the outputs at mid code until the falling edge, so the bottom plates move
  // only once the switches are off. Each output bit is a single AND or OR
  // with the mask, and the mask changes only while the code registers are
  // steady, so no output bit can glitch.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      mask_preset <= 1'b0;
    else
      mask_preset <= sample;
  end

  assign sub = {sub_code[9] | mask_preset, sub_code[8:0] & ~{9{mask_preset}}};
  assign err = err_code & ~{6{mask_preset}};

endmodule
