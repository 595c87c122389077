// Gain tap select, servo fast-mode timer and offset search for the putbackservo channel.

module pbs_ctrl #(
  parameter logic [2:0] FIRST_TAP = 3'd0   // benches of one tap's search start later
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] gain,
  input  logic [7:0] count,
  input  logic       cal,
  input  logic       dc,
  input  logic       comp,
  output logic [4:0] sel,
  output logic       fast,
  output logic [2:0] step,
  output logic       trim_s,
  output logic [7:0] trim,
  output logic       trim_h,
  output logic       hold,
  output logic       comp_en,
  output logic       comp_clk,
  output logic       busy,
  output logic [4:0] valid
);

  // Each exit step holds the servo at one intermediate corner.
  localparam logic [7:0] STEP_CLOCKS = 8'd16;

  // Rising edges of one tap's search, the edge that selects the tap being 0
  localparam logic [4:0] SIGN_EDGE  = 5'd4;
  localparam logic [4:0] FINAL_EDGE = 5'd22;
  localparam logic [4:0] CHECK_EDGE = 5'd24;
  localparam logic [2:0] LAST_TAP   = 3'd4;

  logic [1:0] release_sync;
  logic       core_rst_n;
  logic [2:0] gain_meta;
  logic [2:0] gain_sync;
  logic [4:0] tap;
  logic       armed;     // first start after reset done
  logic [7:0] remaining;
  logic       start;

  logic            cal_meta;
  logic            cal_sync;
  logic            cal_last;
  logic            dc_meta;
  logic            dc_sync;
  logic [2:0]      tap_index;
  logic            searching;
  logic [2:0]      search_tap;
  logic [4:0]      tap_edge;         // number of the coming edge in the tap's search
  logic [7:0]      trial_bit;
  logic            final_decision;   // comparator at the final code
  logic [4:0]      stored_sign;
  logic [4:0][7:0] stored_code;
  logic [7:0]      searched_code;
  logic [7:0]      selected_code;
  logic            search_start;
  logic            tap_done;
  logic            search_done;
  logic            check_passed;
  logic [4:0]      valid_next;
  logic            dc_entry;

  // RESET RELEASE SYNCHRONISER
  // Assertion stays asynchronous. Release reaches the control flops two
  // clocks later, by which time the gain synchroniser has filled.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};
  end

  assign core_rst_n = release_sync[1];

  // GAIN PIN SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gain_meta <= 3'd0;
      gain_sync <= 3'd0;
    end else begin
      gain_meta <= gain;
      gain_sync <= gain_meta;
    end
  end

  // CAL AND DC SYNCHRONISERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_meta <= 1'b0;
      cal_sync <= 1'b0;
      cal_last <= 1'b0;
      dc_meta  <= 1'b0;
      dc_sync  <= 1'b0;
    end else begin
      cal_meta <= cal;
      cal_sync <= cal_meta;
      cal_last <= cal_sync;
      dc_meta  <= dc;
      dc_sync  <= dc_meta;
    end
  end

  // TAP DECODER
  always_comb begin
    case (gain_sync)
      3'd0:    tap = 5'b00001;
      3'd1:    tap = 5'b00010;
      3'd2:    tap = 5'b00100;
      3'd3:    tap = 5'b01000;
      default: tap = 5'b10000;
    endcase
  end

  assign tap_index = (gain_sync > 3'd4) ? 3'd4 : gain_sync;

  // SEARCH CONTROL
  // comp has no synchroniser, a timing exception. The comparator decides at
  // the falling edge and holds its output through the clock's high phase, so
  // comp is settled half a clock before the rising edge that takes it.
  assign search_start = cal_sync && !cal_last && !searching;
  assign tap_done     = searching && (tap_edge == CHECK_EDGE);
  assign search_done  = tap_done && (search_tap == LAST_TAP);

  assign searched_code = stored_code[search_tap];
  assign selected_code = stored_code[tap_index];

  // The final code and the code above it must give different decisions.
  // Full scale has no code above it and is never valid.
  assign check_passed = (comp != final_decision) && (searched_code != 8'hff);
  assign valid_next   = (tap_done && check_passed) ? (valid | (5'b00001 << search_tap)) : valid;
  assign dc_entry     = dc_sync && valid_next[tap_index];

  // SUCCESSIVE APPROXIMATION AND TRIM LINES
  // Every decision holds its trial code for two clocks: the code changes on
  // one rising edge and comp is taken at the rising edge two clocks later.
  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      searching      <= 1'b0;
      search_tap     <= 3'd0;
      tap_edge       <= 5'd0;
      trial_bit      <= 8'd0;
      final_decision <= 1'b0;
      stored_sign    <= 5'd0;
      stored_code    <= '0;
      valid          <= 5'd0;
      trim_s         <= 1'b0;
      trim           <= 8'd0;
      trim_h         <= 1'b0;
    end else if (search_start) begin
      searching  <= 1'b1;
      search_tap <= FIRST_TAP;
      tap_edge   <= 5'd1;
      trial_bit  <= 8'd0;
      valid      <= 5'd0;
      trim_s     <= 1'b0;
      trim       <= 8'd0;
      trim_h     <= 1'b0;
    end else if (searching && !search_done) begin
      tap_edge <= tap_edge + 5'd1;
      if (tap_edge == SIGN_EDGE) begin
        trim_s    <= comp;
        trim      <= 8'h80;
        trial_bit <= 8'h80;
      end else if (trial_bit != 8'd0 && !tap_edge[0]) begin
        // keep the bit while comp still equals the sign
        trim      <= ((comp == trim_s) ? trim : (trim & ~trial_bit)) | (trial_bit >> 1);
        trial_bit <= trial_bit >> 1;
      end else if (tap_edge == FINAL_EDGE) begin
        final_decision          <= comp;
        stored_sign[search_tap] <= trim_s;
        stored_code[search_tap] <= trim;
        if (trim != 8'hff) trim <= trim + 8'd1;
      end else if (tap_done) begin
        valid      <= valid_next;
        search_tap <= search_tap + 3'd1;
        tap_edge   <= 5'd1;
        trim_s     <= 1'b0;
        trim       <= 8'd0;
      end
    end else begin
      searching <= 1'b0;
      valid     <= valid_next;
      trim_s    <= dc_entry && stored_sign[tap_index];
      trim      <= dc_entry ? selected_code : 8'd0;
      trim_h    <= dc_entry;
    end
  end

  assign busy    = searching;
  assign comp_en = searching;

  // COMPARATOR CLOCK
  // The comparator resets while comp_clk is high and decides as it falls.
  // comp_clk rises at the falling edge after a trial code is set and falls at
  // the falling edge before comp is taken, so the comparator runs once a
  // decision. The flop takes the falling edge, a half-cycle path from tap_edge.
  always_ff @(negedge clk or negedge core_rst_n) begin
    if (!core_rst_n) comp_clk <= 1'b0;
    else             comp_clk <= searching && tap_edge[0] && (tap_edge >= SIGN_EDGE - 5'd1);
  end

  // CHANGE DETECTOR
  // The decoded tap is compared, so codes 4 to 7 never restart fast mode.
  assign start = !armed || (tap != sel);

  // TAP REGISTER, HOLD AND SERVO MODE TIMER
  // Fast mode lasts count clocks, then the three exit steps follow for
  // STEP_CLOCKS each. A start during any of them begins again with fast mode.
  // Leaving hold is a start too: the integrator sat reset at its own offset
  // while held, so the servo re-acquires the whole offset.
  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      armed     <= 1'b0;
      sel       <= 5'b00001;
      remaining <= 8'd0;
      fast      <= 1'b0;
      step      <= 3'b000;
      hold      <= 1'b0;
    end else if (search_start) begin
      armed     <= 1'b1;
      sel       <= 5'b00001 << FIRST_TAP;
      remaining <= 8'd0;
      fast      <= 1'b0;
      step      <= 3'b000;
      hold      <= 1'b1;
    end else if (searching && !search_done) begin
      if (tap_done) sel <= {sel[3:0], 1'b0};
    end else if (dc_entry) begin
      sel       <= tap;
      remaining <= 8'd0;
      fast      <= 1'b0;
      step      <= 3'b000;
      hold      <= 1'b1;
    end else if (start || hold) begin
      armed     <= 1'b1;
      sel       <= tap;
      remaining <= count;
      fast      <= (count != 8'd0);
      step      <= 3'b000;
      hold      <= 1'b0;
    end else if (remaining > 8'd1) begin
      remaining <= remaining - 8'd1;
    end else if (remaining == 8'd1) begin
      if (fast || step[0] || step[1]) begin
        remaining <= STEP_CLOCKS;
        step      <= fast ? 3'b001 : {step[1:0], 1'b0};
      end else begin
        remaining <= 8'd0;
        step      <= 3'b000;
      end
      fast <= 1'b0;
    end
  end

endmodule
