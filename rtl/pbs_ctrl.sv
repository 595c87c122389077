// Gain tap select and servo fast-mode timer for the putbackservo channel.

module pbs_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] gain,
  input  logic [7:0] count,
  output logic [4:0] sel,
  output logic       fast,
  output logic [2:0] step
);

  // Each exit step holds the servo at one intermediate corner.
  localparam logic [7:0] STEP_CLOCKS = 8'd16;

  logic [1:0] release_sync;
  logic       core_rst_n;
  logic [2:0] gain_meta;
  logic [2:0] gain_sync;
  logic [4:0] tap;
  logic       armed;     // first start after reset done
  logic [7:0] remaining;
  logic       start;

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

  // CHANGE DETECTOR
  // The decoded tap is compared, so codes 4 to 7 never restart fast mode.
  assign start = !armed || (tap != sel);

  // TAP REGISTER AND SERVO MODE TIMER
  // Fast mode lasts count clocks, then the three exit steps follow for
  // STEP_CLOCKS each. A start during any of them begins again with fast mode.
  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      armed     <= 1'b0;
      sel       <= 5'b00001;
      remaining <= 8'd0;
      fast      <= 1'b0;
      step      <= 3'b000;
    end else if (start) begin
      armed     <= 1'b1;
      sel       <= tap;
      remaining <= count;
      fast      <= (count != 8'd0);
      step      <= 3'b000;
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
