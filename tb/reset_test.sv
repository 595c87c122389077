// Reset test of pbs_ctrl in four-state simulation.

`timescale 1ns / 1ps

module reset_test;

  localparam time PERIOD = 4000ns;
  localparam int TRIALS = 40;

  logic       clk;
  logic       rst_n;
  logic [2:0] gain;
  logic [7:0] count;
  logic       cal;
  logic       dc;
  logic       comp;
  logic [4:0] sel;
  logic       fast;
  logic [2:0] step;
  logic       trim_s;
  logic [7:0] trim;
  logic       trim_h;
  logic       hold;
  logic       comp_en;
  logic       comp_clk;
  logic       busy;
  logic [4:0] valid;

  pbs_ctrl dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .gain    (gain),
    .count   (count),
    .cal     (cal),
    .dc      (dc),
    .comp    (comp),
    .sel     (sel),
    .fast    (fast),
    .step    (step),
    .trim_s  (trim_s),
    .trim    (trim),
    .trim_h  (trim_h),
    .hold    (hold),
    .comp_en (comp_en),
    .comp_clk(comp_clk),
    .busy    (busy),
    .valid   (valid)
  );

  integer seed = 7311;
  integer unknowns = 0;
  integer samples = 0;

  task automatic sample(input string where);
    samples = samples + 1;
    if ((^{sel, fast, trim_s, trim, trim_h, hold, comp_en, comp_clk, busy, valid, step}) === 1'bx) begin
      unknowns = unknowns + 1;
      if (unknowns <= 10)
        $display("unknown output %s at %0t: sel %b fast %b trim_s %b trim %b trim_h %b hold %b comp_en %b comp_clk %b busy %b valid %b step %b",
                 where, $time, sel, fast, trim_s, trim, trim_h, hold, comp_en, comp_clk, busy, valid, step);
    end
  endtask

  task automatic cycle();
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  endtask

  // X-optimistic if and case statements keep most flops known while the pins
  // are unknown, so every flop is also made unknown before reset is asserted.
  // A released variable holds the forced value until its next assignment.
  task unknown_state();
    force dut.release_sync   = 'x;
    force dut.gain_meta      = 'x;
    force dut.gain_sync      = 'x;
    force dut.armed          = 'x;
    force dut.sel            = 'x;
    force dut.remaining      = 'x;
    force dut.fast           = 'x;
    force dut.step           = 'x;
    force dut.hold           = 'x;
    force dut.cal_meta       = 'x;
    force dut.cal_sync       = 'x;
    force dut.cal_last       = 'x;
    force dut.dc_meta        = 'x;
    force dut.dc_sync        = 'x;
    force dut.searching      = 'x;
    force dut.search_tap     = 'x;
    force dut.tap_edge       = 'x;
    force dut.trial_bit      = 'x;
    force dut.final_decision = 'x;
    force dut.stored_sign    = 'x;
    force dut.stored_code    = 'x;
    force dut.valid          = 'x;
    force dut.trim_s         = 'x;
    force dut.trim           = 'x;
    force dut.trim_h         = 'x;
    force dut.comp_clk       = 'x;
    #1;
    release dut.release_sync;
    release dut.gain_meta;
    release dut.gain_sync;
    release dut.armed;
    release dut.sel;
    release dut.remaining;
    release dut.fast;
    release dut.step;
    release dut.hold;
    release dut.cal_meta;
    release dut.cal_sync;
    release dut.cal_last;
    release dut.dc_meta;
    release dut.dc_sync;
    release dut.searching;
    release dut.search_tap;
    release dut.tap_edge;
    release dut.trial_bit;
    release dut.final_decision;
    release dut.stored_sign;
    release dut.stored_code;
    release dut.valid;
    release dut.trim_s;
    release dut.trim;
    release dut.trim_h;
    release dut.comp_clk;
  endtask

  // Unknown or random pins, chosen per trial.
  task automatic scramble_pins(input bit unknown);
    if (unknown) begin
      gain  = 3'bx;
      count = 8'bx;
      cal   = 1'bx;
      dc    = 1'bx;
      comp  = 1'bx;
    end else begin
      gain  = $random(seed);
      count = $random(seed);
      cal   = $random(seed);
      dc    = $random(seed);
      comp  = $random(seed);
    end
  endtask

  initial begin
    clk   = 1'bx;
    rst_n = 1'bx;
    gain  = 3'bx;
    count = 8'bx;
    cal   = 1'bx;
    dc    = 1'bx;
    comp  = 1'bx;

    // ASSERTION FROM AN UNKNOWN STATE WITHOUT A CLOCK
    #1000 rst_n = 1'b0;
    #1 sample("reset from power-up, no clock");

    // TRIALS
    // Each trial first runs with unknown pins and no reset, then makes the
    // state unknown and asserts reset at a random point of the cycle.
    clk = 1'b0;
    for (int trial = 0; trial < TRIALS; trial++) begin
      rst_n = (trial % 4 == 0) ? 1'bx : 1'b1;
      scramble_pins(1'b1);
      repeat (3) cycle();
      unknown_state();

      scramble_pins(trial % 2 == 0);
      #($urandom(seed) % (PERIOD - 2)) rst_n = 1'b0;
      #1 sample("just after reset");
      repeat (4) begin
        scramble_pins(trial % 3 == 0);
        cycle();
        sample("while in reset");
      end

      // release with known pins, outputs must stay known through a search
      scramble_pins(1'b0);
      #(PERIOD / 4) rst_n = 1'b1;
      repeat (160) begin
        if ($random(seed) % 8 == 0) scramble_pins(1'b0);
        cycle();
        #1 sample("after release");
      end
    end

    $display("reset samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
