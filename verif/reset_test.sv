`timescale 1ns / 1ps

module reset_test;

  localparam realtime PERIOD     = 5.0;
  localparam realtime GATE_DELAY = 0.1;  // kit latch and clock gate

  string OUTPUT_NAMES [9] = '{"wake_clear", "ready", "bias_en", "b_lo_on", "b_hi_on",
                              "a_lo_clr", "a_lo_set", "a_hi_clr", "a_hi_set"};

  logic clk   = 1'b0;
  logic rst_n = 1'b1;
  logic en    = 1'b0;
  logic fire  = 1'b0;
  logic wake, wake_next, gclk;
  logic a_hi_set, a_hi_clr, a_lo_set, a_lo_clr, b_hi_on, b_lo_on, bias_en, ready, wake_clear;
  logic [8:0] outputs;
  logic [8:0] unknown = '0;
  int         unknown_outputs = 0;
  int         unknown_at_power_up = 0;

  always #(PERIOD / 2) clk = ~clk;

  // WAKE LATCH AND CLOCK GATE
  // Both start unknown, as the kit cells do before a reset.
  assign wake_next = en | ~rst_n | (wake & ~wake_clear);
  assign #GATE_DELAY wake = wake_next;
  assign #GATE_DELAY gclk = clk & wake;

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

  assign outputs = {a_hi_set, a_hi_clr, a_lo_set, a_lo_clr, b_hi_on, b_lo_on, bias_en, ready, wake_clear};

  task automatic note_unknown();
    for (int i = 0; i < 9; i++)
      if ($isunknown(outputs[i])) unknown[i] = 1'b1;
  endtask

  // POWER-UP, RESET AND WAKE
  // rst_n falls before the first clock edge, because clock edges on an unknown gclk already
  // load known values into Icarus's registers. The reset lasts four clocks. Every output is
  // checked from its third clock, when B_LO has been made, through the release, the wake
  // order and the sleep order, and while asleep.
  initial begin
    #(0.1 * PERIOD);
    for (int i = 0; i < 9; i++)
      if ($isunknown(outputs[i])) unknown_at_power_up++;
    $display("outputs unknown at power-up: %0d", unknown_at_power_up);

    #(0.1 * PERIOD);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    repeat (2) begin
      @(negedge clk);
      note_unknown();
    end
    rst_n = 1'b1;

    repeat (80) begin
      @(posedge clk);
      #1 note_unknown();
      @(negedge clk);
      #1 note_unknown();
    end

    if (wake !== 1'b0) $display("the macro did not fall asleep after the reset");
    for (int i = 0; i < 9; i++)
      if (unknown[i]) begin
        $display("unknown after the reset: %s", OUTPUT_NAMES[i]);
        unknown_outputs++;
      end

    // A start with every output already known would test nothing.
    if (unknown_at_power_up > 0) $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
