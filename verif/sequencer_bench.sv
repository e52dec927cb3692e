module sequencer_bench;

  // SCHEDULE
  localparam realtime PERIOD  = 5.0;
  localparam int WAKE_CLOCKS    = 80;
  localparam int REFRESH_CLOCKS = 4;
  localparam int HALF           = 20;
  localparam int SIDE_B_LAG     = 3;
  localparam int BURST_CLOCKS   = 4 * HALF + SIDE_B_LAG + 3;  // ends a clock after side B's last make
  localparam int SLEEP_BIAS_OFF = 4;
  localparam int SLEEP_CLEAR    = 5;
  localparam int SYNC_CLOCKS    = 2;

  // MODEL DELAYS
  localparam realtime GATE_DELAY   = 0.1;  // kit latch and clock gate
  localparam realtime TOP_DELAY    = 6.0;  // within the 8 ns shifter budget
  localparam realtime BOTTOM_DELAY = 4.0;

  // OUTPUT VECTOR
  localparam int A_HI_SET   = 8;
  localparam int A_HI_CLR   = 7;
  localparam int A_LO_SET   = 6;
  localparam int A_LO_CLR   = 5;
  localparam int B_HI_ON    = 4;
  localparam int B_LO_ON    = 3;
  localparam int BIAS_EN    = 2;
  localparam int READY      = 1;
  localparam int WAKE_CLEAR = 0;

  string OUTPUT_NAMES [9] = '{"wake_clear", "ready", "bias_en", "b_lo_on", "b_hi_on",
                              "a_lo_clr", "a_lo_set", "a_hi_clr", "a_hi_set"};

  // PINS
  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic en    = 1'b0;
  logic fire  = 1'b0;
  logic wake  = 1'b0;
  logic gclk  = 1'b0;
  logic a_hi_set, a_hi_clr, a_lo_set, a_lo_clr, b_hi_on, b_lo_on, bias_en, ready, wake_clear;
  logic [8:0] outputs;

  assign outputs = {a_hi_set, a_hi_clr, a_lo_set, a_lo_clr, b_hi_on, b_lo_on, bias_en, ready, wake_clear};

  always #(PERIOD / 2) clk = ~clk;

  ps_seq dut (
    .clk       (gclk),
    .rst_n     (rst_n),
    .wake      (wake),
    .en        (en),
    .fire      (fire),
    .a_hi_set  (a_hi_set),
    .a_hi_clr  (a_hi_clr),
    .a_lo_set  (a_lo_set),
    .a_lo_clr  (a_lo_clr),
    .b_hi_on   (b_hi_on),
    .b_lo_on   (b_lo_on),
    .bias_en   (bias_en),
    .ready     (ready),
    .wake_clear(wake_clear)
  );

  // LISTED MISSES
  // The pin reset must break B_HI without a clock, so an A_HI make pulse that rose just before
  // the reset finishes with side B floating at 2 V, and outb is carried up by side A's 2 V step.
  string LISTED_MISSES [] = '{
    "reset in BURST step 42, high phase, long: held_side",
    "reset in BURST step 42, high phase, short: held_side"
  };

  // FAILURES
  // Each check fails at most once a case; a listed miss is printed and not counted.
  string case_name = "";
  int    failures  = 0;
  int    misses    = 0;
  int    occurrences [string];

  function automatic logic listed(string key);
    foreach (LISTED_MISSES[i])
      if (LISTED_MISSES[i] == key) return 1'b1;
    return 1'b0;
  endfunction

  function automatic void fail(string check, string detail);
    string key = {case_name, ": ", check};
    if (!occurrences.exists(key)) begin
      occurrences[key] = 0;
      if (listed(key)) begin
        misses++;
        $display("MISS %s at %0.2f ns: %s", key, $realtime, detail);
      end else begin
        failures++;
        $display("FAIL %s at %0.2f ns: %s", key, $realtime, detail);
      end
    end
    occurrences[key]++;
  endfunction

  // WAKE LATCH AND CLOCK GATE
  // wake = set | (wake & keep), set by en or a low rst_n and kept while wake_clear is low
  logic wake_next;

  assign wake_next = en | ~rst_n | (wake & ~wake_clear);

  always begin
    wake <= #GATE_DELAY wake_next;
    @(wake_next);
  end

  always begin
    gclk <= #GATE_DELAY clk & wake;
    @(clk or wake);
  end

  // SWITCH MODEL
  // A top switch is a latch that its set or clear pulse flips a shifter delay after the pulse
  // rises; a bottom switch follows its level a delay later. Set wins if both pulses are high.
  logic    a_hi_state = 1'b0;
  logic    a_lo_state = 1'b1;
  logic    b_hi_state = 1'b0;
  logic    b_lo_state = 1'b0;
  logic    load_latches = 1'b0;
  logic    start_flipped = 1'b0;

  // A nonblocking assignment loses its intra-assignment delay in Verilator 5.046 when its
  // other branch has none, so each flip is forked with its own delay.
  always @(posedge a_hi_set or posedge a_hi_clr or posedge load_latches)
    if (load_latches) a_hi_state = start_flipped;
    else begin
      automatic logic value = a_hi_set;
      fork
        #TOP_DELAY a_hi_state = value;
      join_none
    end

  always @(posedge a_lo_set or posedge a_lo_clr or posedge load_latches)
    if (load_latches) a_lo_state = ~start_flipped;
    else begin
      automatic logic value = a_lo_set;
      fork
        #TOP_DELAY a_lo_state = value;
      join_none
    end

  always @(b_hi_on) b_hi_state <= #BOTTOM_DELAY b_hi_on;
  always @(b_lo_on) b_lo_state <= #BOTTOM_DELAY b_lo_on;

  // REFERENCE MODEL
  typedef enum int {WAKING, REFRESH, IDLE, BURST, SLEEP} phase_t;

  logic       core_n;
  int         released;
  phase_t     phase;
  int         step;
  logic [1:0] en_seen;
  logic [2:0] fire_seen;
  logic       request;
  logic       expected_b_lo_on, expected_wake_clear;
  logic [8:0] expected;
  logic [8:0] expected_core;  // b_lo_on and wake_clear have their own registers

  assign core_n   = rst_n & wake;
  assign expected = {expected_core[8:4], expected_b_lo_on, expected_core[2:1], expected_wake_clear};

  function automatic logic in_pulse(int at, int first);
    return at == first || at == first + 1;
  endfunction

  // Top pulses and bottom levels at each clock of a burst, as {a_hi_set .. b_lo_on}.
  // Side A breaks at 0, HALF, 2 HALF and 3 HALF and makes a clock later; side B follows
  // each of side A's later edges, and the end of the last half-period, SIDE_B_LAG clocks behind.
  function automatic logic [5:0] burst_commands(int at);
    logic b_hi, b_lo;
    b_hi = (at > HALF + SIDE_B_LAG && at < 2 * HALF + SIDE_B_LAG)
        || (at > 3 * HALF + SIDE_B_LAG && at < 4 * HALF + SIDE_B_LAG);
    b_lo = !((at >= HALF + SIDE_B_LAG && at <= 2 * HALF + SIDE_B_LAG)
          || (at >= 3 * HALF + SIDE_B_LAG && at <= 4 * HALF + SIDE_B_LAG));
    return {in_pulse(at, 1) || in_pulse(at, 2 * HALF + 1),
            in_pulse(at, HALF) || in_pulse(at, 3 * HALF),
            in_pulse(at, HALF + 1) || in_pulse(at, 3 * HALF + 1),
            in_pulse(at, 0) || in_pulse(at, 2 * HALF),
            b_hi, b_lo};
  endfunction

  // Outputs after a clock taken in this phase and step.
  function automatic logic [8:0] scheduled(phase_t in_phase, int at, logic b_lo_now, logic ready_now);
    logic [8:0] result = '0;
    result[BIAS_EN] = 1'b1;
    result[B_LO_ON] = b_lo_now;
    case (in_phase)
      WAKING:
        result[B_LO_ON] = 1'b1;
      REFRESH, SLEEP: begin
        result[B_LO_ON]  = 1'b1;
        result[A_HI_CLR] = in_pulse(at, 1);
        result[A_LO_SET] = in_pulse(at, 2);
        if (in_phase == SLEEP && at >= SLEEP_BIAS_OFF) result[BIAS_EN] = 1'b0;
      end
      IDLE:
        result[READY] = ready_now;
      BURST:
        result[A_HI_SET:B_LO_ON] = burst_commands(at);
      default: ;
    endcase
    return result;
  endfunction

  logic       fire_rise;
  logic       ready_next;
  logic [8:0] next_outputs;

  assign fire_rise    = fire_seen[1] & ~fire_seen[2];
  assign ready_next   = en_seen[1] & ~request & ~fire_rise;
  assign next_outputs = scheduled(phase, step, expected_b_lo_on, ready_next);

  always @(posedge gclk or negedge core_n)
    if (!core_n) begin
      released      <= 0;
      phase         <= WAKING;
      step          <= 0;
      en_seen       <= '0;
      fire_seen     <= '0;
      request       <= 1'b0;
      expected_core <= '0;
    end else if (released < SYNC_CLOCKS) begin
      released <= released + 1;
    end else begin
      en_seen       <= {en_seen[0], en};
      fire_seen     <= {fire_seen[1:0], fire};
      expected_core <= next_outputs;
      if (fire_rise) request <= 1'b1;

      case (phase)
        WAKING:
          if (step == WAKE_CLOCKS - 1) begin
            phase <= REFRESH;
            step  <= 0;
          end else step <= step + 1;

        REFRESH:
          if (step == REFRESH_CLOCKS - 1) begin
            phase <= IDLE;
            step  <= 0;
          end else step <= step + 1;

        IDLE:
          if (!en_seen[1]) begin
            phase   <= SLEEP;
            request <= 1'b0;
          end else if (request || fire_rise) begin
            phase   <= BURST;
            request <= 1'b0;
          end

        BURST:
          if (step == BURST_CLOCKS - 1) begin
            phase <= IDLE;
            step  <= 0;
          end else step <= step + 1;

        SLEEP:
          if (step == SLEEP_CLEAR || (step == SLEEP_BIAS_OFF && en_seen[1])) begin
            phase <= WAKING;
            step  <= 0;
          end else step <= step + 1;

        default: ;
      endcase
    end

  // A pin reset keeps B_LO and makes it on the reset's second clock edge.
  logic pin_reset_seen;

  always @(posedge gclk or posedge rst_n)
    if (rst_n) pin_reset_seen <= 1'b0;
    else       pin_reset_seen <= 1'b1;

  always @(posedge gclk)
    if (!rst_n && pin_reset_seen)               expected_b_lo_on <= 1'b1;
    else if (core_n && released == SYNC_CLOCKS) expected_b_lo_on <= next_outputs[B_LO_ON];

  always @(negedge gclk or negedge core_n)
    if (!core_n) expected_wake_clear <= 1'b0;
    else         expected_wake_clear <= released == SYNC_CLOCKS && phase == SLEEP && step == SLEEP_CLEAR;

  // BENCH STATE
  logic [8:0] last = '0;
  logic       reset_seen = 1'b0;     // pin reset or cleared wake latch since the last clock
  logic       edge_core_n, edge_rst_n;
  int         clock = 0;
  int         released_clocks = 0;
  int         reset_clocks = 0;
  int         rose_at [9];
  int         bias_rose_at = -1000;
  int         wake_clock = -1;
  int         sleep_clock = -1;
  int         burst_clock = -1;
  int         bursts = 0;
  logic       refreshed = 1'b0;
  logic       sleep_refreshed = 1'b0;
  logic       request_seen = 1'b0;
  logic       fire_waiting = 1'b0;
  int         fire_wait_clocks = 0;
  int         side_a_makes[$], side_a_breaks[$], side_b_makes[$], side_b_breaks[$];

  // PIN LEVEL CHECKS
  realtime last_clock_fall = 0.0;

  always @(negedge clk) last_clock_fall = $realtime;

  task automatic level_checks();
    for (int i = 0; i < 9; i++)
      if (outputs[i] !== expected[i])
        fail({"reference ", OUTPUT_NAMES[i]},
             $sformatf("%b, expected %b in %s step %0d", outputs[i], expected[i], phase.name(), step));

    if (!rst_n && (outputs & ~9'(1 << B_LO_ON)) != '0)
      fail("reset_outputs", $sformatf("outputs %b in reset", outputs));

    if (rst_n && !wake) begin
      if (outputs != 9'(1 << B_LO_ON))
        fail("sleep_state", $sformatf("outputs %b asleep", outputs));
      if (a_hi_state || !a_lo_state || b_hi_state || !b_lo_state)
        fail("sleep_state", $sformatf("switches A_HI %b A_LO %b B_HI %b B_LO %b asleep",
                                      a_hi_state, a_lo_state, b_hi_state, b_lo_state));
    end
  endtask

  always @(clk) begin
    #1;
    level_checks();
  end

  always @(negedge rst_n) begin
    automatic logic b_lo_before = b_lo_on;
    #0.01;
    if ((outputs & ~9'(1 << B_LO_ON)) != '0)
      fail("reset_outputs", $sformatf("outputs %b just after rst_n fell", outputs));
    if (b_lo_before && !b_lo_on) fail("reset_outputs", "B_LO broken by the reset");
  end

  // The latch must clear on a falling clock edge, so gclk ends on a whole pulse.
  always @(posedge wake_clear) begin
    if (clk || $realtime - last_clock_fall > 2 * GATE_DELAY + 0.01)
      fail("clear_timing", "wake_clear rose away from a falling clock edge");
    if (bias_en)          fail("sleep_order", "wake latch cleared with the bias on");
    if (!b_lo_on)         fail("sleep_order", "wake latch cleared with B_LO off");
    if (!sleep_refreshed) fail("sleep_order", "wake latch cleared without a refresh");
  end

  always @(negedge wake)
    if (clk) fail("clock_cut", "wake fell while clk was high");

  // SWITCH CHECKS
  realtime a_hi_off_at = -1.0e9, a_lo_off_at = -1.0e9, b_hi_off_at = -1.0e9, b_lo_off_at = -1.0e9;
  logic    fresh_from_reset = 1'b0;

  always @(negedge a_hi_state) a_hi_off_at = $realtime;
  always @(negedge a_lo_state) a_lo_off_at = $realtime;
  always @(negedge b_hi_state) b_hi_off_at = $realtime;
  always @(negedge b_lo_state) b_lo_off_at = $realtime;

  always @(negedge rst_n) fresh_from_reset = 1'b1;

  always @(a_hi_state or a_lo_state)
    if (a_hi_state && a_lo_state) fail("overlap", "A_HI and A_LO on together");

  always @(b_hi_state or b_lo_state)
    if (b_hi_state && b_lo_state) fail("overlap", "B_HI and B_LO on together");

  task automatic check_make(string made, realtime partner_off_at, logic partner_on, logic other_side_held,
                            logic exempt);
    if (load_latches) return;
    if (!partner_on && $realtime - partner_off_at < PERIOD - 0.01)
      fail("dead_time", $sformatf("%s made %0.2f ns after its partner broke", made, $realtime - partner_off_at));
    if (!other_side_held && !exempt)
      fail("held_side", $sformatf("%s made while the other side floats", made));
  endtask

  always @(posedge a_hi_state) check_make("A_HI", a_lo_off_at, a_lo_state, b_hi_state | b_lo_state, 1'b0);
  always @(posedge a_lo_state) check_make("A_LO", a_hi_off_at, a_hi_state, b_hi_state | b_lo_state, 1'b0);
  always @(posedge b_hi_state) check_make("B_HI", b_lo_off_at, b_lo_state, a_hi_state | a_lo_state, 1'b0);

  // After a pin reset in side A's dead time both sides float, and the wake order's B_LO make
  // returns side B to its rest rail before side A is refreshed.
  always @(posedge b_lo_state) begin
    check_make("B_LO", b_hi_off_at, b_hi_state, a_hi_state | a_lo_state, fresh_from_reset);
    fresh_from_reset = 1'b0;
  end

  // CLOCK CHECKS
  always @(negedge core_n) begin
    reset_seen       = 1'b1;
    released_clocks  = 0;
    refreshed        = 1'b0;
    sleep_refreshed  = 1'b0;
    request_seen     = 1'b0;
    fire_waiting     = 1'b0;
  end

  // A fire edge that the awake sequencer can see is a request; fire high when the core
  // leaves reset is one too.
  always @(posedge fire)
    if (rst_n && wake) begin
      request_seen     = 1'b1;
      fire_waiting     = 1'b1;
      fire_wait_clocks = 0;
    end

  function automatic logic rose(int i);
    return !last[i] && outputs[i];
  endfunction

  function automatic logic fell(int i);
    return last[i] && !outputs[i] && !reset_seen;
  endfunction

  function automatic void check_intervals(string check, int makes[$]);
    if (makes.size() != 4) begin
      fail(check, $sformatf("%0d makes in a burst, expected 4", makes.size()));
      return;
    end
    for (int k = 1; k < 4; k++)
      if (makes[k] - makes[k - 1] != HALF)
        fail(check, $sformatf("half-period of %0d clocks, expected %0d", makes[k] - makes[k - 1], HALF));
  endfunction

  function automatic void end_burst();
    check_intervals("duty_a", side_a_makes);
    check_intervals("duty_b", side_b_makes);
    if (side_a_breaks.size() != 4 || side_b_breaks.size() != 4) begin
      fail("side_b_lag", $sformatf("%0d side A and %0d side B breaks in a burst",
                                   side_a_breaks.size(), side_b_breaks.size()));
      return;
    end
    for (int k = 0; k < 4; k++) begin
      int follows = k < 3 ? side_a_breaks[k + 1] : side_a_breaks[3] + HALF;
      if (side_b_breaks[k] - follows != SIDE_B_LAG)
        fail("side_b_lag", $sformatf("side B broke %0d clocks after side A, expected %0d",
                                     side_b_breaks[k] - follows, SIDE_B_LAG));
    end
  endfunction

  function automatic void clock_checks(logic core_at_edge, logic rst_n_at_edge);
    logic any_pulse;
    logic a_make, a_break, b_make, b_break, reset_make;

    clock++;
    released_clocks = core_at_edge ? released_clocks + 1 : 0;
    reset_clocks    = rst_n_at_edge ? 0 : reset_clocks + 1;
    any_pulse = |outputs[A_HI_SET:A_LO_CLR];
    a_make  = rose(A_HI_SET) || rose(A_LO_SET);
    a_break = rose(A_HI_CLR) || rose(A_LO_CLR);
    b_make  = rose(B_HI_ON) || rose(B_LO_ON);
    b_break = fell(B_HI_ON) || fell(B_LO_ON);

    if (reset_seen) begin
      wake_clock  = -1;
      sleep_clock = -1;
      burst_clock = -1;
    end

    // Break and make
    if ((a_hi_set && a_hi_clr) || (a_lo_set && a_lo_clr))
      fail("set_with_clear", $sformatf("outputs %b", outputs));
    if ((a_hi_set && a_lo_set) || (b_hi_on && b_lo_on))
      fail("makes_together", $sformatf("outputs %b", outputs));
    if ((a_make && a_break) || (b_make && b_break))
      fail("break_with_make", $sformatf("outputs %b after %b", outputs, last));

    // B_LO made on the second clock of a pin reset
    reset_make = reset_clocks == 2 && rose(B_LO_ON);
    if ((reset_clocks >= 2 && !b_lo_on) || (reset_clocks == 1 && rose(B_LO_ON)))
      fail("reset_b_lo", $sformatf("B_LO %b on clock %0d of a pin reset", b_lo_on, reset_clocks));

    // Pulses
    for (int i = A_LO_CLR; i <= A_HI_SET; i++) begin
      if (rose(i)) rose_at[i] = clock;
      if (fell(i) && clock - rose_at[i] != 2)
        fail("pulse_length", $sformatf("%s lasted %0d clocks", OUTPUT_NAMES[i], clock - rose_at[i]));
      if (outputs[i] && clock - rose_at[i] > 2)
        fail("pulse_length", $sformatf("%s high for %0d clocks", OUTPUT_NAMES[i], clock - rose_at[i]));
      if (rose(i) && clock - bias_rose_at <= WAKE_CLOCKS)
        fail("bias_not_settled", $sformatf("%s %0d clocks after bias_en rose", OUTPUT_NAMES[i], clock - bias_rose_at));
    end
    if (any_pulse && !bias_en) fail("pulse_without_bias", $sformatf("outputs %b", outputs));

    // Wake order, counted from the clock that enables the bias
    if (released_clocks >= 1 && released_clocks <= SYNC_CLOCKS
        && (bias_en || rose(B_LO_ON)))
      fail("wake_start", $sformatf("outputs %b on clock %0d after the release", outputs, released_clocks));
    if (released_clocks == SYNC_CLOCKS + 1 && (!bias_en || !b_lo_on))
      fail("wake_start", $sformatf("outputs %b on the first clock after the core reset", outputs));

    if (rose(BIAS_EN)) begin
      wake_clock   = 0;
      sleep_clock  = -1;
      bias_rose_at = clock;
      refreshed    = 1'b0;
    end else if (fell(BIAS_EN)) begin
      wake_clock = -1;
    end else if (wake_clock >= 0) begin
      wake_clock++;
    end

    if (wake_clock >= 0) begin
      if (!b_lo_on) fail("wake_order", $sformatf("B_LO off on wake clock %0d", wake_clock));
      if (b_hi_on)  fail("wake_order", $sformatf("B_HI on on wake clock %0d", wake_clock));
      if (ready)    fail("wake_order", $sformatf("ready on wake clock %0d", wake_clock));
      if (wake_clock == WAKE_CLOCKS + 1 && !(rose(A_HI_CLR) && !a_make))
        fail("refresh_order", $sformatf("outputs %b where A_HI breaks", outputs));
      else if (wake_clock == WAKE_CLOCKS + 2 && !(rose(A_LO_SET) && !a_break)) begin
        fail("refresh_order", $sformatf("outputs %b where A_LO is made", outputs));
      end else if (wake_clock == WAKE_CLOCKS + 2) begin
        refreshed = 1'b1;
      end else if (wake_clock != WAKE_CLOCKS + 1 && (a_make || a_break))
        fail("wake_order", $sformatf("top pulse on wake clock %0d", wake_clock));
      if (wake_clock == WAKE_CLOCKS + REFRESH_CLOCKS - 1) wake_clock = -1;
    end

    // Sleep order, counted from its refresh
    if (sleep_clock >= 1) begin
      sleep_clock++;
      if (sleep_clock == 2) begin
        if (rose(A_LO_SET)) sleep_refreshed = 1'b1;
        else fail("sleep_order", $sformatf("outputs %b where A_LO is made", outputs));
      end
      if (sleep_clock <= 3 && (!bias_en || !b_lo_on))
        fail("sleep_order", $sformatf("outputs %b in the refresh", outputs));
      if (sleep_clock == SLEEP_BIAS_OFF && bias_en)
        fail("sleep_order", "bias still on after the refresh");
      if (sleep_clock > 2 && (a_make || a_break || b_make))
        fail("sleep_order", $sformatf("outputs %b after the refresh", outputs));
    end

    // Burst
    if (burst_clock >= 0) burst_clock++;
    if (rose(A_LO_CLR) && burst_clock < 0 && wake_clock < 0) begin
      burst_clock = 0;
      bursts++;
      side_a_makes.delete();
      side_a_breaks.delete();
      side_b_makes.delete();
      side_b_breaks.delete();
      if (!request_seen) fail("burst_without_request", "a burst started with no fire request");
      request_seen = 1'b0;
      fire_waiting = 1'b0;
    end
    if (burst_clock >= 0) begin
      logic [5:0] table_commands = burst_commands(burst_clock);
      for (int i = B_LO_ON; i <= A_HI_SET; i++)
        if (outputs[i] !== table_commands[i - B_LO_ON])
          fail("burst_table", $sformatf("%s %b on burst clock %0d", OUTPUT_NAMES[i], outputs[i], burst_clock));
      if (!bias_en || ready) fail("burst_table", $sformatf("bias_en %b ready %b in a burst", bias_en, ready));
      if (a_make)  side_a_makes.push_back(burst_clock);
      if (a_break) side_a_breaks.push_back(burst_clock);
      if (b_make)  side_b_makes.push_back(burst_clock);
      if (b_break) side_b_breaks.push_back(burst_clock);
      if (burst_clock == BURST_CLOCKS - 1) begin
        end_burst();
        burst_clock = -1;
      end
    end else if (wake_clock < 0 && sleep_clock < 0) begin
      if (rose(A_HI_CLR) && !a_make) begin
        sleep_clock     = 1;
        sleep_refreshed = 1'b0;
        if (!b_lo_on || !bias_en) fail("sleep_order", $sformatf("outputs %b where A_HI breaks", outputs));
      end else if (a_make || a_break || (b_make && !reset_make) || b_break)
        fail("stray_command", $sformatf("outputs %b after %b outside every order", outputs, last));
    end

    // Ready: awake, refreshed, no burst running and no fire pending
    if (fire_waiting) fire_wait_clocks++;
    if (!en) fire_waiting = 1'b0;
    if (released_clocks == SYNC_CLOCKS && fire) begin
      request_seen     = 1'b1;
      fire_waiting     = en;
      fire_wait_clocks = 0;
    end
    if (ready) begin
      if (!bias_en || !refreshed)
        fail("ready_meaning", $sformatf("ready with bias_en %b, refreshed %b", bias_en, refreshed));
      if (burst_clock >= 0 || any_pulse || b_hi_on)
        fail("ready_meaning", "ready in a burst");
      if (a_hi_state || !a_lo_state || b_hi_state || !b_lo_state)
        fail("ready_meaning", "ready with a side away from rest");
      if (fire_waiting && fire_wait_clocks > SYNC_CLOCKS + 1)
        fail("ready_meaning", $sformatf("ready %0d clocks after a fire edge", fire_wait_clocks));
    end

    last       = outputs;
    reset_seen = 1'b0;
  endfunction

  always @(posedge gclk) begin
    edge_core_n = core_n;
    edge_rst_n  = rst_n;
    #0.9;
    clock_checks(edge_core_n, edge_rst_n);
  end

  // STIMULUS
  typedef enum int {READY_END, ASLEEP_END} end_t;

  int   cases = 0;
  int   expected_bursts = 0;
  end_t expected_end = READY_END;

  // Inputs change away from the clock edges and from the checks 1 ns after them.
  task automatic low_phase();
    @(negedge clk);
    #1.25;
  endtask

  task automatic high_phase();
    @(posedge clk);
    #1.5;
  endtask

  task automatic wait_clocks(int count);
    repeat (count) low_phase();
  endtask

  task automatic reach(phase_t target, int target_step);
    for (int waited = 0; waited < 1000; waited++) begin
      high_phase();
      if (core_n && released == SYNC_CLOCKS && phase == target && step == target_step) return;
    end
    fail("stimulus", $sformatf("%s step %0d never reached", target.name(), target_step));
  endtask

  task automatic wait_ready();
    for (int waited = 0; waited < 1000; waited++) begin
      high_phase();
      if (ready) return;
    end
    fail("stimulus", "never ready");
  endtask

  task automatic wait_asleep();
    for (int waited = 0; waited < 1000; waited++) begin
      high_phase();
      if (!wake) return;
    end
    fail("stimulus", "never asleep");
  endtask

  task automatic pin_reset(realtime duration);
    rst_n = 1'b0;
    #duration;
    rst_n = 1'b1;
  endtask

  task automatic end_case();
    if (case_name == "") return;
    wait_clocks(4);
    if (bursts != expected_bursts)
      fail("bursts", $sformatf("%0d bursts, expected %0d", bursts, expected_bursts));
    if (expected_end == READY_END && !(ready && wake))
      fail("end_state", "not ready at the end");
    if (expected_end == ASLEEP_END && wake)
      fail("end_state", "not asleep at the end");
    cases++;
  endtask

  // Every case starts from a pin reset with the top latches loaded as after power-up,
  // or flipped, and en and fire at their first levels.
  task automatic begin_case(string name, logic flipped, logic en_level, logic fire_level,
                            int bursts_expected, end_t end_expected);
    end_case();
    case_name       = name;
    expected_bursts = bursts_expected;
    expected_end    = end_expected;
    low_phase();
    rst_n = 1'b0;
    en    = en_level;
    fire  = fire_level;
    wait_clocks(2);
    start_flipped = flipped;
    load_latches  = 1'b1;
    #0.5;
    load_latches  = 1'b0;
    wait_clocks(1);
    bursts = 0;
    rst_n  = 1'b1;
  endtask

  task automatic fire_pulse();
    fire = 1'b1;
    wait_clocks(6);
    fire = 1'b0;
  endtask

  // CASES
  int BURST_STEPS [] = '{0, 1, 2, 3, 10, 19, 20, 21, 22, 23, 24, 25, 40, 41, 42, 43, 44, 45,
                         60, 61, 62, 63, 64, 80, 83, 84, BURST_CLOCKS - 1};
  int WAKE_STEPS [] = '{0, 1, 20, WAKE_CLOCKS - 1};

  phase_t early_phase;
  int     early_step;
  string  suffix;

  // The wake order's points for the fire and reset cases, WAKE_STEPS then each refresh step.
  function automatic void wake_point(int k);
    early_phase = k < WAKE_STEPS.size() ? WAKING : REFRESH;
    early_step  = k < WAKE_STEPS.size() ? WAKE_STEPS[k] : k - WAKE_STEPS.size();
  endfunction

  // Variants 0 and 1 reset in the clock's high phase, 2 and 3 in its low phase;
  // odd variants hold rst_n low for less than a clock.
  function automatic string reset_name(string where, int variant);
    string clock_phase = "high";
    string length = "long";
    if (variant >= 2) clock_phase = "low";
    if (variant % 2 != 0) length = "short";
    return $sformatf("reset in %s, %s phase, %s", where, clock_phase, length);
  endfunction

  task automatic reset_variant(int variant);
    if (variant >= 2) low_phase();
    pin_reset(variant % 2 != 0 ? 0.8 : 3 * PERIOD);
  endtask

  initial begin
    // Normal operation
    for (int flipped = 0; flipped < 2; flipped++) begin
      suffix = "";
      if (flipped != 0) suffix = ", latches flipped";

      begin_case({"power-up asleep", suffix}, 1'(flipped), 1'b0, 1'b0, 0, ASLEEP_END);
      wait_asleep();

      begin_case({"en and fire together", suffix}, 1'(flipped), 1'b0, 1'b0, 1, ASLEEP_END);
      wait_asleep();
      low_phase();
      en   = 1'b1;
      fire = 1'b1;
      wait_ready();
      low_phase();
      en = 1'b0;
      wait_asleep();
      fire = 1'b0;

      begin_case({"two bursts from ready", suffix}, 1'(flipped), 1'b1, 1'b0, 2, READY_END);
      wait_ready();
      low_phase();
      fire_pulse();
      wait_ready();
      high_phase();
      fire_pulse();
      wait_ready();
    end

    begin_case("en low in a burst", 1'b0, 1'b1, 1'b0, 1, ASLEEP_END);
    wait_ready();
    low_phase();
    fire_pulse();
    reach(BURST, 10);
    en = 1'b0;
    wait_asleep();

    begin_case("en low in the wake order", 1'b0, 1'b1, 1'b0, 0, ASLEEP_END);
    reach(WAKING, 10);
    en = 1'b0;
    wait_asleep();

    begin_case("en low for one clock", 1'b0, 1'b1, 1'b0, 0, READY_END);
    wait_ready();
    low_phase();
    en = 1'b0;
    low_phase();
    en = 1'b1;
    wait_clocks(10);
    wait_ready();

    // en falling and rising again at each step of the sleep order
    for (int at = 0; at <= SLEEP_CLEAR; at++)
      for (int late = 0; late < 2; late++) begin
        suffix = "high";
        if (late != 0) suffix = "low";
        begin_case($sformatf("en back in SLEEP step %0d, %s phase", at, suffix), 1'(at % 2), 1'b1, 1'b0, 0, READY_END);
        wait_ready();
        low_phase();
        en = 1'b0;
        reach(SLEEP, at);
        if (late != 0) low_phase();
        en = 1'b1;
        wait_clocks(10);
        wait_ready();
      end

    // wake_clear follows the falling edge by GATE_DELAY and the latch clears GATE_DELAY later.
    // en just before that wins over the clear; en just after wakes a cleared latch.
    for (int late = 0; late < 2; late++) begin
      suffix = "before";
      if (late != 0) suffix = "after";
      begin_case($sformatf("en back just %s the latch clears", suffix), 1'b0, 1'b1, 1'b0, 0, READY_END);
      wait_ready();
      low_phase();
      en = 1'b0;
      reach(SLEEP, SLEEP_CLEAR);
      @(negedge clk);
      if (late != 0) #(2.5 * GATE_DELAY);
      else           #(1.5 * GATE_DELAY);
      en = 1'b1;
      wait_clocks(10);
      wait_ready();
    end

    begin_case("en back asleep", 1'b0, 1'b0, 1'b0, 0, READY_END);
    wait_asleep();
    wait_clocks(3);
    en = 1'b1;
    wait_ready();

    // Fire edges in the wake order and the sleep order
    for (int k = 0; k < WAKE_STEPS.size() + REFRESH_CLOCKS; k++) begin
      wake_point(k);
      begin_case($sformatf("fire in %s step %0d", early_phase.name(), early_step),
                 1'(k % 2), 1'b1, 1'b0, 1, READY_END);
      reach(early_phase, early_step);
      fire_pulse();
      wait_ready();
    end

    begin_case("fire in the sleep order, en back", 1'b0, 1'b1, 1'b0, 1, READY_END);
    wait_ready();
    low_phase();
    en = 1'b0;
    reach(SLEEP, 0);
    fire = 1'b1;
    reach(SLEEP, 1);
    en = 1'b1;
    wait_clocks(4);
    fire = 1'b0;
    wait_ready();

    begin_case("fire edge asleep", 1'b0, 1'b0, 1'b0, 0, ASLEEP_END);
    wait_asleep();
    low_phase();
    fire_pulse();
    wait_clocks(60);

    // Further fire edges in a burst
    begin_case("second fire in a burst", 1'b0, 1'b1, 1'b0, 2, READY_END);
    wait_ready();
    low_phase();
    fire_pulse();
    reach(BURST, 30);
    fire_pulse();
    wait_ready();

    begin_case("third fire in a burst", 1'b1, 1'b1, 1'b0, 2, READY_END);
    wait_ready();
    low_phase();
    fire_pulse();
    reach(BURST, 20);
    fire_pulse();
    reach(BURST, 60);
    fire_pulse();
    wait_ready();

    begin_case("fire in the last burst clock", 1'b0, 1'b1, 1'b0, 2, READY_END);
    wait_ready();
    low_phase();
    fire_pulse();
    reach(BURST, BURST_CLOCKS - 1);
    fire_pulse();
    wait_ready();

    // fire held high across sleep and across a reset
    begin_case("fire held across sleep", 1'b0, 1'b1, 1'b1, 2, READY_END);
    wait_ready();
    low_phase();
    en = 1'b0;
    wait_asleep();
    wait_clocks(3);
    en = 1'b1;
    wait_ready();
    fire = 1'b0;

    begin_case("fire held across a reset", 1'b1, 1'b1, 1'b1, 2, READY_END);
    wait_ready();
    low_phase();
    pin_reset(3 * PERIOD);
    wait_ready();
    fire = 1'b0;

    begin_case("fire held across a reset, en low", 1'b0, 1'b0, 1'b1, 0, ASLEEP_END);
    wait_asleep();
    low_phase();
    pin_reset(3 * PERIOD);
    wait_asleep();
    fire = 1'b0;

    // A reset in every state, long or shorter than a clock, in either clock phase
    begin_case("reset in the release clocks", 1'b0, 1'b1, 1'b0, 0, READY_END);
    low_phase();
    pin_reset(3 * PERIOD);
    wait_ready();

    for (int k = 0; k < WAKE_STEPS.size() + REFRESH_CLOCKS; k++)
      for (int variant = 0; variant < 4; variant++) begin
        wake_point(k);
        begin_case(reset_name($sformatf("%s step %0d", early_phase.name(), early_step), variant),
                   1'((k + variant) % 2), 1'b1, 1'b0, 0, READY_END);
        reach(early_phase, early_step);
        reset_variant(variant);
        wait_ready();
      end

    for (int variant = 0; variant < 4; variant++) begin
      begin_case(reset_name("IDLE", variant), 1'(variant % 2), 1'b1, 1'b0, 0, READY_END);
      wait_ready();
      high_phase();
      reset_variant(variant);
      wait_ready();
    end

    // A burst command registered on the edge that enters step s is the one for step s - 1.
    foreach (BURST_STEPS[k])
      for (int variant = 0; variant < 4; variant++) begin
        begin_case(reset_name($sformatf("BURST step %0d", BURST_STEPS[k]), variant),
                   1'((k + variant) % 2), 1'b1, 1'b0, BURST_STEPS[k] > 0 ? 1 : 0, READY_END);
        wait_ready();
        low_phase();
        fire = 1'b1;
        reach(BURST, 0);
        fire = 1'b0;
        if (BURST_STEPS[k] > 0) reach(BURST, BURST_STEPS[k]);
        reset_variant(variant);
        wait_ready();
      end

    for (int at = 0; at <= SLEEP_CLEAR; at++)
      for (int variant = 0; variant < 4; variant++) begin
        begin_case(reset_name($sformatf("SLEEP step %0d", at), variant),
                   1'((at + variant) % 2), 1'b1, 1'b0, 0, ASLEEP_END);
        wait_ready();
        low_phase();
        en = 1'b0;
        reach(SLEEP, at);
        reset_variant(variant);
        wait_asleep();
      end

    begin_case("reset asleep", 1'b1, 1'b0, 1'b0, 0, ASLEEP_END);
    wait_asleep();
    wait_clocks(3);
    pin_reset(0.8);
    wait_asleep();

    end_case();
    case_name = "listed misses";
    foreach (LISTED_MISSES[i])
      if (!occurrences.exists(LISTED_MISSES[i])) fail("listed_miss", {LISTED_MISSES[i], " now passes"});
    $display("cases run: %0d, listed misses: %0d", cases, misses);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
