// Self-checking testbench of pbs_ctrl against a cycle model.

`timescale 1ns / 1ps

module tb_pbs_ctrl;

  localparam int unsigned SEED = 32'h2f6b_91c3;
  localparam time PERIOD = 4000ns;   // 250 kHz
  localparam int RANDOM_CYCLES = 4000;
  localparam int STEP_CLOCKS = 16;
  localparam int SYNC_CLOCKS = 2;   // old outputs held after a pin change or release
  localparam logic [3:0] MODES[4] = '{4'b0001, 4'b0010, 4'b0100, 4'b1000};

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [2:0] gain = 3'd0;
  logic [7:0] count = 8'd0;
  logic [4:0] sel;
  logic       fast;
  logic [2:0] step;

  pbs_ctrl dut (
    .clk   (clk),
    .rst_n (rst_n),
    .gain  (gain),
    .count (count),
    .sel   (sel),
    .fast  (fast),
    .step  (step)
  );

  always #(PERIOD / 2) clk = ~clk;

  // RANDOM SOURCE
  // A local xorshift keeps the sequence identical across simulators.
  int unsigned random_state = SEED;

  function automatic int unsigned next_random();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state;
  endfunction

  function automatic int unsigned pick(int unsigned limit);
    return next_random() % limit;
  endfunction

  // REFERENCE MODEL
  // The pins are seen two edges late, the control starts on the third edge
  // after release, and fast is high for the count edges that follow a start.
  // The three exit steps follow for STEP_CLOCKS edges each.
  int model_edge;          // rising edges since reset release
  int pin_history[2];      // gain at the previous two edges, [1] is older
  int model_tap;
  bit model_armed;
  int start_edge;
  int start_count;

  function automatic void model_reset();
    model_edge     = 0;
    pin_history[0] = 0;
    pin_history[1] = 0;
    model_tap      = 0;
    model_armed    = 1'b0;
    start_edge     = 0;
    start_count    = 0;
  endfunction

  function automatic void model_clock(int code, int load);
    int target;
    if (model_edge >= 2) begin
      target = (pin_history[1] > 4) ? 4 : pin_history[1];
      if (!model_armed || target != model_tap) begin
        model_armed = 1'b1;
        model_tap   = target;
        start_edge  = model_edge;
        start_count = load;
      end
    end
    pin_history[1] = pin_history[0];
    pin_history[0] = code;
    model_edge++;
  endfunction

  function automatic logic [4:0] model_sel();
    return 5'b00001 << model_tap;
  endfunction

  function automatic logic model_fast();
    return model_armed && (model_edge - 1 - start_edge) < start_count;
  endfunction

  function automatic logic [2:0] model_step();
    int elapsed;
    elapsed = model_edge - 1 - start_edge - start_count;
    if (!model_armed || start_count == 0 || elapsed < 0 || elapsed >= 3 * STEP_CLOCKS)
      return 3'b000;
    return 3'b001 << (elapsed / STEP_CLOCKS);
  endfunction

  // COMPARISON
  int failures = 0;
  int checks = 0;

  function automatic void compare(string where);
    checks++;
    if (sel !== model_sel() || fast !== model_fast() || step !== model_step()) begin
      failures++;
      if (failures <= 10)
        $display("mismatch %s at %0t: sel %b fast %b step %b, model sel %b fast %b step %b",
                 where, $time, sel, fast, step, model_sel(), model_fast(), model_step());
    end
  endfunction

  initial model_reset();

  always @(negedge rst_n) begin
    model_reset();
    #1ns compare("after reset");
  end

  always @(posedge clk) begin
    if (rst_n) model_clock(int'(gain), int'(count));
    #1ns compare("after clock");
  end

  // PULSE MONITOR
  int fast_pulses = 0;
  int last_pulse_clocks = 0;
  int pulse_clocks = 0;

  always @(posedge clk) begin
    #2ns;
    if (fast) begin
      if (pulse_clocks == 0) fast_pulses++;
      pulse_clocks++;
    end else if (pulse_clocks != 0) begin
      last_pulse_clocks = pulse_clocks;
      pulse_clocks = 0;
    end
  end

  // MODE TRACE
  // Runs of equal {step, fast}, sampled with the pulse monitor, so each mode
  // line's pulse length and the order of the modes can be read back as text.
  typedef struct {
    logic [3:0] lines;     // {step, fast}
    int         clocks;
  } segment_t;

  segment_t trace[$];

  always @(posedge clk) begin
    #2ns;
    if (trace.size() != 0 && trace[trace.size() - 1].lines == {step, fast})
      trace[trace.size() - 1].clocks++;
    else
      trace.push_back('{lines: {step, fast}, clocks: 1});
  end

  function automatic string mode_name(logic [3:0] lines);
    case (lines)
      4'b0000: return "slow";
      4'b0001: return "fast";
      4'b0010: return "step[0]";
      4'b0100: return "step[1]";
      4'b1000: return "step[2]";
      default: return $sformatf("{step, fast} %b", lines);
    endcase
  endfunction

  // A slow run at either end of the trace has no fixed length, so only its
  // name is given.
  function automatic string trace_text();
    string text = "";
    for (int i = 0; i < trace.size(); i++) begin
      if (i != 0) text = {text, ", "};
      if (trace[i].lines == 4'b0000 && (i == 0 || i == trace.size() - 1))
        text = {text, "slow"};
      else
        text = {text, $sformatf("%s %0d", mode_name(trace[i].lines), trace[i].clocks)};
    end
    return text;
  endfunction

  function automatic void trace_mark();
    while (trace.size() > 1) void'(trace.pop_front());
  endfunction

  // STIMULUS HELPERS
  // Pins move on the falling edge, away from the sampling edge.
  task automatic idle(int cycles);
    repeat (cycles) @(negedge clk);
  endtask

  task automatic reset_pulse(int cycles);
    @(negedge clk);
    #(PERIOD / 8) rst_n = 1'b0;
    idle(cycles);
    #(PERIOD / 8) rst_n = 1'b1;
  endtask

  task automatic expect_true(bit condition, string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("directed check failed at %0t: %s", $time, what);
    end
  endtask

  task automatic expect_pulse(int clocks, string what);
    idle(clocks + 6);
    expect_true(!fast && last_pulse_clocks == clocks,
                $sformatf("%s: fast high %0d clocks, expected %0d", what, last_pulse_clocks, clocks));
  endtask

  task automatic expect_trace(string expected, string what);
    string seen;
    seen = trace_text();
    expect_true(seen == expected, $sformatf("%s: modes %s, expected %s", what, seen, expected));
  endtask

  task automatic expect_tap(logic [4:0] tap, string what);
    expect_true(sel == tap, $sformatf("%s: sel %b, expected %b", what, sel, tap));
  endtask

  // Codes 1 and 2 alternate, so every call moves the tap.
  task automatic change_tap();
    gain = (gain == 3'd1) ? 3'd2 : 3'd1;
  endtask

  function automatic logic [4:0] pin_tap();
    return (gain > 3'd4) ? 5'b10000 : 5'b00001 << gain;
  endfunction

  task automatic wait_mode(logic [3:0] lines, int clocks, string what);
    int waited = 0;
    while (waited < 1000 && !(trace[trace.size() - 1].lines == lines
                              && trace[trace.size() - 1].clocks == clocks)) begin
      @(negedge clk);
      waited++;
    end
    expect_true(waited < 1000, $sformatf("%s: %s never reached %0d clocks", what, mode_name(lines), clocks));
  endtask

  // The first 16 clocks are always waited, so a start still in the
  // synchroniser is not mistaken for the end of a sequence.
  task automatic finish_sequence(string what);
    int waited = 0;
    do begin
      @(negedge clk);
      waited++;
    end while (waited < 1000 && (waited < 16 || trace[trace.size() - 1].lines != 4'b0000
                                 || trace[trace.size() - 1].clocks < 16));
    expect_true(waited < 1000, $sformatf("%s: no return to slow mode", what));
  endtask

  function automatic string exit_text();
    return $sformatf("step[0] %0d, step[1] %0d, step[2] %0d", STEP_CLOCKS, STEP_CLOCKS, STEP_CLOCKS);
  endfunction

  // Modes from a start until the sequence is cut after clocks in mode index
  // (0 fast, 1 to 3 the exit steps).
  function automatic string cut_text(int index, int clocks, int load);
    string text;
    if (index == 0) return $sformatf("fast %0d", clocks);
    text = $sformatf("fast %0d", load);
    for (int i = 1; i < index; i++) text = {text, $sformatf(", step[%0d] %0d", i - 1, STEP_CLOCKS)};
    return {text, $sformatf(", step[%0d] %0d", index - 1, clocks)};
  endfunction

  // DIRECTED SEQUENCES
  task automatic directed();
    int pulses_before;

    // release starts fast mode with the pin code
    gain = 3'd2;
    count = 8'd5;
    reset_pulse(3);
    expect_pulse(5, "release, count 5");
    expect_true(sel == 5'b00100, "code 2 selects tap 2");

    // ordinary change, then counts at the edges of the range
    count = 8'd1;
    gain = 3'd4;
    expect_pulse(1, "code 2 to 4, count 1");
    expect_true(sel == 5'b10000, "code 4 selects tap 4");
    count = 8'd100;
    gain = 3'd0;
    expect_pulse(100, "code 4 to 0, count 100");
    count = 8'd255;
    gain = 3'd3;
    expect_pulse(255, "code 0 to 3, count 255");

    // codes 4 to 7 share tap 4, so moving between them starts nothing
    count = 8'd10;
    gain = 3'd4;
    expect_pulse(10, "code 3 to 4, count 10");
    pulses_before = fast_pulses;
    gain = 3'd5;
    idle(6);
    gain = 3'd7;
    idle(6);
    gain = 3'd6;
    idle(6);
    gain = 3'd4;
    idle(6);
    expect_true(fast_pulses == pulses_before && !fast, "codes 4, 5, 7, 6, 4 keep fast low");
    expect_true(sel == 5'b10000, "codes 5 to 7 select tap 4");

    // count 0 changes the tap without fast mode
    count = 8'd0;
    pulses_before = fast_pulses;
    gain = 3'd1;
    idle(8);
    expect_true(fast_pulses == pulses_before && sel == 5'b00010, "count 0, code 4 to 1");

    // a change during fast mode reloads the counter
    count = 8'd20;
    gain = 3'd2;
    idle(7);
    gain = 3'd3;
    expect_pulse(27, "change after 7 of 20 clocks");

    // a change to an equal tap during fast mode does not reload
    gain = 3'd4;
    idle(10);
    gain = 3'd7;
    expect_pulse(20, "code 4 to 7 during fast mode");

    // reset in the middle of fast mode
    gain = 3'd1;
    idle(8);
    reset_pulse(2);
    expect_true(!fast && sel == 5'b00001, "reset state right after release");
    expect_pulse(20, "release after reset in fast mode");
    expect_true(sel == 5'b00010, "code 1 after release");

    // release with count 0
    count = 8'd0;
    gain = 3'd6;
    reset_pulse(1);
    idle(6);
    expect_true(!fast && sel == 5'b10000, "release with count 0");
  endtask

  // EXIT STEP SEQUENCES
  // Each case starts in slow mode and is read back from the mode trace.
  task automatic directed_steps();
    int cut_clocks[4] = '{7, 1, 8, 14};   // lands a restart at 9, 3, 10 and 16
    int wide_codes[4] = '{7, 5, 6, 7};
    int loads[3] = '{1, 5, 255};
    int reset_clocks = 2;
    int load;
    int edges;
    logic [4:0] target;
    string name;

    // pin change and release to the first changed output
    count = 8'd4;
    change_tap();
    target = pin_tap();
    edges = 0;
    do begin
      @(posedge clk);
      #1ns edges++;
    end while (edges < 8 && sel != target);
    expect_true(edges == SYNC_CLOCKS + 1 && fast,
                $sformatf("pin change: sel moved on rising edge %0d, expected %0d", edges, SYNC_CLOCKS + 1));
    finish_sequence("pin change");

    @(negedge clk);
    #(PERIOD / 8) rst_n = 1'b0;
    idle(reset_clocks);
    #(PERIOD / 8) rst_n = 1'b1;
    edges = 0;
    do begin
      @(posedge clk);
      #1ns edges++;
    end while (edges < 8 && !fast);
    expect_true(edges == SYNC_CLOCKS + 1,
                $sformatf("release: fast rose on rising edge %0d, expected %0d", edges, SYNC_CLOCKS + 1));
    finish_sequence("release");

    // full schedule after counts of 1, 5 and 255
    foreach (loads[i]) begin
      name = $sformatf("exit after count %0d", loads[i]);
      count = 8'(loads[i]);
      trace_mark();
      change_tap();
      finish_sequence(name);
      expect_trace($sformatf("slow, fast %0d, %s, slow", loads[i], exit_text()), name);
      expect_tap(pin_tap(), name);
    end

    // count 0 gives neither fast mode nor exit steps
    count = 8'd0;
    trace_mark();
    change_tap();
    finish_sequence("count 0");
    expect_trace("slow", "count 0");
    expect_tap(pin_tap(), "count 0");

    // a tap change in every mode begins again with full fast mode
    load = 20;
    foreach (MODES[i]) begin
      name = $sformatf("tap change after %0d clocks of %s", cut_clocks[i], mode_name(MODES[i]));
      count = 8'(load);
      trace_mark();
      change_tap();
      wait_mode(MODES[i], cut_clocks[i], name);
      change_tap();
      finish_sequence(name);
      if (i == 0)
        expect_trace($sformatf("slow, fast %0d, %s, slow", cut_clocks[i] + SYNC_CLOCKS + load, exit_text()), name);
      else
        expect_trace($sformatf("slow, %s, fast %0d, %s, slow", cut_text(i, cut_clocks[i] + SYNC_CLOCKS, load),
                               load, exit_text()), name);
      expect_tap(pin_tap(), name);
    end

    // a start with count 0 during an exit step ends the steps
    name = "tap change with count 0 in step[1]";
    count = 8'(load);
    trace_mark();
    change_tap();
    wait_mode(MODES[2], 8, name);
    count = 8'd0;
    change_tap();
    finish_sequence(name);
    expect_trace($sformatf("slow, %s, slow", cut_text(2, 8 + SYNC_CLOCKS, load)), name);
    expect_tap(pin_tap(), name);

    // codes 4 to 7 share tap 4, so the schedule runs on in every mode
    foreach (MODES[i]) begin
      name = $sformatf("code 4 to %0d after %0d clocks of %s", wide_codes[i], cut_clocks[i], mode_name(MODES[i]));
      count = 8'(load);
      trace_mark();
      gain = 3'd4;
      wait_mode(MODES[i], cut_clocks[i], name);
      gain = 3'(wide_codes[i]);
      finish_sequence(name);
      expect_trace($sformatf("slow, fast %0d, %s, slow", load, exit_text()), name);
      expect_tap(5'b10000, name);
      change_tap();
      finish_sequence(name);
    end

    // reset halfway through every mode clears the outputs at once, and
    // release begins the sequence again
    foreach (MODES[i]) begin
      name = $sformatf("reset after 8 clocks of %s", mode_name(MODES[i]));
      count = 8'(load);
      trace_mark();
      change_tap();
      wait_mode(MODES[i], 8, name);
      #(PERIOD / 8) rst_n = 1'b0;
      #1ns expect_true(sel == 5'b00001 && !fast && step == 3'b000,
                       $sformatf("%s: sel %b fast %b step %b at assertion, expected 00001 0 000",
                                 name, sel, fast, step));
      idle(reset_clocks);
      #(PERIOD / 8) rst_n = 1'b1;
      finish_sequence(name);
      expect_trace($sformatf("slow, %s, slow %0d, fast %0d, %s, slow", cut_text(i, 8, load),
                             reset_clocks + SYNC_CLOCKS, load, exit_text()), name);
      expect_tap(pin_tap(), name);
    end
  endtask

  // RANDOM SEQUENCE
  task automatic random_run(int cycles);
    repeat (cycles) begin
      @(negedge clk);
      if (pick(100) < 6) gain = 3'(pick(8));
      if (pick(100) < 2) count = (pick(4) == 0) ? 8'(pick(3)) : 8'(pick(40));
      if (pick(1000) < 4) begin
        // Reset moves at any point of the cycle except the rising edge.
        // Delays are built from fixed steps because Verilator warns on a
        // computed delay that might be zero.
        repeat (1 + pick(398)) #10ns;
        rst_n = 1'b0;
        repeat (1 + pick(3)) @(negedge clk);
        repeat (1 + pick(198)) #10ns;
        rst_n = 1'b1;
      end
    end
  endtask

  initial begin
    idle(2);
    directed();
    directed_steps();
    random_run(RANDOM_CYCLES);
    idle(4);
    $display("fast pulses = %0d", fast_pulses);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
