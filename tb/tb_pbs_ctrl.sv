// Self-checking testbench of pbs_ctrl against a cycle model.

`timescale 1ns / 1ps

module tb_pbs_ctrl;

  localparam int unsigned SEED = 32'h2f6b_91c3;
  localparam time PERIOD = 4000ns;   // 250 kHz
  localparam int RANDOM_CYCLES = 4000;
  localparam int SEARCH_RANDOM_CYCLES = 16000;
  localparam int STEP_CLOCKS = 16;
  localparam int SYNC_CLOCKS = 2;   // old outputs held after a pin change or release
  localparam logic [3:0] MODES[4] = '{4'b0001, 4'b0010, 4'b0100, 4'b1000};
  localparam int TAP_CLOCKS = 24;
  localparam int SEARCH_CLOCKS = 5 * TAP_CLOCKS;
  localparam int TAP_DECISIONS = 11;          // sign, eight bits, final code and the code above
  localparam realtime SEARCH_LIMIT = 500us;   // cal pin to busy low
  localparam longint HALF_LSB_UV = 6400;      // output step of trim_h
  localparam longint LSB_UV = 2 * HALF_LSB_UV;
  localparam longint FULL_SCALE_UV = 255 * LSB_UV;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [2:0] gain = 3'd0;
  logic [7:0] count = 8'd0;
  logic       cal = 1'b0;
  logic       dc = 1'b0;
  logic       comp = 1'b0;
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

  // SECOND CONTROLLER SEARCHING TAP 4 ALONE
  // It shares every pin but cal and comp, which only the first-tap case moves.
  logic       cal_tap4 = 1'b0;
  logic       comp_tap4 = 1'b0;
  logic [4:0] sel_tap4;
  logic       fast_tap4;
  logic [2:0] step_tap4;
  logic       trim_s_tap4;
  logic [7:0] trim_tap4;
  logic       trim_h_tap4;
  logic       hold_tap4;
  logic       comp_en_tap4;
  logic       comp_clk_tap4;
  logic       busy_tap4;
  logic [4:0] valid_tap4;

  pbs_ctrl #(.FIRST_TAP(3'd4)) dut_tap4 (
    .clk     (clk),
    .rst_n   (rst_n),
    .gain    (gain),
    .count   (count),
    .cal     (cal_tap4),
    .dc      (dc),
    .comp    (comp_tap4),
    .sel     (sel_tap4),
    .fast    (fast_tap4),
    .step    (step_tap4),
    .trim_s  (trim_s_tap4),
    .trim    (trim_tap4),
    .trim_h  (trim_h_tap4),
    .hold    (hold_tap4),
    .comp_en (comp_en_tap4),
    .comp_clk(comp_clk_tap4),
    .busy    (busy_tap4),
    .valid   (valid_tap4)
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

  // COMPARATOR MODEL
  // The channel output is the offset of the selected tap plus the trim DAC's
  // step, (1 - 2 trim_s)(2 trim + trim_h) times 6.4 mV. The comparator adds
  // its own offset, decides at the falling edge of comp_clk while comp_en is
  // high and holds its output otherwise. A tone, when on, is locked to the
  // start of a search (TONE_PEAK after it, with a period of one tap's search),
  // so every tap's last two decisions fall on the same crest.
  localparam realtime TONE_PERIOD = 96us;
  localparam realtime TONE_PEAK = 90us;

  longint offset_uv[5] = '{0, 0, 0, 0, 0};
  longint comparator_offset_uv = 0;
  real    tone_uv = 0.0;
  realtime tone_origin = 0;

  function automatic longint trim_shift_uv(logic sign, logic [7:0] code, logic half);
    longint shift;
    shift = (2 * longint'(code) + longint'(half)) * HALF_LSB_UV;
    return sign ? -shift : shift;
  endfunction

  function automatic longint output_uv(logic [4:0] taps, logic sign, logic [7:0] code, logic half);
    longint level = 0;
    for (int k = 0; k < 5; k++)
      if (taps[k]) level = offset_uv[k];
    level += trim_shift_uv(sign, code, half);
    if (tone_uv != 0.0)
      level += longint'(tone_uv * $cos(6.283185307179586 * ($realtime - tone_origin) / TONE_PERIOD));
    return level;
  endfunction

  always @(posedge busy) tone_origin = $realtime + TONE_PEAK;

  always @(negedge comp_clk)
    if (comp_en) comp <= (output_uv(sel, trim_s, trim, trim_h) + comparator_offset_uv > 0);

  always @(negedge comp_clk_tap4)
    if (comp_en_tap4)
      comp_tap4 <= (output_uv(sel_tap4, trim_s_tap4, trim_tap4, trim_h_tap4) + comparator_offset_uv > 0);

  int comp_strobes = 0;
  int comp_strobes_tap4 = 0;

  always @(posedge comp_clk) comp_strobes++;
  always @(posedge comp_clk_tap4) comp_strobes_tap4++;

  // What an exact SAR must find for an offset x seen by the comparator: the
  // sign is comp at zero trim, and the code is the largest one that leaves
  // comp equal to the sign. Codes at full scale are not valid.
  typedef struct {
    bit  sign;
    int  code;
    bit  valid;
  } expected_t;

  function automatic expected_t expected_trim(longint x);
    expected_t result;
    longint magnitude;
    result.sign = (x > 0);
    magnitude = result.sign ? (x - 1) / LSB_UV : (-x) / LSB_UV;
    result.valid = (magnitude < 255);
    result.code = result.valid ? int'(magnitude) : 255;
    return result;
  endfunction

  // REFERENCE MODEL
  // The pins are seen two edges late, the control starts on the third edge
  // after release, and fast is high for the count edges that follow a start.
  // The three exit steps follow for STEP_CLOCKS edges each.
  // A search begins on the edge where the synchronised cal is first seen high
  // and runs for TAP_CLOCKS edges a tap. Counted from the edge that selects a
  // tap, the sign is taken at edge 4 and bit 7 down to bit 0 at edges 6 to
  // 20, the final code is compared at edge 22 and the code above it at edge
  // 24, which is also the edge of the next tap or of the mode after the
  // search. comp_clk is set at the falling edge ahead of each odd edge from 3
  // to 23 and cleared at every other falling edge, so it falls half a clock
  // before each edge that takes comp. Outside a search the mode follows dc
  // and the valid flag of the pins' tap, and leaving hold starts fast mode as
  // a tap change does.
  int model_edge;          // rising edges since reset release
  int pin_history[2];      // gain at the previous two edges, [1] is older
  int model_tap;
  bit model_armed;
  int start_edge;
  int start_count;

  bit cal_history[3];
  bit dc_history[2];
  bit model_searching;
  int search_tap;
  int tap_edge0;           // edge that selected the searched tap
  bit model_trim_s;
  int model_trim;
  bit model_trim_h;
  int kept_bits;
  bit final_comp;
  bit stored_sign[5];
  int stored_code[5];
  bit [4:0] model_valid;
  bit model_hold;
  bit model_comp_clk;

  function automatic void model_reset();
    model_edge     = 0;
    pin_history[0] = 0;
    pin_history[1] = 0;
    model_tap      = 0;
    model_armed    = 1'b0;
    start_edge     = 0;
    start_count    = 0;
    cal_history     = '{0, 0, 0};
    dc_history      = '{0, 0};
    model_searching = 1'b0;
    search_tap      = 0;
    tap_edge0       = 0;
    model_trim_s    = 1'b0;
    model_trim      = 0;
    model_trim_h    = 1'b0;
    kept_bits       = 0;
    final_comp      = 1'b0;
    stored_sign     = '{0, 0, 0, 0, 0};
    stored_code     = '{0, 0, 0, 0, 0};
    model_valid     = 5'd0;
    model_hold      = 1'b0;
    model_comp_clk  = 1'b0;
  endfunction

  // One edge of a tap's search. Returns 1 on the edge that ends the search.
  function automatic bit model_search_edge(bit decision);
    int edge_number;
    int bit_index;
    edge_number = model_edge - tap_edge0;
    if (edge_number == 4) begin
      model_trim_s = decision;
      kept_bits    = 0;
      model_trim   = 128;
    end else if (edge_number >= 6 && edge_number <= 20 && edge_number % 2 == 0) begin
      bit_index = 7 - (edge_number - 6) / 2;
      if (decision == model_trim_s) kept_bits += 1 << bit_index;
      model_trim = (bit_index == 0) ? kept_bits : kept_bits + (1 << (bit_index - 1));
    end else if (edge_number == 22) begin
      stored_sign[search_tap] = model_trim_s;
      stored_code[search_tap] = kept_bits;
      final_comp = decision;
      model_trim = (kept_bits == 255) ? 255 : kept_bits + 1;
    end else if (edge_number == 24) begin
      model_valid[search_tap] = (decision != final_comp) && stored_code[search_tap] != 255;
      if (search_tap == 4) return 1'b1;
      search_tap++;
      model_tap    = search_tap;
      tap_edge0    = model_edge;
      model_trim_s = 1'b0;
      model_trim   = 0;
    end
    return 1'b0;
  endfunction

  function automatic void model_clock(int code, int load, bit cal_pin, bit dc_pin, bit decision);
    int target;
    bit idle;
    if (model_edge >= 2) begin
      target = (pin_history[1] > 4) ? 4 : pin_history[1];
      idle = 1'b1;
      if (model_searching) begin
        idle = model_search_edge(decision);
        model_searching = !idle;
      end else if (cal_history[1] && !cal_history[2]) begin
        model_searching = 1'b1;
        model_armed     = 1'b1;
        model_hold      = 1'b1;
        model_valid     = 5'd0;
        search_tap      = 0;
        model_tap       = 0;
        tap_edge0       = model_edge;
        start_edge      = model_edge;
        start_count     = 0;
        model_trim_s    = 1'b0;
        model_trim      = 0;
        model_trim_h    = 1'b0;
        idle            = 1'b0;
      end
      if (idle) begin
        if (dc_history[1] && model_valid[target]) begin
          model_tap    = target;
          model_hold   = 1'b1;
          model_trim_s = stored_sign[target];
          model_trim   = stored_code[target];
          model_trim_h = 1'b1;
          start_edge   = model_edge;
          start_count  = 0;
        end else begin
          model_trim_s = 1'b0;
          model_trim   = 0;
          model_trim_h = 1'b0;
          if (!model_armed || target != model_tap || model_hold) begin
            model_armed = 1'b1;
            model_hold  = 1'b0;
            model_tap   = target;
            start_edge  = model_edge;
            start_count = load;
          end
        end
      end
    end
    pin_history[1] = pin_history[0];
    pin_history[0] = code;
    cal_history[2] = cal_history[1];
    cal_history[1] = cal_history[0];
    cal_history[0] = cal_pin;
    dc_history[1]  = dc_history[0];
    dc_history[0]  = dc_pin;
    model_edge++;
  endfunction

  // tap_edge0 marks the edge that selected the tap, so the coming edge is
  // counted from it as in the logic.
  function automatic void model_falling_edge();
    int coming;
    coming = model_edge - tap_edge0;
    model_comp_clk = model_searching && coming % 2 == 1 && coming >= 3;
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

  // {valid, busy, comp_en, comp_clk, hold, trim_h, trim, trim_s} as the model has them
  function automatic logic [18:0] model_search_lines();
    return {model_valid, model_searching, model_searching, model_comp_clk, model_hold, model_trim_h,
            8'(model_trim), model_trim_s};
  endfunction

  // COMPARISON
  int failures = 0;
  int checks = 0;

  function automatic void compare(string where);
    logic [18:0] search_lines;
    search_lines = {valid, busy, comp_en, comp_clk, hold, trim_h, trim, trim_s};
    checks++;
    if (sel !== model_sel() || fast !== model_fast() || step !== model_step()
        || search_lines !== model_search_lines()) begin
      failures++;
      if (failures <= 10)
        $display("mismatch %s at %0t: sel %b fast %b step %b search lines %b, model sel %b fast %b step %b search lines %b",
                 where, $time, sel, fast, step, search_lines,
                 model_sel(), model_fast(), model_step(), model_search_lines());
    end
  endfunction

  initial model_reset();

  always @(negedge rst_n) begin
    model_reset();
    #1ns compare("after reset");
  end

  always @(posedge clk) begin
    if (rst_n) model_clock(int'(gain), int'(count), cal, dc, comp);
    #1ns compare("after clock");
  end

  always @(negedge clk) begin
    model_falling_edge();
    #1ns compare("after falling edge");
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

  // SEARCH RESULT MONITOR
  // A search that ends without reset and with the tone off is held to what
  // the comparator model says it must find: the valid flags when busy falls,
  // and in DC mode the trim lines of the selected tap and their residual.
  bit busy_seen = 1'b0;
  bit result_known = 1'b0;
  bit random_offsets = 1'b0;
  int searches = 0;
  int results_checked = 0;
  realtime cal_time = 0;
  realtime busy_fall_time = 0;

  function automatic expected_t tap_expected(int k);
    return expected_trim(offset_uv[k] + comparator_offset_uv);
  endfunction

  function automatic logic [4:0] expected_valid();
    logic [4:0] flags;
    for (int k = 0; k < 5; k++) flags[k] = tap_expected(k).valid;
    return flags;
  endfunction

  task automatic check_dc_trim(string where);
    expected_t expected;
    longint residual;
    int k = 0;
    for (int i = 0; i < 5; i++)
      if (sel[i]) k = i;
    expected = tap_expected(k);
    residual = offset_uv[k] + comparator_offset_uv + trim_shift_uv(trim_s, trim, trim_h);
    expect_true(expected.valid && trim_s == expected.sign && int'(trim) == expected.code
                && residual <= HALF_LSB_UV && residual >= -HALF_LSB_UV,
                $sformatf("%s: tap %0d in DC mode with trim_s %b trim %0d, expected %b %0d, residual %0d uV",
                          where, k, trim_s, trim, expected.sign, expected.code, residual));
  endtask

  always @(negedge rst_n) begin
    busy_seen = 1'b0;
    result_known = 1'b0;
  end

  always @(posedge busy) begin
    searches++;
    result_known = 1'b0;
    if (random_offsets) draw_offsets();
  end

  always @(negedge busy) busy_fall_time = $realtime;

  always @(posedge clk) begin
    #1ns;
    if (busy_seen && !busy && rst_n && tone_uv == 0.0) begin
      result_known = 1'b1;
      results_checked++;
      expect_true(valid == expected_valid(),
                  $sformatf("search result: valid %b, comparator model gives %b", valid, expected_valid()));
    end
    busy_seen = busy && rst_n;
    if (result_known && hold && trim_h) check_dc_trim("DC mode monitor");
  end

  // Offsets of both signs up to beyond full scale, next to code edges, small
  // and zero, sometimes a comparator offset, and now and then a tone.
  function automatic longint draw_offset();
    case (pick(4))
      0:       return longint'(pick(6800001)) - 3400000;
      1:       return (pick(2) == 0 ? 1 : -1) * (longint'(pick(255)) + 1) * LSB_UV + longint'(pick(3)) - 1;
      2:       return longint'(pick(20001)) - 10000;
      default: return 0;
    endcase
  endfunction

  function automatic void draw_offsets();
    for (int k = 0; k < 5; k++) offset_uv[k] = draw_offset();
    comparator_offset_uv = (pick(4) == 0) ? longint'(pick(6001)) - 3000 : 0;
    case (pick(8))
      0:       tone_uv = 5.0e6;
      1:       tone_uv = 3.2e5;
      default: tone_uv = 0.0;
    endcase
  endfunction

  // SEARCH HELPERS
  // Pin moves during a search, in falling edges after cal rises
  typedef struct {
    int clock;
    bit is_dc;     // otherwise the gain code
    int value;
  } pin_event_t;

  pin_event_t search_events[$];

  task automatic set_offsets(longint taps[5], longint comparator);
    offset_uv = taps;
    comparator_offset_uv = comparator;
    result_known = 1'b0;
  endtask

  task automatic apply_events(int clocks);
    foreach (search_events[i])
      if (search_events[i].clock == clocks) begin
        if (search_events[i].is_dc) dc = search_events[i].value[0];
        else gain = 3'(search_events[i].value);
      end
  endtask

  // Holds cal high for cal_clocks falling edges, applies the pin moves, and
  // checks that busy is high once, for the search's length, and falls within
  // the limit from the cal pin, with one comparator strobe a decision.
  task automatic search(int cal_clocks, string what);
    int clocks = 0;
    int busy_clocks = 0;
    int busy_runs = 0;
    bit busy_last = 1'b0;
    int strobes_before;
    strobes_before = comp_strobes;
    @(negedge clk);
    cal = 1'b1;
    cal_time = $realtime;
    apply_events(0);
    do begin
      @(negedge clk);
      clocks++;
      if (clocks == cal_clocks) cal = 1'b0;
      apply_events(clocks);
      if (busy) busy_clocks++;
      if (busy && !busy_last) busy_runs++;
      busy_last = busy;
    end while (clocks < 400 && (clocks < cal_clocks || busy || busy_clocks == 0));
    search_events.delete();
    expect_true(busy_runs == 1 && busy_clocks == SEARCH_CLOCKS,
                $sformatf("%s: busy high %0d times for %0d clocks, expected once for %0d",
                          what, busy_runs, busy_clocks, SEARCH_CLOCKS));
    expect_true(busy_fall_time - cal_time <= SEARCH_LIMIT,
                $sformatf("%s: busy fell %.1f us after cal", what, (busy_fall_time - cal_time) / 1us));
    expect_true(comp_strobes - strobes_before == 5 * TAP_DECISIONS,
                $sformatf("%s: %0d comparator strobes, expected %0d", what,
                          comp_strobes - strobes_before, 5 * TAP_DECISIONS));
  endtask

  // The second controller searches tap 4 alone while the pins select tap 1.
  // sel must stay on tap 4 for the whole search, and the stored trim is read
  // back through DC mode.
  task automatic first_tap_search(longint tap_offset, longint comparator, string what);
    longint taps[5] = '{-1234567, 987654, 20000, -6000, 0};
    expected_t expected;
    longint residual;
    int clocks = 0;
    int busy_clocks = 0;
    int strobes_before;
    bit left_tap = 1'b0;
    taps[4] = tap_offset;
    set_offsets(taps, comparator);
    dc = 1'b0;
    gain = 3'd1;
    idle(8);
    strobes_before = comp_strobes_tap4;
    cal_tap4 = 1'b1;
    do begin
      @(negedge clk);
      clocks++;
      if (clocks == 2) cal_tap4 = 1'b0;
      if (busy_tap4) begin
        busy_clocks++;
        if (sel_tap4 != 5'b10000 || !hold_tap4) left_tap = 1'b1;
      end
    end while (clocks < 100 && (clocks < 2 || busy_tap4 || busy_clocks == 0));
    expect_true(busy_clocks == TAP_CLOCKS && !busy,
                $sformatf("%s: busy high %0d clocks, expected %0d", what, busy_clocks, TAP_CLOCKS));
    expect_true(!left_tap, $sformatf("%s: sel left tap 4 or hold fell during the search", what));
    expect_true(comp_strobes_tap4 - strobes_before == TAP_DECISIONS,
                $sformatf("%s: %0d comparator strobes, expected %0d", what,
                          comp_strobes_tap4 - strobes_before, TAP_DECISIONS));

    expected = tap_expected(4);
    expect_true(valid_tap4 == {expected.valid, 4'b0000} && sel_tap4 == 5'b00010 && !hold_tap4,
                $sformatf("%s: valid %b sel %b hold %b after the search, expected %b 00010 0", what,
                          valid_tap4, sel_tap4, hold_tap4, {expected.valid, 4'b0000}));

    dc = 1'b1;
    gain = 3'd4;
    idle(4);
    residual = tap_offset + comparator + trim_shift_uv(trim_s_tap4, trim_tap4, trim_h_tap4);
    if (expected.valid)
      expect_true(hold_tap4 && trim_h_tap4 && sel_tap4 == 5'b10000 && trim_s_tap4 == expected.sign
                  && int'(trim_tap4) == expected.code && residual <= HALF_LSB_UV && residual >= -HALF_LSB_UV,
                  $sformatf("%s: DC mode with sel %b trim_s %b trim %0d, expected %b %0d, residual %0d uV",
                            what, sel_tap4, trim_s_tap4, trim_tap4, expected.sign, expected.code, residual));
    else
      expect_true(!hold_tap4 && !trim_h_tap4 && !trim_s_tap4 && trim_tap4 == 8'd0,
                  $sformatf("%s: tap 4 not valid but hold %b trim_h %b", what, hold_tap4, trim_h_tap4));
    dc = 1'b0;
    idle(4);
  endtask

  // Reads every tap's stored trim back through DC mode and compares it with
  // the comparator model's expectation.
  task automatic check_codes(string what);
    expected_t expected;
    expect_true(valid == expected_valid(),
                $sformatf("%s: valid %b, comparator model gives %b", what, valid, expected_valid()));
    dc = 1'b1;
    for (int k = 0; k < 5; k++) begin
      gain = 3'(k);
      idle(4);
      expected = tap_expected(k);
      if (expected.valid) begin
        expect_true(hold && trim_h && sel == (5'b00001 << k),
                    $sformatf("%s: tap %0d not in DC mode", what, k));
        check_dc_trim(what);
      end else begin
        expect_true(!hold && !trim_h && !trim_s && trim == 8'd0 && sel == (5'b00001 << k),
                    $sformatf("%s: tap %0d not valid but hold %b trim_h %b", what, k, hold, trim_h));
      end
    end
    dc = 1'b0;
    idle(4);
  endtask

  function automatic logic [4:0] pin_tap_of(int code);
    return (code > 4) ? 5'b10000 : 5'b00001 << code;
  endfunction

  // SEARCH SEQUENCES
  task automatic directed_search();
    longint quiet[5] = '{250000, -250000, 0, 3200000, -41300};
    longint edges[5] = '{5 * LSB_UV - 1, 5 * LSB_UV + 1, -5 * LSB_UV + 1, -5 * LSB_UV - 1, LSB_UV};
    longint beyond[5] = '{3300000, -3300000, FULL_SCALE_UV, FULL_SCALE_UV + 1, -FULL_SCALE_UV};
    longint mixed[5] = '{-1234567, 987654, 20000, -6000, 0};
    int pulses_before;
    int edges_waited;
    expected_t next_tap;

    // whole searches against an exact comparator
    count = 8'd20;
    gain = 3'd2;
    dc = 1'b0;
    set_offsets(quiet, 0);
    search(4, "both signs and zero");
    expect_true(sel == 5'b00100 && fast && !hold && !busy && !comp_en,
                "after a search with dc low: pins' tap, fast mode, hold low");
    expect_pulse(20, "fast mode after a search");
    check_codes("both signs and zero");

    set_offsets(edges, 0);
    search(1, "code edges");
    check_codes("code edges");

    set_offsets(beyond, 0);
    search(2, "full scale and beyond");
    expect_true(valid == 5'b00100, $sformatf("full scale and beyond: valid %b, expected 00100", valid));
    check_codes("full scale and beyond");

    // the comparator's own offset, of either sign
    set_offsets(mixed, 2900);
    search(3, "comparator offset +2.9 mV");
    check_codes("comparator offset +2.9 mV");
    set_offsets(mixed, -2900);
    search(3, "comparator offset -2.9 mV");
    check_codes("comparator offset -2.9 mV");

    // cal held high starts one search only
    set_offsets(quiet, 0);
    search(300, "cal held high");
    expect_true(!busy, "cal held high: no second search");

    // cal with a gain change in the same clock, and cal during fast mode
    gain = 3'd1;
    search_events.push_back('{clock: 0, is_dc: 1'b0, value: 3});
    search(2, "cal with a gain change");
    expect_true(sel == 5'b01000, $sformatf("cal with a gain change: sel %b after the search", sel));
    gain = 3'd0;
    idle(6);
    search(2, "cal during fast mode");
    expect_true(sel == 5'b00001, "cal during fast mode: tap 0 after the search");

    // gain changes during a search are taken at its end
    search_events.push_back('{clock: 10, is_dc: 1'b0, value: 4});
    search_events.push_back('{clock: 60, is_dc: 1'b0, value: 6});
    search_events.push_back('{clock: 100, is_dc: 1'b0, value: 1});
    search(2, "gain changes during a search");
    expect_true(sel == 5'b00010 && !hold, "gain changes during a search: tap 1 in servo mode");
    idle(80);

    // dc moves during a search, the level at its end decides the mode
    search_events.push_back('{clock: 20, is_dc: 1'b1, value: 1});
    search_events.push_back('{clock: 70, is_dc: 1'b1, value: 0});
    search_events.push_back('{clock: 110, is_dc: 1'b1, value: 1});
    search(2, "dc low, high, low, high during a search");
    expect_true(hold && trim_h && !fast && step == 3'b000 && sel == 5'b00010,
                "dc high at the end of a search: DC mode on tap 1");
    search_events.push_back('{clock: 50, is_dc: 1'b1, value: 0});
    search(2, "dc falling during a search");
    expect_true(!hold && !trim_h && fast, "dc low at the end of a search: servo mode, fast");
    idle(80);

    // a gain change in DC mode moves sel and the trim on the same edge
    dc = 1'b1;
    gain = 3'd1;
    idle(6);
    next_tap = tap_expected(0);
    gain = 3'd0;
    edges_waited = 0;
    do begin
      @(posedge clk);
      #1ns edges_waited++;
    end while (edges_waited < 8 && sel != 5'b00001);
    expect_true(sel == 5'b00001 && trim == 8'(next_tap.code) && trim_s == next_tap.sign && hold && !fast,
                "DC mode: sel and trim move together");
    @(negedge clk);

    // dc falling leaves hold and starts fast mode
    count = 8'd12;
    dc = 1'b0;
    expect_pulse(12, "dc falling");

    // a tap that is not valid falls back to servo mode with fast mode
    set_offsets(beyond, 0);
    search(2, "taps 0, 1, 3, 4 not valid");
    dc = 1'b1;
    gain = 3'd2;
    idle(80);
    expect_true(hold && trim_h && sel == 5'b00100, "tap 2 valid: DC mode");
    gain = 3'd3;
    expect_pulse(12, "DC mode to a tap that is not valid");
    expect_true(!hold && sel == 5'b01000, "tap 3 not valid: servo mode");
    gain = 3'd2;
    idle(6);
    expect_true(hold && !fast, "back to tap 2: DC mode at once");
    dc = 1'b0;
    idle(80);

    // every tap not valid when the comparator follows a tone
    set_offsets(quiet, 0);
    tone_uv = 5.0e6;
    dc = 1'b1;
    search(2, "tone");
    expect_true(valid == 5'b00000 && !hold && fast, $sformatf("tone: valid %b, expected 00000, servo mode", valid));
    tone_uv = 0.0;
    dc = 1'b0;
    idle(80);

    // count 0 in every mode
    count = 8'd0;
    set_offsets(mixed, 0);
    pulses_before = fast_pulses;
    search(2, "count 0, servo after the search");
    dc = 1'b1;
    idle(6);
    expect_true(hold && trim_h, "count 0: DC mode");
    gain = 3'd4;
    idle(6);
    dc = 1'b0;
    idle(6);
    search_events.push_back('{clock: 30, is_dc: 1'b1, value: 1});
    search(2, "count 0, DC mode after the search");
    expect_true(hold && trim_h, "count 0: DC mode after the search");
    set_offsets(beyond, 0);
    search(2, "count 0, search with taps not valid");
    gain = 3'd2;
    idle(6);
    gain = 3'd0;
    idle(6);
    dc = 1'b0;
    idle(6);
    expect_true(fast_pulses == pulses_before && !fast && step == 3'b000, "count 0: no fast mode in any mode");

    // reset during a search, and in DC mode, clears the flags and codes
    count = 8'd20;
    set_offsets(quiet, 0);
    gain = 3'd2;
    dc = 1'b1;
    search(2, "search before reset");
    expect_true(hold && valid[2], "DC mode before reset");
    #(PERIOD / 8) rst_n = 1'b0;
    #1ns expect_true(sel == 5'b00001 && !fast && step == 3'b000 && !trim_s && trim == 8'd0 && !trim_h
                     && !hold && !comp_en && !busy && valid == 5'd0, "reset in DC mode clears every output");
    idle(2);
    #(PERIOD / 8) rst_n = 1'b1;
    idle(8);
    expect_true(!hold && !trim_h && valid == 5'd0 && sel == 5'b00100, "after reset in DC mode: servo mode");
    idle(80);
    @(negedge clk);
    cal = 1'b1;
    idle(50);
    cal = 1'b0;
    expect_true(busy && hold && comp_en, "search running before reset");
    #(PERIOD / 8) rst_n = 1'b0;
    #1ns expect_true(sel == 5'b00001 && !fast && step == 3'b000 && !trim_s && trim == 8'd0 && !trim_h
                     && !hold && !comp_en && !busy && valid == 5'd0, "reset during a search clears every output");
    idle(2);
    #(PERIOD / 8) rst_n = 1'b1;
    idle(8);
    expect_true(!busy && !hold && valid == 5'd0 && sel == 5'b00100 && fast,
                "after reset during a search: servo mode and no new search");
    dc = 1'b0;
    idle(80);
  endtask

  task automatic directed_first_tap();
    count = 8'd20;
    first_tap_search(2345678, 0, "tap 4 alone, positive offset");
    first_tap_search(-41300, 2900, "tap 4 alone, negative offset");
    first_tap_search(FULL_SCALE_UV + 1, 0, "tap 4 alone, beyond full scale");
    idle(80);
  endtask

  // RANDOM SEARCH SEQUENCE
  // cal and dc toggle now and then, with gain changes and resets as above.
  task automatic random_search_run(int cycles);
    repeat (cycles) begin
      @(negedge clk);
      if (pick(100) < 3) gain = 3'(pick(8));
      if (pick(100) < 1) count = (pick(4) == 0) ? 8'(pick(3)) : 8'(pick(40));
      if (pick(1000) < 8) cal = !cal;
      if (pick(1000) < 12) dc = !dc;
      if (pick(1000) < 2) begin
        repeat (1 + pick(398)) #10ns;
        rst_n = 1'b0;
        repeat (1 + pick(3)) @(negedge clk);
        repeat (1 + pick(198)) #10ns;
        rst_n = 1'b1;
      end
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
    directed_search();
    directed_first_tap();
    random_offsets = 1'b1;
    random_search_run(SEARCH_RANDOM_CYCLES);
    idle(4);
    $display("fast pulses = %0d", fast_pulses);
    $display("searches = %0d, results checked = %0d", searches, results_checked);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
